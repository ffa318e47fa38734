"""Worker count of the parallel make targets"""

import subprocess
from pathlib import Path

import pytest

from iguardmatch.sizing import devicedata, kickback, offset_split, startpoint

ROOT = Path(__file__).resolve().parents[1]

# Modules that run ngspice in parallel, by the make target that runs them
PARALLEL = {
    "devicedata": ["iguardmatch.sizing.devicedata"],
    "comparatorchecks": ["iguardmatch.sizing.kickback", "iguardmatch.sizing.offset_split"],
    "startpoint": ["iguardmatch.sizing.startpoint"],
}


def recipe(target, *settings):
    """The command lines that make would run for target, by module."""
    result = subprocess.run(["make", "-n", "--no-print-directory", target, *settings], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    found = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if "-m" in words:
            found[words[words.index("-m") + 1]] = words
    return found


def jobs(words):
    assert words.count("--jobs") == 1, " ".join(words)
    return words[words.index("--jobs") + 1]


@pytest.mark.parametrize("target", PARALLEL)
def test_make_passes_its_jobs_to_every_parallel_module(target):
    lines = recipe(target, "JOBS=3")
    for module in PARALLEL[target]:
        print(f"make {target} JOBS=3: {' '.join(lines[module])}")
        assert jobs(lines[module]) == "3"


def test_jobs_defaults_to_the_core_count():
    cores = subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout.strip()
    lines = recipe("devicedata")
    print(f"make devicedata on {cores} cores: {' '.join(lines['iguardmatch.sizing.devicedata'])}")
    assert jobs(lines["iguardmatch.sizing.devicedata"]) == cores


@pytest.mark.parametrize("module", [devicedata, kickback, offset_split, startpoint],
                         ids=lambda module: module.__name__.rsplit(".", 1)[-1])
@pytest.mark.parametrize("count", ["0", "-1"])
def test_a_module_refuses_fewer_than_one_job(module, count, tmp_path, capsys):
    with pytest.raises(SystemExit) as caught:
        module.main(["--jobs", count, "--out", str(tmp_path / "out")])
    assert caught.value.code == 2
    assert "--jobs must be at least 1" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()

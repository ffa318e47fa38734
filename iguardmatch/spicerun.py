"""ngspice batch runs"""

import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"

# Lines of the ngspice log that void a run
ERROR_PATTERNS = (
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"\bfailed\b", re.IGNORECASE),
    re.compile(r"\baborted\b", re.IGNORECASE),
    re.compile(r"not available", re.IGNORECASE),
    re.compile(r"no such (?:command|vector|variable)", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"unknown subckt|could not find|can't find|cannot find", re.IGNORECASE),
    re.compile(r"circuit not parsed", re.IGNORECASE),
)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class SpiceError(RuntimeError):
    """ngspice could not run a deck, or the deck did not print what it must."""


def errors(log):
    return [line.strip() for line in log.splitlines()
            if any(p.search(line) for p in ERROR_PATTERNS)]


def figures(log, expect=()):
    """Figures printed as "name = number"; every expected name must appear once as a number."""
    found = {}
    printed = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        printed.setdefault(name, []).append(value)
        if NUMBER.fullmatch(value):
            found[name] = float(value)

    # Check the expected figures
    for name in expect:
        values = printed.get(name, [])
        if not values:
            raise SpiceError(f"figure {name} was not printed")
        if len(values) > 1:
            raise SpiceError(f"figure {name} was printed {len(values)} times")
        if not NUMBER.fullmatch(values[0]):
            raise SpiceError(f"figure {name} is not a number: {name} = {values[0]}")
    return found


def spiceinit(folder):
    """Write or extend the run folder's .spiceinit so ngspice uses one thread."""
    path = Path(folder) / ".spiceinit"
    lines = path.read_text().splitlines() if path.is_file() else []
    lines = [line for line in lines if not re.match(r"\s*set\s+num_threads\b", line)]
    path.write_text("\n".join(lines + ["set num_threads=1"]) + "\n")
    return path


def kit_folder(folder):
    """Make a run folder that holds the kit's ngspice start-up file.

    The start-up file finds the models and the OSDI libraries through $PDK_ROOT/$PDK, so
    run() must be called with kit=True for decks run there.
    """
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError(f"PDK_ROOT is not set; it must point at the folder that holds {KIT}")
    source = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise SpiceError(f"the kit's ngspice start-up file is missing under PDK_ROOT "
                         f"({KIT}/libs.tech/ngspice/.spiceinit)")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(source, folder / ".spiceinit")
    return folder


def run(deck, folder, expect=(), program="ngspice", kit=False):
    """Run a deck with ngspice -b inside folder and return its figures; kit=True sets PDK to the kit."""
    deck = Path(deck).resolve()
    folder = Path(folder).resolve()
    if not deck.is_file():
        raise SpiceError(f"no deck at {deck}")
    if shutil.which(program) is None:
        raise SpiceError(f"{program} is not on PATH")

    # Run in the folder with one thread
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    if kit:
        env["PDK"] = KIT
    result = subprocess.run([program, "-b", str(deck)], cwd=folder, env=env,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = result.stdout + result.stderr
    log_path = folder / f"{deck.stem}.log"
    log_path.write_text(log)

    # Judge the log
    bad = errors(log)
    if result.returncode != 0:
        bad.insert(0, f"{program} exited with status {result.returncode}")
    if bad:
        shown = "\n  ".join(bad[:8])
        raise SpiceError(f"{deck.name} failed ({log_path}):\n  {shown}")
    try:
        return figures(log, expect)
    except SpiceError as err:
        raise SpiceError(f"{deck.name}: {err} ({log_path})") from None

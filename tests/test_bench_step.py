"""Comparator benches' time step against a fine-step run"""

import multiprocessing
import re
import resource
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import pytest

from iguardmatch import benches, comparator, netlist, offset_check
from iguardmatch.sizing import corners, runs

ROOT = Path(__file__).resolve().parents[1]
CELL = "igm_comparator"

FINE = dict(tstep=0.5e-12, tmax=1e-12, options="reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear")
EXPECT = {"offset": ("offset_mv", "confirmed"), "delay": ("correct",)}
TCLK_NS = 2

# Agreement: one bisection step of the offset bench, and 2 ps of delay
BISECTION_MV = 10 / 2 ** 7
DELAY_PS = 2

# Runs as (bench, threshold), the fine offset first because it is the longest. The delay
# bench also runs at 0.9 V, where the cell decides right after full scale.
RUNS = [("offset", 0.6), ("delay", 0.6), ("delay", 0.9)]
ORDER = [(bench, vcm, "fine") for bench, vcm in RUNS[:1]] + \
        [(bench, vcm, "coarse") for bench, vcm in RUNS] + \
        [(bench, vcm, "fine") for bench, vcm in RUNS[1:]]

# At tt and 0.6 V the split-tail cell decides the -1 mV input after three cycles at 1.2 V
# as OUTP, at either step, so the bench prints no delay there.
WRONG_AFTER_FULL_SCALE = pytest.mark.xfail(
    strict=True, reason="tt, 0.6 V: correct = 0 at both steps, the -1 mV decision after full "
                        "scale is OUTP (+1.2 V), so no delay_ps")



def step_of(bench, step):
    """Step and tolerances of a bench: those it is rendered with under signoff, or the fine ones"""
    if step == "fine":
        return FINE
    return {key: benches.VALUES[bench][key] for key in ("tstep", "tmax", "options")}


def span_ns(bench, text, figures):
    """Transient time of a run: the delay bench runs 8 cycles, the offset bench its ramp and
    two cycles for each bisection step, edge step and confirmation whose figure it printed."""
    if bench == "delay":
        return 8 * TCLK_NS
    levels, steps = map(int, re.search(r"(\d+) ramp cycles, then (\d+) bisection", text).groups())
    cycles = levels
    cycles += 2 * steps if "bisection_mv" in figures else 0
    cycles += 2 if "edge_decision" in figures else 0
    cycles += 4 if "confirmed" in figures else 0
    return cycles * TCLK_NS


def timed(bench, text, folder):
    """Run one deck; returns its figures, or the error, and the CPU seconds of its ngspice."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        figures = offset_check.deck_run(text, bench, folder, EXPECT[bench])
    except offset_check.CheckError as err:
        figures = err
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return figures, cpu, span_ns(bench, text, {} if isinstance(figures, Exception) else figures)


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    """Figures and CPU seconds of each run, keyed (bench, threshold, step)"""
    folder = tmp_path_factory.mktemp("bench_step")
    design = comparator.load(ROOT / "tests" / "cases" / "comparator_b3.toml")
    path = folder / f"{CELL}.spice"
    path.write_text(comparator.netlist(design, name=CELL))
    tt = corners.named("tt")
    print("\noffset and delay benches on the nominal schematic at tt, two runs at a time")

    # Run each deck in a worker of its own; a worker runs one ngspice at a time, so the
    # children's CPU time of the worker belongs to the deck it has just run
    found = {}
    with ProcessPoolExecutor(max_workers=2, mp_context=multiprocessing.get_context("fork")) as pool:
        futures = {}
        for bench, vcm, step in ORDER:
            point = runs.Point(tt, vcm)
            text = benches.render(bench, header=runs.header(point, path), cell=CELL,
                                  params=dict(vdd=tt.vdd, vcm=vcm), **step_of(bench, step))
            tag = f"{bench}_{point.tag()}_{step}"
            futures[pool.submit(timed, bench, text, folder / tag)] = (bench, vcm, step)
        for future in as_completed(futures):
            key = futures[future]
            found[key] = future.result()
            figures, cpu, span = found[key]
            label = f"{key[0]} {key[1]:g} V {key[2]}"
            if isinstance(figures, Exception):
                print(f"{label}: {figures}, {cpu:.1f} s CPU")
                continue
            shown = ", ".join(f"{name} = {value:g}" for name, value in figures.items()
                              if name in EXPECT[key[0]] + ("delay_ps", "edge_decision"))
            print(f"{label}: {shown}, {cpu:.1f} s CPU for {span} ns, {cpu / span:.3f} s per ns")
    return found


def figures_of(results, *key):
    figures, cpu, span = results[key]
    if isinstance(figures, Exception):
        pytest.fail(f"{' '.join(map(str, key))}: {figures}")
    return figures, cpu, span


def test_the_offset_agrees_with_the_fine_step(results):
    coarse, coarse_cpu, span = figures_of(results, "offset", 0.6, "coarse")
    fine, fine_cpu, _ = figures_of(results, "offset", 0.6, "fine")
    print(f"offset {coarse['offset_mv']:+.5f} mV in {coarse_cpu:.1f} s CPU, "
          f"fine {fine['offset_mv']:+.5f} mV in {fine_cpu:.1f} s CPU")
    print(f"coarse offset run: {coarse_cpu / span:.3f} s CPU per ns over {span} ns")
    assert coarse["confirmed"] == 1 and fine["confirmed"] == 1
    assert abs(coarse["offset_mv"] - fine["offset_mv"]) <= BISECTION_MV + 1e-9


@pytest.mark.parametrize("vcm", [pytest.param(0.6, marks=WRONG_AFTER_FULL_SCALE),
                                 0.9])
def test_the_delay_agrees_with_the_fine_step(results, vcm):
    coarse, coarse_cpu, span = figures_of(results, "delay", vcm, "coarse")
    fine, fine_cpu, _ = figures_of(results, "delay", vcm, "fine")
    print(f"{vcm:g} V: correct {coarse['correct']:g} in {coarse_cpu:.1f} s CPU, "
          f"fine {fine['correct']:g} in {fine_cpu:.1f} s CPU")
    print(f"coarse delay run: {coarse_cpu / span:.3f} s CPU per ns over {span} ns")
    assert coarse["correct"] == 1 and fine["correct"] == 1
    print(f"delay {coarse['delay_ps']:.2f} ps, fine {fine['delay_ps']:.2f} ps")
    assert abs(coarse["delay_ps"] - fine["delay_ps"]) <= DELAY_PS


def test_the_decisions_agree_with_the_fine_step(results):
    for bench, vcm in RUNS[1:]:
        coarse = figures_of(results, bench, vcm, "coarse")[0]
        fine = figures_of(results, bench, vcm, "fine")[0]
        print(f"delay bench at {vcm:g} V: correct {coarse['correct']:g}, fine {fine['correct']:g}")
        assert coarse["correct"] == fine["correct"]


# The level bench on the plain cell without its PMOS pair (tests/cases/pmos_path_removed.patch,
# applied to a copy of the templates), at ss_cold and 0.3 V with INP 300 mV below the
# threshold: its outputs drift between the rails over the held cycles, which is where the
# step tells. Agreement: the same verdict and 5 mV of margin.
PMOS_PATH_REMOVED = ROOT / "tests" / "cases" / "pmos_path_removed.patch"
LEVEL_MV = 5


@pytest.fixture(scope="module")
def level_results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("level_step")
    templates = folder / "templates"
    shutil.copytree(ROOT / "templates", templates)
    result = subprocess.run(["patch", "--batch", "--no-backup-if-mismatch", "-d", str(folder), "-p1",
                             "-i", str(PMOS_PATH_REMOVED)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    design = comparator.load(ROOT / "designs" / "comparator.toml")
    with pytest.MonkeyPatch.context() as patched:
        patched.setattr(comparator, "render", lambda template, **values: netlist.environment(
            templates).get_template(template).render(**values))
        text = comparator.netlist(design, name=CELL)
    assert design.input_stage == "plain" and "XMQ1" not in text and "XMP1" in text
    path = folder / f"{CELL}.spice"
    path.write_text(text)

    point = runs.Point(corners.named("ss_cold"), 0.3)
    print("\nlevel bench at ss_cold and 0.3 V without the PMOS pair, INP 300 mV below")
    found = {}
    with ProcessPoolExecutor(max_workers=2, mp_context=multiprocessing.get_context("fork")) as pool:
        futures = {}
        for step in ("coarse", "fine"):
            values = dict(step_of("levels", step), cases=[dict(name="below_300mv", held=-0.3)])
            text = benches.render("levels", header=runs.header(point, path), cell=CELL,
                                  params=dict(vdd=point.corner.vdd, vcm=0.3), **values)
            futures[pool.submit(offset_check.deck_run, text, "levels", folder / step,
                                ("level_margin_mv", "levels_ok"))] = step
        for future in as_completed(futures):
            step = futures[future]
            found[step] = future.result()
            print(f"{step}: margin {found[step]['level_margin_mv']:.2f} mV, "
                  f"levels_ok {found[step]['levels_ok']:g}")
    return found


def test_the_levels_agree_with_the_fine_step(level_results):
    coarse, fine = level_results["coarse"], level_results["fine"]
    assert coarse["levels_ok"] == fine["levels_ok"] == 0
    assert abs(coarse["level_margin_mv"] - fine["level_margin_mv"]) <= LEVEL_MV

"""Testbench decks"""

import argparse
import sys
from pathlib import Path

import jinja2

from . import netlist

# Bench name and its template
BENCHES = {
    "pair": "pair.sp.j2",
    "mirror": "mirror.sp.j2",
    "offset": "offset.sp.j2",
    "delay": "delay.sp.j2",
    "levels": "levels.sp.j2",
    "levels_short": "levels.sp.j2",
}

# Step and tolerances of the comparator's transients. tests/test_bench_step.py holds
# them once against a run with a 1 ps step and reltol=1e-4. The delay bench takes 5 ps
# at most, because at 10 ps its slower sign came out 2.8 ps faster than the fine run.
TSTEP = 2e-12
TMAX = 10e-12
DELAY_TMAX = 5e-12
# The level bench takes 2 ps at most, because a cell whose outputs drift between the rails
# over the held cycles read inside the level limits at 10 ps and outside them at 1 ps.
LEVELS_TMAX = 2e-12
OPTIONS = "reltol=1e-3 abstol=1e-12 vntol=1e-6 method=gear"

# The comparator benches' values under signoff, which supplies the models, the
# corner's parameters and the cell. The offset bench bisects the ramp's interval
# itself in 7 steps: 10 mV / 2^7 = 78 uV.
COMPARATOR = dict(header="", cell="igm_comparator", options=OPTIONS, tstep=TSTEP, tmax=TMAX,
                  params={})

# Inputs of the output-level bench, held against the threshold
LEVEL_CASES = [
    dict(name="below_300mv", held=-0.3),
    dict(name="below_100mv", held=-0.1),
    dict(name="above_100mv", held=0.1),
    dict(name="above_300mv", held=0.3),
]

VALUES = {
    "offset": dict(COMPARATOR, steps=7, widen=0),
    "delay": dict(COMPARATOR, tmax=DELAY_TMAX),
    "levels": dict(COMPARATOR, tmax=LEVELS_TMAX, cycles=12, high=0.7, low=0.3, cases=LEVEL_CASES),
    # The same cases, 3 cycles each, for the rows that run it on many mismatch samples
    "levels_short": dict(COMPARATOR, tmax=LEVELS_TMAX, cycles=3, high=0.7, low=0.3,
                         cases=LEVEL_CASES),
}


def render(name, **values):
    return netlist.render(BENCHES[name], **dict(VALUES.get(name, {}), **values))


def write_all(build="build", log=print):
    """Write build/benches/NAME.sp for every bench; returns the paths."""
    folder = Path(build) / "benches"
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in BENCHES:
        path = folder / f"{name}.sp"
        path.write_text(render(name))
        log(f"wrote {path}")
        paths.append(path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iguardmatch.benches",
                                     description="write the testbench decks")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    try:
        write_all(args.build)
    except (OSError, jinja2.TemplateError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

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
}


def render(name, **values):
    return netlist.render(BENCHES[name], **values)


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

"""Digests of the sign-off cells"""

import argparse
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from iguardmatch import geomtest  # noqa: E402
from iguardmatch.layout import cells, magic  # noqa: E402

DESIGNS = ROOT / "designs" / "primitives.toml"
RECORD = ROOT / "tests" / "cases" / "cell_digests.txt"
TITLE = ("# Written by tests/celldigest.py from the GDS that Magic writes for "
         "designs/primitives.toml; do not edit.")


def designs(names=None):
    """Designs of the design file, those named or all of them, in the file's order."""
    found = cells.load(DESIGNS)
    known = {d.name for d in found}
    missing = [name for name in names or [] if name not in known]
    if missing:
        raise KeyError(f"{DESIGNS.name} has no cell {', '.join(missing)}")
    return [d for d in found if not names or d.name in names]


def digests(chosen, build, log=print):
    """Cell name and digest of each design, drawn by Magic into build."""
    out = {}
    for design in chosen:
        gds = magic.write_cell(design.layout, build, log=lambda _: None)
        out[design.name] = geomtest.digest(gds)
        log(f"  {design.name} {out[design.name][:16]}")
    return out


def read(path=RECORD):
    lines = Path(path).read_text().splitlines()
    return dict(line.split() for line in lines if line and not line.startswith("#"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tests/celldigest.py",
                                     description="record the digests of the sign-off cells")
    parser.add_argument("cells", nargs="*", help="cells to record (default: every cell of the "
                        "design file)")
    parser.add_argument("--out", default=str(RECORD))
    args = parser.parse_args(argv)

    # Draw each cell and digest its GDS
    print(f"drawing {' '.join(args.cells) or 'the cells'} of {DESIGNS.name}")
    with tempfile.TemporaryDirectory() as build:
        found = digests(designs(args.cells), Path(build))

    # Write the record
    lines = [TITLE, "# cell, then the sha256 of the merged polygons and texts of every layer"]
    lines += [f"{name} {value}" for name, value in found.items()]
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""iguardmatch command line"""

import argparse
import sys
from pathlib import Path

from .layout import cells, magic
from .layout.geometry import GeometryError
from .layout.rules import RuleError


def build(args):
    out = Path(args.build)
    try:
        designs, refusals = cells.load(args.designs), []
    except cells.RefusedCells as err:
        designs, refusals = err.designs, err.refusals
    chosen = [d for d in designs if not args.cells or d.name in args.cells]
    unknown = set(args.cells or []) - {d.name for d in designs} - {n for n, _ in refusals}
    if unknown:
        raise GeometryError(f"no such cell in {args.designs}: {', '.join(sorted(unknown))}")

    # Refusals of the cells asked for, and of entries without a name
    refused = [(name, err) for name, err in refusals
               if not args.cells or name in args.cells or name is None]

    (out / "netlist").mkdir(parents=True, exist_ok=True)
    for design in chosen:
        print(f"build {design.name}", flush=True)
        (out / "netlist" / f"{design.name}.spice").write_text(design.netlist)
        if not args.netlists_only:
            magic.write_cell(design.layout, out)

    # Report the refused cells once the others are built
    for _, err in refused:
        print(f"error: {err}", file=sys.stderr)
    if refused:
        names = ", ".join(name or "an entry without a name" for name, _ in refused)
        print(f"error: {len(refused)} of {len(chosen) + len(refused)} cells refused, "
              f"not built: {names}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iguardmatch")
    sub = parser.add_subparsers(dest="command", required=True)
    b = sub.add_parser("build", help="write netlists and layouts of the design file's cells")
    b.add_argument("--designs", default="designs/primitives.toml")
    b.add_argument("--build", default="build")
    b.add_argument("--netlists-only", action="store_true")
    b.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        return build(args)
    except (GeometryError, RuleError, magic.MagicError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

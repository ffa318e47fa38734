"""iguardmatch command line"""

import argparse
import sys
from pathlib import Path

from .layout import cells, magic
from .layout.geometry import GeometryError
from .layout.rules import RuleError


def build(args):
    out = Path(args.build)
    designs = cells.load(args.designs)
    chosen = [d for d in designs if not args.cells or d.name in args.cells]
    unknown = set(args.cells or []) - {d.name for d in designs}
    if unknown:
        raise GeometryError(f"no such cell in {args.designs}: {', '.join(sorted(unknown))}")
    (out / "netlist").mkdir(parents=True, exist_ok=True)
    for design in chosen:
        print(f"build {design.name}", flush=True)
        (out / "netlist" / f"{design.name}.spice").write_text(design.netlist)
        if not args.netlists_only:
            magic.write_cell(design.layout, out)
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

"""Area of a comparator point from its floorplan cell"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import comparator, geomtest
from ..layout import floorplan, magic
from ..layout.rules import GRID

# Floorplan budget of the sizing targets: the rows on the axis with both rings, no routing
BUDGET_UM2 = 480.0


class AreaError(RuntimeError):
    """An area that could not be measured or does not agree with the GDS."""


@dataclass(frozen=True)
class Area:
    width_um: float
    height_um: float
    rows: dict          # row -> (width, height) of its devices, um, bottom up

    def __post_init__(self):
        if not self.width_um > 0 or not self.height_um > 0:
            raise AreaError(f"a floorplan of {self.width_um} by {self.height_um} um is empty")
        if not self.rows:
            raise AreaError("a floorplan needs at least one row")

    @property
    def area_um2(self):
        return self.width_um * self.height_um

    def widest(self, count=3):
        """The widest rows, widest first; rows of equal width in plan order."""
        order = sorted(self.rows, key=lambda name: -self.rows[name][0])
        return order[:count]


@dataclass(frozen=True)
class Verdict:
    area: Area = None
    refusals: tuple = ()
    budget_um2: float = BUDGET_UM2

    @property
    def over_budget(self):
        return self.area is not None and self.area.area_um2 > self.budget_um2

    @property
    def feasible(self):
        return self.area is not None and not self.refusals and not self.over_budget

    def reasons(self):
        out = [f"refused {r}" for r in self.refusals]
        if self.over_budget:
            out.append(f"floorplan {self.area.area_um2:.1f} um2 is over the "
                       f"{self.budget_um2:g} um2 budget by "
                       f"{self.area.area_um2 - self.budget_um2:.1f} um2")
        return out


def measure(fp):
    """Box and row widths of a drawn floorplan, in um."""
    x0, y0, x1, y1 = fp.box
    rows = {name: (w / 1000, h / 1000) for name, (w, h) in fp.rows.items()}
    return Area((x1 - x0) / 1000, (y1 - y0) / 1000, rows)


def area(design, study=()):
    """The verdict on a point: its floorplan's box against the budget, or the groups
    that a generator refuses. A group that no rule places raises PlanError."""
    p = floorplan.plan(design, study)
    if not p.feasible:
        return Verdict(None, tuple(p.refusals))
    return Verdict(measure(floorplan.draw(p)))


def gds_box(path):
    """Bounding box of the single top cell of a GDS, in nm, read with klayout.db."""
    try:
        layout, top = geomtest.read(path)
    except geomtest.GdsError as err:
        raise AreaError(str(err))
    box = top.bbox()
    scale = round(layout.dbu * 1000, 6)
    return tuple(round(v * scale) for v in (box.left, box.bottom, box.right, box.top))


def compare_boxes(drawn, written):
    """Refuse a drawn box that differs from the GDS by more than one grid at a side."""
    sides = ("left", "bottom", "right", "top")
    off = [f"{side} {a - b:+d} nm" for side, a, b in zip(sides, drawn, written)
           if abs(a - b) > GRID]
    if off:
        raise AreaError("the floorplan's box and the GDS differ: " + ", ".join(off))


def report(design, verdict, fp, points):
    lines = [f"Floorplan of {design.name} ({comparator.STAGES[design.input_stage]} "
             f"preamplifier)",
             f"{'row':14} {'kind':4} {'width um':>9} {'height um':>10} {'gate um2':>9}  groups"]
    for row in fp.plan.rows:
        width, height = verdict.area.rows[row.name]
        lines.append(f"{row.name:14} {row.kind.upper() + 'MOS':4} {width:9.2f} {height:10.2f} "
                     f"{row.gate_um2:9.2f}  {', '.join(row.placed)}")
    a = verdict.area
    lines.append(f"gate area {sum(r.gate_um2 for r in fp.plan.rows):.1f} um2 in "
                 f"{len(fp.plan.rows)} rows")
    lines.append(f"box {a.width_um:.3f} um by {a.height_um:.3f} um = {a.area_um2:.1f} um2 "
                 f"against {verdict.budget_um2:g} um2: "
                 + (f"over by {a.area_um2 - verdict.budget_um2:.1f} um2" if verdict.over_budget
                    else f"{verdict.budget_um2 - a.area_um2:.1f} um2 to spare"))
    lines.append(f"widest rows: {', '.join(a.widest())}")
    for d in fp.plan.dense:
        by = [name for name, point in points if floorplan.covers(point, d)]
        lines.append(f"dense drawing {d.describe()}: "
                     + (f"covered by {', '.join(by)}" if by else "no signed-off point covers it"))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iguardmatch.sizing.area",
                                     description="draw and measure the comparator's floorplan")
    parser.add_argument("--design", default="designs/comparator.toml")
    parser.add_argument("--points", default="designs/primitives.toml",
                        help="design file of the sign-off cells")
    parser.add_argument("--signoff", default="signoff/primitives.toml",
                        help="sign-off configuration that lists the signed-off cells")
    parser.add_argument("--build", default="build")
    parser.add_argument("--study", default="",
                        help="pairs to draw dense as a study, comma-separated, or all; "
                             "writes no GDS")
    args = parser.parse_args(argv)
    study = tuple(x for x in args.study.split(",") if x)
    try:
        design = comparator.load(args.design)
        points = floorplan.signed_off_points(args.points, args.signoff)
        p = floorplan.plan(design, study)
        if not p.feasible:
            for refusal in p.refusals:
                print(f"error: refused {refusal}", file=sys.stderr)
            print(f"error: {design.name} cannot be drawn, so the point is infeasible",
                  file=sys.stderr)
            return 1
        fp = floorplan.draw(p)
        verdict = Verdict(measure(fp))
        for line in report(design, verdict, fp, points):
            print(line)
        if study:
            print(f"study of dense pairs ({', '.join(study)}): no GDS written")
            return 0

        # Dense drawings that no signed-off point covers stop the build
        missing = floorplan.uncovered(p, points)
        if missing:
            for d in missing:
                print(f"error: no signed-off point covers the dense drawing {d.describe()}",
                      file=sys.stderr)
            return 1

        # Write the cell, count Magic's own DRC and compare the box with the GDS
        gds, count = magic.write_counted(fp.cell, Path(args.build))
        print(f"wrote {gds.name}; Magic's own DRC count on the unwired floorplan: {count}")
        written = gds_box(gds)
        compare_boxes(fp.box, written)
        print(f"klayout.db box of {gds.name}: ({', '.join(f'{v / 1000:.3f}' for v in written)})"
              f" um, within {GRID} nm a side of the drawn box")
    except (comparator.DesignError, floorplan.PlanError, AreaError, magic.MagicError,
            ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

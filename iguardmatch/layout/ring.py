"""Substrate and n-well guard rings"""

from dataclasses import dataclass

from .fingers import contact_row, snap
from .geometry import Cell, check_grid
from .rules import RuleError, rule

TAPS = {"substrate": ("psd", "psc", "VSS"), "nwell": ("nsd", "nsc", "VDD")}


@dataclass(frozen=True)
class Ring:
    """A closed tap ring around the box (x0, y0, x1, y1); sizes in nanometres."""

    kind: str           # "substrate" or "nwell"
    box: tuple
    width: int = 300
    pitch: int = 340

    def __post_init__(self):
        if self.kind not in TAPS:
            raise ValueError(f"ring kind must be 'substrate' or 'nwell', not {self.kind!r}")
        for i, value in enumerate(self.box):
            check_grid(value, f"ring box[{i}]")
        check_grid(self.width, "ring width")
        check_grid(self.pitch, "ring contact pitch")
        x0, y0, x1, y1 = self.box
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"ring box {self.box} is empty")
        least = rule("Cnt.a") + 2 * rule("Cnt.c")
        if self.width < least:
            raise RuleError("Cnt.c", f"ring width {self.width} nm leaves no room for a "
                            f"contact with its Activ enclosure ({least} nm needed)")
        if self.pitch < rule("Cnt.a") + rule("Cnt.b"):
            raise RuleError("Cnt.b", f"ring contact pitch {self.pitch} nm puts contacts closer "
                            f"than {rule('Cnt.b')} nm")

    @property
    def net(self):
        return TAPS[self.kind][2]

    def outer(self):
        x0, y0, x1, y1 = self.box
        return (x0 - self.width, y0 - self.width, x1 + self.width, y1 + self.width)

    def draw(self, cell: Cell, label=True):
        net = TAPS[self.kind][2]
        x0, y0, x1, y1 = self.box
        ox0, oy0, ox1, oy1 = self.outer()

        # Well under an n-well ring, over all that it encloses
        if self.kind == "nwell":
            e = rule("NW.e")
            cell.add("nwell", ox0 - e, oy0 - e, ox1 + e, oy1 + e)

        # Four sides of Metal1, then the tap under them
        sides = [(ox0, oy0, ox1, y0), (ox0, y1, ox1, oy1),
                 (ox0, y0, x0, y1), (x1, y0, ox1, y1)]
        for side in sides:
            cell.add("m1", *side)
        self._taps(cell, sides)

        if label:
            # Label the corner, which no contact reaches
            corner = snap(rule("Cnt.c") // 2)
            cell.label(net, "m1", ox0 + corner, oy0 + corner)
        return cell

    def _taps(self, cell, sides):
        tap, cont, _ = TAPS[self.kind]
        x0, y0, x1, y1 = self.box
        ox0, oy0, ox1, oy1 = self.outer()
        for side in sides:
            cell.add(tap, *side)

        # Contacts along each side; the corners belong to the top and bottom
        size, margin = rule("Cnt.a"), rule("Cnt.c")
        inset = (self.width - size) // 2
        for sy0 in (oy0, y1):
            for x in contact_row(ox0, ox1, size, self.pitch, margin):
                cell.add(cont, x, sy0 + inset, x + size, sy0 + inset + size)
        for sx0 in (ox0, x1):
            for y in contact_row(y0 + rule("Cnt.b"), y1 - rule("Cnt.b"), size, self.pitch, 0):
                cell.add(cont, sx0 + inset, y, sx0 + inset + size, y + size)

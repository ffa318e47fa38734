"""Differential pair"""

from collections import Counter
from dataclasses import dataclass

from .fingers import BUS_HEIGHT, STRIP_WIDTH, FingerArray, MosKind, check_contacts
from .geometry import check_grid
from .rows import (PATTERNS, SHIELD_HEIGHT, STACK_M1, STACK_M2, STACK_M3, VIA1_AREA, Device,
                   MatchError, RowSpec, RowsLayout, build_row, centroids, dummy_devices,
                   environments, snap, whole)
from .rules import GRID, rule

SOURCES = ("common", "separate")
DEVICES = ("A", "B")


class PairError(MatchError):
    """A pair that cannot be drawn matched."""


@dataclass(frozen=True)
class Pair(MosKind):
    """Parameters of a differential pair; sizes in nanometres."""

    name: str
    kind: str           # "n" or "p"
    w: int              # finger width
    l: int              # gate length
    fingers: int        # fingers of each device
    pattern: str = "centroid"
    rows: int = 1
    dummies: int = 1    # dummy gates at each end of every row
    source: str = "common"
    order: str = ""     # units left to right, rows split by "/", e.g. "ABBA"
    shield: int = SHIELD_HEIGHT     # height of the source buses
    shared: bool = False            # units share diffusion, dummies only at the row ends
    low_shields: bool = False       # a source shield of bus height beside each drain bus

    def __post_init__(self):
        if self.pattern not in PATTERNS:
            raise PairError(f"{self.name}: pattern must be one of {', '.join(PATTERNS)}, "
                            f"not {self.pattern!r}")
        if self.source not in SOURCES:
            raise PairError(f"{self.name}: source must be 'common' or 'separate', "
                            f"not {self.source!r}")
        if not whole(self.fingers, 1):
            raise PairError(f"{self.name}: fingers must be a whole number of at least 1")
        if isinstance(self.rows, bool) or self.rows not in (1, 2):
            raise PairError(f"{self.name}: rows must be 1 or 2, not {self.rows!r}")
        if self.rows == 2 and self.pattern != "centroid":
            raise PairError(f"{self.name}: only a common-centroid pair is drawn in two rows")
        if not whole(self.dummies, 1):
            raise PairError(f"{self.name}: a matched pair needs at least one dummy at each "
                            f"end of every row, not {self.dummies!r}")
        if self.pattern == "centroid" and self.fingers % 2:
            raise PairError(f"{self.name}: a common centroid needs an even number of fingers "
                            f"a device, not {self.fingers}")

        for option in ("shared", "low_shields"):
            if not isinstance(getattr(self, option), bool):
                raise PairError(f"{self.name}: {option} must be true or false, "
                                f"not {getattr(self, option)!r}")
        if self.low_shields and self.source != "common":
            raise PairError(f"{self.name}: low shields need a common source, because the "
                            f"shield between the drain buses carries it")

        check_grid(self.shield, f"{self.name} shield height")
        if self.shield < BUS_HEIGHT:
            raise PairError(f"{self.name}: the source shields must be at least as tall as "
                            f"the drain buses ({BUS_HEIGHT} nm), not {self.shield} nm")

        # Width, length and kind against the rules of one finger
        FingerArray(self.name, self.kind, self.w, self.l, 1, self.dummies)
        check_contacts(self.name, self.w)

        self.layout_rows()

    @property
    def unit(self):
        """Fingers of one unit: two around a drain, or one where the count needs it."""
        if self.pattern == "centroid":
            return 2 if self.fingers % 4 == 0 else 1
        return 2 if self.fingers % 2 == 0 else 1

    def source_net(self, device):
        return "S" if self.source == "common" else f"S{device}"

    @property
    def ports(self):
        sources = ["S"] if self.source == "common" else ["SA", "SB"]
        return ["GA", "GB", "DA", "DB"] + sources + [self.rail]

    def unit_order(self):
        """Units of each row as strings of A and B."""
        count = self.fingers // self.unit
        if self.order:
            rows = self.order.split("/")
            if len(rows) != self.rows or any(set(r) - set("AB") or not r for r in rows):
                raise PairError(f"{self.name}: order {self.order!r} must give {self.rows} "
                                f"row(s) of the letters A and B")
            return rows
        if self.pattern == "interdigitated":
            return ["AB" * count]
        if self.rows == 1:
            return ["ABBA" * (count // 2)]
        return ["AB" * (count // 2), "BA" * (count // 2)]

    @property
    def devices(self):
        return {d: Device(f"G{d}", f"D{d}", self.source_net(d)) for d in DEVICES}

    def row_specs(self):
        """Devices and buses of each row. One row with separate sources is tied,
        because its end units, both of one device, would leak to the rail."""
        slots = ("S", "DA", "DB", "S") if self.source == "common" else ("SA", "DA", "DB", "SB")
        heights = ()
        if self.low_shields:
            slots = ("S", "DA", "S", "DB", "S")
            heights = (BUS_HEIGHT,) * len(slots)
        tied = self.source == "separate" and self.rows == 1
        return [RowSpec(order, self.devices, slots, tied, self.shared, heights)
                for order in self.unit_order()]

    def layout_rows(self):
        """The gates and diffusion nets of every row, checked for balance."""
        try:
            rows = [build_row(spec.order, spec.devices, self.unit, self.dummies, self.rail,
                              spec.tied, spec.shared)
                    for spec in self.row_specs()]
        except MatchError as err:
            raise PairError(f"{self.name}: {err}") from None
        check_balance(self, rows)
        return rows


def check_balance(p, rows):
    """Refuse a pattern whose devices differ in fingers, diffusion neighbours or centroid."""
    fingers = Counter(g.device for row in rows for g in row.gates if g.device)
    if fingers["A"] != p.fingers or fingers["B"] != p.fingers:
        raise PairError(f"{p.name}: order gives {fingers['A']} fingers to A and "
                        f"{fingers['B']} to B, not {p.fingers} each")

    # Each drain (and each separate source, or in a shared row every source) region by
    # the gates on its two sides
    seen = environments(rows, p.devices, p.rail, common=p.shared)
    if seen["A"] != seen["B"]:
        shared = " sharing diffusion" if p.shared else ""
        raise PairError(f"{p.name}: the pattern{shared} cannot be balanced, because A's drain "
                        f"or source diffusions see {dict(seen['A'])} and B's see "
                        f"{dict(seen['B'])}")

    # Centroids in gate pitches and rows
    if p.pattern == "centroid":
        centre = centroids(rows)
        if centre["A"] != centre["B"]:
            raise PairError(f"{p.name}: order {'/'.join(p.unit_order())} puts the centroids of "
                            f"A and B apart, so it is no common centroid")


class PairLayout(RowsLayout):
    """The drawn rows of a pair and the places that a caller connects to."""

    def __init__(self, p: Pair):
        super().__init__(p, p.ports[:-1])

    def _join(self, first, second):
        """Join the second row to the first: the rail in Metal1, the rest by Metal3
        links placed as mirror images, so that both drains cross the same shapes."""
        p, c = self.p, self.cell
        width = first.width
        link = rule("M3.a") // 2

        # Sources over the outer rail columns, a common source at both ends
        sources = ["S", "S"] if p.source == "common" else ["SA", "SB"]
        for x, net in zip((first.centres[0], first.centres[-1]), sources):
            slot = next(n for n, (_, _, s) in enumerate(first.slots) if s == net)
            self._link(x, first.slots[slot], second.slots[slot])

        # Drains over the outer gate of the second row's outermost unit of each device
        drain_x = {}
        for device in DEVICES:
            active = [k for k, g in enumerate(second.gates) if g.device == device]
            k = min(active, key=lambda j: min(j, len(second.gates) - 1 - j))
            drain_x[device] = second.gate_x[k] + p.l // 2
            net = f"D{device}"
            self._link(drain_x[device], self.slot(first, net), self.slot(second, net))

        # Gates outside the rows, A on the left and B as its mirror image: a Metal2
        # arm from beside each bar's first contact passes over the rail column
        outside = first.centres[0] - link - rule("M3.b") - link - STRIP_WIDTH // 2
        for level in (0, 1):
            ends = []
            for place in (first, second):
                x0, low, x1, high = place.bars[level]
                centre = snap((low + high) // 2)
                if level == 0:
                    via, out = x0 + rule("M1.c1") - VIA1_AREA // 2, snap(outside)
                    c.add("m1", via - STACK_M1, low, x0 + GRID, high)
                else:
                    via, out = x1 - rule("M1.c1") + VIA1_AREA // 2, snap(width - outside)
                    c.add("m1", x1 - GRID, low, via + STACK_M1, high)
                self._stack(via, centre, "via1")
                self._stack(out, centre, "via2")
                arm = STACK_M2 // 2
                c.add("m2", min(via, out) - arm, centre - arm, max(via, out) + arm, centre + arm)
                ends.append(centre)
            at = out
            c.add("m3", at - link, ends[0] - STACK_M3, at + link, ends[1] + STACK_M3)


def schematic_devices(p: Pair):
    """Devices for the netlist template, from the parameters alone."""
    devices = [dict(name=f"XM{d}", d=f"D{d}", g=f"G{d}", s=p.source_net(d), b=p.rail,
                    model=p.model, w=p.w, l=p.l, m=p.fingers) for d in DEVICES]
    return devices + dummy_devices(p.layout_rows(), p.rail, p.model, p.w, p.l)

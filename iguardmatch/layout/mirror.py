"""Current mirror"""

from collections import Counter
from dataclasses import dataclass
from functools import cached_property

from .fingers import BUS_HEIGHT, FingerArray, MosKind, check_contacts
from .geometry import check_grid
from .rows import (PATTERNS, SHIELD_HEIGHT, Device, MatchError, RowSpec, RowsLayout, build_row,
                   centroids, dummy_devices, environments, spread, whole)

# Reference and output units
DEVICES = ("R", "O")


class MirrorError(MatchError):
    """A mirror that cannot be drawn matched."""


@dataclass(frozen=True)
class Mirror(MosKind):
    """Parameters of a current mirror; sizes in nanometres."""

    name: str
    kind: str           # "n" or "p"
    w: int              # finger width
    l: int              # gate length
    fingers: int        # fingers of the reference device
    ratio: int = 1      # output fingers for each reference finger
    cascode: bool = False
    pattern: str = "centroid"
    dummies: int = 1    # dummy gates at each end of every row
    order: str = ""     # units left to right, e.g. "ORO"
    shield: int = SHIELD_HEIGHT     # height of the outer buses

    def __post_init__(self):
        if self.pattern not in PATTERNS:
            raise MirrorError(f"{self.name}: pattern must be one of {', '.join(PATTERNS)}, "
                              f"not {self.pattern!r}")
        if not whole(self.fingers, 1):
            raise MirrorError(f"{self.name}: fingers must be a whole number of at least 1, "
                              f"not {self.fingers!r}")
        if not whole(self.ratio, 1):
            raise MirrorError(f"{self.name}: ratio must be a whole number of at least 1, "
                              f"not {self.ratio!r}")
        if not isinstance(self.cascode, bool):
            raise MirrorError(f"{self.name}: cascode must be true or false, not {self.cascode!r}")
        if not whole(self.dummies, 1):
            raise MirrorError(f"{self.name}: a matched mirror needs at least one dummy at each "
                              f"end of every row, not {self.dummies!r}")

        check_grid(self.shield, f"{self.name} shield height")
        if self.shield < BUS_HEIGHT:
            raise MirrorError(f"{self.name}: the outer buses must be at least as tall as "
                              f"the inner ones ({BUS_HEIGHT} nm), not {self.shield} nm")

        # Width, length and kind against the rules of one finger
        FingerArray(self.name, self.kind, self.w, self.l, 1, self.dummies)
        check_contacts(self.name, self.w)

        self.layout_rows()

    @cached_property
    def unit(self):
        """Fingers of one unit: two around a drain where such units balance, else one.
        When neither balances, the refusal of the first size tried stands."""
        sizes = (2, 1) if self.fingers % 2 == 0 else (1,)
        refusals = []
        for size in sizes:
            try:
                self.rows_of(size)
                return size
            except MirrorError as err:
                refusals.append(err)
        raise refusals[0]

    @property
    def ports(self):
        return ["IN", "OUT", "S", self.rail]

    def unit_order(self, unit=None):
        """Units of a row as a string of R (reference) and O (output)."""
        unit = unit or self.unit
        reference = self.fingers // unit
        output = self.ratio * reference
        if self.order:
            if set(self.order) - set(DEVICES):
                raise MirrorError(f"{self.name}: order {self.order!r} must hold only the "
                                  f"letters R and O")
            return self.order
        if self.pattern == "interdigitated":
            places = set(spread(reference, reference + output))
            return "".join("R" if k in places else "O" for k in range(reference + output))

        # Common centroid: one half, its mirror image, and an odd unit in the middle.
        # The next even finger count balances, in one-finger units if not in two.
        if reference % 2 and output % 2:
            raise MirrorError(
                f"{self.name}: {reference} reference and {output} output units cannot share "
                f"a centroid in one row, because both counts are odd; give the reference "
                f"an even finger count, for example {self.fingers + 1} fingers")
        half = (reference // 2, output // 2)
        places = set(spread(half[0], sum(half)))
        left = "".join("R" if k in places else "O" for k in range(sum(half)))
        middle = "R" if reference % 2 else ("O" if output % 2 else "")
        return left + middle + left[::-1]

    def row_specs(self, unit=None):
        """Devices and buses of each row, bottom up. The cascodes' sources are
        signal nets, so their row is tied and its end dummies leak nothing."""
        order = self.unit_order(unit)
        mirror = {"R": Device("IN", "IN", "S"), "O": Device("IN", "OUT", "S")}
        if not self.cascode:
            return [RowSpec(order, mirror, ("S", "IN", "OUT", "S"))]
        return [RowSpec(order, {"R": Device("X", "X", "S"), "O": Device("X", "Y", "S")},
                        ("S", "X", "Y", "S")),
                RowSpec(order, {"R": Device("IN", "IN", "X"), "O": Device("IN", "OUT", "Y")},
                        ("X", "IN", "OUT", "Y"), tied=True)]

    def layout_rows(self):
        """The gates and diffusion nets of every row, checked for balance."""
        return self.rows_of(self.unit)

    def rows_of(self, unit):
        """The rows drawn in units of the given fingers, checked for balance."""
        specs = self.row_specs(unit)
        rows = [build_row(spec.order, spec.devices, unit, self.dummies, self.rail, spec.tied)
                for spec in specs]
        for spec, row in zip(specs, rows):
            check_balance(self, [row], spec.devices, spec.order)
        return rows


def check_balance(p, rows, devices, order=None):
    """Refuse an order whose devices differ from the ratio in fingers or diffusion
    neighbours, or whose centroids differ in a common-centroid mirror."""
    order = order or p.unit_order()
    fingers = Counter(g.device for row in rows for g in row.gates if g.device)
    want = {"R": p.fingers, "O": p.ratio * p.fingers}
    if fingers["R"] != want["R"] or fingers["O"] != want["O"]:
        raise MirrorError(f"{p.name}: order {order} gives {fingers['R']} fingers to "
                          f"the reference and {fingers['O']} to the output, not "
                          f"{want['R']} and {want['O']}")

    # Each drain (and each own source) region by the gates on its two sides
    seen = environments(rows, devices, p.rail)
    scaled = Counter({key: count * p.ratio for key, count in seen["R"].items()})
    if scaled != seen["O"]:
        raise MirrorError(f"{p.name}: order {order} cannot be balanced, because the "
                          f"reference's diffusions see {dict(seen['R'])} and the output's "
                          f"{dict(seen['O'])}, not {p.ratio} times as many")

    # Centroids in gate pitches
    if p.pattern == "centroid":
        centre = centroids(rows)
        if centre["R"] != centre["O"]:
            raise MirrorError(f"{p.name}: order {order} puts the centroids of the "
                              f"reference and the output apart, so it is no common centroid")


class MirrorLayout(RowsLayout):
    """The drawn rows of a mirror, the cascodes above the mirror devices."""

    def __init__(self, p: Mirror):
        super().__init__(p, p.ports[:-1])

    def _join(self, first, second):
        """Carry each mirror device's drain up to the source bus of its cascode, the
        reference's at the left end and the output's as its mirror image at the right."""
        for x, net in ((first.centres[0], "X"), (first.centres[-1], "Y")):
            self._link(x, self.slot(first, net), self.slot(second, net))


def schematic_devices(p: Mirror):
    """Devices for the netlist template, from the parameters alone."""
    devices = []
    names = ("XR", "XO") if not p.cascode else ("XR", "XO", "XRC", "XOC")
    entries = [(letter, d) for spec in p.row_specs() for letter, d in spec.devices.items()]
    for name, (letter, d) in zip(names, entries):
        m = p.fingers * (p.ratio if letter == "O" else 1)
        devices.append(dict(name=name, d=d.drain, g=d.gate, s=d.source, b=p.rail,
                            model=p.model, w=p.w, l=p.l, m=m))
    return devices + dummy_devices(p.layout_rows(), p.rail, p.model, p.w, p.l)

"""Differential pair"""

from collections import Counter
from dataclasses import dataclass
from fractions import Fraction
from types import SimpleNamespace

from .fingers import (BUS_GAP, BUS_HEIGHT, STRIP_WIDTH, FingerArray, MosKind, area_span,
                      check_plan, poly_span, row_plan, snap)
from .geometry import Cell, check_grid
from .rules import GRID, RuleError, rule

PATTERNS = ("interdigitated", "centroid")
SOURCES = ("common", "separate")
DEVICES = ("A", "B")

# Gate contact levels under a row: gate A, gate B, then the dummies' rail bar
BAR_HEIGHT = rule("Cnt.a") + 2 * rule("M1.c1")
LEVEL_PITCH = BAR_HEIGHT + rule("M1.b")

# Source buses on both sides of the drain buses are made tall, so that each
# drain bus sees the same metal within Magic's 8 um fringe halo. With shields as
# low as the drain buses, the drain bus nearer the ring takes more capacitance.
SHIELD_HEIGHT = 2000

# Space between the rows of a two-row pair
ROW_GAP = 400

# Magic's via areas, each a cut and the border that Magic keeps around it
VIA1_AREA = rule("V1.a") + 2 * rule("M2.c")
VIA2_AREA = rule("V2.a") + 2 * rule("M3.c")

# Via stacks that join the rows: Metal1 past Via1 to its end cap, a Metal2 pad
# large enough for its area rule, and Metal3 past Via2 to its end cap
STACK_M1 = rule("V1.a") // 2 + rule("V1.c1")
STACK_M2 = 380
STACK_M3 = rule("V2.a") // 2 + rule("M3.c1")


def level_contact(level):
    """Lower edge of the poly contacts of a gate level, from the diffusion's lower edge."""
    return -rule("Gat.c") - rule("Cnt.d") - rule("Cnt.a") - level * LEVEL_PITCH


class PairError(ValueError):
    """A pair that cannot be drawn matched."""


@dataclass(frozen=True)
class Gate:
    device: str         # "A", "B", or "" for a dummy
    end: bool = False   # an end dummy rather than one between units


@dataclass(frozen=True)
class Row:
    gates: tuple        # Gate, left to right
    regions: tuple      # diffusion nets, one more than the gates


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

    def __post_init__(self):
        if self.pattern not in PATTERNS:
            raise PairError(f"{self.name}: pattern must be one of {', '.join(PATTERNS)}, "
                            f"not {self.pattern!r}")
        if self.source not in SOURCES:
            raise PairError(f"{self.name}: source must be 'common' or 'separate', "
                            f"not {self.source!r}")
        if not isinstance(self.fingers, int) or isinstance(self.fingers, bool) or self.fingers < 1:
            raise PairError(f"{self.name}: fingers must be a whole number of at least 1")
        if isinstance(self.rows, bool) or self.rows not in (1, 2):
            raise PairError(f"{self.name}: rows must be 1 or 2, not {self.rows!r}")
        if self.rows == 2 and self.pattern != "centroid":
            raise PairError(f"{self.name}: only a common-centroid pair is drawn in two rows")
        if not isinstance(self.dummies, int) or isinstance(self.dummies, bool) or self.dummies < 1:
            raise PairError(f"{self.name}: a matched pair needs at least one dummy at each "
                            f"end of every row, not {self.dummies!r}")
        if self.pattern == "centroid" and self.fingers % 2:
            raise PairError(f"{self.name}: a common centroid needs an even number of fingers "
                            f"a device, not {self.fingers}")

        check_grid(self.shield, f"{self.name} shield height")
        if self.shield < BUS_HEIGHT:
            raise PairError(f"{self.name}: the source shields must be at least as tall as "
                            f"the drain buses ({BUS_HEIGHT} nm), not {self.shield} nm")

        # Width, length and kind against the rules of one finger
        FingerArray(self.name, self.kind, self.w, self.l, 1, self.dummies)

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

    def layout_rows(self):
        """The gates and diffusion nets of every row, checked for balance."""
        rows = [self._row(order) for order in self.unit_order()]
        check_balance(self, rows)
        return rows

    def _row(self, order):
        """One row: each unit between two dummies, so that no diffusion is shared
        by two units. A shared source would carry two fingers' current where an
        end one carries one, and the device at the ends would gain on its partner."""
        gates, regions = [], []
        for n, device in enumerate(order):
            source, drain = self.source_net(device), f"D{device}"
            if self.unit == 2:
                nets = [source, drain, source]
            else:
                nets = [source, drain] if n % 2 == 0 else [drain, source]
            if regions:
                gates.append(Gate(""))
            regions.append(nets[0])
            for net in nets[1:]:
                gates.append(Gate(device))
                regions.append(net)

        # End dummies with the rail beyond them
        ends = [Gate("", end=True)] * self.dummies
        gates = ends + gates + ends
        regions = [self.rail] * self.dummies + regions + [self.rail] * self.dummies
        return Row(tuple(gates), tuple(regions))


def neighbour(gate, device):
    if not gate.device:
        return "dummy"
    return "own" if gate.device == device else "other"


def check_balance(p, rows):
    """Refuse a pattern whose devices differ in fingers, diffusion neighbours or centroid."""
    fingers = Counter(g.device for row in rows for g in row.gates if g.device)
    if fingers["A"] != p.fingers or fingers["B"] != p.fingers:
        raise PairError(f"{p.name}: order gives {fingers['A']} fingers to A and "
                        f"{fingers['B']} to B, not {p.fingers} each")

    # Each drain (and each separate source) region by the gates on its two sides
    seen = {d: Counter() for d in DEVICES}
    for row in rows:
        for j, net in enumerate(row.regions):
            device = net[-1] if net[0] in "DS" and net[-1] in DEVICES else ""
            if not device:
                continue
            left, right = row.gates[j - 1] if j else None, row.gates[j] if j < len(row.gates) else None
            sides = tuple(sorted(neighbour(g, device) for g in (left, right) if g))
            seen[device][(net[0], sides)] += 1
    if seen["A"] != seen["B"]:
        raise PairError(f"{p.name}: the pattern cannot be balanced, because A's drain or "
                        f"source diffusions see {dict(seen['A'])} and B's see {dict(seen['B'])}")

    # Centroids in gate pitches and rows
    if p.pattern == "centroid":
        centre = {}
        for d in DEVICES:
            places = [(k, i) for i, row in enumerate(rows)
                      for k, g in enumerate(row.gates) if g.device == d]
            centre[d] = tuple(Fraction(sum(x[n] for x in places), len(places)) for n in (0, 1))
        if centre["A"] != centre["B"]:
            raise PairError(f"{p.name}: order {'/'.join(p.unit_order())} puts the centroids of "
                            f"A and B apart, so it is no common centroid")


def check_pair_plan(p, gates):
    """Check the spacings that the pair adds to the finger plan."""
    plan = SimpleNamespace(name=p.name, l=p.l, gates=gates)
    check_plan(plan)
    end, pitch, width, pc_offset = row_plan(plan)
    pad_x0, pad_x1 = poly_span(0, p.l, pc_offset)
    checks = [
        ("Gat.b", pitch - pad_x1, "poly contact pad to a passing finger"),
        ("Gat.b", pitch + pad_x0 - p.l, "passing finger to a poly contact pad"),
        ("Gat.b", pitch + pad_x0 - pad_x1, "poly contact pads of neighbouring fingers"),
        ("M1.b", LEVEL_PITCH - BAR_HEIGHT, "gate bars of two levels"),
        ("M2.e", BUS_GAP, "bus space beside a source shield"),
        ("M2.d", STACK_M2 * STACK_M2, "Metal2 pad of a via stack"),
    ]
    for name, value, what in checks:
        if value < rule(name):
            raise RuleError(name, f"{p.name}: {what} is {value} nm, below {rule(name)} nm")


@dataclass
class RowPlace:
    """Where a drawn row put the shapes that the rows are joined at."""

    width: int
    gate_x: list
    centres: list
    regions: tuple
    gates: tuple
    bars: dict          # level -> (x0, low, x1, high)
    slots: list         # (low, height, net) of the buses, bottom up
    strip_high: int
    bottom: int
    top: int


class PairLayout:
    """The drawn rows of a pair and the places that a caller connects to."""

    def __init__(self, p: Pair):
        self.p = p
        self.cell = Cell(p.name)
        self.rail_columns = []      # (x0, x1, y_bottom) of Metal1 on the rail net
        rows = p.layout_rows()
        first = self._draw_row(rows[0], 0, labels=True)
        if p.rows == 2:
            second = self._draw_row(rows[1], first.top - first.bottom + ROW_GAP, labels=False)
            self._join(first, second)
        self.cell.ports = list(p.ports[:-1])

    def _draw_row(self, row, dy, labels):
        p, c = self.p, self.cell
        gates = len(row.gates)
        plan = SimpleNamespace(name=p.name, l=p.l, gates=gates)
        check_pair_plan(p, gates)
        cnt_a, cnt_c, cnt_f = rule("Cnt.a"), rule("Cnt.c"), rule("Cnt.f")
        end, pitch, width, pc_offset = row_plan(plan)
        w, l = p.w, p.l
        diff, dcont = ("ndiff", "ndc") if p.kind == "n" else ("pdiff", "pdc")

        # Place gates and diffusion contacts
        gate_x = [end + k * pitch for k in range(gates)]
        centres = [cnt_c + cnt_a // 2] + [x + l + cnt_f + cnt_a // 2 for x in gate_x]

        # Well around a PMOS row
        if p.kind == "p":
            nw_c = rule("NW.c")
            c.add("nwell", -nw_c, dy - nw_c, width + nw_c, dy + w + nw_c)

        # Diffusion and its contacts
        c.add(diff, 0, dy, width, dy + w)
        for x in centres:
            c.add(dcont, x - cnt_a // 2, dy + cnt_c, x + cnt_a // 2, dy + w - cnt_c)

        # Gate fingers down to the contact level of their net. Every active finger
        # carries one poly pad over both gate levels, so A's and B's poly are alike
        # and only the contact differs.
        levels = {"A": 0, "B": 1, "": 2}
        contacts = {level: [] for level in levels.values()}
        for x, gate in zip(gate_x, row.gates):
            level = levels[gate.device]
            lowest, highest = (1, 0) if gate.device else (2, 2)
            pad_low = level_contact(lowest) - rule("Cnt.d")
            pad_high = level_contact(highest) + cnt_a + rule("Cnt.d")
            pad_x0, pad_x1 = poly_span(x, l, pc_offset)
            c.add("poly", pad_x0, dy + pad_low, pad_x1, dy + pad_high)
            c.add("poly", x, dy + pad_high, x + l, dy + w + rule("Gat.c"))
            pc_low = level_contact(level)
            c.add("pc", x + pc_offset, dy + pc_low, x + pc_offset + cnt_a, dy + pc_low + cnt_a)
            contacts[level].append((x + pc_offset, pc_low))

        # Metal1 bars over the contacts of each level
        half = STRIP_WIDTH // 2
        bars = {}
        for level, places in contacts.items():
            pc_low = places[0][1]
            low, high = pc_low - rule("M1.c1"), pc_low + cnt_a + rule("M1.c1")
            # Span every active finger, so each drain strip ends over the same bar
            active = [x for x, g in zip(gate_x, row.gates) if g.device]
            x0 = min(active) + pc_offset - rule("M1.c1")
            x1 = max(active) + pc_offset + cnt_a + rule("M1.c1")
            if level == 2:
                x0, x1 = centres[0] - half, centres[-1] + half
            x0, x1 = area_span(x0, x1, high - low)
            c.add("m1", x0, dy + low, x1, dy + high)
            bars[level] = (x0, dy + low, x1, dy + high)
            if level < 2 and labels:
                first = min(x for x, _ in places)
                c.label("G" + DEVICES[level], "m1", first - rule("M1.c1") // 2 // GRID * GRID,
                        dy + snap((low + high) // 2))
        rail_low = bars[2][1] - dy

        # Buses above the row
        slot_nets = (["S", "DA", "DB", "S"] if p.source == "common" else ["SA", "DA", "DB", "SB"])
        heights = [p.shield, BUS_HEIGHT, BUS_HEIGHT, p.shield]
        slot_low = [w + rule("Gat.c") + 20 + sum(heights[:s]) + s * BUS_GAP for s in range(4)]
        for low, height in zip(slot_low, heights):
            c.add("m2", 0, dy + low, width, dy + low + height)

        # Metal1 strips with a via at each bus of their own net. Drain and source
        # strips alike run past the top bus, so both drain buses see strips on both edges.
        strip_low = cnt_c - rule("M1.c1")
        strip_high = w - cnt_c + rule("M1.c1")
        via = VIA1_AREA
        for x, net in zip(centres, row.regions):
            x0, x1 = x - half, x + half
            if net == p.rail:
                c.add("m1", x0, dy + rail_low, x1, dy + strip_high)
                if dy == 0:
                    self.rail_columns.append((x0, x1, dy + rail_low))
                continue
            c.add("m1", x0, dy + strip_low, x1, dy + slot_low[3] + heights[3])
            for low, height, slot_net in zip(slot_low, heights, slot_nets):
                if slot_net == net:
                    v0 = low + snap((height - via) // 2)
                    c.add("via1", x - via // 2, dy + v0, x + via // 2, dy + v0 + via)

        # Label each bus at the middle of the row, where the tail current of the
        # bench enters, so that no unit sits nearer the source port than its partner.
        # The label keeps off the vias, which lie on the bus's centre line.
        labelled = set()
        middle = snap(width // 2)
        for low, height, net in zip(slot_low, heights, slot_nets):
            if net in labelled or not labels:
                continue
            labelled.add(net)
            y = low + snap(height // 2)
            if height > 2 * via:
                y = low + snap((height - via) // 4)
            elif any(abs(x - middle) < via for x, n in zip(centres, row.regions) if n == net):
                middle += snap(pitch // 2)
            c.label(net, "m2", middle, dy + y)

        slots = [(dy + low, height, net) for low, height, net in zip(slot_low, heights, slot_nets)]
        return RowPlace(width, gate_x, centres, row.regions, row.gates, bars, slots,
                        dy + strip_high, dy + rail_low, dy + slot_low[3] + heights[3])

    def _join(self, first, second):
        """Join the second row to the first: the rail in Metal1, the rest by Metal3
        links placed as mirror images, so that both drains cross the same shapes."""
        p, c = self.p, self.cell
        half = STRIP_WIDTH // 2
        width = first.width
        link = rule("M3.a") // 2

        # Carry the second row's rail columns down to the first row's
        for x, net in zip(second.centres, second.regions):
            if net == p.rail:
                c.add("m1", x - half, first.strip_high - GRID, x + half, second.bottom + GRID)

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
            slot = 1 + DEVICES.index(device)
            self._link(drain_x[device], first.slots[slot], second.slots[slot])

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

    def _stack(self, x, y, via):
        """A via and the Metal2 pad around it, centred on (x, y)."""
        c = self.cell
        size, pad = (VIA1_AREA if via == "via1" else VIA2_AREA) // 2, STACK_M2 // 2
        c.add(via, x - size, y - size, x + size, y + size)
        c.add("m2", x - pad, y - pad, x + pad, y + pad)

    def _link(self, x, lower, upper):
        """A Metal3 link from the bus lower to the bus upper at x, with Via2 at each end."""
        c = self.cell
        x = snap(x)
        v2, link = VIA2_AREA // 2, rule("M3.a") // 2
        ends = [low + snap(height // 2) for low, height, _ in (lower, upper)]
        for y in ends:
            c.add("via2", x - v2, y - v2, x + v2, y + v2)
        c.add("m3", x - link, ends[0] - STACK_M3, x + link, ends[1] + STACK_M3)


def schematic_devices(p: Pair):
    """Devices for the netlist template, from the parameters alone."""
    devices = [dict(name=f"XM{d}", d=f"D{d}", g=f"G{d}", s=p.source_net(d), b=p.rail,
                    model=p.model, w=p.w, l=p.l, m=p.fingers) for d in DEVICES]

    # A dummy with a diffusion on a signal net is a real device that is held off;
    # one with both diffusions on the rail is shorted and LVS drops it
    held = Counter()
    for row in p.layout_rows():
        for k, gate in enumerate(row.gates):
            if gate.device:
                continue
            pair = tuple(sorted((row.regions[k], row.regions[k + 1])))
            if pair != (p.rail, p.rail):
                held[pair] += 1
    for n, ((d, s), m) in enumerate(sorted(held.items()), start=1):
        devices.append(dict(name=f"XMD{n}", d=d, g=p.rail, s=s, b=p.rail, model=p.model,
                            w=p.w, l=p.l, m=m))
    return devices

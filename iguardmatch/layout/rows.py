"""Matched device rows"""

from collections import Counter
from dataclasses import dataclass
from fractions import Fraction
from types import SimpleNamespace

from .fingers import (BUS_GAP, BUS_HEIGHT, STRIP_WIDTH, area_span, check_plan, poly_span,
                      row_plan, snap)
from .geometry import Cell
from .rules import GRID, RuleError, rule

PATTERNS = ("interdigitated", "centroid")

# Gate contact levels under a row: one for each gate net, then the dummies' rail bar
BAR_HEIGHT = rule("Cnt.a") + 2 * rule("M1.c1")
LEVEL_PITCH = BAR_HEIGHT + rule("M1.b")

# Source buses on both sides of the drain buses are made tall, so that each
# drain bus sees the same metal within Magic's 8 um fringe halo. With shields as
# low as the drain buses, the drain bus nearer the ring takes more capacitance.
SHIELD_HEIGHT = 2000

# Space between the rows of a two-row cell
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


class MatchError(ValueError):
    """A group of devices that cannot be drawn matched."""


@dataclass(frozen=True)
class Device:
    gate: str
    drain: str
    source: str
    length: int = 0     # gate length, or 0 for the length of the row


@dataclass(frozen=True)
class Gate:
    device: str         # letter of its device, or "" for a dummy
    end: bool = False   # an end dummy rather than one between units
    length: int = 0     # gate length, or 0 for the length of the row


@dataclass(frozen=True)
class Row:
    gates: tuple        # Gate, left to right
    regions: tuple      # diffusion nets, one more than the gates


@dataclass(frozen=True)
class RowSpec:
    order: str          # units left to right, one letter each
    devices: dict       # letter -> Device
    slots: tuple        # nets of the buses, bottom up
    tied: bool = False  # end dummies sit on the net of their unit, not on the rail
    shared: bool = False    # units share diffusion, with dummies only at the row ends
    heights: tuple = ()     # bus heights, bottom up; default: shields outside two buses
    links: tuple = ()       # gate nets that a caller joins to their bus, not by the drain strips
    mirrored: tuple = ()    # (left, right) gate nets sharing a level, each bar on its own half


def build_row(order, devices, unit, dummies, rail, tied=False, shared=False):
    """One row: each unit between two dummies, so that no diffusion is shared
    by two units. A shared source would carry two fingers' current where an
    end one carries one, and the device at the ends would gain on its partner.

    A tied row puts the diffusion beyond each end dummy on the net of the unit
    next to it. An end dummy between a signal source and the rail leaks, and
    at ff and 125 C that leak is a fraction of a percent of a weakly inverted
    unit's current, added to the device at the ends only.

    A shared row puts the units side by side on one diffusion, each turned so
    that it meets its neighbour on a common net, and has dummies only at its ends."""
    if shared:
        gates, regions = shared_row(order, devices, unit)
    else:
        gates, regions = split_row(order, devices, unit)

    # End dummies with the rail beyond them
    ends = [Gate("", end=True, length=gates[0].length)] * dummies
    last = [Gate("", end=True, length=gates[-1].length)] * dummies
    gates = ends + gates + last
    left, right = (regions[0], regions[-1]) if tied else (rail, rail)
    regions = [left] * dummies + regions + [right] * dummies
    return Row(tuple(gates), tuple(regions))


def split_row(order, devices, unit):
    """Gates and diffusion nets of units parted by dummies."""
    gates, regions = [], []
    count = len(order)
    for n, letter in enumerate(order):
        source, drain = devices[letter].source, devices[letter].drain
        # Turn one-finger units about the middle, so that both ends are sources
        turned = n % 2 if n <= count // 2 else 1 - (count - 1 - n) % 2
        if unit == 2:
            nets = [source, drain, source]
        else:
            nets = [drain, source] if turned else [source, drain]
        if regions:
            gates.append(Gate("", length=devices[letter].length))
        regions.append(nets[0])
        for net in nets[1:]:
            gates.append(Gate(letter, length=devices[letter].length))
            regions.append(net)
    return gates, regions


def shared_row(order, devices, unit):
    """Gates and diffusion nets of units that share diffusion with their neighbours.
    The first unit is tried with its source and then with its drain on the left."""
    turns = []
    for first in (0, 1):
        regions = []
        for letter in order:
            d = devices[letter]
            ways = [[d.source, d.drain, d.source]] if unit == 2 else [[d.source, d.drain],
                                                                       [d.drain, d.source]]
            if not regions:
                regions = list(ways[first % len(ways)])
                continue
            nets = next((way for way in ways if way[0] == regions[-1]), None)
            if nets is None:
                turns.append((regions[-1], letter))
                break
            regions += nets[1:]
        else:
            gates = [Gate(letter, length=devices[letter].length)
                     for letter in order for _ in range(unit)]
            return gates, regions
    net, letter = turns[0]
    raise MatchError(f"units cannot share diffusion in the order {order}, because a unit of "
                     f"{letter} has no diffusion on {net}, the net of the unit before it")


def spread(count, total):
    """Places of count items spread evenly over total slots."""
    return [(2 * k + 1) * total // (2 * count) for k in range(count)]


def whole(value, least):
    """True for an int (not a bool) of at least least."""
    return isinstance(value, int) and not isinstance(value, bool) and value >= least


def neighbour(gate, letter, beyond, rail):
    """Class of a gate beside a region; a dummy with the rail beyond it leaks."""
    if not gate.device:
        return "dummy to rail" if beyond == rail else "dummy"
    return "own" if gate.device == letter else "other"


def environments(rows, devices, rail, common=False):
    """Each device's drain and own source regions by the gates on their two sides.
    A region beyond an end dummy, next to no active gate, is left out. With common,
    a source of several devices counts too, for each device beside it: in a shared
    row a source between two units carries both units' current."""
    seen = {letter: Counter() for letter in devices}
    shared = Counter(d.source for d in devices.values())
    for row in rows:
        for j, net in enumerate(row.regions):
            for letter, d in devices.items():
                left = row.gates[j - 1] if j else None
                right = row.gates[j] if j < len(row.gates) else None
                beside = any(g and g.device == letter for g in (left, right))
                if net == d.drain:
                    role = "D"
                elif net == d.source and shared[net] == 1:
                    role = "S"
                elif net == d.source and common and beside:
                    role = "S"
                else:
                    continue
                if not any(g and g.device for g in (left, right)):
                    continue
                beyond = (row.regions[j - 1] if j else None,
                          row.regions[j + 1] if j + 1 < len(row.regions) else None)
                sides = tuple(sorted(neighbour(g, letter, far, rail)
                                     for g, far in zip((left, right), beyond) if g))
                seen[letter][(role, sides)] += 1
    return seen


def centroids(rows):
    """Centroid of each device's gates, in gate pitches and rows."""
    places = {}
    for i, row in enumerate(rows):
        for k, g in enumerate(row.gates):
            if g.device:
                places.setdefault(g.device, []).append((k, i))
    return {letter: tuple(Fraction(sum(x[n] for x in spots), len(spots)) for n in (0, 1))
            for letter, spots in places.items()}


def held_dummies(rows, rail):
    """Dummies with a signal net on a diffusion, counted by their diffusion nets.

    A dummy with a diffusion on a signal net is a real device that is held off;
    one with both diffusions on the rail is shorted and LVS drops it."""
    held = Counter()
    for row in rows:
        for k, gate in enumerate(row.gates):
            if gate.device:
                continue
            pair = tuple(sorted((row.regions[k], row.regions[k + 1])))
            if pair != (rail, rail):
                held[pair] += 1
    return held


def dummy_devices(rows, rail, model, w, l):
    """Netlist entries of the held-off dummies."""
    return [dict(name=f"XMD{n}", d=d, g=rail, s=s, b=rail, model=model, w=w, l=l, m=m)
            for n, ((d, s), m) in enumerate(sorted(held_dummies(rows, rail).items()), start=1)]


def gate_levels(spec):
    """Contact level of each gate net of a row; the rail takes the next one.
    A mirrored pair of nets shares the level of the first of the two."""
    images = dict(spec.mirrored)
    images.update((right, left) for left, right in spec.mirrored)
    levels = {}
    for device in spec.devices.values():
        if device.gate not in levels:
            image = images.get(device.gate)
            levels[device.gate] = levels.get(image, len(set(levels.values())))
    return levels


def level_count(spec):
    """Gate levels of a row, which is also the rail's level."""
    return len(set(gate_levels(spec).values()))


def row_bottom(spec):
    """Lower edge of a row's rail bar, from the diffusion's lower edge."""
    return level_contact(level_count(spec)) - rule("M1.c1")


def check_row_plan(p, gates):
    """Check the spacings that the matched rows add to the finger plan."""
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


def check_lengths(p, lengths):
    """Check the poly of neighbouring fingers of different gate lengths."""
    space = 2 * rule("Cnt.f") + rule("Cnt.a")
    for left, right in sorted(set(zip(lengths, lengths[1:]))):
        if left == right:
            continue
        left_pad = poly_span(0, left, snap((left - rule("Cnt.a")) // 2))
        right_x = left + space
        right_pad = poly_span(right_x, right, snap((right - rule("Cnt.a")) // 2))
        checks = [
            (right_x - left_pad[1], "poly contact pad to a passing finger"),
            (right_pad[0] - left, "passing finger to a poly contact pad"),
            (right_pad[0] - left_pad[1], "poly contact pads of neighbouring fingers"),
        ]
        for value, what in checks:
            if value < rule("Gat.b"):
                raise RuleError("Gat.b", f"{p.name}: {what} of {left} and {right} nm gates "
                                f"is {value} nm, below {rule('Gat.b')} nm")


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


class RowsLayout:
    """Rows of matched devices, stacked bottom up; a subclass joins them."""

    def __init__(self, p, ports):
        self.p = p
        self.cell = Cell(p.name)
        self.rail_columns = []      # (x0, x1, y_bottom) of Metal1 on the rail net
        self.unlabelled = list(ports)
        self.places = []
        dy = 0
        for spec, row in zip(p.row_specs(), p.layout_rows()):
            if self.places:
                dy = self.places[-1].top + ROW_GAP - row_bottom(spec)
            self.places.append(self._draw_row(spec, row, dy))
        for first, second in zip(self.places, self.places[1:]):
            self._carry_rail(first, second)
            self._join(first, second)
        self.cell.ports = list(ports)

    def _join(self, first, second):
        raise MatchError(f"{self.p.name}: this cell is drawn in one row")

    def _label(self, net):
        """True once for each port net: the first shape drawn on it takes the label."""
        if net in self.unlabelled:
            self.unlabelled.remove(net)
            return True
        return False

    def _draw_row(self, spec, row, dy):
        p, c = self.p, self.cell
        gates = len(row.gates)
        plan = SimpleNamespace(name=p.name, l=p.l, gates=gates)
        check_row_plan(p, gates)
        for length in sorted({g.length for g in row.gates} - {0, p.l}):
            check_row_plan(SimpleNamespace(name=p.name, l=length), gates)
        check_lengths(p, [g.length or p.l for g in row.gates])
        cnt_a, cnt_c, cnt_f = rule("Cnt.a"), rule("Cnt.c"), rule("Cnt.f")
        end, pitch, width, pc_offset = row_plan(plan)
        w, l = p.w, p.l
        diff, dcont = ("ndiff", "ndc") if p.kind == "n" else ("pdiff", "pdc")
        lengths = [g.length or l for g in row.gates]
        width += sum(lengths) - gates * l

        # Gate nets in the order of their devices, then the rail
        levels = gate_levels(spec)
        rail_level = level_count(spec)
        lowest = rail_level - 1

        # Place gates and diffusion contacts
        gate_x = [end + k * pitch for k in range(gates)]
        centres = [cnt_c + cnt_a // 2] + [x + l + cnt_f + cnt_a // 2 for x in gate_x]

        # Well around a PMOS row
        if p.kind == "p":
            nw_c = rule("NW.c")
            c.add("nwell", -nw_c, dy - nw_c, width + nw_c, dy + w + nw_c)

        # Shift the gates that follow a gate of another length
        if len(set(lengths)) > 1:
            gate_x = [end + sum(lengths[:k]) + k * (pitch - l) for k in range(gates)]
            centres = [cnt_c + cnt_a // 2] + [x + length + cnt_f + cnt_a // 2
                                              for x, length in zip(gate_x, lengths)]
        offsets = [snap((length - cnt_a) // 2) for length in lengths]

        # Diffusion and its contacts
        c.add(diff, 0, dy, width, dy + w)
        for x in centres:
            c.add(dcont, x - cnt_a // 2, dy + cnt_c, x + cnt_a // 2, dy + w - cnt_c)

        # Gate fingers down to the contact level of their net. Every active finger
        # carries one poly pad over all gate levels, so the fingers of every device
        # are alike and only the contact differs. Inside the loop l and pc_offset are
        # the gate's own, so that a row of several gate lengths draws each to size.
        contacts = {level: [] for level in range(rail_level + 1)}
        for x, gate, l, pc_offset in zip(gate_x, row.gates, lengths, offsets):
            if gate.device:
                level = levels[spec.devices[gate.device].gate]
                reach = (lowest, 0)
            else:
                level, reach = rail_level, (rail_level, rail_level)
            pad_low = level_contact(reach[0]) - rule("Cnt.d")
            pad_high = level_contact(reach[1]) + cnt_a + rule("Cnt.d")
            pad_x0, pad_x1 = poly_span(x, l, pc_offset)
            c.add("poly", pad_x0, dy + pad_low, pad_x1, dy + pad_high)
            c.add("poly", x, dy + pad_high, x + l, dy + w + rule("Gat.c"))
            pc_low = level_contact(level)
            c.add("pc", x + pc_offset, dy + pc_low, x + pc_offset + cnt_a, dy + pc_low + cnt_a)
            contacts[level].append((x + pc_offset, pc_low))

        # Metal1 bars over the contacts of each level. A level shared by a mirrored
        # pair of nets has one bar on each half, the right one the left one's image.
        half = STRIP_WIDTH // 2
        bars = {}
        nets = {level: net for net, level in levels.items()}
        pairs = {levels[left]: (left, right) for left, right in spec.mirrored}
        active = [x + offset for x, g, offset in zip(gate_x, row.gates, offsets) if g.device]
        margin = rule("M1.c1") // 2 // GRID * GRID
        for level, places in contacts.items():
            pc_low = places[0][1]
            low, high = pc_low - rule("M1.c1"), pc_low + cnt_a + rule("M1.c1")

            # Span every active finger of the bar's half, or of the row, so each drain
            # strip ends over the same bar
            if level == rail_level:
                spans = [(p.rail, active)]
            elif level in pairs:
                left, right = pairs[level]
                spans = [(left, [x for x in active if x < width // 2]),
                         (right, [x for x in active if x > width // 2])]
            else:
                spans = [(nets[level], active)]
            drawn = []
            for n, (net, own) in enumerate(spans):
                x0 = min(own) - rule("M1.c1")
                x1 = max(own) + cnt_a + rule("M1.c1")
                if level == rail_level:
                    x0, x1 = centres[0] - half, centres[-1] + half
                x0, x1 = area_span(x0, x1, high - low)
                c.add("m1", x0, dy + low, x1, dy + high)
                drawn += [x0, x1]
                if level == rail_level or net in spec.slots or not self._label(net):
                    continue

                # Label the left net at its first contact and the right one at its image
                xs = [x for x, _ in places if min(own) <= x <= max(own)]
                x = min(xs) - margin if n == 0 else max(xs) + cnt_a + margin
                c.label(net, "m1", x, dy + snap((low + high) // 2))
            bars[level] = (min(drawn), dy + low, max(drawn), dy + high)
        rail_low = bars[rail_level][1] - dy
        if spec.tied and dy == 0:
            self.rail_columns += [(x - half, x + half, rail_low) for x in (centres[0], centres[-1])]

        # Buses above the row
        heights = list(spec.heights) or [p.shield, BUS_HEIGHT, BUS_HEIGHT, p.shield]
        slot_low = [w + rule("Gat.c") + 20 + sum(heights[:s]) + s * BUS_GAP
                    for s in range(len(heights))]
        bus_top = slot_low[-1] + heights[-1]
        for low, height in zip(slot_low, heights):
            c.add("m2", 0, dy + low, width, dy + low + height)

        # Metal1 strips with a via at each bus of their own net. Drain and source
        # strips alike run past the top bus, so both drain buses see strips on both edges.
        # A drain that is also a gate net (a diode) runs down to its gate bar.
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
            bottom = dy + strip_low
            if net in levels and net not in spec.links:
                if levels[net] != 0:
                    raise MatchError(f"{p.name}: a diode-connected device must have its "
                                     f"gate on the first level, not {net}")
                bottom = bars[0][3] - GRID
            c.add("m1", x0, bottom, x1, dy + slot_low[3] + heights[3])
            for low, height, slot_net in zip(slot_low, heights, spec.slots):
                if slot_net == net:
                    v0 = low + snap((height - via) // 2)
                    c.add("via1", x - via // 2, dy + v0, x + via // 2, dy + v0 + via)
            # Carry the strip on past a fourth bus to the top of the stack
            if len(heights) > 4:
                c.add("m1", x0, dy + slot_low[3], x1, dy + bus_top)

        # Label each bus at the middle of the row, where the tail current of a
        # bench enters, so that no unit sits nearer the source port than its partner.
        # The label keeps off the vias, which lie on the bus's centre line.
        middle = snap(width // 2)
        for low, height, net in zip(slot_low, heights, spec.slots):
            if not self._label(net):
                continue
            y = low + snap(height // 2)
            if height > 2 * via:
                y = low + snap((height - via) // 4)
            elif any(abs(x - middle) < via for x, n in zip(centres, row.regions) if n == net):
                middle += snap(pitch // 2)
            c.label(net, "m2", middle, dy + y)

        slots = [(dy + low, height, net) for low, height, net in zip(slot_low, heights, spec.slots)]
        return RowPlace(width, gate_x, centres, row.regions, row.gates, bars, slots,
                        dy + strip_high, dy + rail_low, dy + bus_top)

    def _carry_rail(self, first, second):
        """Carry the first row's rail columns up to the second row's rail bar."""
        half = STRIP_WIDTH // 2
        if not any(net == self.p.rail for net in first.regions):
            raise MatchError(f"{self.p.name}: the lower row has no rail column to carry up")
        for x, net in zip(first.centres, first.regions):
            if net == self.p.rail:
                self.cell.add("m1", x - half, first.strip_high - GRID, x + half,
                              second.bottom + GRID)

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

    @staticmethod
    def slot(place, net):
        return next(s for s in place.slots if s[2] == net)

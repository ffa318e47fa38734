"""Rows of mirrored device groups"""

from collections import Counter
from dataclasses import dataclass

from .fingers import BUS_HEIGHT, STRIP_WIDTH, FingerArray, MosKind, check_contacts
from .geometry import Rect, check_grid
from .rows import (SHIELD_HEIGHT, STACK_M1, STACK_M3, VIA1_AREA, VIA2_AREA, Device, MatchError,
                   RowSpec, RowsLayout, build_row, environments, gate_levels, snap, whole)
from .rules import rule


class GroupError(MatchError):
    """A row of groups that cannot be drawn matched."""


@dataclass(frozen=True)
class Group:
    """Two devices that match each other as mirror images; sizes in nanometres."""

    name: str
    l: int              # gate length
    left: str           # letter of the device on the left half
    right: str          # letter of its mirror image on the right half
    devices: dict       # letter -> Device


@dataclass(frozen=True)
class GroupRow(MosKind):
    """Parameters of one row of groups, each placed as mirror images about the middle."""

    name: str
    kind: str           # "n" or "p"
    w: int              # finger width of every group
    groups: tuple       # Group, innermost first
    order: str = ""     # units left to right, one letter each; default from the groups
    dummies: int = 1    # dummy gates at each end of the row
    shared: bool = False
    low_shields: bool = False
    shield: int = SHIELD_HEIGHT     # height of the outer source shields
    fingers: tuple = ()             # fingers of each group's devices, default 1

    def __post_init__(self):
        if not self.groups:
            raise GroupError(f"{self.name}: a row of groups needs at least one group")
        letters = [letter for g in self.groups for letter in (g.left, g.right)]
        if len(set(letters)) != len(letters) or any(len(x) != 1 for x in letters):
            raise GroupError(f"{self.name}: every device needs a letter of its own, "
                             f"not {' '.join(letters)}")
        for option in ("shared", "low_shields"):
            if not isinstance(getattr(self, option), bool):
                raise GroupError(f"{self.name}: {option} must be true or false, "
                                 f"not {getattr(self, option)!r}")
        if not whole(self.dummies, 1):
            raise GroupError(f"{self.name}: a matched row needs at least one dummy at each "
                             f"end, not {self.dummies!r}")
        if self.fingers and (len(self.fingers) != len(self.groups)
                             or not all(whole(f, 1) for f in self.fingers)):
            raise GroupError(f"{self.name}: fingers must give a whole number of at least 1 "
                             f"for each of the {len(self.groups)} groups")
        check_grid(self.shield, f"{self.name} shield height")
        if self.shield < BUS_HEIGHT:
            raise GroupError(f"{self.name}: the source shields must be at least as tall as "
                             f"the drain buses ({BUS_HEIGHT} nm), not {self.shield} nm")

        # Width, lengths and kind against the rules of one finger
        for g in self.groups:
            FingerArray(self.name, self.kind, self.w, g.l, 1, self.dummies)
        check_contacts(self.name, self.w)
        self.partners()
        self.layout_rows()

    @property
    def l(self):
        return self.groups[0].l

    @property
    def devices(self):
        """Every device of the row by its letter, with its group's gate length. The left
        devices come outermost group first and the right ones innermost first, so that
        the gate levels under the row, which follow this order, are mirror images too."""
        out = {}
        for g in self.groups[::-1]:
            d = g.devices[g.left]
            out[g.left] = Device(d.gate, d.drain, d.source, g.l)
        for g in self.groups:
            d = g.devices[g.right]
            out[g.right] = Device(d.gate, d.drain, d.source, g.l)
        return out

    def group_of(self, letter):
        return next(g for g in self.groups if letter in (g.left, g.right))

    def partners(self):
        """Mirror image of every letter and of every net of the row."""
        letters, nets = {}, {}
        for g in self.groups:
            letters.update({g.left: g.right, g.right: g.left})
            left, right = g.devices[g.left], g.devices[g.right]
            for role in ("gate", "drain", "source"):
                a, b = getattr(left, role), getattr(right, role)
                for net, image in ((a, b), (b, a)):
                    if nets.setdefault(net, image) != image:
                        raise GroupError(f"{self.name}: net {net} of group {g.name} would be "
                                         f"the mirror image of both {nets[net]} and {image}")
        return letters, nets

    def unit_order(self):
        """Units left to right: the given order, or the groups nested about the middle,
        the first group innermost."""
        if self.order:
            unknown = set(self.order) - set(self.devices)
            if unknown:
                raise GroupError(f"{self.name}: order {self.order!r} holds letters of no "
                                 f"group: {''.join(sorted(unknown))}")
            return self.order
        counts = self.fingers or (1,) * len(self.groups)
        left = "".join(g.left * count for g, count in zip(reversed(self.groups),
                                                          reversed(counts)))
        letters, _ = self.partners()
        return left + "".join(letters[x] for x in reversed(left))

    @property
    def ports(self):
        """Drains, then gates, then sources, each in the order of the groups; the rail last."""
        nets = []
        for role in ("drain", "gate", "source"):
            for g in self.groups:
                for letter in (g.left, g.right):
                    net = getattr(g.devices[letter], role)
                    if net not in nets and net != self.rail:
                        nets.append(net)
        return nets + [self.rail]

    def drains(self):
        """Drain nets of the left and of the right half, innermost group first."""
        left = []
        for g in self.groups:
            net = g.devices[g.left].drain
            if net not in left:
                left.append(net)
        _, nets = self.partners()
        return left, [nets[net] for net in left]

    def row_spec(self):
        """Devices and buses of the row. The buses form a mirror image about the middle
        one, so that each drain bus has a source shield on both sides and its mirror
        image sees the same nets."""
        sources = []
        for g in self.groups:
            net = g.devices[g.left].source
            if net not in sources:
                sources.append(net)
        outer, middle = sources[0], sources[-1]
        left, right = self.drains()
        slots = [outer]
        for net in left[::-1] + right:
            slots += [net, middle]
        slots[-1] = outer
        heights = [BUS_HEIGHT] * len(slots)
        if not self.low_shields:
            heights[0] = heights[-1] = self.shield

        # Drains that are gates of the other half, as in a cross-coupled pair
        gates = {d.gate for d in self.devices.values()}
        links = tuple(net for net in left + right if net in gates)
        return RowSpec(self.unit_order(), self.devices, tuple(slots), False, self.shared,
                       tuple(heights), links, self.mirrored_gates())

    def mirrored_gates(self):
        """Pairs of gate nets, left half first, that can share a gate level. Each net
        has its gates on one half only, and its mirror image is another net."""
        order = self.unit_order()
        halves = [{self.devices[x].gate for x in part}
                  for part in (order[:len(order) // 2], order[len(order) // 2:])]
        letters, _ = self.partners()
        pairs = []
        for letter in order[:len(order) // 2]:
            pair = (self.devices[letter].gate, self.devices[letters[letter]].gate)
            if pair[0] in halves[1] or pair[1] in halves[0] or pair in pairs:
                continue
            pairs.append(pair)
        return tuple(pairs)

    def row_specs(self):
        return [self.row_spec()]

    def layout_rows(self):
        spec = self.row_spec()
        try:
            rows = [build_row(spec.order, spec.devices, 1, self.dummies, self.rail,
                              shared=spec.shared)]
        except MatchError as err:
            raise GroupError(f"{self.name}: {err}") from None
        check_balance(self, rows)
        return rows


def check_balance(p, rows):
    """Refuse a row whose groups differ in the diffusion neighbours of their two devices,
    or that is no mirror image about its middle."""
    letters, nets = p.partners()
    row = rows[0]

    # Neighbours of each group's two devices
    seen = environments(rows, p.devices, p.rail, common=p.shared)
    for g in p.groups:
        if seen[g.left] != seen[g.right]:
            raise GroupError(f"{p.name}: group {g.name} cannot be balanced, because "
                             f"{g.left}'s drain or source diffusions see {dict(seen[g.left])} "
                             f"and {g.right}'s see {dict(seen[g.right])}")

    # Mirror image of units and of diffusion nets
    gates, regions = row.gates, row.regions
    for k, gate in enumerate(gates):
        image = gates[len(gates) - 1 - k]
        if letters.get(gate.device, "") != image.device:
            what = f"{gate.device} of group {p.group_of(gate.device).name}" if gate.device \
                else "a dummy"
            raise GroupError(f"{p.name}: the groups are no mirror images about the middle of "
                             f"the row, because {what} at gate {k} faces "
                             f"{image.device or 'a dummy'} at gate {len(gates) - 1 - k}")
    for j, net in enumerate(regions):
        image = regions[len(regions) - 1 - j]
        if nets.get(net, net) != image:
            raise GroupError(f"{p.name}: the groups are no mirror images about the middle of "
                             f"the row, because diffusion {j} on {net} faces {image}")


class GroupLayout(RowsLayout):
    """The drawn row of groups, with each cross-coupled gate joined to its drain bus."""

    def __init__(self, p: GroupRow):
        super().__init__(p, p.ports[:-1])
        self._raise_rail(self.places[0])
        self._join_gates(self.places[0], self.p.row_spec())

    def _raise_rail(self, place):
        """Join the rail regions to the rail bus. The row draws every rail region as a
        column down to the dummies' bar, which suits the ends, but a column beside an
        active gate would cross or crowd the gate bars, so it is replaced by a strip up
        to the bus."""
        p, c = self.p, self.cell
        if p.rail not in [net for _, _, net in place.slots]:
            return
        half, via = STRIP_WIDTH // 2, VIA1_AREA // 2
        low, height, _ = self.slot(place, p.rail)
        y = low + snap((height - VIA1_AREA) // 2) + via
        dy = place.strip_high - p.w + rule("Cnt.c") - rule("M1.c1")
        strip_low = dy + rule("Cnt.c") - rule("M1.c1")
        # The dummies beside the outermost active gates bound the gate bars
        active = [k for k, g in enumerate(place.gates) if g.device]
        low, high = place.gate_x[active[0] - 1], place.gate_x[active[-1] + 1]
        for x, net in zip(place.centres, place.regions):
            if net != p.rail:
                continue
            x0, x1 = x - half, x + half
            if low < x < high:
                c.rects.remove(Rect("m1", x0, place.bottom, x1, place.strip_high))
                self.rail_columns.remove((x0, x1, place.bottom))
            c.add("m1", x0, strip_low, x1, place.top)
            c.add("via1", x - via, y - via, x + via, y + via)

    def _join_gates(self, place, spec):
        """Join each gate bar that is a drain net to its bus by a Metal3 link over the
        outermost active gate on the bar's half, or on its drain's half for a bar across
        the row. Every link spans all linked bars and the buses, so the links of a net
        and of its mirror image cross the same shapes."""
        p, c = self.p, self.cell
        if not spec.links:
            return
        levels = gate_levels(spec)
        active = [k for k, g in enumerate(place.gates) if g.device]
        middle = {net: snap(sum(place.bars[levels[net]][1::2]) // 2) for net in spec.links}
        lowest = min(middle.values()) - STACK_M3
        link, v2 = rule("M3.a") // 2, VIA2_AREA // 2
        left, _ = p.drains()
        on_left = {net: net in left for net in spec.links}
        for first, second in spec.mirrored:
            on_left.update({first: True, second: False})
        for net in spec.links:
            k = active[0] if on_left[net] else active[-1]
            x = snap(place.gate_x[k] + (place.gates[k].length or p.l) // 2)
            _, low, _, high = place.bars[levels[net]]
            c.add("m1", x - STACK_M1, low, x + STACK_M1, high)
            self._stack(x, middle[net], "via1")
            self._stack(x, middle[net], "via2")
            low, height, _ = self.slot(place, net)
            y = low + snap(height // 2)
            c.add("via2", x - v2, y - v2, x + v2, y + v2)
            c.add("m3", x - link, lowest, x + link, place.top)


def schematic_devices(p: GroupRow):
    """Devices for the netlist template, from the parameters alone. A dummy whose
    diffusion on either side is a signal net is held off, so it is listed, with the
    gate length of the unit beside it."""
    fingers = Counter(p.unit_order())
    devices = []
    for g in p.groups:
        for letter in (g.left, g.right):
            d = g.devices[letter]
            devices.append(dict(name=f"X{letter}", d=d.drain, g=d.gate, s=d.source, b=p.rail,
                                model=p.model, w=p.w, l=g.l, m=fingers[letter]))
    held = Counter()
    for row in p.layout_rows():
        for k, gate in enumerate(row.gates):
            nets = tuple(sorted((row.regions[k], row.regions[k + 1])))
            if not gate.device and nets != (p.rail, p.rail):
                held[(nets, gate.length)] += 1
    for n, (((d, s), length), m) in enumerate(sorted(held.items()), start=1):
        devices.append(dict(name=f"XMD{n}", d=d, g=p.rail, s=s, b=p.rail, model=p.model,
                            w=p.w, l=length, m=m))
    return devices

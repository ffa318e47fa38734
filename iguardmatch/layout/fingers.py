"""MOS finger array"""

from dataclasses import dataclass

from .geometry import Cell, check_grid
from .rules import GRID, RuleError, rule

MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
RAILS = {"n": "VSS", "p": "VDD"}

# Vertical plan, relative to the bottom edge of the diffusion
BUS_HEIGHT = 300        # Metal2 source and drain buses
BUS_GAP = 250           # Metal2 space between the buses
STRIP_WIDTH = rule("V1.a") + 2 * rule("V1.c")
BAR_GAP = 250           # Metal1 space between the gate bar and the tap row

# Narrowest finger that holds its diffusion contacts
CONTACT_WIDTH = rule("Cnt.a") + 2 * rule("Cnt.c")


def contact_gap(w=None):
    """Space from a diffusion contact to the gate. A finger narrower than its contacts
    gets a wider pad of Activ around each contact, and the pad must keep Gat.d from
    the gate poly, so its contacts move further out."""
    if w is None or w >= CONTACT_WIDTH:
        return rule("Cnt.f")
    return max(rule("Cnt.f"), rule("Cnt.c") + rule("Gat.d"))


def check_contacts(name, w):
    """Refuse a finger too narrow for its contacts, in a generator that has no pads."""
    if w < CONTACT_WIDTH:
        raise RuleError("Cnt.c", f"{name}: finger width {w} nm leaves no room for a contact "
                        f"with its Activ enclosure ({CONTACT_WIDTH} nm needed)")


def row_plan(p):
    """End diffusion, gate pitch, row width and poly contact offset of a row."""
    cnt_a, cnt_c = rule("Cnt.a"), rule("Cnt.c")
    cnt_f = contact_gap(getattr(p, "w", None))
    end = cnt_c + cnt_a + cnt_f
    pitch = p.l + 2 * cnt_f + cnt_a
    width = 2 * end + p.gates * p.l + (p.gates - 1) * (pitch - p.l)
    pc_offset = snap((p.l - cnt_a) // 2)
    return end, pitch, width, pc_offset


def poly_span(x, l, pc_offset):
    """Left and right edges of the poly that holds a gate's contact."""
    return (min(x, x + pc_offset - rule("Cnt.d")),
            max(x + l, x + pc_offset + rule("Cnt.a") + rule("Cnt.d")))


def check_plan(p):
    """Check the fixed spacings of the plan against the rules they must meet."""
    cnt_a, cnt_c = rule("Cnt.a"), rule("Cnt.c")
    end, pitch, width, pc_offset = row_plan(p)
    via = rule("V1.a") + 2 * rule("M2.c")

    # Poly pad of a dummy next to the poly bar of the first active gate
    pad_gap = poly_span(pitch, p.l, pc_offset)[0] - poly_span(0, p.l, pc_offset)[1]

    checks = [
        ("Act.c", end, "diffusion past the outer gate"),
        ("Cnt.e", rule("Gat.c") + rule("Cnt.d"), "poly contact to Activ"),
        ("M1.a", STRIP_WIDTH, "Metal1 strip width"),
        ("M1.b", pitch - STRIP_WIDTH, "Metal1 strip space"),
        ("Gat.d", rule("Gat.c"), "poly bar to Activ"),
        ("M1.b", cnt_c + rule("Gat.c") + rule("Cnt.d") - 2 * rule("M1.c1"),
         "Metal1 strip to gate bar"),
        ("M1.b", BAR_GAP, "gate bar to tap row"),
        ("V1.b", pitch - via, "via space along a bus"),
        ("M2.a", BUS_HEIGHT, "bus width"),
        ("M2.b", BUS_GAP, "bus space"),
        ("M2.d", width * BUS_HEIGHT, "bus area"),
        ("M2.c1", (BUS_HEIGHT - via) // 2, "bus enclosure of a via"),
        ("V1.c1", (BUS_HEIGHT - via) // 2, "strip end past a via"),
        ("Gat.b", pad_gap, "dummy pad to gate bar"),
        ("M1.b", pitch - cnt_a - 2 * rule("M1.c1"), "dummy tie to gate bar"),
    ]
    for name, value, what in checks:
        if value < rule(name):
            raise RuleError(name, f"{p.name}: {what} is {value} nm, below {rule(name)} nm")


def snap(value):
    return (value // GRID) * GRID


def area_span(x0, x1, height):
    """Widen a Metal1 bar from (x0, x1) about its middle until it meets M1.d."""
    least = -(-rule("M1.d") // height)
    if x1 - x0 < least:
        grow = snap((least - (x1 - x0) + 2 * GRID - 1) // 2 + GRID)
        x0, x1 = x0 - grow, x1 + grow
    return x0, x1


class MosKind:
    """Model and body rail of an "n" or "p" device."""

    @property
    def model(self):
        return MODELS[self.kind]

    @property
    def rail(self):
        return RAILS[self.kind]


@dataclass(frozen=True)
class FingerArray(MosKind):
    """Parameters of one finger array; sizes in nanometres."""

    name: str
    kind: str           # "n" or "p"
    w: int              # finger width
    l: int              # gate length
    fingers: int
    dummies: int = 1    # dummy gates at each end of the row
    tap: bool = False   # body tap row under the array, for a cell without a ring

    def __post_init__(self):
        if self.kind not in MODELS:
            raise ValueError(f"{self.name}: kind must be 'n' or 'p', not {self.kind!r}")
        check_grid(self.w, f"{self.name} finger width")
        check_grid(self.l, f"{self.name} gate length")
        if not isinstance(self.fingers, int) or self.fingers < 1:
            raise ValueError(f"{self.name}: fingers must be a whole number of at least 1")
        if not isinstance(self.dummies, int) or self.dummies < 0:
            raise ValueError(f"{self.name}: dummies must be a whole number of at least 0")
        if self.l < rule("Gat.a"):
            raise RuleError("Gat.a", f"{self.name}: gate length {self.l} nm is below "
                            f"the minimum GatPoly width of {rule('Gat.a')} nm")
        if self.w < rule("Act.a"):
            raise RuleError("Act.a", f"{self.name}: finger width {self.w} nm is below "
                            f"the minimum Activ width of {rule('Act.a')} nm")

    @property
    def gates(self):
        return self.fingers + 2 * self.dummies

    # Nets of the diffusion regions, left to right
    def region_nets(self):
        nets = []
        for j in range(self.gates + 1):
            k = j - self.dummies
            if 0 <= k <= self.fingers:
                nets.append("S" if k % 2 == 0 else "D")
            else:
                nets.append(self.rail)
        return nets

    def gate_nets(self):
        return [("G" if self.dummies <= k < self.dummies + self.fingers else self.rail)
                for k in range(self.gates)]


class ArrayLayout:
    """The drawn array and the places that a caller connects to."""

    def __init__(self, p: FingerArray):
        self.p = p
        self.cell = Cell(p.name)
        self.rail_columns = []      # (x0, x1, y_bottom) of Metal1 on the rail net
        self._draw()

    def _draw(self):
        p, c = self.p, self.cell
        check_plan(p)
        cnt_a, cnt_c = rule("Cnt.a"), rule("Cnt.c")
        end, pitch, width, pc_offset = row_plan(p)
        w, l = p.w, p.l
        cnt_f = contact_gap(w)
        pad = max(w, CONTACT_WIDTH)
        diff, dcont = ("ndiff", "ndc") if p.kind == "n" else ("pdiff", "pdc")

        # Place gates and contacts
        gate_x = [end + k * pitch for k in range(p.gates)]
        centres = [cnt_c + cnt_a // 2] + [x + l + cnt_f + cnt_a // 2 for x in gate_x]
        nets = p.region_nets()
        gate_nets = p.gate_nets()

        # Well around a PMOS row
        if p.kind == "p":
            nw_c = rule("NW.c")
            c.add("nwell", -nw_c, -nw_c, width + nw_c, pad + nw_c)

        # Diffusion, the pads of a narrow finger and the contacts
        c.add(diff, 0, 0, width, w)
        half_pad = cnt_a // 2 + cnt_c
        for x in centres:
            if pad > w:
                c.add(diff, x - half_pad, 0, x + half_pad, pad)
            c.add(dcont, x - cnt_a // 2, cnt_c, x + cnt_a // 2, pad - cnt_c)

        # Gate poly, gate bar and poly contacts
        pc_low = -rule("Gat.c") - rule("Cnt.d") - cnt_a
        pc_high = pc_low + cnt_a
        bar_low = pc_low - rule("Cnt.d")
        bar_high = -rule("Gat.c")
        pc_x = [x + pc_offset for x in gate_x]
        active = [k for k, net in enumerate(gate_nets) if net == "G"]
        for k, x in enumerate(gate_x):
            c.add("poly", x, bar_high, x + l, w + rule("Gat.c"))
            if gate_nets[k] == "G":
                continue
            pad_x0, pad_x1 = poly_span(x, l, pc_offset)
            c.add("poly", pad_x0, bar_low, pad_x1, bar_high)
            c.add("pc", pc_x[k], pc_low, pc_x[k] + cnt_a, pc_high)
        bar_x0 = poly_span(gate_x[active[0]], l, pc_offset)[0]
        bar_x1 = poly_span(gate_x[active[-1]], l, pc_offset)[1]
        c.add("poly", bar_x0, bar_low, bar_x1, bar_high)
        for k in active:
            c.add("pc", pc_x[k], pc_low, pc_x[k] + cnt_a, pc_high)

        # Metal1 gate bar, long enough for its area rule
        m1_low, m1_high = pc_low - rule("M1.c1"), pc_high + rule("M1.c1")
        g_x0 = pc_x[active[0]] - rule("M1.c1")
        g_x1 = pc_x[active[-1]] + cnt_a + rule("M1.c1")
        g_x0, g_x1 = area_span(g_x0, g_x1, m1_high - m1_low)
        c.add("m1", g_x0, m1_low, g_x1, m1_high)
        # Label the bar beside its first contact, off the cut
        c.label("G", "m1", pc_x[active[0]] - rule("M1.c1") // 2 // GRID * GRID,
                snap((m1_low + m1_high) // 2))

        # Buses above the row: drain, then source
        d_low = w + rule("Gat.c") + 20
        s_low = d_low + BUS_HEIGHT + BUS_GAP
        bus_low = {"D": d_low, "S": s_low}
        # Label each bus over a strip of the other net, where it has no via
        other = {"D": "S", "S": "D"}
        for net, low in bus_low.items():
            c.add("m2", 0, low, width, low + BUS_HEIGHT)
            x = next(x for x, n in zip(centres, nets) if n == other[net])
            c.label(net, "m2", x, low + BUS_HEIGHT // 2)

        # Metal1 strips, vias and the dummy ties
        half = STRIP_WIDTH // 2
        strip_low = cnt_c - rule("M1.c1")
        strip_high = pad - cnt_c + rule("M1.c1")
        via = rule("V1.a") + 2 * rule("M2.c")
        for j, (x, net) in enumerate(zip(centres, nets)):
            x0, x1 = x - half, x + half
            if net in bus_low:
                low = bus_low[net]
                top = low + BUS_HEIGHT
                c.add("m1", x0, strip_low, x1, top)
                v0 = low + (BUS_HEIGHT - via) // 2
                c.add("via1", x - via // 2, v0, x + via // 2, v0 + via)
            else:
                c.add("m1", x0, m1_low, x1, strip_high)
                self.rail_columns.append((x0, x1, m1_low))

        # Tie each run of dummy gates to the rail columns beside it
        for side in (range(p.dummies), range(p.gates - p.dummies, p.gates)):
            ks = list(side)
            if not ks:
                continue
            if ks[0] == 0:
                x0 = centres[0] - half
                x1 = pc_x[ks[-1]] + cnt_a + rule("M1.c1")
            else:
                x0 = pc_x[ks[0]] - rule("M1.c1")
                x1 = centres[-1] + half
            c.add("m1", x0, m1_low, x1, m1_high)

        # Body tap row
        if p.tap:
            self._tap(width, m1_low)
        c.ports = ["G", "D", "S"] + ([p.rail] if p.tap else [])

    def _tap(self, width, m1_low):
        p, c = self.p, self.cell
        cnt_a, cnt_b, cnt_c = rule("Cnt.a"), rule("Cnt.b"), rule("Cnt.c")
        tap, cont = ("psd", "psc") if p.kind == "n" else ("nsd", "nsc")
        high = m1_low - BAR_GAP
        low = high - (cnt_a + 2 * cnt_c)
        c.add(tap, 0, low, width, high)
        c.add("m1", 0, low, width, high)
        for x in contact_row(0, width, cnt_a, cnt_a + cnt_b, cnt_c):
            c.add(cont, x, low + cnt_c, x + cnt_a, high - cnt_c)
        for x0, x1, _ in self.rail_columns:
            c.add("m1", x0, high - GRID, x1, m1_low + GRID)
        if p.kind == "p":
            c.add("nwell", -rule("NW.c"), low - rule("NW.e"), width + rule("NW.c"), 0)
        # Label the end of the row, which no contact reaches
        c.label(p.rail, "m1", snap(cnt_c // 2), snap((low + high) // 2))


def contact_row(x0, x1, size, pitch, margin):
    """Left edges of contacts centred in [x0, x1] at the given pitch."""
    room = x1 - x0 - 2 * margin
    if room < size:
        return []
    count = (room - size) // pitch + 1
    used = (count - 1) * pitch + size
    start = snap(x0 + margin + (room - used) // 2)
    return [start + i * pitch for i in range(count)]


def schematic_devices(p: FingerArray):
    """Devices for the netlist template, from the parameters alone."""
    devices = [dict(name="XM1", d="D", g="G", s="S", b=p.rail, model=p.model,
                    w=p.w, l=p.l, m=p.fingers)]

    # A dummy beside an active finger shares its diffusion, so it is a real
    # device that is held off; dummies further out are shorted and LVS drops them
    if p.dummies:
        inner = {"left": "S", "right": "S" if p.fingers % 2 == 0 else "D"}
        for side, net in inner.items():
            devices.append(dict(name=f"XMD{side[0].upper()}", d=net, g=p.rail, s=p.rail,
                                b=p.rail, model=p.model, w=p.w, l=p.l, m=1))
    return devices

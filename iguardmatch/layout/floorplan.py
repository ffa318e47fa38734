"""Floorplan of the comparator's rows"""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .. import comparator
from .cells import DEVICE_LAYERS, RING_CLEARANCE
from .fingers import ArrayLayout, FingerArray
from .geometry import Cell, GeometryError
from .groups import Group, GroupLayout, GroupRow
from .mirror import Mirror, MirrorLayout
from .pair import Pair, PairLayout
from .ring import Ring
from .rows import Device
from .rules import GRID, rule

NAME = "igm_comparator_floorplan"

# Space between the cells of a row and between rows: the widest spacing rule of
# the layers that the cells hold
GAP = max(rule(name) for name in ("Act.b", "Gat.b", "M1.e", "M2.e", "M3.b"))

# Rings of both blocks, as drawn around the sign-off cells
RING_WIDTH = 300
RING_PITCH = 340

# The n-well reaches NW.e past its ring's tap and keeps NW.f from the substrate ring
BLOCK_GAP = rule("NW.f") + rule("NW.e")

# Implant that the kit's Magic GDS output draws past a tap
IMPLANT_BORDER = 30

# Rows bottom up: the NMOS block, then the PMOS block above it
ROWS = (("bias", "n"), ("preamplifier", "n"), ("coupling", "n"), ("double_tail", "n"),
        ("latch", "n"), ("pulse", "n"),
        ("latch_p", "p"), ("pulse_p", "p"), ("loads", "p"), ("preamplifier_p", "p"))

# Options of the dense drawings that the rules use
DENSE_PAIR = dict(rows=2, shared=True, low_shields=True)
DENSE_ROW = dict(shared=True, low_shields=True)

# Options tried in turn for a pair that a study draws dense
STUDY_PAIR = (dict(shared=True, low_shields=True), dict(low_shields=True))


@dataclass(frozen=True)
class Rule:
    """Where a group goes: its row, how it is drawn, and its instances in the netlist.

    pair      two matched devices, drawn by the pair generator on the axis
    dense     the same with the dense options of DENSE_PAIR
    group     two matched devices, a group of the row's mirrored row of groups
    mirrored  two finger arrays placed as mirror images either side of the axis
    centred   one finger array on the axis
    array     unmatched finger arrays beside the others
    reference, output   the two sides of a current mirror on the axis
    """

    row: str
    role: str
    instances: tuple


def rule_table(entries):
    return {key: Rule(row, role, tuple(names.split())) for key, (row, role, names) in
            entries.items()}


STAGE_RULES = {
    "split_tail": rule_table({
        "bias": ("bias", "array", "XMB"),
        "split_tail": ("bias", "pair", "XMT1 XMT2"),
        "replica_tail": ("bias", "array", "XMTR"),
        "pair": ("preamplifier", "pair", "XMP1 XMP2"),
        "replica": ("preamplifier", "array", "XMR"),
        "coupling": ("coupling", "centred", "XMC"),
        "keeper": ("coupling", "mirrored", "XMK1 XMK2"),
        "gate_diode": ("coupling", "array", "XMDG"),
        "gate_cap": ("coupling", "array", "XMCG"),
        "load": ("loads", "pair", "XML1 XML2"),
        "bleed": ("loads", "mirrored", "XMBL1 XMBL2"),
        "bias_p": ("loads", "array", "XMPB"),
        "gate_source": ("loads", "array", "XMG"),
    }),
    "plain": rule_table({
        "bias": ("bias", "reference", "XMB"),
        "tail": ("bias", "output", "XMT"),
        "pair": ("preamplifier", "pair", "XMP1 XMP2"),
        "load": ("loads", "pair", "XML1 XML2"),
        "sense": ("coupling", "array", "XMS"),
        "fold_diode": ("coupling", "mirrored", "XMF1 XMF2"),
        "fold_mirror": ("coupling", "mirrored", "XMM1 XMM2"),
        "fold_leak": ("coupling", "array", "XMD1 XMD2"),
        "fold_equaliser": ("coupling", "centred", "XMSF"),
        "fold_keep": ("pulse_p", "mirrored", "XMA1 XMA2"),
        "pair_p": ("preamplifier_p", "pair", "XMQ1 XMQ2"),
        "sense_load": ("preamplifier_p", "array", "XMSL"),
        "tail_p": ("preamplifier_p", "array", "XMTQ"),
    }),
}

CLOCKED_RULES = rule_table({
    "stage_pair": ("double_tail", "dense", "XMI1 XMI2"),
    "stage_tail": ("double_tail", "array", "XMCT"),
    "latch_n": ("latch", "group", "XMXN1 XMXN2"),
    "reset": ("latch", "group", "XMRS1 XMRS2"),
    "equaliser_n": ("pulse", "centred", "XMSN"),
    "clock_n": ("pulse", "array", "XMCKN"),
    "delay_n": ("pulse", "array", "XMDN"),
    "nand_n": ("pulse", "array", "XMNN1 XMNN2"),
    "driver_n": ("pulse", "array", "XMEN"),
    "latch_p": ("latch_p", "pair", "XMXP1 XMXP2"),
    "precharge": ("latch_p", "mirrored", "XMPR1 XMPR2"),
    "latch_tail": ("latch_p", "array", "XMLT"),
    "equaliser_p": ("pulse_p", "centred", "XMSP"),
    "clock_p": ("pulse_p", "array", "XMCKP"),
    "delay_p": ("pulse_p", "array", "XMDP"),
    "nand_p": ("pulse_p", "array", "XMNP1 XMNP2"),
    "driver_p": ("pulse_p", "array", "XMEP"),
})


class PlanError(ValueError):
    """A comparator whose row plan cannot be built."""


class UnplacedGroup(PlanError):
    """A group or a device that no rule places."""


@dataclass(frozen=True)
class Refusal:
    group: str
    cause: str

    def __str__(self):
        return f"{self.group}: {self.cause}"


@dataclass(frozen=True)
class Dense:
    """A dense drawing that the floorplan uses, for the check against signed-off points."""

    group: str
    generator: str      # "pair" or "row"
    kind: str
    options: tuple      # sorted (option, value)
    w: int              # finger width, nm
    lengths: tuple      # gate lengths, nm
    fingers: tuple      # fingers of each device, a group at a time

    def describe(self):
        options = ", ".join(f"{k} = {str(v).lower()}" for k, v in self.options)
        lengths = "/".join(f"{x / 1000:g}" for x in self.lengths)
        fingers = "/".join(str(f) for f in self.fingers)
        return (f"{self.group}: {self.generator} ({options}), {fingers} {self.kind.upper()}MOS "
                f"fingers of {self.w / 1000:g} um by {lengths} um")


@dataclass
class Item:
    group: str
    role: str
    cell: Cell
    gate_um2: float = 0.0   # gate area of every device that the item places


@dataclass
class PlannedRow:
    name: str
    kind: str
    items: list = field(default_factory=list)   # Item, as the rules assign them
    placed: list = field(default_factory=list)  # groups as drawn, after the packing
    gate_um2: float = 0.0                       # gate area as drawn


@dataclass
class Plan:
    design: str
    stage: str
    rows: list              # PlannedRow, bottom up, rows with no items left out
    refusals: list          # Refusal
    dense: list             # Dense

    @property
    def feasible(self):
        return not self.refusals


def rules_for(stage):
    if stage not in STAGE_RULES:
        raise PlanError(f"no row rules for the input stage {stage!r}")
    return {**STAGE_RULES[stage], **CLOCKED_RULES}


def nm(value):
    return round(value * 1000)


def instances_of(design):
    """Every device of the design's schematic by instance name."""
    return {i.name: i for i in comparator.parse_devices(comparator.netlist(design))}


def check_groups(design, rules, devices):
    """Stop at a group or a device that no rule places, or a rule with no device."""
    unplaced = [key for key in design.sizes if key not in rules]
    if unplaced:
        raise UnplacedGroup(f"{design.name}: no row rule places the group(s) "
                            f"{', '.join(unplaced)}")
    placed = {name for key in design.sizes for name in rules[key].instances}
    stray = sorted(set(devices) - placed)
    if stray:
        raise UnplacedGroup(f"{design.name}: no row rule places the device(s) "
                            f"{', '.join(stray)}")
    for key in design.sizes:
        missing = [name for name in rules[key].instances if name not in devices]
        if missing:
            raise PlanError(f"{design.name}: the {rules[key].row} row needs "
                            f"{', '.join(missing)} of group {key}, which the netlist lacks")
    rows = {name for name, _ in ROWS}
    lost = sorted({rules[key].row for key in design.sizes} - rows)
    if lost:
        raise PlanError(f"{design.name}: no row is planned for {', '.join(lost)}")


def gate(devices):
    return sum(d.w_um * d.l_um for d in devices)


def array_cell(name, device, kind, dummies=0):
    params = FingerArray(name, kind, nm(device.finger_um), nm(device.l_um), device.fingers,
                         dummies)
    return ArrayLayout(params).cell


def same_size(first, second):
    if (first.finger_um, first.l_um, first.fingers) != (second.finger_um, second.l_um,
                                                         second.fingers):
        raise GeometryError(f"{first.name} and {second.name} differ in size")


def pair_cell(name, first, second, kind, options=None):
    """A pair on the axis, a common centroid where the fingers allow, and the options
    it was drawn with. A study tries the options of STUDY_PAIR in turn."""
    same_size(first, second)
    pattern = "centroid" if first.fingers % 2 == 0 else "interdigitated"
    refusals = []
    for choice in STUDY_PAIR if options == "study" else [options or {}]:
        try:
            params = Pair(name, kind, nm(first.finger_um), nm(first.l_um), first.fingers,
                          pattern=pattern, **choice)
            return PairLayout(params).cell, choice
        except ValueError as err:
            refusals.append(err)
    raise refusals[0]


def mirror_cell(name, reference, output, kind):
    """A mirror on the axis: a common centroid, or interdigitated where no centroid
    balances."""
    if (reference.finger_um, reference.l_um) != (output.finger_um, output.l_um):
        raise GeometryError(f"{output.name} ({output.finger_um:g} by {output.l_um:g} um "
                            f"fingers) does not share the finger size of {reference.name} "
                            f"({reference.finger_um:g} by {reference.l_um:g} um)")
    if output.fingers % reference.fingers:
        raise GeometryError(f"{output.name} has {output.fingers} fingers, not a whole "
                            f"multiple of the {reference.fingers} of {reference.name}")
    refusals = []
    for pattern in ("centroid", "interdigitated"):
        try:
            params = Mirror(name, kind, nm(reference.finger_um), nm(reference.l_um),
                            reference.fingers, ratio=output.fingers // reference.fingers,
                            pattern=pattern)
            return MirrorLayout(params).cell
        except ValueError as err:
            refusals.append(err)
    raise refusals[0]


def group_row_cell(name, kind, members, devices):
    """The mirrored row of groups: every group's fingers at the narrowest finger width."""
    finger = min(nm(devices[names[0]].finger_um) for _, names in members)
    groups, fingers = [], []
    letters = iter("ABCDEFGHIJKLMNOPQRSTUVWXYZ")
    for key, names in members:
        left, right = (devices[n] for n in names)
        same_size(left, right)
        width = nm(left.w_um)
        if width % finger:
            raise GeometryError(f"{key}: {left.w_um:g} um is not a whole number of the "
                                f"row's {finger / 1000:g} um fingers")
        a, b = next(letters), next(letters)
        groups.append(Group(key, nm(left.l_um), a, b,
                            {a: Device(left.gate, left.drain, left.source),
                             b: Device(right.gate, right.drain, right.source)}))
        fingers.append(width // finger)
    params = GroupRow(name, kind, finger, tuple(groups), fingers=tuple(fingers), **DENSE_ROW)
    dense = Dense(" and ".join(key for key, _ in members), "row", kind,
                  tuple(sorted(DENSE_ROW.items())), finger, tuple(g.l for g in groups),
                  tuple(fingers))
    return GroupLayout(params).cell, dense


def plan(design, study=()):
    """The row plan of a comparator design. Groups that a generator refuses are listed
    with their cause, and the plan is then infeasible. The pairs named in study, or
    every pair for "all", are drawn with dense options that no rule gives them, to see
    what they would save."""
    rules = rules_for(design.input_stage)
    unknown = [key for key in study if key != "all" and
               (key not in rules or rules[key].role != "pair")]
    if unknown:
        raise PlanError(f"only pairs can be drawn dense in a study, not {', '.join(unknown)}")
    devices = instances_of(design)
    check_groups(design, rules, devices)
    kinds = dict(ROWS)
    rows = {name: PlannedRow(name, kind) for name, kind in ROWS}
    refusals, dense = [], []

    # Groups in the order of the design file, each drawn by its generator
    groups_of_rows = {}
    for key in design.sizes:
        r = rules[key]
        kind = kinds[r.row]
        members = [devices[name] for name in r.instances]
        wrong = [d.name for d in members if d.model != comparator.MODELS[kind]]
        try:
            if wrong:
                raise GeometryError(f"{', '.join(wrong)} cannot sit in the {kind.upper()}MOS row "
                                    f"{r.row}")
            name = f"{NAME}_{key}"
            if r.role in ("pair", "dense"):
                options = DENSE_PAIR if r.role == "dense" else None
                if r.role == "pair" and (key in study or "all" in study):
                    options = "study"
                cell, used = pair_cell(name, *members, kind, options)
                if used:
                    d = members[0]
                    chosen = {"rows": 1, "shared": False, "low_shields": False, **used}
                    dense.append(Dense(key, "pair", kind, tuple(sorted(chosen.items())),
                                       nm(d.finger_um), (nm(d.l_um),), (d.fingers,)))
                rows[r.row].items.append(Item(key, "centre", cell, gate(members)))
            elif r.role in ("group", "reference", "output"):
                groups_of_rows.setdefault((r.row, r.role), []).append((key, r.instances))
            elif r.role == "mirrored":
                first, second = members
                same_size(first, second)
                rows[r.row].items.append(Item(key, "mirrored", array_cell(name, first, kind),
                                              gate(members)))
            elif r.role == "centred":
                rows[r.row].items.append(Item(key, "centre", array_cell(name, members[0],
                                                                         kind), gate(members)))
            elif r.role == "array":
                for device in members:
                    cell = array_cell(f"{name}_{device.name.lower()}", device, kind)
                    rows[r.row].items.append(Item(key, "beside", cell, gate([device])))
            else:
                raise PlanError(f"group {key} has an unknown role {r.role!r}")
        except PlanError:
            raise
        except ValueError as err:
            refusals.append(Refusal(key, str(err)))

    # Rows of groups and mirrors, drawn once all their groups are known
    for (row, role), members in groups_of_rows.items():
        kind = kinds[row]
        keys = " and ".join(key for key, _ in members)
        try:
            if role == "group":
                cell, drawing = group_row_cell(f"{NAME}_{row}", kind, members, devices)
                dense.append(drawing)
            elif role == "reference":
                outputs = groups_of_rows.get((row, "output"), [])
                if len(members) != 1 or len(outputs) != 1:
                    raise GeometryError(f"a mirror needs one reference and one output group, "
                                        f"not {keys} and {len(outputs)} output(s)")
                cell = mirror_cell(f"{NAME}_{row}", devices[members[0][1][0]],
                                   devices[outputs[0][1][0]], kind)
            else:
                if (row, "reference") not in groups_of_rows:
                    raise GeometryError(f"the mirror output {keys} has no reference")
                continue
            placed = [devices[n] for key, names in members for n in names]
            if role == "reference":
                placed += [devices[n] for _, names in outputs for n in names]
                keys = " and ".join([keys] + [key for key, _ in outputs])
            rows[row].items.insert(0, Item(keys, "centre", cell, gate(placed)))
        except ValueError as err:
            refusals.append(Refusal(keys, str(err)))

    for row in rows.values():
        centres = [item.group for item in row.items if item.role == "centre"]
        if len(centres) > 1:
            raise PlanError(f"row {row.name}: {' and '.join(centres)} would both sit on the axis")
    return Plan(design.name, design.input_stage, [r for r in rows.values() if r.items],
                refusals, dense)


# Placement

def snap(value):
    return (value // GRID) * GRID


def device_box(cell):
    return cell.bbox(DEVICE_LAYERS)


class RowBuilder:
    """A row's cell as it fills: the centre item on the axis, mirrored arrays either
    side of it, and unmatched arrays beside, on the side that a caller picks."""

    def __init__(self, row):
        self.row = row
        self.cell = Cell(f"{NAME}_row_{row.name}")
        self.left = self.right = None
        self.height = 0

    def extent(self):
        return (0, 0) if self.left is None else (self.left, self.right)

    def spot(self, item, side="right"):
        """Offsets and mirror flags of the item's copies, and the row's extent after."""
        x0, y0, x1, y1 = device_box(item.cell)
        width = x1 - x0
        if self.left is None:
            dx = snap(-(x0 + x1) // 2)
            return [(dx, False)], x0 + dx, x1 + dx
        if item.role == "mirrored":
            edge = max(-self.left, self.right) + GAP
            return [(edge - x0, False), (x0 - edge, True)], -(edge + width), edge + width
        if side == "right":
            return [(self.right + GAP - x0, False)], self.left, self.right + GAP + width
        return [(self.left - GAP - x1, False)], self.left - GAP - width, self.right

    def trial(self, item, side):
        """Extent and height of the row with the item added."""
        _, left, right = self.spot(item, side)
        x0, y0, x1, y1 = device_box(item.cell)
        return (left, right), max(self.height, y1 - y0)

    def add(self, item, side="right"):
        places, self.left, self.right = self.spot(item, side)
        x0, y0, x1, y1 = device_box(item.cell)
        for dx, mirror in places:
            self.cell.place(item.cell, dx, -y0, mirror=mirror)
        self.height = max(self.height, y1 - y0)
        self.row.placed.append(item.group)
        self.row.gate_um2 += item.gate_um2


def fill_rows(rows):
    """Build every row of one block. The unmatched arrays, widest first, each go to the
    row and side where the block's box (its extent by the sum of the row heights)
    grows least; a tie keeps the row that their rule names, then the right side."""
    builders = {r.name: RowBuilder(r) for r in rows}
    loose = []
    for r in rows:
        r.placed, r.gate_um2 = [], 0.0
        fixed = sorted((i for i in r.items if i.role != "beside"),
                       key=lambda i: ("centre", "mirrored").index(i.role))
        for item in fixed:
            builders[r.name].add(item)
        loose += [(item, r.name) for item in r.items if item.role == "beside"]

    def box(changed, size):
        extents = [size[0] if name == changed else b.extent() for name, b in builders.items()]
        heights = [size[1] if name == changed else b.height for name, b in builders.items()]
        width = max(right for _, right in extents) - min(left for left, _ in extents)
        return width * (sum(heights) + GAP * (len(heights) - 1))

    def item_width(entry):
        x0, _, x1, _ = device_box(entry[0].cell)
        return x1 - x0

    for item, home in sorted(loose, key=item_width, reverse=True):
        choices = [(box(name, builders[name].trial(item, side)), name != home,
                    side != "right", name, side)
                   for name in builders for side in ("right", "left")]
        *_, name, side = min(choices)
        builders[name].add(item, side)
    return [builders[r.name].cell for r in rows]


def stack(cells, bottom):
    """Place row cells bottom up from y = bottom, GAP apart; returns the placed offsets."""
    placed, y = [], bottom
    for cell in cells:
        x0, y0, x1, y1 = device_box(cell)
        placed.append((cell, y - y0))
        y += (y1 - y0) + GAP
    return placed


@dataclass
class Floorplan:
    cell: Cell
    plan: Plan
    rows: dict      # row name -> (width, height) of its devices, nm
    box: tuple      # bounding box of the GDS, nm


def draw(p: Plan):
    """The floorplan cell: the NMOS rows inside a substrate ring, the PMOS rows above
    inside an n-well ring, every row centred on the axis and nothing wired."""
    if not p.feasible:
        raise PlanError(f"{p.design} cannot be drawn: " + "; ".join(map(str, p.refusals)))
    top = Cell(NAME)
    widths = {}
    bottom = 0
    for kind, ring_kind in (("n", "substrate"), ("p", "nwell")):
        rows = [r for r in p.rows if r.kind == kind]
        if not rows:
            raise PlanError(f"{p.design}: the plan has no {kind.upper()}MOS row")
        cells = fill_rows(rows)
        block = Cell(f"{NAME}_{kind}")
        start = bottom + RING_WIDTH + RING_CLEARANCE
        for row, (cell, dy) in zip(rows, stack(cells, start)):
            block.place(cell, 0, dy)
            x0, y0, x1, y1 = device_box(cell)
            widths[row.name] = (x1 - x0, y1 - y0)
        x0, y0, x1, y1 = device_box(block)
        box = (x0 - RING_CLEARANCE, bottom + RING_WIDTH, x1 + RING_CLEARANCE,
               y1 + RING_CLEARANCE)
        ring = Ring(ring_kind, box, width=RING_WIDTH, pitch=RING_PITCH)
        ring.draw(block, label=False)
        top.place(block)
        bottom = ring.outer()[3] + BLOCK_GAP
    return Floorplan(top, p, widths, written_box(top))


def written_box(cell):
    """The box that the cell's GDS will have. Magic writes the pSD and nSD implants
    IMPLANT_BORDER past every tap, and a substrate ring's implant is the outermost
    shape at its sides."""
    out = []
    for r in cell.flat_rects():
        grow = IMPLANT_BORDER if r.layer in ("psd", "nsd") else 0
        out.append((r.x0 - grow, r.y0 - grow, r.x1 + grow, r.y1 + grow))
    return (min(b[0] for b in out), min(b[1] for b in out),
            max(b[2] for b in out), max(b[3] for b in out))


# Signed-off points of the dense drawings

def signed_off_points(designs, config):
    """Dense drawings among the cells that the sign-off configuration lists."""
    try:
        listed = tomllib.loads(Path(config).read_text())["library"]["cells"]
        entries = tomllib.loads(Path(designs).read_text())["cell"]
    except FileNotFoundError as err:
        raise PlanError(f"cannot read the signed-off points: {err.filename} is missing")
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as err:
        raise PlanError(f"cannot read the signed-off points: {err}")
    points = []
    for entry in entries:
        if entry.get("name") not in listed:
            continue
        generator = entry.get("generator")
        if generator == "pair" and (entry.get("shared") or entry.get("low_shields")):
            options = {k: entry.get(k, default) for k, default in
                       (("rows", 1), ("shared", False), ("low_shields", False))}
            points.append((entry["name"], Dense(entry["name"], "pair", entry["kind"],
                                                tuple(sorted(options.items())),
                                                nm(entry["w_um"]), (nm(entry["l_um"]),),
                                                (entry["fingers"],))))
        elif generator == "row":
            options = {k: entry.get(k, False) for k in ("shared", "low_shields")}
            lengths = tuple(nm(g["l_um"]) for g in entry["group"])
            fingers = tuple(g.get("fingers", 1) for g in entry["group"])
            points.append((entry["name"], Dense(entry["name"], "row", entry["kind"],
                                                tuple(sorted(options.items())),
                                                nm(entry["w_um"]), lengths, fingers)))
    return points


def covers(point: Dense, used: Dense):
    """A point covers a drawing of the same generator, kind, options and fingers of each
    group whose finger width and every gate length lie within a factor of two of the
    point's. The fingers count because their parity decides which diffusion meets the
    end dummies."""
    if (point.generator, point.kind, point.options, point.fingers) != (
            used.generator, used.kind, used.options, used.fingers):
        return False
    if not point.w / 2 <= used.w <= point.w * 2:
        return False
    return all(min(point.lengths) / 2 <= l <= max(point.lengths) * 2 for l in used.lengths)


def uncovered(p: Plan, points):
    return [d for d in p.dense if not any(covers(point, d) for _, point in points)]

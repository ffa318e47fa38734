"""Sign-off cells from the design files"""

import tomllib
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

from .fingers import ArrayLayout, FingerArray, schematic_devices
from .geometry import Cell, GeometryError
from .groups import Group, GroupLayout, GroupRow
from .groups import schematic_devices as group_devices
from .mirror import Mirror, MirrorLayout
from .mirror import schematic_devices as mirror_devices
from ..netlist import render
from .pair import Pair, PairLayout
from .pair import schematic_devices as pair_devices
from .ring import Ring
from .rows import SHIELD_HEIGHT, Device
from .rules import RuleError, rule

# Space from the enclosed devices to the inner edge of a ring; it keeps the
# tap's pSD more than pSD.j from every NFET gate and Metal1 clear of M1.e
RING_CLEARANCE = 500
DEVICE_LAYERS = ("ndiff", "pdiff", "poly", "m1", "m2", "m3")


def nm(value, what):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise GeometryError(f"{what} = {value!r} is not a number of microns")
    scaled = round(value * 1000)
    if abs(scaled - value * 1000) > 1e-6:
        raise GeometryError(f"{what} = {value} um is finer than 1 nm")
    return scaled


@dataclass
class Design:
    """One sign-off cell: its layout, its schematic and what the geometry test expects."""

    name: str
    generator: str
    layout: Cell
    netlist: str
    guarded: bool       # every MOS must sit inside a closed ring of its tap type
    dummies: bool       # every row must end in a dummy at both ends
    centroid: object = False    # True: one common-centroid group; "gate": a group a gate net;
                                # a dict: named groups, each centred on one axis
    devices: list = None        # the schematic's device entries, which the layout must hold


class RefusedCells(GeometryError):
    """Cells of a design file that cannot be drawn. The cells that were built are
    kept with them, so that a caller can go on with those."""

    def __init__(self, refusals, designs):
        super().__init__("\n".join(str(err) for _, err in refusals))
        self.refusals = refusals    # (cell name or None, error) in the file's order
        self.designs = designs


@contextmanager
def refused_as(name, inner):
    """Give a refusal of the inner cell, which a generator draws under a suffixed
    name, the name of the design's own cell."""
    try:
        yield
    except ValueError as err:
        err.args = tuple(a.replace(inner, name) if isinstance(a, str) else a
                         for a in err.args)
        raise


def finger_params(name, entry, tap):
    return FingerArray(
        name=name, kind=entry["kind"], w=nm(entry["w_um"], f"{name} w_um"),
        l=nm(entry["l_um"], f"{name} l_um"), fingers=entry["fingers"],
        dummies=entry.get("dummies", 1), tap=tap)


def fingers_design(entry, source):
    params = finger_params(entry["name"], entry, tap=True)
    layout = ArrayLayout(params).cell
    devices = schematic_devices(params)
    netlist = render("devices.spice.j2", name=params.name, ports=layout.ports,
                     devices=devices, source=source,
                     description=f"{params.model} finger array")
    return Design(params.name, "fingers", layout, netlist, guarded=False,
                  dummies=params.dummies > 0, devices=devices)


def guard(name, inner, rail_columns, kind, entry):
    """Place a drawn cell inside a tap ring and tie its rail columns to the ring."""
    for rule_name in ("pSD.j", "M1.e", "Act.b"):
        if RING_CLEARANCE < rule(rule_name):
            raise RuleError(rule_name, f"{name}: ring clearance {RING_CLEARANCE} nm is too small")

    # Ring around the devices
    x0, y0, x1, y1 = inner.bbox(DEVICE_LAYERS)
    box = (x0 - RING_CLEARANCE, y0 - RING_CLEARANCE, x1 + RING_CLEARANCE, y1 + RING_CLEARANCE)
    ring = Ring(kind, box, width=nm(entry.get("width_um", 0.3), f"{name} width_um"),
                pitch=nm(entry.get("pitch_um", 0.34), f"{name} pitch_um"))
    cell = Cell(name)
    cell.place(inner)
    ring.draw(cell)

    # Tie the dummy columns down to the ring
    for cx0, cx1, low in rail_columns:
        cell.add("m1", cx0, box[1] - 5, cx1, low + 5)

    # Ports in the top cell
    for label in inner.labels:
        cell.labels.append(label)
    cell.ports = [port for port in inner.ports if port != ring.net] + [ring.net]
    return cell


def ring_design(entry, source):
    name = entry["name"]
    kind = entry["ring"]
    with refused_as(name, f"{name}_array"):
        inner = finger_params(f"{name}_array", entry["encloses"], tap=False)
        want = "n" if kind == "substrate" else "p"
        if inner.kind != want:
            raise GeometryError(f"{name}: a {kind} ring guards {want}-type devices, "
                                f"not {inner.kind}")
        array = ArrayLayout(inner)
    cell = guard(name, array.cell, array.rail_columns, kind, entry)
    devices = schematic_devices(inner)
    netlist = render("devices.spice.j2", name=name, ports=cell.ports,
                     devices=devices, source=source,
                     description=f"{inner.model} finger array inside a {kind} ring")
    return Design(name, "ring", cell, netlist, guarded=True, dummies=inner.dummies > 0,
                  devices=devices)


def row_params(entry, cls, **extra):
    """Parameters of a generator drawn in matched rows, from a design entry."""
    name = entry["name"]
    try:
        return cls(
            name=f"{name}_{cls.__name__.lower()}", kind=entry["kind"],
            w=nm(entry["w_um"], f"{name} w_um"), l=nm(entry["l_um"], f"{name} l_um"),
            fingers=entry["fingers"], pattern=entry.get("pattern", "centroid"),
            dummies=entry.get("dummies", 1), order=entry.get("order", ""),
            shield=nm(entry.get("shield_um", SHIELD_HEIGHT / 1000), f"{name} shield_um"),
            **{key: entry.get(key, default) for key, default in extra.items()})
    except KeyError as err:
        raise GeometryError(f"{name}: {cls.__name__.lower()} entry has no {err.args[0]}")


def ringed_design(entry, generator, params, layout, devices, source, what, centroid):
    """A design of rows inside the ring of their own tap type."""
    name = entry["name"]
    kind = "substrate" if params.kind == "n" else "nwell"
    cell = guard(name, layout.cell, layout.rail_columns, kind, entry)
    netlist = render("devices.spice.j2", name=name, ports=cell.ports, devices=devices,
                     source=source, description=f"{params.model} {what} inside a {kind} ring")
    return Design(name, generator, cell, netlist, guarded=True, dummies=True,
                  centroid=centroid, devices=devices)


def pair_design(entry, source):
    with refused_as(entry["name"], f"{entry['name']}_pair"):
        params = row_params(entry, Pair, rows=1, source="common", shared=False,
                            low_shields=False)
        layout = PairLayout(params)
    dense = "dense " if params.shared else ""
    return ringed_design(entry, "pair", params, layout, pair_devices(params),
                         source, f"{dense}{params.pattern} pair",
                         centroid=params.pattern == "centroid")


def mirror_design(entry, source):
    with refused_as(entry["name"], f"{entry['name']}_mirror"):
        params = row_params(entry, Mirror, ratio=1, cascode=False)
        layout = MirrorLayout(params)
    stack = "cascode mirror" if params.cascode else "mirror"
    return ringed_design(entry, "mirror", params, layout, mirror_devices(params),
                         source, f"1:{params.ratio} {params.pattern} {stack}",
                         centroid="gate" if params.pattern == "centroid" else False)


def group_device(name, group, side, value):
    """A device of a row's group from its table: letter and d, g and s nets."""
    where = f"{name} group {group} {side}"
    if not isinstance(value, dict):
        raise GeometryError(f"{where} must be a table of device, d, g and s")
    missing = [key for key in ("device", "d", "g", "s") if key not in value]
    if missing:
        raise GeometryError(f"{where} has no {', '.join(missing)}")
    nets = [value[key] for key in ("device", "d", "g", "s")]
    if not all(isinstance(net, str) and net and not any(c.isspace() for c in net)
               for net in nets):
        raise GeometryError(f"{where} has a letter or net that is not a name: {nets!r}")
    return value["device"], Device(value["g"], value["d"], value["s"])


def row_design(entry, source):
    """A row of groups, each a pair of devices placed as mirror images."""
    name = entry["name"]
    tables = entry["group"]
    if not isinstance(tables, list) or not all(isinstance(t, dict) for t in tables):
        raise GeometryError(f"{name}: group must be a list of tables")
    groups, fingers = [], []
    for n, table in enumerate(tables, start=1):
        group = table.get("name", str(n))
        left, first = group_device(name, group, "left", table.get("left"))
        right, second = group_device(name, group, "right", table.get("right"))
        groups.append(Group(group, nm(table["l_um"], f"{name} group {group} l_um"),
                            left, right, {left: first, right: second}))
        fingers.append(table.get("fingers", 1))
    with refused_as(name, f"{name}_row"):
        params = GroupRow(
            name=f"{name}_row", kind=entry["kind"], w=nm(entry["w_um"], f"{name} w_um"),
            groups=tuple(groups), order=entry.get("order", ""),
            dummies=entry.get("dummies", 1), shared=entry.get("shared", False),
            low_shields=entry.get("low_shields", False),
            shield=nm(entry.get("shield_um", SHIELD_HEIGHT / 1000), f"{name} shield_um"),
            fingers=tuple(fingers))
        layout = GroupLayout(params)

    # Each group's devices, keyed as the geometry test finds them
    centroid = {g.name: [(params.kind, d.gate, d.drain, d.source)
                         for d in (g.devices[g.left], g.devices[g.right])] for g in groups}
    names = " and ".join(g.name for g in groups)
    return ringed_design(entry, "row", params, layout, group_devices(params), source,
                         f"row of the groups {names}", centroid=centroid)


GENERATORS = {"fingers": fingers_design, "ring": ring_design, "pair": pair_design,
              "mirror": mirror_design, "row": row_design}


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise GeometryError(f"design file {path} is missing")
    except tomllib.TOMLDecodeError as err:
        raise GeometryError(f"design file {path} is not TOML: {err}")
    entries = data.get("cell", [])
    if not isinstance(entries, list) or not all(isinstance(e, dict) for e in entries):
        raise GeometryError(f"{path.name}: cell must be a list of [[cell]] tables")
    if not entries:
        raise GeometryError(f"design file {path} lists no cells")

    # Build every cell that can be built, and refuse the others together
    designs, refusals = [], []
    for n, entry in enumerate(entries, start=1):
        name = entry.get("name")
        try:
            designs.append(load_entry(path, n, entry))
        except ValueError as err:
            refusals.append((name if isinstance(name, str) and name else None, err))
    if refusals:
        raise RefusedCells(refusals, designs)
    return designs


def load_entry(path, n, entry):
    """The design of one cell entry, the n-th of its file."""
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise GeometryError(f"{path.name}: cell entry {n} has no name")
    generator = entry.get("generator")
    if generator not in GENERATORS:
        raise GeometryError(f"{path.name}: cell {name} names an unknown "
                            f"generator {generator!r}")
    try:
        return GENERATORS[generator](entry, path.as_posix())
    except KeyError as err:
        raise GeometryError(f"{path.name}: cell {name} has no {err.args[0]}")
    except (TypeError, AttributeError) as err:
        raise GeometryError(f"{path.name}: cell {name} has a value of the wrong kind "
                            f"({err})")

"""Geometry test of drawn primitives"""

import argparse
import hashlib
import itertools
import math
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb

from .layout.rules import GRID

# GDS layers of the kit
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
VIA2, METAL3 = (29, 0), (30, 0)
PSD, NWELL = (14, 0), (31, 0)
METAL1_TEXT, METAL2_TEXT, METAL3_TEXT = (8, 25), (10, 25), (30, 25)

# Centroids of a common-centroid group may differ by up to one grid. They are
# kept as exact fractions of a nanometre, so a distance of exactly one grid
# passes and anything beyond it fails without rounding.
CENTROID_TOLERANCE = GRID


class GdsError(RuntimeError):
    """A GDS that cannot be read as a cell."""


# Kit models of the declared devices
MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}

# Unlabelled internal nets are matched to the declared ones by trying every
# assignment, so a cell may hold only a few of them
INTERNAL_NETS = 6


class DeclarationError(ValueError):
    """A declared device list that cannot be read."""


@dataclass(frozen=True)
class Declaration:
    """The devices a design declares (its generator's schematic entries) and its ports."""

    devices: tuple
    ports: tuple


@dataclass
class Tally:
    """Fingers, summed finger width and gate lengths of one device."""

    fingers: int = 0
    width: int = 0
    lengths: set = field(default_factory=set)

    def add(self, fingers, width, length):
        self.fingers += fingers
        self.width += fingers * width
        self.lengths.add(length)

    def same(self, other):
        return (self.fingers, self.width, self.lengths) == (other.fingers, other.width,
                                                            other.lengths)


@dataclass
class Gate:
    kind: str               # "n" or "p"
    box: kdb.Box            # the gate area, GatPoly over Activ
    gate: str               # net names
    diffusions: tuple
    row: int = -1
    dummy: bool = False
    w: int = 0              # finger width and gate length in nm
    l: int = 0

    @property
    def centre(self):
        return (self.box.left + self.box.right) / 2, (self.box.bottom + self.box.top) / 2


@dataclass
class Report:
    cell: str
    gates: list = field(default_factory=list)
    rows: dict = field(default_factory=dict)        # row index -> gates in order
    rings: dict = field(default_factory=dict)       # "n"/"p" -> count of closed tap rings
    centroids: dict = field(default_factory=dict)   # device key -> (x, y) in nm
    groups: dict = field(default_factory=dict)      # group name -> device keys
    dummy_centroid: tuple = None
    axes: dict = field(default_factory=dict)        # group name -> centroid of all its gates
    declared: int = None                            # devices the design declares
    failures: list = field(default_factory=list)

    def fail(self, message):
        self.failures.append(message)

    @property
    def devices(self):
        """Groups of gates that share a gate net and a pair of diffusion nets."""
        groups = {}
        for g in self.gates:
            groups.setdefault((g.kind, g.gate, tuple(sorted(g.diffusions))), []).append(g)
        return groups


def read(path):
    path = Path(path)
    if not path.is_file():
        raise GdsError(f"{path}: no such GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise GdsError(f"{path}: not a readable GDS ({str(err).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GdsError(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    if top.bbox().empty():
        raise GdsError(f"{path}: top cell {top.name} is empty")
    return layout, top


def net_name(net):
    return net.name if net is not None and net.name else (net.expanded_name() if net else "?")


def extract(layout, top):
    """Trace nets from the labelled ports and return the gates with their nets."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

    def layer(spec, name):
        return l2n.make_layer(layout.layer(*spec), name)

    activ, poly, cont = layer(ACTIV, "activ"), layer(GATPOLY, "poly"), layer(CONT, "cont")
    m1, via1, m2 = layer(METAL1, "m1"), layer(VIA1, "via1"), layer(METAL2, "m2")
    via2, m3 = layer(VIA2, "via2"), layer(METAL3, "m3")
    psd, nwell = layer(PSD, "psd"), layer(NWELL, "nwell")
    m1_text = l2n.make_text_layer(layout.layer(*METAL1_TEXT), "m1_text")
    m2_text = l2n.make_text_layer(layout.layer(*METAL2_TEXT), "m2_text")
    m3_text = l2n.make_text_layer(layout.layer(*METAL3_TEXT), "m3_text")

    gates = activ & poly
    pdiff = (activ - poly) & psd
    ndiff = (activ - poly) - psd
    ngate = gates - nwell - psd
    pgate = gates & nwell
    ptap = pdiff - nwell
    ntap = ndiff & nwell
    sd_n = ndiff - nwell
    sd_p = pdiff & nwell
    for region, name in ((ngate, "ngate"), (pgate, "pgate"), (ptap, "ptap"), (ntap, "ntap"),
                         (sd_n, "sd_n"), (sd_p, "sd_p")):
        l2n.register(region, name)

    # Devices
    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("N"), {"SD": sd_n, "G": ngate, "P": poly})
    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("P"), {"SD": sd_p, "G": pgate, "P": poly})

    # Wiring
    for a, b in ((sd_n, cont), (sd_p, cont), (ptap, cont), (ntap, cont), (poly, cont),
                 (cont, m1), (m1, via1), (via1, m2), (m2, via2), (via2, m3),
                 (m1, m1_text), (m2, m2_text), (m3, m3_text)):
        l2n.connect(a, b)
    for region in (sd_n, sd_p, ptap, ntap, poly, m1, m2, m3, cont, via1, via2):
        l2n.connect(region)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    found = []
    if circuit is not None:
        for device in circuit.each_device():
            kind = device.device_class().name.lower()
            g = device.net_for_terminal(1)
            s = device.net_for_terminal(0)
            d = device.net_for_terminal(2)
            box = kdb.Box()
            for ref in g.each_terminal():
                if ref.device().id() == device.id() and ref.terminal_id() == 1:
                    for region in l2n.shapes_of_terminal(ref).values():
                        box += region.bbox()
            found.append(Gate(kind, box, net_name(g), (net_name(s), net_name(d)),
                              w=round(device.parameter("W") * 1000),
                              l=round(device.parameter("L") * 1000)))

    # Flat copies, so that they outlive the extraction
    taps, tap_nets = {}, {}
    for kind, region in (("n", ptap), ("p", ntap)):
        flat = kdb.Region()
        for polygon in region.merged().each():
            flat.insert(polygon)
        taps[kind] = flat
        # Probe inside a convex piece, because a ring's centre lies in its hole
        tap_nets[kind] = {net_name(l2n.probe_net(region, p.decompose_convex()[0].bbox().center()))
                          for p in flat.each()}
    pieces = kdb.Region()
    for polygon in activ.merged().each():
        pieces.insert(polygon)

    # Gates whose diffusion does not fit their well form no device
    misfits = []
    for what, region in (("n+ diffusion inside NWell", (gates & nwell) - psd),
                         ("p+ diffusion outside NWell", (gates & psd) - nwell)):
        for polygon in region.merged().each():
            misfits.append((what, polygon.bbox()))
    return found, pieces, taps, tap_nets, misfits


def device_key(kind, gate, first, second):
    return kind, gate, tuple(sorted((first, second)))


def on_rail(key, rails):
    """A device whose gate and diffusions are all its rail, which LVS drops."""
    kind, gate, (first, second) = key
    return gate == first == second and gate in rails[kind]


def declared_tallies(declaration, rails):
    """Tallies of the declared devices, keyed like the found ones."""
    tallies = {}
    for n, entry in enumerate(declaration.devices, start=1):
        if not isinstance(entry, dict):
            raise DeclarationError(f"declared device {n} is not a table of fields")
        missing = [f for f in ("d", "g", "s", "model", "w", "l", "m") if f not in entry]
        if missing:
            raise DeclarationError(f"declared device {entry.get('name', n)} has no "
                                   f"{', '.join(missing)}")
        name = entry.get("name", n)
        if entry["model"] not in MODELS:
            raise DeclarationError(f"declared device {name} has the unknown model "
                                   f"{entry['model']!r}; known: {', '.join(MODELS)}")
        for size in ("w", "l", "m"):
            value = entry[size]
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise DeclarationError(f"declared device {name} has {size} = {value!r}, "
                                       "not a whole number of at least 1")
        nets = [entry[t] for t in ("d", "g", "s")]
        if not all(isinstance(net, str) and net for net in nets):
            raise DeclarationError(f"declared device {name} has a net that is not a name: "
                                   f"{nets!r}")
        key = device_key(MODELS[entry["model"]], entry["g"], entry["d"], entry["s"])
        if not on_rail(key, rails):
            tallies.setdefault(key, Tally()).add(entry["m"], entry["w"], entry["l"])
    return tallies


def found_tallies(gates, rails):
    tallies = {}
    for g in gates:
        key = device_key(g.kind, g.gate, *g.diffusions)
        if not on_rail(key, rails):
            tallies.setdefault(key, Tally()).add(1, g.w, g.l)
    return tallies


def rename(key, names):
    kind, gate, diffusions = key
    return device_key(kind, names.get(gate, gate), *(names.get(d, d) for d in diffusions))


def unmatched(declared, found):
    """Keys of either side that the other lacks or holds with other sizes."""
    return sum(1 for key in set(declared) | set(found)
               if key not in declared or key not in found or not declared[key].same(found[key]))


def nets_of(tallies):
    return {net for key in tallies for net in (key[1], *key[2])}


def match_internal_nets(declared, found, ports):
    """Names of the found unlabelled nets for the declared internal nets, chosen so
    that the fewest devices differ."""
    internal = sorted(nets_of(declared) - set(ports))
    unlabelled = sorted(net for net in nets_of(found) if net.startswith("$"))
    if not internal or not unlabelled:
        return {}
    if max(len(internal), len(unlabelled)) > INTERNAL_NETS:
        raise DeclarationError(f"{len(internal)} declared internal nets and {len(unlabelled)} "
                               f"unlabelled nets are more than the {INTERNAL_NETS} that can "
                               "be matched")
    slots = unlabelled + [None] * max(0, len(internal) - len(unlabelled))
    best, best_score = {}, None
    for choice in itertools.permutations(slots, len(internal)):
        names = {found_net: net for net, found_net in zip(internal, choice) if found_net}
        renamed = {rename(key, names): tally for key, tally in found.items()}
        score = unmatched(declared, renamed)
        if best_score is None or score < best_score:
            best, best_score = names, score
    return best


def tally_text(tally):
    lengths = "/".join(f"{l * 1e-3:.3f}" for l in sorted(tally.lengths))
    return (f"{tally.fingers} finger(s), {tally.width * 1e-3:.3f} um wide in all, "
            f"L = {lengths} um")


def check_declared(report, declaration, rails):
    """Compare the devices found with those the design declares."""
    try:
        declared = declared_tallies(declaration, rails)
        found = found_tallies(report.gates, rails)
        names = match_internal_nets(declared, found, declaration.ports)
    except DeclarationError as err:
        report.fail(f"declared devices cannot be compared: {err}")
        return
    found = {rename(key, names): tally for key, tally in found.items()}
    report.declared = len(declared)

    if len(found) != len(declared):
        report.fail(f"found {len(found)} devices where the design declares {len(declared)}")
    for key in sorted(set(declared) | set(found)):
        if key not in found:
            report.fail(f"declared {device_name(key)} ({tally_text(declared[key])}) is not "
                        "in the layout")
        elif key not in declared:
            message = (f"found {device_name(key)} ({tally_text(found[key])}), which the "
                       "design does not declare")
            kind, gate, diffusions = key
            if gate in diffusions and gate not in rails[kind]:
                rail = " or ".join(sorted(rails[kind]))
                message += (f"; its gate is on its own diffusion net {gate}, as a dummy tied "
                            f"to {gate} instead of the body rail {rail} would be")
            report.fail(message)
        elif not declared[key].same(found[key]):
            report.fail(f"{device_name(key)}: found {tally_text(found[key])}, declared "
                        f"{tally_text(declared[key])}")


def closed_rings(region):
    """The holes of every tap polygon, each as a region."""
    holes = []
    for polygon in region.each():
        for n in range(polygon.holes()):
            holes.append(kdb.Region(kdb.Polygon(list(polygon.each_point_hole(n)))))
    return holes


def device_name(key):
    kind, gate, (first, second) = key
    return f"{kind}MOS {gate} ({first}, {second})"


def gate_centroid(gates):
    """Area-weighted mean of the gate centres, as exact fractions of a nanometre."""
    areas = [g.box.width() * g.box.height() for g in gates]
    total = 2 * sum(areas)
    x = sum(a * (g.box.left + g.box.right) for a, g in zip(areas, gates))
    y = sum(a * (g.box.bottom + g.box.top) for a, g in zip(areas, gates))
    return Fraction(x, total), Fraction(y, total)


def squared_distance(a, b):
    return (a[0] - b[0]) ** 2 + (a[1] - b[1]) ** 2


def nm_text(value):
    return f"{float(value):.1f}"


def check_dummy_rows(report):
    for g in report.gates:
        if g.dummy and g.row < 0:
            x, y = g.centre
            report.fail(f"dummy gate at ({x * 1e-3:.3f}, {y * 1e-3:.3f}) um on net {g.gate} "
                        "belongs to no row")


def centroid_mode(value):
    """The centroid check asked for: None, "all", "gate" or "groups"."""
    if value is False:
        return None
    if value is True or value == "all":
        return "all"
    if value == "gate":
        return "gate"
    if isinstance(value, dict) and value:
        return "groups"
    raise ValueError(f"unknown centroid mode {value!r}; known: False, True, 'all', 'gate' "
                     "or a dict of groups")


def group_name(kind, gate):
    return f"{kind}MOS gate {gate}"


def furthest_pair(centroids, keys):
    """The two devices of keys lying furthest apart, their squared distance and the
    count of pairs beyond one grid."""
    pairs = [(a, b) for i, a in enumerate(keys) for b in keys[i + 1:]]
    spread = {pair: squared_distance(*(centroids[k] for k in pair)) for pair in pairs}
    worst = max(pairs, key=spread.get)
    beyond = sum(1 for d in spread.values() if d > CENTROID_TOLERANCE ** 2)
    return worst, spread[worst], beyond, len(pairs)


def check_axis(report, devices, groups):
    """Named groups of devices (kind, gate, drain, source), each placed as mirror images
    about one axis. The centroid of all gates of every group must lie on the centroid
    of the dummies, or without dummies on that of the first group."""
    limit = CENTROID_TOLERANCE ** 2
    report.centroids = {key: gate_centroid(gates) for key, gates in devices.items()}
    for name, members in groups.items():
        keys = [device_key(kind, gate, drain, source) for kind, gate, drain, source in members]
        missing = [key for key in keys if key not in devices]
        for key in missing:
            report.fail(f"group {name}: {device_name(key)} is not in the layout")
        if not missing:
            report.groups[f"group {name}"] = keys
            report.axes[name] = gate_centroid([g for key in keys for g in devices[key]])
    if not report.axes:
        return

    # Report every group off the axis, the furthest first
    dummies = [g for g in report.gates if g.dummy]
    if dummies:
        axis, what = gate_centroid(dummies), "the centroid of the dummies"
    else:
        first = next(iter(report.axes))
        axis, what = report.axes[first], f"that of group {first}"
    spreads = sorted(((squared_distance(axis, middle), name)
                      for name, middle in report.axes.items()), reverse=True)
    for distance, name in spreads:
        if distance > limit:
            report.fail(f"centroid of group {name} lies {nm_text(math.sqrt(distance))} nm "
                        f"from {what}, more than {CENTROID_TOLERANCE} nm, so the group "
                        "is off the row's axis")


def check_centroid(report, mode="all", groups=None):
    devices = {key: gates for key, gates in report.devices.items() if not gates[0].dummy}
    if mode == "groups":
        check_axis(report, devices, groups)
    elif check_groups(report, devices, mode) is False:
        return
    check_dummy_centroid(report)


def check_groups(report, devices, mode):
    """Common centroids of all devices, or of the devices on each gate net; False
    when there is no group to check."""
    limit = CENTROID_TOLERANCE ** 2

    # Form the groups
    if mode == "all":
        if len(devices) < 2:
            report.fail(f"called common centroid but yields {len(devices)} device(s)")
            return False
        report.groups = {"all devices": list(devices)}
    elif mode == "gate":
        by_gate = {}
        for key in sorted(devices):
            by_gate.setdefault(group_name(key[0], key[1]), []).append(key)
        report.groups = {name: keys for name, keys in by_gate.items() if len(keys) > 1}
        if not report.groups:
            report.fail("called common centroid by gate but no gate net holds two devices "
                        f"({len(devices)} device(s) on {len(by_gate)} gate net(s))")
            return False
    else:
        raise ValueError(f"unknown centroid mode {mode!r}")
    report.centroids = {key: gate_centroid(gates) for key, gates in devices.items()}

    # Report every group beyond one grid, the widest spread first
    spreads = []
    for name, keys in report.groups.items():
        worst, distance, beyond, pairs = furthest_pair(report.centroids, keys)
        if distance > limit:
            spreads.append((-distance, name, worst, beyond, pairs))
    for distance, name, (first, second), beyond, pairs in sorted(spreads):
        where = "" if mode == "all" else f" on gate net {first[1]}"
        report.fail(f"centroids of {device_name(first)} and {device_name(second)}{where} lie "
                    f"{nm_text(math.sqrt(-distance))} nm apart, more than "
                    f"{CENTROID_TOLERANCE} nm ({beyond} of {pairs} device pairs beyond it)")


def check_dummy_centroid(report):
    """Compare the dummies with the mean of the device centroids. A group
    without dummies is left to the end-dummy check."""
    limit = CENTROID_TOLERANCE ** 2
    dummies = [g for g in report.gates if g.dummy]
    if not dummies:
        return
    count = len(report.centroids)
    mean = (sum(c[0] for c in report.centroids.values()) / count,
            sum(c[1] for c in report.centroids.values()) / count)
    report.dummy_centroid = gate_centroid(dummies)
    off = squared_distance(report.dummy_centroid, mean)
    if off > limit:
        report.fail("centroid of the dummy gates lies "
                    f"{nm_text(math.sqrt(off))} nm from the group's centroid at "
                    f"({nm_text(mean[0])}, {nm_text(mean[1])}) nm, more than "
                    f"{CENTROID_TOLERANCE} nm")


def check(path, guarded=False, dummies=False, centroid=False, declared=None):
    layout, top = read(path)
    report = Report(top.name)
    gates, activ, taps, tap_nets, misfits = extract(layout, top)
    report.gates = gates
    for what, box in misfits:
        x, y = box.center().x, box.center().y
        report.fail(f"gate at ({x * 1e-3:.3f}, {y * 1e-3:.3f}) um is {what}, so it forms "
                    "no NMOS or PMOS")
    if not gates:
        if not misfits:
            report.fail("no MOS gate (GatPoly over Activ) found")
        return report

    # Rails: the tap nets, or the supply labels where there is no tap
    rails = {kind: tap_nets[kind] or {("VSS" if kind == "n" else "VDD")} for kind in ("n", "p")}
    for g in gates:
        g.dummy = g.gate in rails[g.kind]

    # Devices against the design's own list
    if declared is not None:
        check_declared(report, declared, rails)

    # Rows: gates on one piece of Activ, in order along it
    pieces = list(activ.each())
    for g in gates:
        for i, piece in enumerate(pieces):
            if kdb.Region(piece).interacting(kdb.Region(g.box)).count():
                g.row = i
                break
    for i, piece in enumerate(pieces):
        row = [g for g in gates if g.row == i]
        if not row:
            continue
        along_x = all(g.box.height() >= piece.bbox().height() for g in row)
        row.sort(key=lambda g: g.centre[0] if along_x else g.centre[1])
        report.rows[i] = row

    # End dummies
    for i, row in report.rows.items():
        has = any(g.dummy for g in row)
        if not (has or dummies):
            continue
        for end, g in (("first", row[0]), ("last", row[-1])):
            if not g.dummy:
                x, y = g.centre
                report.fail(f"row {i}: the {end} gate, at ({x * 1e-3:.3f}, {y * 1e-3:.3f}) um "
                            f"on net {g.gate}, is not a dummy")

    # Dummies outside every row
    check_dummy_rows(report)

    # Common-centroid groups
    try:
        mode = centroid_mode(centroid)
    except ValueError as err:
        report.fail(str(err))
        mode = None
    if mode:
        check_centroid(report, mode, centroid if mode == "groups" else None)

    # Guard rings
    for kind, region in taps.items():
        report.rings[kind] = len(closed_rings(region))
    if guarded:
        if not any(report.rings.values()):
            report.fail("cell is meant to be guarded but holds no closed tap ring")
        for kind in ("n", "p"):
            inner = [g for g in gates if g.kind == kind]
            if not inner:
                continue
            holes = closed_rings(taps[kind])
            for g in inner:
                gate = kdb.Region(g.box)
                if not any(gate.inside(h).count() for h in holes):
                    x, y = g.centre
                    tap = "substrate (p+)" if kind == "n" else "n-well (n+)"
                    report.fail(f"{kind}MOS gate at ({x * 1e-3:.3f}, {y * 1e-3:.3f}) um lies "
                                f"outside every closed {tap} tap ring")
    return report


def digest(path):
    """sha256 of a GDS's geometry: the merged polygons of every layer and every text.

    Merging makes the figure independent of how Magic cuts a shape into boxes."""
    layout, top = read(path)
    lines = [top.name]
    infos = sorted((layout.get_info(index).layer, layout.get_info(index).datatype, index)
                   for index in layout.layer_indexes())
    for number, datatype, index in infos:
        polygons = sorted(p.to_s() for p in kdb.Region(top.begin_shapes_rec(index)).merged().each())
        texts = sorted(f"{it.shape().text.string} {it.shape().text.trans.disp.to_s()}"
                       for it in top.begin_shapes_rec(index).each() if it.shape().is_text())
        if polygons or texts:
            lines.append(f"layer {number}/{datatype}")
            lines += polygons + texts
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def summary(report):
    lines = []
    devices = report.devices
    n_dummy = sum(1 for g in report.gates if g.dummy)
    state = "FAIL" if report.failures else "PASS"
    declared = "" if report.declared is None else f" ({report.declared} declared)"
    lines.append(f"{state} {report.cell}: {len(report.gates)} gates, {len(devices)} devices"
                 f"{declared}, {n_dummy} dummies, {len(report.rows)} rows, "
                 f"rings n={report.rings.get('n', 0)} p={report.rings.get('p', 0)}")
    grouped = {key for keys in report.groups.values() for key in keys}
    alone = [key for key in report.centroids if key not in grouped]
    for name, keys in list(report.groups.items()) + [("alone on their gate nets", alone)]:
        if keys:
            lines.append(f"  {name}:")
        for key in keys:
            x, y = report.centroids[key]
            lines.append(f"    centroid of {device_name(key)}: ({nm_text(x)}, {nm_text(y)}) nm")
    for name, (x, y) in report.axes.items():
        lines.append(f"  centroid of group {name}: ({nm_text(x)}, {nm_text(y)}) nm")
    if report.dummy_centroid is not None:
        x, y = report.dummy_centroid
        lines.append(f"  centroid of the dummies: ({nm_text(x)}, {nm_text(y)}) nm")
    lines += [f"  {message}" for message in report.failures]
    return "\n".join(lines)


def check_and_print(path, **options):
    """Check one GDS, print the outcome and return 1 if it failed."""
    try:
        report = check(path, **options)
    except GdsError as err:
        print(f"FAIL {err}", flush=True)
        return 1
    print(summary(report), flush=True)
    return int(bool(report.failures))


def design_jobs(path, names, gds_dir):
    """Checks of the design file's cells, or of those named; returns the jobs and the
    count of failures found on the way."""
    from .layout import cells
    refusals = []
    try:
        designs = cells.load(path)
    except cells.RefusedCells as err:
        designs, refusals = err.designs, err.refusals
    except (OSError, ValueError) as err:
        print(f"FAIL {path}: {err}", flush=True)
        return [], 1
    failed = 0
    known = {d.name for d in designs} | {name for name, _ in refusals}
    for name in names:
        if name not in known:
            print(f"FAIL {name}: {path} has no design entry for this cell", flush=True)
            failed += 1

    # Cells that their generators refuse, among those asked for
    for name, err in refusals:
        if not names or name in names or name is None:
            print(f"FAIL {path}: {err}", flush=True)
            failed += 1
    jobs = []
    for d in designs:
        if names and d.name not in names:
            continue
        if d.devices is None:
            print(f"FAIL {d.name}: the design declares no devices to compare with", flush=True)
            failed += 1
            continue
        declared = Declaration(tuple(d.devices), tuple(d.layout.ports))
        jobs.append((Path(gds_dir) / f"{d.name}.gds",
                     dict(guarded=d.guarded, dummies=d.dummies, centroid=d.centroid,
                          declared=declared)))
    return jobs, failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iguardmatch.geomtest",
                                     description="geometry test of drawn primitives")
    parser.add_argument("gds", nargs="*", help="GDS files to check")
    parser.add_argument("--guarded", action="store_true",
                        help="every MOS must lie inside a closed ring of its tap type")
    parser.add_argument("--dummies", action="store_true",
                        help="every row must end in a dummy at both ends")
    modes = parser.add_mutually_exclusive_group()
    modes.add_argument("--centroid", action="store_true",
                       help="the devices must form one common-centroid group")
    modes.add_argument("--centroid-by-gate", action="store_true",
                       help="the devices on each gate net must form a common-centroid group")
    parser.add_argument("--designs", help="check the cells of this design file against "
                        "their declared devices")
    parser.add_argument("--cell", action="append", default=[],
                        help="with --designs, check only this cell (may be repeated)")
    parser.add_argument("--gds-dir", default="build/gds")
    args = parser.parse_args(argv)
    if not args.gds and not args.designs:
        parser.error("give GDS files or --designs")
    if args.cell and not args.designs:
        parser.error("--cell goes with --designs")

    # Cells of a design file carry their own expectations
    centroid = "gate" if args.centroid_by_gate else args.centroid
    jobs = [(path, dict(guarded=args.guarded, dummies=args.dummies, centroid=centroid))
            for path in args.gds]
    failed = 0
    if args.designs:
        more, failed = design_jobs(args.designs, args.cell, args.gds_dir)
        jobs += more

    for path, options in jobs:
        failed += check_and_print(path, **options)
    print("geometry test: " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

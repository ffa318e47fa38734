"""Geometry test of drawn primitives"""

import argparse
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


@dataclass
class Gate:
    kind: str               # "n" or "p"
    box: kdb.Box            # the gate area, GatPoly over Activ
    gate: str               # net names
    diffusions: tuple
    row: int = -1
    dummy: bool = False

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
            found.append(Gate(kind, box, net_name(g), (net_name(s), net_name(d))))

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
    return found, pieces, taps, tap_nets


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
    """The centroid check asked for: None, "all" or "gate"."""
    if value is False:
        return None
    if value is True or value == "all":
        return "all"
    if value == "gate":
        return "gate"
    raise ValueError(f"unknown centroid mode {value!r}; known: False, True, 'all', 'gate'")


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


def check_centroid(report, mode="all"):
    devices = {key: gates for key, gates in report.devices.items() if not gates[0].dummy}
    limit = CENTROID_TOLERANCE ** 2

    # Form the groups
    if mode == "all":
        if len(devices) < 2:
            report.fail(f"called common centroid but yields {len(devices)} device(s)")
            return
        report.groups = {"all devices": list(devices)}
    elif mode == "gate":
        by_gate = {}
        for key in sorted(devices):
            by_gate.setdefault(group_name(key[0], key[1]), []).append(key)
        report.groups = {name: keys for name, keys in by_gate.items() if len(keys) > 1}
        if not report.groups:
            report.fail("called common centroid by gate but no gate net holds two devices "
                        f"({len(devices)} device(s) on {len(by_gate)} gate net(s))")
            return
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

    # Compare the dummies with the mean of the device centroids. A group
    # without dummies is left to the end-dummy check.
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


def check(path, guarded=False, dummies=False, centroid=False):
    layout, top = read(path)
    report = Report(top.name)
    gates, activ, taps, tap_nets = extract(layout, top)
    report.gates = gates
    if not gates:
        report.fail("no MOS gate (GatPoly over Activ) found")
        return report

    # Rails: the tap nets, or the supply labels where there is no tap
    rails = {kind: tap_nets[kind] or {("VSS" if kind == "n" else "VDD")} for kind in ("n", "p")}
    for g in gates:
        g.dummy = g.gate in rails[g.kind]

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
        check_centroid(report, mode)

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


def summary(report):
    lines = []
    devices = report.devices
    n_dummy = sum(1 for g in report.gates if g.dummy)
    state = "FAIL" if report.failures else "PASS"
    lines.append(f"{state} {report.cell}: {len(report.gates)} gates, {len(devices)} devices, "
                 f"{n_dummy} dummies, {len(report.rows)} rows, "
                 f"rings n={report.rings.get('n', 0)} p={report.rings.get('p', 0)}")
    grouped = {key for keys in report.groups.values() for key in keys}
    alone = [key for key in report.centroids if key not in grouped]
    for name, keys in list(report.groups.items()) + [("alone on their gate nets", alone)]:
        if keys:
            lines.append(f"  {name}:")
        for key in keys:
            x, y = report.centroids[key]
            lines.append(f"    centroid of {device_name(key)}: ({nm_text(x)}, {nm_text(y)}) nm")
    if report.dummy_centroid is not None:
        x, y = report.dummy_centroid
        lines.append(f"  centroid of the dummies: ({nm_text(x)}, {nm_text(y)}) nm")
    lines += [f"  {message}" for message in report.failures]
    return "\n".join(lines)


def check_and_print(path, guarded, dummies, centroid=False):
    """Check one GDS, print the outcome and return 1 if it failed."""
    try:
        report = check(path, guarded=guarded, dummies=dummies, centroid=centroid)
    except GdsError as err:
        print(f"FAIL {err}", flush=True)
        return 1
    print(summary(report), flush=True)
    return int(bool(report.failures))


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
    parser.add_argument("--designs", help="check every cell of this design file")
    parser.add_argument("--gds-dir", default="build/gds")
    args = parser.parse_args(argv)
    if not args.gds and not args.designs:
        parser.error("give GDS files or --designs")

    # Cells of a design file carry their own expectations
    centroid = "gate" if args.centroid_by_gate else args.centroid
    jobs = [(path, args.guarded, args.dummies, centroid) for path in args.gds]
    failed = 0
    if args.designs:
        from .layout import cells
        try:
            designs = cells.load(args.designs)
        except (OSError, ValueError) as err:
            print(f"FAIL {args.designs}: {err}")
            designs = []
            failed += 1
        jobs += [(Path(args.gds_dir) / f"{d.name}.gds", d.guarded, d.dummies, d.centroid)
                 for d in designs]

    for job in jobs:
        failed += check_and_print(*job)
    print("geometry test: " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

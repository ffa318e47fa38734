"""Geometry test of drawn primitives"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

# GDS layers of the kit
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
PSD, NWELL = (14, 0), (31, 0)
METAL1_TEXT, METAL2_TEXT = (8, 25), (10, 25)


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
    psd, nwell = layer(PSD, "psd"), layer(NWELL, "nwell")
    m1_text = l2n.make_text_layer(layout.layer(*METAL1_TEXT), "m1_text")
    m2_text = l2n.make_text_layer(layout.layer(*METAL2_TEXT), "m2_text")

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
                 (cont, m1), (m1, via1), (via1, m2), (m1, m1_text), (m2, m2_text)):
        l2n.connect(a, b)
    for region in (sd_n, sd_p, ptap, ntap, poly, m1, m2, cont, via1):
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


def check(path, guarded=False, dummies=False):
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
    lines += [f"  {message}" for message in report.failures]
    return "\n".join(lines)


def check_and_print(path, guarded, dummies):
    """Check one GDS, print the outcome and return 1 if it failed."""
    try:
        report = check(path, guarded=guarded, dummies=dummies)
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
    parser.add_argument("--designs", help="check every cell of this design file")
    parser.add_argument("--gds-dir", default="build/gds")
    args = parser.parse_args(argv)
    if not args.gds and not args.designs:
        parser.error("give GDS files or --designs")

    # Cells of a design file carry their own expectations
    jobs = [(path, args.guarded, args.dummies) for path in args.gds]
    failed = 0
    if args.designs:
        from . import cells
        try:
            designs = cells.load(args.designs)
        except (OSError, ValueError) as err:
            print(f"FAIL {args.designs}: {err}")
            designs = []
            failed += 1
        jobs += [(Path(args.gds_dir) / f"{d.name}.gds", d.guarded, d.dummies) for d in designs]

    for job in jobs:
        failed += check_and_print(*job)
    print("geometry test: " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

"""Differential pair generator and its schematic"""

import re
from types import SimpleNamespace

import pytest

from iguardmatch import geomtest
from iguardmatch.layout import cells
from iguardmatch.layout import rows as row_module
from iguardmatch.layout.fingers import STRIP_WIDTH
from iguardmatch.layout.pair import Pair, PairError, PairLayout, check_balance, schematic_devices
from iguardmatch.layout.rows import BAR_HEIGHT, check_row_plan
from iguardmatch.layout.rules import RuleError, rule

from rowtools import device_lines, held_dummies, row, symbols

ENTRY = dict(name="igm_t", generator="pair", kind="n", w_um=1.0, l_um=0.13, fingers=4)


def make(**changes):
    values = dict(name="igm_t", kind="n", w=1000, l=130, fingers=4)
    values.update(changes)
    return Pair(**values)


def drain_sides(row):
    """Devices on the two sides of every drain region, left to right."""
    sides = []
    for j, net in enumerate(row.regions):
        if net.startswith("D"):
            devices = [row.gates[j - 1].device or "dummy", row.gates[j].device or "dummy"]
            sides.append((net, sorted(devices)))
    return sides


# Refusals

@pytest.mark.parametrize("fingers, passes", [(2, True), (3, False), (4, True)])
def test_centroid_needs_even_fingers(fingers, passes):
    print(f"centroid pair of {fingers} fingers a device")
    if passes:
        make(fingers=fingers)
        return
    with pytest.raises(PairError, match="a common centroid needs an even number of fingers "
                                        "a device, not 3"):
        make(fingers=fingers)


@pytest.mark.parametrize("changes, message", [
    (dict(order="ABAB"), "order ABAB puts the centroids of A and B apart"),
    (dict(order="ABB"), "order gives 2 fingers to A and 4 to B, not 4 each"),
    (dict(order="AAB"), "order gives 4 fingers to A and 2 to B, not 4 each"),
    (dict(order="ABCA"), "order 'ABCA' must give 1 row(s) of the letters A and B"),
    (dict(order="abba"), "order 'abba' must give 1 row(s) of the letters A and B"),
    (dict(order="AB/BA"), "order 'AB/BA' must give 1 row(s) of the letters A and B"),
    (dict(order="ABBA", rows=2), "order 'ABBA' must give 2 row(s) of the letters A and B"),
    (dict(order="AB/", rows=2), "order 'AB/' must give 2 row(s) of the letters A and B"),
    (dict(rows=2, pattern="interdigitated"), "only a common-centroid pair is drawn in two rows"),
    (dict(rows=3), "rows must be 1 or 2, not 3"),
    (dict(dummies=0), "needs at least one dummy at each end of every row, not 0"),
    (dict(fingers=0), "fingers must be a whole number of at least 1"),
    (dict(pattern="spiral"), "pattern must be one of interdigitated, centroid, not 'spiral'"),
    (dict(source="split"), "source must be 'common' or 'separate', not 'split'"),
])
def test_refused_parameters(changes, message):
    print(f"refusing {changes}")
    with pytest.raises(PairError, match=re.escape(message)):
        make(**changes)


def test_least_accepted_values():
    print("one finger interdigitated, one dummy, an explicit ABBA")
    make(fingers=1, pattern="interdigitated")
    make(dummies=1)
    make(order="ABBA")


def test_unknown_kind():
    print("refusing kind x")
    with pytest.raises(ValueError, match="kind must be 'n' or 'p', not 'x'"):
        make(kind="x")


@pytest.mark.parametrize("field, good, bad, rule_name", [
    ("l", 130, 125, "Gat.a"),
    ("w", 300, 295, "Cnt.c"),
    ("w", 300, 145, "Act.a"),
])
def test_sizes_at_and_past_each_rule(field, good, bad, rule_name):
    print(f"{field} = {good} nm passes, {bad} nm fails {rule_name}")
    make(**{field: good})
    with pytest.raises(RuleError) as err:
        make(**{field: bad})
    assert err.value.rule == rule_name
    assert "SG13G2 Layout Rules" in str(err.value)


def test_gate_bar_space_at_and_past_its_rule(monkeypatch):
    print("gate bars 180 nm apart pass, 175 nm fail M1.b")
    p = make()
    monkeypatch.setattr(row_module, "LEVEL_PITCH", BAR_HEIGHT + rule("M1.b"))
    check_row_plan(p, 13)
    monkeypatch.setattr(row_module, "LEVEL_PITCH", BAR_HEIGHT + rule("M1.b") - 5)
    with pytest.raises(RuleError) as err:
        check_row_plan(p, 13)
    assert err.value.rule == "M1.b"
    assert "gate bars of two levels" in str(err.value)


# Balance of the generated rows

CENTROID_REGIONS = ["VSS", "S", "DA", "S", "S", "DB", "S", "S", "DB", "S", "S", "DA", "S", "VSS"]


@pytest.mark.parametrize("changes, gates, regions", [
    (dict(), "|AA.BB.BB.AA|", CENTROID_REGIONS),
    (dict(pattern="interdigitated"), "|AA.BB.AA.BB|",
     ["VSS", "S", "DA", "S", "S", "DB", "S", "S", "DA", "S", "S", "DB", "S", "VSS"]),
    (dict(source="separate"), "|AA.BB.BB.AA|",
     ["SA", "SA", "DA", "SA", "SB", "DB", "SB", "SB", "DB", "SB", "SA", "DA", "SA", "SA"]),
    (dict(dummies=2), "||AA.BB.BB.AA||", ["VSS"] + CENTROID_REGIONS + ["VSS"]),
])
def test_two_finger_units(changes, gates, regions):
    print(f"rows of {changes or 'the default pair'}")
    rows = make(**changes).layout_rows()
    assert len(rows) == 1
    assert symbols(rows[0]) == gates
    assert list(rows[0].regions) == regions

    # Check each drain sits between two own gates
    for net, sides in drain_sides(rows[0]):
        assert sides == [net[1], net[1]]

    # Check a dummy parts every pair of units
    units = symbols(rows[0]).strip("|").split(".")
    assert all(len(unit) == 2 and len(set(unit)) == 1 for unit in units)


def test_one_finger_units():
    print("rows of a centroid pair of 2 fingers a device")
    rows = make(fingers=2).layout_rows()
    assert symbols(rows[0]) == "|A.B.B.A|"
    assert list(rows[0].regions) == ["VSS", "S", "DA", "DB", "S", "S", "DB", "DA", "S", "VSS"]

    # Check each drain faces one own gate and one dummy
    sides = drain_sides(rows[0])
    assert len(sides) == 4
    for net, devices in sides:
        assert devices == sorted([net[1], "dummy"])


def test_two_rows():
    print("rows of a two-row centroid pair")
    rows = make(rows=2).layout_rows()
    assert [symbols(r) for r in rows] == ["|AA.BB|", "|BB.AA|"]
    assert [list(r.regions) for r in rows] == [
        ["VSS", "S", "DA", "S", "S", "DB", "S", "VSS"],
        ["VSS", "S", "DB", "S", "S", "DA", "S", "VSS"],
    ]


# Balance of hand-made rows

# D A B B A D with shared diffusion, whose end diffusions both belong to one device
SHARED_A_ENDS = ("|ABBA|", ["VSS", "DA", "S", "DB", "S", "DA", "VSS"])
SHARED_B_ENDS = ("|BAAB|", ["VSS", "DB", "S", "DA", "S", "DB", "VSS"])
SPLIT_UNITS = ("|A.B.B.A|", ["VSS", "S", "DA", "DB", "S", "S", "DB", "DA", "S", "VSS"])


@pytest.mark.parametrize("case, passes", [
    (SHARED_A_ENDS, False),
    (SHARED_B_ENDS, False),
    (SPLIT_UNITS, True),
])
def test_balance_of_hand_made_rows(case, passes):
    print(f"balance of {case[0]}")
    p = make(fingers=2)
    rows = [row(*case)]
    if passes:
        check_balance(p, rows)
        return
    with pytest.raises(PairError, match="the pattern cannot be balanced"):
        check_balance(p, rows)


def test_hand_made_row_with_centroids_apart():
    print("balance of |A.B.A.B| in centroid")
    rows = [row("|A.B.A.B|", ["VSS", "S", "DA", "DB", "S", "S", "DA", "DB", "S", "VSS"])]
    with pytest.raises(PairError, match="centroids of A and B apart"):
        check_balance(make(fingers=2), rows)


# Schematic

@pytest.mark.parametrize("changes, devices", [
    (dict(), [("XMA", "DA", "GA", "S", "VSS", 4), ("XMB", "DB", "GB", "S", "VSS", 4),
              ("XMD1", "S", "VSS", "S", "VSS", 3), ("XMD2", "S", "VSS", "VSS", "VSS", 2)]),
    (dict(dummies=2), [("XMA", "DA", "GA", "S", "VSS", 4), ("XMB", "DB", "GB", "S", "VSS", 4),
                       ("XMD1", "S", "VSS", "S", "VSS", 3),
                       ("XMD2", "S", "VSS", "VSS", "VSS", 2)]),
    (dict(fingers=2), [("XMA", "DA", "GA", "S", "VSS", 2), ("XMB", "DB", "GB", "S", "VSS", 2),
                       ("XMD1", "DA", "VSS", "DB", "VSS", 2),
                       ("XMD2", "S", "VSS", "S", "VSS", 1),
                       ("XMD3", "S", "VSS", "VSS", "VSS", 2)]),
    (dict(kind="p", source="separate"), [
        ("XMA", "DA", "GA", "SA", "VDD", 4), ("XMB", "DB", "GB", "SB", "VDD", 4),
        ("XMD1", "SA", "VDD", "SA", "VDD", 2), ("XMD2", "SA", "VDD", "SB", "VDD", 2),
        ("XMD3", "SB", "VDD", "SB", "VDD", 1)]),
])
def test_schematic_devices(changes, devices):
    print(f"schematic of {changes or 'the default pair'}")
    p = make(**changes)
    assert device_lines(schematic_devices(p)) == devices

    # Count the held-off dummies against the rows
    held = sum(d["m"] for d in schematic_devices(p) if d["name"].startswith("XMD"))
    assert held == held_dummies(p)
    assert all(d["d"] != d["s"] or d["d"] != p.rail for d in schematic_devices(p))


def test_outer_dummies_left_out():
    print("two dummies at each end, the outer ones shorted")
    p = make(dummies=2)
    dummies = sum(1 for r in p.layout_rows() for g in r.gates if not g.device)
    assert dummies == 7
    assert held_dummies(p) == 5


@pytest.mark.parametrize("changes, subckt, lines", [
    (dict(), ".subckt igm_t GA GB DA DB S VSS", [
        "XMA DA GA S VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=4",
        "XMB DB GB S VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=4",
        "XMD1 S VSS S VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=3",
        "XMD2 S VSS VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=2"]),
    (dict(kind="p", source="separate"), ".subckt igm_t GA GB DA DB SA SB VDD", [
        "XMA DA GA SA VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=4",
        "XMB DB GB SB VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=4"]),
])
def test_netlist_text(changes, subckt, lines):
    print(f"netlist of {changes or 'the default pair'}")
    design = cells.pair_design(dict(ENTRY, **changes), "test")
    text = design.netlist.splitlines()
    assert subckt in text
    assert design.layout.ports == subckt.split()[2:]
    for line in lines:
        assert line in text
    assert text[-1] == ".ends igm_t"
    assert design.guarded and design.dummies
    assert design.centroid


def test_design_entry_without_fingers():
    print("refusing a pair entry with no fingers")
    entry = {k: v for k, v in ENTRY.items() if k != "fingers"}
    with pytest.raises(ValueError, match="igm_t: pair entry has no fingers"):
        cells.pair_design(entry, "test")


# Layout

def layout_parts(cell, p):
    """Gate fingers, poly contacts, gate bars, strips, vias and buses of a one-row pair."""
    rects = cell.rects
    top = p.w + rule("Gat.c")
    return SimpleNamespace(
        fingers=sorted((r for r in rects if r.layer == "poly" and r.y1 == top), key=lambda r: r.x0),
        contacts=[r for r in rects if r.layer == "pc"],
        bars=sorted((r for r in rects if r.layer == "m1" and r.y1 < 0 and r.height == BAR_HEIGHT),
                    key=lambda r: -r.y0),
        strips=sorted((r for r in rects if r.layer == "m1" and r.width == STRIP_WIDTH),
                      key=lambda r: r.x0),
        vias=[r for r in rects if r.layer == "via1"],
        buses=sorted((r for r in rects if r.layer == "m2"), key=lambda r: r.y0))


def inside(r, outer):
    return outer.x0 <= r.x0 and r.x1 <= outer.x1 and outer.y0 <= r.y0 and r.y1 <= outer.y1


def test_layout_gates_and_their_bars():
    print("drawing the default pair")
    p = make()
    cell = PairLayout(p).cell
    parts = layout_parts(cell, p)
    gates = p.layout_rows()[0].gates
    assert len(parts.fingers) == len(gates) == 13
    assert len(parts.bars) == 3

    # Match each finger to its poly contact and that contact to its bar
    level = {"A": 0, "B": 1, "": 2}
    for finger, gate in zip(parts.fingers, gates):
        middle = (finger.x0 + finger.x1) // 2
        contact = min(parts.contacts, key=lambda r: abs((r.x0 + r.x1) // 2 - middle))
        assert abs((contact.x0 + contact.x1) // 2 - middle) <= 5
        bar = parts.bars[level[gate.device]]
        assert inside(contact, bar), f"{gate} contact off its bar"

    # Check the bars of levels 0 and 1 span every active finger
    active = [f for f, g in zip(parts.fingers, gates) if g.device]
    for bar in parts.bars[:2]:
        assert bar.x0 <= min(f.x0 for f in active) and bar.x1 >= max(f.x1 for f in active)


def test_layout_vias_at_own_bus():
    print("drawing the default pair and following its strips")
    p = make()
    cell = PairLayout(p).cell
    parts = layout_parts(cell, p)
    regions = p.layout_rows()[0].regions
    assert len(parts.buses) == 4
    names = ["S", "DA", "DB", "S"]

    # Name the buses from their labels
    for label in cell.labels:
        if label.layer == "m2":
            bus = next(i for i, b in enumerate(parts.buses) if b.y0 <= label.y <= b.y1)
            assert names[bus] == label.text

    # Check each strip lands on the buses of its own net and no other
    assert len(parts.strips) == len(regions)
    for strip, net in zip(parts.strips, regions):
        on = sorted(names[i] for v in parts.vias if strip.x0 <= v.x0 and v.x1 <= strip.x1
                    for i, b in enumerate(parts.buses) if inside(v, b))
        expected = {"S": ["S", "S"], "DA": ["DA"], "DB": ["DB"], "VSS": []}[net]
        assert on == expected, f"strip at {strip.x0} on {net} has vias at {on}"
    assert len(parts.vias) == 2 * regions.count("S") + 4


def test_layout_port_labels():
    print("labels of the default pair")
    cell = PairLayout(make()).cell
    assert cell.ports == ["GA", "GB", "DA", "DB", "S"]
    assert sorted(label.text for label in cell.labels) == sorted(cell.ports)
    assert all(label.layer in ("m1", "m2") for label in cell.labels)
    cell.check_labels()


def test_drawn_centroid_pair(draw):
    print("drawing igm_t through Magic and checking its geometry")
    design = cells.pair_design(ENTRY, "test")
    gds = draw(design.layout)
    assert gds.is_file() and gds.stat().st_size > 0
    report = geomtest.check(gds, guarded=True, dummies=True, centroid=True)
    print(geomtest.summary(report))
    assert not report.failures
    assert len(report.gates) == 13
    assert len(report.centroids) == 2


def test_drawn_interdigitated_pair_is_no_centroid(draw):
    print("drawing igm_t interdigitated through Magic and checking its geometry")
    design = cells.pair_design(dict(ENTRY, pattern="interdigitated"), "test")
    gds = draw(design.layout)
    assert not geomtest.check(gds, guarded=True, dummies=True).failures
    report = geomtest.check(gds, guarded=True, dummies=True, centroid=True)
    print(geomtest.summary(report))
    assert len(report.failures) == 1
    assert report.failures[0].startswith("centroids of nMOS GA (DA, S) and nMOS GB (DB, S) lie")

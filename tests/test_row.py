"""Rows of mirrored groups and the latch row"""

import re
import shutil

import klayout.db as kdb
import pytest

from iguardmatch import geomtest
from iguardmatch.layout import cells
from iguardmatch.layout.fingers import BUS_HEIGHT
from iguardmatch.layout.groups import (Group, GroupError, GroupLayout, GroupRow, check_balance,
                                       schematic_devices)
from iguardmatch.layout.rows import Device, gate_levels

from rowtools import device_lines, row, symbols

GATPOLY, ACTIV = (5, 0), (1, 0)

LATCH = Group("latch", 130, "A", "B", {"A": Device("OUTP", "OUTN", "S"),
                                       "B": Device("OUTN", "OUTP", "S")})
RESET = Group("reset", 200, "C", "D", {"C": Device("DIN", "OUTN", "VSS"),
                                       "D": Device("DIP", "OUTP", "VSS")})
ROW_REGIONS = ["VSS", "OUTN", "VSS", "OUTN", "S", "OUTP", "VSS", "OUTP", "VSS"]


def make(**changes):
    values = dict(name="igm_t", kind="n", w=600, groups=(LATCH, RESET), shared=True,
                  low_shields=True, fingers=(1, 2))
    values.update(changes)
    return GroupRow(**values)


def design():
    return next(d for d in cells.load("designs/primitives.toml") if d.name == "igm_row_latch")


def declaration(d):
    return geomtest.Declaration(tuple(d.devices), tuple(d.layout.ports))


# Rows

def test_latch_row():
    print("rows of the latch and the reset pair")
    p = make()
    rows = p.layout_rows()
    assert [symbols(r) for r in rows] == ["|CCABDD|"]
    assert list(rows[0].regions) == ROW_REGIONS
    assert [g.length for g in rows[0].gates] == [200, 200, 200, 130, 130, 200, 200, 200]
    assert p.ports == ["OUTN", "OUTP", "DIN", "DIP", "S", "VSS"]


def test_gate_levels_and_buses_are_mirror_images():
    spec = make().row_spec()
    levels = gate_levels(spec)
    print(f"gate levels {levels}, buses {spec.slots}")
    assert levels == {"DIN": 0, "OUTP": 1, "OUTN": 1, "DIP": 0}
    assert spec.mirrored == (("DIN", "DIP"), ("OUTP", "OUTN"))
    assert spec.slots == ("S", "OUTN", "VSS", "OUTP", "S")
    assert spec.heights == (BUS_HEIGHT,) * 5
    assert set(spec.links) == {"OUTN", "OUTP"}


def test_tall_outer_shields_by_default():
    spec = make(low_shields=False).row_spec()
    assert spec.heights == (2000, BUS_HEIGHT, BUS_HEIGHT, BUS_HEIGHT, 2000)


def test_split_row_keeps_dummies_between_units():
    print("the latch row without shared diffusion")
    assert [symbols(r) for r in make(shared=False).layout_rows()] == ["|C.C.A.B.D.D|"]


def test_schematic():
    print("schematic of the latch row")
    assert device_lines(schematic_devices(make())) == [
        ("XA", "OUTN", "OUTP", "S", "VSS", 1), ("XB", "OUTP", "OUTN", "S", "VSS", 1),
        ("XC", "OUTN", "DIN", "VSS", "VSS", 2), ("XD", "OUTP", "DIP", "VSS", "VSS", 2),
        ("XMD1", "OUTN", "VSS", "VSS", "VSS", 1), ("XMD2", "OUTP", "VSS", "VSS", "VSS", 1)]
    assert [d["l"] for d in schematic_devices(make())] == [130, 130, 200, 200, 200, 200]


# Refusals

@pytest.mark.parametrize("changes, cause", [
    (dict(order="CCADBD", shared=False), "the groups are no mirror images about the middle of "
                                         "the row, because C of group reset at gate 3 faces B "
                                         "at gate 9"),
    (dict(order="CCADBD"), "units cannot share diffusion in the order CCADBD, because a unit "
                           "of A has no diffusion on VSS"),
    (dict(order="CCAXDD"), "order 'CCAXDD' holds letters of no group: X"),
    (dict(groups=()), "a row of groups needs at least one group"),
    (dict(groups=(LATCH, Group("reset", 200, "C", "A", RESET.devices))),
     "every device needs a letter of its own"),
    (dict(groups=(LATCH, Group("reset", 200, "C", "D", {"C": Device("DIN", "OUTN", "VSS"),
                                                        "D": Device("DIP", "OUTN", "VSS")}))),
     "net OUTN of group reset would be the mirror image of both OUTP and OUTN"),
    (dict(shared="yes"), "shared must be true or false, not 'yes'"),
    (dict(fingers=(1,)), "fingers must give a whole number of at least 1 for each of the 2 "
                         "groups"),
    (dict(dummies=0), "a matched row needs at least one dummy at each end, not 0"),
])
def test_refusals_name_the_cell(changes, cause):
    print(f"refusing {changes}")
    with pytest.raises(GroupError, match=f"^igm_t: {re.escape(cause)}"):
        make(**changes)


def test_hand_made_row_with_unequal_neighbours():
    # The drain of B beside a dummy, that of A beside C
    print("balance of |CAB.D|")
    with pytest.raises(GroupError, match="igm_t: group latch cannot be balanced, because A's "
                                         "drain or source diffusions see"):
        check_balance(make(shared=False), [
            row("|CAB.D|", ["VSS", "VSS", "OUTN", "S", "OUTP", "OUTP", "VSS", "VSS"])])


def test_hand_made_row_with_nets_that_are_no_mirror_image():
    print("balance of |A.B| with the source of B on another net")
    with pytest.raises(GroupError, match="igm_t: the groups are no mirror images about the "
                                         "middle of the row, because diffusion 2 on S faces X"):
        check_balance(make(groups=(LATCH,), fingers=(1,), shared=False),
                      [row("|A.B|", ["VSS", "OUTN", "S", "X", "OUTP", "VSS"])])


def test_refusal_names_the_design_cell():
    entry = dict(name="igm_bad_row", generator="row", kind="n", w_um=0.6, shared=False,
                 order="CCADBD",
                 group=[dict(name="latch", l_um=0.13, left=dict(device="A", d="OUTN", g="OUTP",
                                                                s="S"),
                             right=dict(device="B", d="OUTP", g="OUTN", s="S")),
                        dict(name="reset", l_um=0.2, fingers=2,
                             left=dict(device="C", d="OUTN", g="DIN", s="VSS"),
                             right=dict(device="D", d="OUTP", g="DIP", s="VSS"))])
    with pytest.raises(GroupError, match="^igm_bad_row: the groups are no mirror images"):
        cells.row_design(entry, "test")
    entry["group"][0]["left"] = dict(device="A", d="OUTN")
    with pytest.raises(ValueError, match="igm_bad_row group latch left has no g, s"):
        cells.row_design(entry, "test")


# Layout

def test_gates_of_two_lengths():
    print("drawing the latch row")
    p = make()
    cell = GroupLayout(p).cell
    fingers = sorted((r for r in cell.rects if r.layer == "poly" and r.y1 == p.w + 180),
                     key=lambda r: r.x0)
    assert [r.width for r in fingers] == [200, 200, 200, 130, 130, 200, 200, 200]

    # Check the row is a mirror image about its middle
    width = max(r.x1 for r in cell.rects if r.layer == "ndiff")
    assert [r.x0 for r in fingers] == [width - r.x1 for r in reversed(fingers)]


def test_gate_bars_split_at_the_middle():
    print("gate bars and links of the latch row")
    p = make()
    cell = GroupLayout(p).cell
    width = max(r.x1 for r in cell.rects if r.layer == "ndiff")
    under = [(r.x0, r.y0, r.x1, r.y1) for r in cell.rects
             if r.layer in ("m1", "m3") and r.y0 < 0]
    assert sorted(under) == sorted((width - x1, y0, width - x0, y1) for x0, y0, x1, y1 in under)

    # Check only the rail bar crosses the middle
    across = [r for r in cell.rects if r.layer == "m1" and r.y1 < 0 and r.x0 < width // 2 < r.x1]
    assert len(across) == 1
    labels = {label.text: label.x for label in cell.labels if label.layer == "m1"}
    assert labels["DIN"] == width - labels["DIP"]


def test_sign_off_entry():
    d = design()
    assert d.layout.ports == ["OUTN", "OUTP", "DIN", "DIP", "S", "VSS"]
    assert d.centroid == {"latch": [("n", "OUTP", "OUTN", "S"), ("n", "OUTN", "OUTP", "S")],
                          "reset": [("n", "DIN", "OUTN", "VSS"), ("n", "DIP", "OUTP", "VSS")]}
    labels = {label.text: label.layer for label in d.layout.labels}
    assert labels == {"OUTN": "m2", "OUTP": "m2", "S": "m2", "DIN": "m1", "DIP": "m1",
                      "VSS": "m1"}


# Geometry test of the drawn cells

@pytest.fixture
def latch_gds(draw):
    d = design()
    return d, draw(d.layout)


def check(d, gds):
    report = geomtest.check(gds, guarded=True, dummies=True, centroid=d.centroid,
                            declared=declaration(d))
    print(geomtest.summary(report))
    return report


def fingers(gds):
    """Layout, GatPoly shapes and each gate finger with the pads below or above it,
    left to right and bottom up."""
    layout = kdb.Layout()
    layout.read(str(gds))
    shapes = layout.top_cells()[0].shapes(layout.layer(*GATPOLY))
    activ = kdb.Region(layout.top_cells()[0].begin_shapes_rec(layout.layer(*ACTIV)))
    out = []
    for finger in shapes.each():
        box = finger.bbox()
        if not activ.interacting(kdb.Region(box)).count():
            continue
        pads = [s for s in shapes.each() if s.bbox().top in (box.bottom, box.top)
                and s.bbox().bottom != box.bottom
                and s.bbox().left <= box.right and s.bbox().right >= box.left]
        out.append((finger, pads))
    out.sort(key=lambda g: (g[0].bbox().top, g[0].bbox().left))
    return layout, shapes, out


def test_drawn_latch_row_passes(latch_gds):
    print("drawing igm_row_latch and checking its geometry")
    d, gds = latch_gds
    report = check(d, gds)
    assert not report.failures
    assert len(report.rows) == 1 and len(report.gates) == 8
    assert report.axes["latch"] == report.axes["reset"]


def test_shared_end_dummy_removed_fails(latch_gds, tmp_path):
    print("removing the left end dummy of igm_row_latch from a copy of its GDS")
    d, gds = latch_gds
    copy = tmp_path / "no_end_dummy.gds"
    layout, shapes, gates = fingers(gds)
    finger, pads = gates[0]
    for shape in [finger] + pads:
        shapes.erase(shape)
    layout.write(str(copy))
    report = check(d, copy)
    assert any(re.fullmatch(r"row \d+: the first gate, .* on net DIN, is not a dummy", f)
               for f in report.failures)


def test_group_off_the_axis_fails(latch_gds, tmp_path):
    print("moving the latch pair of igm_row_latch 50 nm right in a copy of its GDS")
    d, gds = latch_gds
    copy = tmp_path / "latch_moved.gds"
    layout, shapes, gates = fingers(gds)
    assert [f.bbox().width() for f, _ in gates] == [200, 200, 200, 130, 130, 200, 200, 200]
    for finger, pads in gates[3:5]:
        for shape in [finger] + pads:
            shapes.transform(shape, kdb.Trans(50, 0))
    layout.write(str(copy))
    report = check(d, copy)
    assert "centroid of group latch lies 50.0 nm from the centroid of the dummies, more than " \
           "5 nm, so the group is off the row's axis" in report.failures
    assert not any("group reset lies" in f for f in report.failures)


def test_dense_pair_end_dummy_removed_fails(draw, tmp_path):
    print("removing the right end dummy of the lower row of igm_pair_dense")
    d = next(x for x in cells.load("designs/primitives.toml") if x.name == "igm_pair_dense")
    gds = draw(d.layout)
    copy = tmp_path / "dense_no_end_dummy.gds"
    shutil.copy(gds, copy)
    layout, shapes, gates = fingers(copy)
    assert len(gates) == 8
    finger, pads = gates[3]
    for shape in [finger] + pads:
        shapes.erase(shape)
    layout.write(str(copy))
    report = geomtest.check(copy, guarded=True, dummies=True, centroid=True,
                            declared=declaration(d))
    print(geomtest.summary(report))
    ends = [f for f in report.failures if re.fullmatch(r"row \d+: the \w+ gate, .*", f)]
    assert len(ends) == 1 and "the last gate" in ends[0] and "on net GB" in ends[0]


def metal1_gaps(cell):
    """Horizontal gaps between Metal1 shapes that share some height, in nm."""
    rects = [r for r in cell.flat_rects() if r.layer == "m1"]
    gaps = []
    for a in rects:
        for b in rects:
            if a.x1 <= b.x0 and a.y0 < b.y1 and b.y0 < a.y1:
                gaps.append(b.x0 - a.x1)
    return gaps


@pytest.mark.parametrize("fingers", [2, 3, 4, 5])
def test_rail_beside_the_outer_gates_keeps_clear_of_the_gate_bars(fingers):
    print(f"drawing the latch row with {fingers} reset fingers")
    cell = GroupLayout(make(fingers=(1, fingers))).cell
    close = [gap for gap in metal1_gaps(cell) if 0 < gap < 180]
    assert not close, f"Metal1 shapes {sorted(set(close))} nm apart"

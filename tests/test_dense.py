"""Dense rows: shared diffusion and low shields"""

import re

import klayout.db as kdb
import pytest

from iguardmatch import geomtest
from iguardmatch.layout import cells
from iguardmatch.layout.fingers import BUS_GAP, BUS_HEIGHT
from iguardmatch.layout.pair import Pair, PairError, PairLayout, check_balance, schematic_devices
from iguardmatch.layout.rows import Device, MatchError, build_row

from rowtools import device_lines, row, symbols

DENSE = dict(name="igm_pair_dense", generator="pair", kind="n", w_um=1.0, l_um=0.5,
             fingers=2, pattern="centroid", rows=2, shared=True, low_shields=True)
DEFAULT = {key: value for key, value in DENSE.items()
           if key not in ("rows", "shared", "low_shields")}


def make(**changes):
    values = dict(name="igm_t", kind="n", w=1000, l=500, fingers=2, rows=2, shared=True,
                  low_shields=True)
    values.update(changes)
    return Pair(**values)


def area_um2(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    box = layout.top_cells()[0].dbbox()
    return box.width() * box.height()


# Rows of shared diffusion

def test_dense_pair_rows():
    print("rows of the dense pair")
    rows = make().layout_rows()
    assert [symbols(r) for r in rows] == ["|AB|", "|BA|"]
    assert [list(r.regions) for r in rows] == [["VSS", "DA", "S", "DB", "VSS"],
                                               ["VSS", "DB", "S", "DA", "VSS"]]


def test_two_finger_units_share_their_sources():
    print("rows of a dense pair of 4 fingers a device")
    rows = make(fingers=4).layout_rows()
    assert [symbols(r) for r in rows] == ["|AABB|", "|BBAA|"]
    assert list(rows[0].regions) == ["VSS", "S", "DA", "S", "DB", "S", "VSS"]


def test_dense_interdigitated_pair_in_one_row():
    print("one-finger interdigitated pair on shared diffusion")
    rows = make(fingers=1, rows=1, pattern="interdigitated").layout_rows()
    assert [symbols(r) for r in rows] == ["|AB|"]


@pytest.mark.parametrize("changes, cause", [
    (dict(rows=1), "the pattern sharing diffusion cannot be balanced, because A's drain or "
                   "source diffusions see"),
    (dict(rows=1, fingers=4), "the pattern sharing diffusion cannot be balanced"),
    (dict(rows=1, order="BAAB"), "the pattern sharing diffusion cannot be balanced"),
    (dict(low_shields=False, source="separate", rows=1),
     "units cannot share diffusion in the order ABBA, because a unit of B has no diffusion "
     "on DA, the net of the unit before it"),
    (dict(source="separate"), "low shields need a common source"),
    (dict(shared="yes"), "shared must be true or false, not 'yes'"),
    (dict(low_shields=1), "low_shields must be true or false, not 1"),
])
def test_refusals_name_the_cell_and_cause(changes, cause):
    print(f"refusing {changes}")
    with pytest.raises(PairError, match=f"^igm_t: {re.escape(cause)}"):
        make(**changes)


def test_one_row_refusal_shows_both_sides():
    with pytest.raises(PairError) as err:
        make(rows=1)
    print(err.value)
    assert "('D', ('dummy to rail', 'own')): 2" in str(err.value)
    assert "('D', ('own', 'own')): 1" in str(err.value)


def test_units_without_a_common_net_refused():
    print("units of A and of a device with another source")
    devices = {"A": Device("GA", "DA", "S"), "B": Device("GB", "DB", "X")}
    with pytest.raises(MatchError, match="a unit of B has no diffusion on DA"):
        build_row("AB", devices, 1, 1, "VSS", shared=True)


# Balance of hand-made shared rows

@pytest.mark.parametrize("rows, passes", [
    ([("|AB|", ["VSS", "DA", "S", "DB", "VSS"]), ("|BA|", ["VSS", "DB", "S", "DA", "VSS"])],
     True),
    # Drains of A beside the end dummies, the drain of B between its own gates
    ([("|ABBA|", ["VSS", "DA", "S", "DB", "S", "DA", "VSS"])], False),
    # A source between two units of B carries both, the ends of A one finger each
    ([("|AB|", ["VSS", "DA", "S", "DB", "VSS"]), ("|BA|", ["VSS", "S", "DB", "S", "DA"])],
     False),
])
def test_balance_of_hand_made_shared_rows(rows, passes):
    p = make()
    built = [row(*r) for r in rows]
    print(f"balance of {' / '.join(r[0] for r in rows)}")
    if passes:
        check_balance(p, built)
        return
    with pytest.raises(PairError, match="igm_t: the pattern sharing diffusion cannot be balanced"):
        check_balance(p, built)


# Buses and schematic

def test_low_shields_beside_each_drain_bus():
    print("buses of the dense pair")
    p = make()
    layout = PairLayout(p)
    for place in layout.places:
        nets = [net for _, _, net in place.slots]
        heights = [height for _, height, _ in place.slots]
        assert nets == ["S", "DA", "S", "DB", "S"]
        assert heights == [BUS_HEIGHT] * 5
        lows = [low for low, _, _ in place.slots]
        assert all(b - a == BUS_HEIGHT + BUS_GAP for a, b in zip(lows, lows[1:]))


def test_dense_schematic():
    print("schematic of the dense pair")
    assert device_lines(schematic_devices(make())) == [
        ("XMA", "DA", "GA", "S", "VSS", 2), ("XMB", "DB", "GB", "S", "VSS", 2),
        ("XMD1", "DA", "VSS", "VSS", "VSS", 2), ("XMD2", "DB", "VSS", "VSS", "VSS", 2)]


def test_defaults_draw_no_dense_rows():
    p = Pair("igm_t", "n", 1000, 500, 2)
    assert not p.shared and not p.low_shields
    assert [symbols(r) for r in p.layout_rows()] == ["|A.B.B.A|"]


# Drawn cells

def test_sign_off_entry():
    design = next(d for d in cells.load("designs/primitives.toml") if d.name == "igm_pair_dense")
    assert design.layout.ports == ["GA", "GB", "DA", "DB", "S", "VSS"]
    assert design.guarded and design.dummies and design.centroid is True


def test_drawn_dense_pair(draw):
    print("drawing igm_pair_dense through Magic and checking its geometry")
    design = cells.pair_design(DENSE, "test")
    declared = geomtest.Declaration(tuple(design.devices), tuple(design.layout.ports))
    report = geomtest.check(draw(design.layout), guarded=True, dummies=True, centroid=True,
                            declared=declared)
    print(geomtest.summary(report))
    assert not report.failures
    assert len(report.rows) == 2 and len(report.gates) == 8


def test_dense_pair_area_against_defaults(draw):
    print("area of the double-tail input pair, dense and with the defaults")
    dense = area_um2(draw(cells.pair_design(DENSE, "test").layout))
    default = area_um2(draw(cells.pair_design(dict(DEFAULT, name="igm_pair_default"),
                                              "test").layout))
    print(f"  dense {dense:.2f} um2, defaults {default:.2f} um2, "
          f"{100 * (1 - dense / default):.1f}% less")
    assert dense == pytest.approx(80.13, abs=0.01)
    assert default == pytest.approx(94.55, abs=0.01)

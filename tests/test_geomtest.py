"""Geometry test"""

from pathlib import Path

import pytest

from iguardmatch import geomtest
from iguardmatch.layout import cells
from iguardmatch.layout.fingers import ArrayLayout, FingerArray
from iguardmatch.layout.geometry import Rect

CASES = Path(__file__).parent / "cases"

RING = dict(name="igm_test_ring", generator="ring", ring="substrate",
            encloses=dict(kind="n", w_um=2.0, l_um=0.5, fingers=2, dummies=1))


def ring_cell(kind="substrate"):
    entry = dict(RING, ring=kind)
    entry["encloses"] = dict(RING["encloses"], kind="n" if kind == "substrate" else "p")
    return cells.ring_design(entry, "test").layout


def cut_left_side(cell, gap):
    """Cut the ring's left side across with a gap of the given size."""
    tap_layers = ("psd", "nsd", "m1")
    left = min(r.x0 for r in cell.rects if r.layer in tap_layers)
    side = [r for r in cell.rects if r.layer in tap_layers and r.x0 == left
            and r.height > r.width]
    assert len(side) == 2, "expected the left side on tap diffusion and Metal1"
    middle = (side[0].y0 + side[0].y1) // 2 // 5 * 5
    keep = []
    for r in cell.rects:
        if r in side:
            keep.append(Rect(r.layer, r.x0, r.y0, r.x1, middle))
            keep.append(Rect(r.layer, r.x0, middle + gap, r.x1, r.y1))
        elif r.layer in ("psc", "nsc") and r.x0 < side[0].x1 and abs(r.y0 - middle) < 400:
            continue
        else:
            keep.append(r)
    cell.rects = keep
    return cell


def drop_gate(cell, index):
    """Remove one gate finger, its pad and its poly contact."""
    fingers = sorted((r for r in cell.rects if r.layer == "poly" and r.y1 > 0 and r.y0 < 0
                      and r.height > 1000), key=lambda r: r.x0)
    gate = fingers[index]
    cell.rects = [r for r in cell.rects if not (r.layer in ("poly", "pc")
                  and r.x0 < gate.x1 and r.x1 > gate.x0)]
    return cell


def test_sign_off_cells_by_hand_count(tmp_path, draw):
    print("drawing igm_fingers_n and checking its counts")
    design = next(d for d in cells.load("designs/primitives.toml") if d.name == "igm_fingers_n")
    report = geomtest.check(draw(design.layout), dummies=True)
    assert not report.failures
    # Four fingers and a dummy at each end; the two dummies share (S, VSS, VSS)
    assert len(report.gates) == 6
    assert sum(g.dummy for g in report.gates) == 2
    assert len(report.devices) == 2
    assert len(report.rows) == 1


@pytest.mark.parametrize("kind", ["substrate", "nwell"])
def test_closed_ring_passes(draw, kind):
    report = geomtest.check(draw(ring_cell(kind)), guarded=True, dummies=True)
    assert not report.failures, report.failures
    assert report.rings == ({"n": 1, "p": 0} if kind == "substrate" else {"n": 0, "p": 1})


@pytest.mark.parametrize("kind", ["substrate", "nwell"])
def test_ring_with_one_grid_gap_fails(draw, kind):
    report = geomtest.check(draw(cut_left_side(ring_cell(kind), 5)), guarded=True)
    print(geomtest.summary(report))
    assert any("no closed tap ring" in f for f in report.failures)
    assert any("outside every closed" in f for f in report.failures)


def test_missing_ring_fails(draw):
    bare = ArrayLayout(FingerArray("igm_test_bare", "n", 2000, 500, 2, 1, tap=True)).cell
    report = geomtest.check(draw(bare), guarded=True)
    assert any("no closed tap ring" in f for f in report.failures)


def test_unguarded_cell_needs_no_ring(draw):
    bare = ArrayLayout(FingerArray("igm_test_bare", "n", 2000, 500, 2, 1, tap=True)).cell
    assert not geomtest.check(draw(bare)).failures


@pytest.mark.parametrize("index, end", [(0, "first"), (-1, "last")])
def test_missing_end_dummy_fails(draw, index, end):
    cell = ArrayLayout(FingerArray("igm_test_nodummy", "n", 1000, 130, 4, 1, tap=True)).cell
    report = geomtest.check(draw(drop_gate(cell, index)))
    print(geomtest.summary(report))
    assert len(report.failures) == 1
    assert f"the {end} gate" in report.failures[0]


def test_declared_dummies_missing_fails(draw):
    cell = ArrayLayout(FingerArray("igm_test_none", "p", 1000, 130, 2, 0, tap=True)).cell
    assert not geomtest.check(draw(cell)).failures
    report = geomtest.check(draw(cell), dummies=True)
    assert len(report.failures) == 2


def test_missing_gds_fails(tmp_path, capsys):
    assert geomtest.main([str(tmp_path / "none.gds")]) == 1
    out = capsys.readouterr().out
    assert "no such GDS file" in out and "geometry test: FAIL" in out


def test_garbled_gds_fails(capsys):
    assert geomtest.main([str(CASES / "garbled_gds.txt")]) == 1
    assert "not a readable GDS" in capsys.readouterr().out


def test_missing_design_file_fails(tmp_path, capsys):
    assert geomtest.main(["--designs", str(tmp_path / "none.toml")]) == 1
    assert "missing" in capsys.readouterr().out


def test_missing_cell_gds_fails(tmp_path, capsys):
    listed = len(cells.load("designs/primitives.toml"))
    assert geomtest.main(["--designs", "designs/primitives.toml",
                          "--gds-dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out.count("no such GDS file") == listed

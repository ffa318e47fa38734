"""Row plan, floorplan cell and area of the comparator"""

import dataclasses
import subprocess
import sys
from pathlib import Path

import pytest

from iguardmatch import comparator
from iguardmatch.comparator import Instance, Size
from iguardmatch.layout import floorplan, magic
from iguardmatch.layout.cells import RING_CLEARANCE
from iguardmatch.layout.floorplan import (BLOCK_GAP, GAP, IMPLANT_BORDER, RING_WIDTH, Item, Plan,
                                          PlannedRow, PlanError, UnplacedGroup)
from iguardmatch.layout.rules import rule
from iguardmatch.sizing import area

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "floorplan"
DESIGN = ROOT / "designs" / "comparator.toml"
POINTS = ROOT / "designs" / "primitives.toml"
CONFIG = ROOT / "signoff" / "primitives.toml"


@pytest.fixture(scope="module")
def design():
    return comparator.load(DESIGN)


def device(name, model, w_um, l_um, fingers=1):
    return Instance(name, "D", "G", "S", "VSS", model, w_um, l_um, fingers)


def array(name, kind, w_um, l_um, fingers):
    model = comparator.MODELS[kind]
    return floorplan.array_cell(name, device(name.upper(), model, w_um, l_um, fingers), kind)


def width(cell):
    x0, _, x1, _ = floorplan.device_box(cell)
    return x1 - x0


def height(cell):
    _, y0, _, y1 = floorplan.device_box(cell)
    return y1 - y0


# Rows of unequal width

def two_row_plan(first, second):
    """An NMOS block of two rows, each one array on the axis, over a one-array PMOS block."""
    rows = [PlannedRow(name, "n", [Item(name, "centre", cell)]) for name, cell in (first, second)]
    rows.append(PlannedRow("top", "p", [Item("top", "centre", array("top", "p", 1.0, 0.13, 1))]))
    return Plan("igm_t", "none", rows, [], [])


@pytest.mark.parametrize("order", ["wide first", "narrow first"])
def test_widest_row_sets_the_width(order):
    wide = ("wide", array("wide", "n", 1.0, 0.5, 12))
    narrow = ("narrow", array("narrow", "n", 1.0, 0.5, 3))
    rows = (wide, narrow) if order == "wide first" else (narrow, wide)
    fp = floorplan.draw(two_row_plan(*rows))
    print(f"{order}: box {fp.box}")

    # Hand calculation: the widest row and the substrate ring with its implant
    border = RING_CLEARANCE + RING_WIDTH + IMPLANT_BORDER
    x0, y0, x1, y1 = fp.box
    assert x1 - x0 == width(wide[1]) + 2 * border
    assert fp.rows["wide"][0] == width(wide[1])
    assert fp.rows["narrow"][0] == width(narrow[1])

    # Height: both rows and a gap, the substrate ring, the gap to the n-well, the PMOS row
    # and the n-well ring with its well
    top = fp.plan.rows[2].items[0].cell
    n_block = height(wide[1]) + GAP + height(narrow[1]) + 2 * (RING_CLEARANCE + RING_WIDTH)
    p_block = height(top) + 2 * (RING_CLEARANCE + RING_WIDTH) + rule("NW.e")
    assert y1 - y0 == IMPLANT_BORDER + n_block + BLOCK_GAP + p_block


@pytest.mark.parametrize("rows, widest", [
    ({"a": (5.0, 1.0), "b": (7.0, 1.0)}, ["b", "a"]),
    ({"b": (7.0, 1.0), "a": (5.0, 1.0)}, ["b", "a"]),
])
def test_widest_rows_in_both_orders(rows, widest):
    assert area.Area(10.0, 2.0, rows).widest() == widest


# Budget

@pytest.mark.parametrize("width_um, height_um, over", [
    (20.0, 24.0005, True),      # 480.01 um2
    (20.0, 23.9995, False),     # 479.99 um2
    (20.0, 24.0, False),        # exactly the budget
])
def test_budget_edge(width_um, height_um, over):
    verdict = area.Verdict(area.Area(width_um, height_um, {"row": (width_um, height_um)}))
    print(f"{verdict.area.area_um2:.3f} um2: over {verdict.over_budget}")
    assert verdict.over_budget is over
    assert verdict.feasible is not over
    assert any("over the 480 um2 budget" in r for r in verdict.reasons()) is over


def test_empty_area_is_refused():
    with pytest.raises(area.AreaError, match="empty"):
        area.Area(0.0, 10.0, {"row": (1.0, 1.0)})
    with pytest.raises(area.AreaError, match="at least one row"):
        area.Area(1.0, 10.0, {})


# The point of the design file

def test_point_of_the_design_file(design):
    verdict = area.area(design)
    a = verdict.area
    print(f"{a.width_um:.3f} by {a.height_um:.3f} um = {a.area_um2:.1f} um2")
    assert not verdict.refusals
    assert set(a.rows) <= {name for name, _ in floorplan.ROWS}
    assert {"preamplifier", "double_tail", "latch", "pulse", "latch_p", "loads"} <= set(a.rows)
    assert a.width_um >= max(w for w, _ in a.rows.values())
    assert a.height_um > sum(h for _, h in a.rows.values())


def test_both_input_stages_are_planned(design):
    for stage in comparator.STAGES:
        p = floorplan.plan(design.with_stage(stage))
        placed = {key for row in p.rows for item in row.items for key in item.group.split(" and ")}
        print(f"{stage}: {len(p.rows)} rows")
        assert placed == set(design.with_stage(stage).sizes)


def test_box_agrees_with_the_gds(design, tmp_path):
    fp = floorplan.draw(floorplan.plan(design))
    gds, count = magic.write_counted(fp.cell, tmp_path)
    written = area.gds_box(gds)
    print(f"drawn {fp.box}, GDS {written}, Magic's DRC count {count}")
    area.compare_boxes(fp.box, written)


def test_box_off_by_two_grids_is_refused():
    with pytest.raises(area.AreaError, match="right \\+10 nm"):
        area.compare_boxes((0, 0, 1010, 500), (0, 0, 1000, 500))
    area.compare_boxes((0, 0, 1005, 500), (0, 0, 1000, 500))


def test_missing_and_garbled_gds(tmp_path):
    with pytest.raises(area.AreaError, match="no such GDS file"):
        area.gds_box(tmp_path / "none.gds")
    with pytest.raises(area.AreaError, match="not a readable GDS"):
        area.gds_box(ROOT / "tests" / "cases" / "garbled_gds.txt")


# Unplaced, missing and refused groups

def test_unplaced_group_stops_with_its_name(design):
    added = dict(design.sizes, cascode=Size("sg13_lv_nmos", 1000, 500, 1))
    with pytest.raises(UnplacedGroup, match="cascode"):
        area.area(dataclasses.replace(design, sizes=added))


@pytest.mark.parametrize("key, changed, error, message", [
    ("nand_n", ("pulse", "array", "XMNN1"), UnplacedGroup, "device\\(s\\) XMNN2"),
    ("reset", ("output_buffer", "group", "XMRS1 XMRS2"), PlanError,
     "no row is planned for output_buffer"),
    ("reset", ("latch", "group", "XMRS1 XMRS3"), UnplacedGroup, "device\\(s\\) XMRS2"),
    ("reset", ("latch", "group", "XMRS1 XMRS2 XMRS3"), PlanError,
     "XMRS3 of group reset, which the netlist lacks"),
])
def test_rules_that_miss_a_device_or_a_row_stop_the_plan(design, monkeypatch, key, changed,
                                                          error, message):
    rules = dict(floorplan.CLOCKED_RULES)
    rules.update(floorplan.rule_table({key: changed}))
    monkeypatch.setattr(floorplan, "CLOCKED_RULES", rules)
    with pytest.raises(error, match=message):
        floorplan.plan(design)


@pytest.mark.parametrize("change, group, cause", [
    (dict(reset=(1.25, 0.2)), "latch_n and reset", "not a whole number of the row's 0.6 um"),
    (dict(delay_n=(0.1, 1.5)), "delay_n", "Act.a"),
    (dict(stage_pair=(1.0, 0.5, 1)), "stage_pair", "two rows"),
])
def test_refused_group_makes_the_point_infeasible(design, change, group, cause):
    verdict = area.area(design.resized(**change))
    print(verdict.reasons())
    assert verdict.area is None and not verdict.feasible
    assert [r.group for r in verdict.refusals] == [group]
    assert cause in verdict.refusals[0].cause


def test_refused_point_is_never_drawn(design):
    p = floorplan.plan(design.resized(reset=(1.25, 0.2)))
    with pytest.raises(PlanError, match="cannot be drawn"):
        floorplan.draw(p)


def test_garbled_point(tmp_path):
    with pytest.raises(comparator.DesignError, match="not TOML"):
        comparator.load(CASES / "garbled.toml")
    run = cli("--design", str(CASES / "garbled.toml"), "--build", str(tmp_path))
    assert run.returncode == 1 and "not TOML" in run.stderr


def test_refused_point_fails_the_build(tmp_path):
    run = cli("--design", str(CASES / "reset_refused.toml"), "--build", str(tmp_path))
    print(run.stderr)
    assert run.returncode == 1
    assert "refused latch_n and reset" in run.stderr and "infeasible" in run.stderr
    assert not (tmp_path / "gds").exists()


# Dense drawings and the signed-off points

def dense(**changes):
    values = dict(group="g", generator="pair", kind="n",
                  options=(("low_shields", True), ("rows", 2), ("shared", True)),
                  w=1000, lengths=(500,), fingers=(2,))
    values.update(changes)
    return floorplan.Dense(**values)


@pytest.mark.parametrize("used, covered", [
    (dense(), True),
    (dense(w=2000, lengths=(250,)), True),
    (dense(w=2005), False),
    (dense(w=495), False),
    (dense(lengths=(1005,)), False),
    (dense(lengths=(245,)), False),
    (dense(kind="p"), False),
    (dense(generator="row"), False),
    (dense(options=(("low_shields", True), ("rows", 1), ("shared", True))), False),
    (dense(fingers=(3,)), False),
    (dense(fingers=(4,)), False),
])
def test_size_class_of_a_signed_off_point(used, covered):
    assert floorplan.covers(dense(), used) is covered


def test_points_of_the_sign_off_configuration():
    points = dict(floorplan.signed_off_points(POINTS, CONFIG))
    assert set(points) == {"igm_pair_dense", "igm_row_latch", "igm_row_latch_wide"}
    assert points["igm_row_latch"].lengths == (130, 200)
    assert points["igm_row_latch"].fingers == (1, 2)
    assert points["igm_row_latch_wide"].fingers == (1, 3)


@pytest.mark.parametrize("points, config, message", [
    (CASES / "none.toml", CONFIG, "none.toml is missing"),
    (CASES / "garbled.toml", CONFIG, "cannot read the signed-off points"),
    (POINTS, CASES / "garbled.toml", "cannot read the signed-off points"),
])
def test_missing_or_garbled_points(points, config, message):
    with pytest.raises(PlanError, match=message):
        floorplan.signed_off_points(points, config)


def test_design_file_needs_no_new_point(design):
    points = floorplan.signed_off_points(POINTS, CONFIG)
    assert floorplan.uncovered(floorplan.plan(design), points) == []


def test_uncovered_dense_drawing_fails_the_build(tmp_path):
    run = cli("--signoff", str(CASES / "signoff_without_dense.toml"), "--build", str(tmp_path))
    print(run.stderr)
    assert run.returncode == 1
    assert "no signed-off point covers the dense drawing stage_pair" in run.stderr
    assert "latch_n and reset" in run.stderr


def test_study_names_the_drawings_it_would_need(design):
    p = floorplan.plan(design, study=("load",))
    missing = floorplan.uncovered(p, floorplan.signed_off_points(POINTS, CONFIG))
    assert [d.group for d in missing] == ["load"]
    with pytest.raises(PlanError, match="only pairs"):
        floorplan.plan(design, study=("bias",))


def cli(*args):
    return subprocess.run([sys.executable, "-m", "iguardmatch.sizing.area", "--points",
                           str(POINTS), "--signoff", str(CONFIG), *args],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)

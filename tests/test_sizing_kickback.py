"""Kickback prediction of the comparator against its step deck"""

import copy
import math
import re
import shutil
from pathlib import Path

import pytest

from iguardmatch import comparator, netlist
from iguardmatch.sizing import corners, crosscheck, kickback, runs
from iguardmatch.sizing.kickback import KickbackError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "kickback"
DESIGN = ROOT / "tests" / "cases" / "comparator_b3.toml"


@pytest.fixture(scope="module")
def design():
    return comparator.load(DESIGN)


@pytest.fixture(scope="module")
def hot():
    return next(corner for corner in corners.load() if corner.name == kickback.CHECK_CORNER)


@pytest.fixture(scope="module")
def levels(design, hot, tmp_path_factory):
    """Operating points of the split-tail cell at ff_hot and 0.6 V"""
    point = runs.Point(hot, 0.6)
    return kickback.operating_points(design.with_stage("split_tail"), point, tmp_path_factory.mktemp("levels"))


@pytest.fixture(scope="module")
def comparisons(design, tables, tmp_path_factory):
    """Prediction and one transient at each threshold, for both input stages"""
    print("kickback: six transients of 16 cycles at ff_hot")
    return {result.label: result
            for result in kickback.compare(design, tables, tmp_path_factory.mktemp("kickback"))}


# Agreement at ff_hot

@pytest.mark.parametrize("stage", kickback.CHECK_STAGES)
@pytest.mark.parametrize("vcm", kickback.CHECK_THRESHOLDS)
def test_prediction_agrees_with_the_step_deck(comparisons, stage, vcm):
    result = comparisons[f"{stage} {vcm:g} V"]
    print(f"{result.label}: prediction {result.prediction:.2f} mV, simulation {result.simulation:.2f} mV, "
          f"ratio {result.ratio:.3f}")
    assert result.name == "kickback" and result.unit == "mV"
    assert result.agrees


def test_the_deck_kicks_harder_at_the_top_of_the_range(comparisons):
    # Finding 23: at 0.9 V the equaliser's and the latch's swings reach INN
    for stage in kickback.CHECK_STAGES:
        low, high = (comparisons[f"{stage} {vcm:g} V"] for vcm in (0.3, 0.9))
        print(f"{stage}: {low.simulation:.2f} mV at 0.3 V, {high.simulation:.2f} mV at 0.9 V")
    top = comparisons["split_tail 0.9 V"]
    assert top.simulation > comparisons["split_tail 0.3 V"].simulation
    assert top.prediction > comparisons["split_tail 0.3 V"].prediction


# Refusals

@pytest.mark.parametrize("vcm", [0.2, 0.95, float("nan"), "0.6"])
def test_a_threshold_outside_the_range_is_refused(design, hot, levels, vcm):
    with pytest.raises(KickbackError, match="outside 0.3 to 0.9 V"):
        kickback.predict(design, hot, vcm, lambda device: None, levels)


def test_an_inn_device_that_is_off_is_refused(design, hot, tables, levels):
    off = copy.deepcopy(levels)
    off["above"]["id_xmp2"] = 1e-12
    lookup = crosscheck.table_source(tables, hot.name)
    with pytest.raises(KickbackError, match="XMP2 carries 1e-12 A .* so it is off"):
        kickback.predict(design.with_stage("split_tail"), hot, 0.6, lookup, off)


def test_a_starved_inn_device_is_flagged(design, hot, tables, levels):
    lookup = crosscheck.table_source(tables, hot.name)
    normal = kickback.predict(design.with_stage("split_tail"), hot, 0.6, lookup, levels)
    starved = copy.deepcopy(levels)
    starved["above"]["id_xmp2"] = 0.2e-6
    flagged = kickback.predict(design.with_stage("split_tail"), hot, 0.6, lookup, starved)
    print(f"kick {normal.kickback_mv:.2f} mV, starved {flagged.kickback_mv:.2f} mV")
    assert not normal.starved and flagged.starved


def test_a_missing_table_stops_the_prediction(design, hot, levels, tmp_path):
    lookup = crosscheck.table_source(tmp_path, hot.name)
    with pytest.raises(KickbackError, match="sg13_lv_nmos_ff_hot.csv: no such table"):
        kickback.predict(design.with_stage("split_tail"), hot, 0.6, lookup, levels)


@pytest.mark.parametrize("case, message", [
    ("garbled_nmos_ff_hot.csv", "cg_per_um is not a number: 'nan'"),
    ("ragged_nmos_ff_hot.csv", "ragged grid"),
])
def test_a_garbled_table_stops_the_prediction(design, hot, tables, levels, tmp_path, case, message):
    for path in Path(tables).glob("*_ff_hot.csv"):
        shutil.copy(path, tmp_path / path.name)
    shutil.copy(CASES / case, tmp_path / "sg13_lv_nmos_ff_hot.csv")
    lookup = crosscheck.table_source(tmp_path, hot.name)
    with pytest.raises(KickbackError, match=message):
        kickback.predict(design.with_stage("split_tail"), hot, 0.6, lookup, levels)


def test_a_missing_operating_point_figure_is_refused():
    with pytest.raises(KickbackError, match="printed no clocked_vth_xmi1"):
        kickback.read_levels({}, ["an"], ["XMP1"], ["XMI1"])
    figures = {"clocked_vth_xmi1": 0.2}
    with pytest.raises(KickbackError, match="printed no low_v_an"):
        kickback.read_levels(figures, ["an"], ["XMP1"], ["XMI1"])


# Network response

def test_one_packet_matches_a_hand_calculation():
    # 2 fC into 200 fF is 10 mV, and one time constant (2 ns) later 10 mV / e
    response = kickback.network_response([(0.0, 2e-15)], 10e3, 200e-15)
    assert response == [(0.0, pytest.approx(10e-3, rel=1e-12))]
    assert kickback.peaks(response, 0.0, 10e3, 200e-15) == (pytest.approx(10e-3), 0.0)
    up, down = kickback.peaks(response, 2e-9, 10e3, 200e-15)
    assert up == pytest.approx(10e-3 / math.e, rel=1e-12) and down == 0.0


@pytest.mark.parametrize("first, second, after, up, down", [
    # 15 mV, then 15 mV / e - 5 mV
    (3e-15, -1e-15, 15e-3 / math.e - 5e-3, 15e-3, 0.0),
    # -5 mV, then -5 mV / e + 15 mV
    (-1e-15, 3e-15, -5e-3 / math.e + 15e-3, 15e-3 - 5e-3 / math.e, 5e-3),
])
def test_unequal_packets_in_both_orders(first, second, after, up, down):
    response = kickback.network_response([(0.0, first), (2e-9, second)], 10e3, 200e-15)
    assert response[1][1] == pytest.approx(after, rel=1e-12)
    found = kickback.peaks(response, 0.0, 10e3, 200e-15)
    assert found == (pytest.approx(up, rel=1e-12), pytest.approx(down, rel=1e-12, abs=1e-18))


def test_the_network_refuses_packets_out_of_order_and_no_capacitance():
    with pytest.raises(KickbackError, match="out of time order"):
        kickback.network_response([(1e-9, 1e-15), (0.5e-9, 1e-15)])
    with pytest.raises(KickbackError, match="positive resistance and capacitance"):
        kickback.network_response([(0.0, 1e-15)], 10e3, 0.0)


# Deck and schematic

def test_the_deck_steps_inp_at_the_clock_falling_edges_of_the_model():
    deck = netlist.render(kickback.TEMPLATE, header="* header", cell="cell", options="method=gear",
                          tstep=2e-12, tmax=10e-12, params={})
    source = re.search(r"^vinp inp 0 pwl\((.*?)\)$", deck, re.MULTILINE | re.DOTALL).group(1)
    values = re.sub(r"\s*\n\+\s*", " ", source).split()
    points = list(zip(values[0::2], values[1::2]))
    names = {"0": "low", "{vcm+overdrive}": "above", "{vdd}": "high", "{vcm-overdrive}": "below"}

    # Rebuild the pattern, cycle by cycle, from the breakpoints
    level, steps = names[points[0][1]], {}
    for (start, before), (end, after) in zip(points[1::2], points[2::2]):
        cycle = int(re.fullmatch(r"\{(\d+)\*tclk\}", start).group(1))
        assert end == f"{{{cycle}*tclk+edge}}" and names[before] == level
        steps[cycle] = level = names[after]
    pattern, level = [], names[points[0][1]]
    for cycle in range(len(kickback.PATTERN)):
        level = steps.get(cycle, level)
        pattern.append(level)
    assert tuple(pattern) == kickback.PATTERN
    assert ".param ibias=5u overdrive=1m edge=20p" in deck and kickback.INP_EDGE == 20e-12
    assert "rinn ref inn 10k" in deck and "cinn inn 0 200f" in deck
    assert f"let start = {kickback.SKIP} * period" in deck
    for name in ("kickback_mv", "kickback_up_mv", "kickback_down_mv"):
        assert f"echo {name} = $&{name}" in deck


@pytest.mark.parametrize("stage, nodes, inn", [
    ("split_tail", ("an", "ap", "s1", "s2"), ("XMP2", "ap", "s2")),
    ("plain", ("an", "ap", "tp"), ("XMP2", "ap", "tp")),
])
def test_the_model_reads_both_input_stages(design, stage, nodes, inn):
    parts = kickback.schematic(design.with_stage(stage))
    assert parts.nodes == nodes
    assert (parts.inn_device.name, parts.inn_device.drain, parts.inn_device.source) == inn
    assert sorted(d.name for d in parts.clocked) == ["XMI1", "XMI2"]
    assert sorted(d.name for d in parts.switches) == ["XMSN", "XMSP"]
    pair = design.stages[stage]["pair"]
    assert parts.inn_device.w_um == pytest.approx(pair.w / 1000)


def test_widths_read_the_same_in_fingers_or_copies():
    one = kickback.instances("XMP2 AP INN S2 VSS sg13_lv_nmos w=4.0u l=0.6u ng=1 m=2")
    two = kickback.instances("XMP2 AP INN S2 VSS sg13_lv_nmos w=8.0u l=0.6u ng=2 m=1")
    assert one[0].w_um == two[0].w_um == 8.0 and one[0].l_um == 0.6


def test_the_cross_check_stops_on_a_missing_table_before_any_run(design, tmp_path):
    with pytest.raises(KickbackError, match="no such table"):
        kickback.compare(design, tmp_path / "none", tmp_path / "runs", log=lambda _: None)
    assert not (tmp_path / "runs").exists()

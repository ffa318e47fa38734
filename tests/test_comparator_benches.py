"""Comparator offset and delay benches on stand-ins"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from iguardmatch import benches, spicerun
from iguardmatch.spicerun import SpiceError

CASES = Path(__file__).parent / "cases"
STANDIN = CASES / "comparator_standin.sp"
FIRST_DECISION_BUG = CASES / "offset_first_decision.patch"

# Half of the last bisection step, 10 mV / 2^7 / 2 = 39 uV
HALF_STEP_MV = 10 / 2**7 / 2
DELAY_TOLERANCE_PS = 2


def bisect_mv(threshold_mv, low, high, steps=7):
    """Mids, decisions and result of the bench's bisection on a cell with a fixed threshold."""
    mids, decisions = [], ""
    for _ in range(steps):
        mid = (low + high) / 2
        mids.append(mid)
        if mid > threshold_mv:
            decisions += "P"
            high = mid
        else:
            decisions += "N"
            low = mid
    return mids, decisions, (low + high) / 2


def standin(folder, **values):
    """Write a copy of the stand-in whose parameters default to values; returns its path."""
    text = STANDIN.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"^(\.subckt igm_comparator .*\b{name}=)\S+", rf"\g<1>{value}",
                              text, flags=re.MULTILINE)
        assert count == 1, f"the stand-in has no parameter {name}"
    path = folder / "standin.sp"
    path.write_text(text)
    return path


def bench_on(name, folder, cell=STANDIN):
    """Render a comparator bench into folder with cell included in its header."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(benches.render(name, header=f".include {cell}"))
    return deck


def run(deck, folder, expect):
    found = spicerun.run(deck, folder, expect=expect)
    # Print the figures, but not the ramp's decisions, which are printed once a cycle
    print("  " + ", ".join(f"{name} {value:g}" for name, value in found.items()
                           if name != "decision"))
    return found


def first_decision_copy(deck, folder):
    """Copy a rendered offset deck into folder and apply the first-decision bug to the copy."""
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / deck.name
    shutil.copyfile(deck, copy)
    result = subprocess.run(["patch", "--batch", "--no-backup-if-mismatch", str(copy),
                             str(FIRST_DECISION_BUG)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    text = copy.read_text()
    assert "let t_bisect = period - 50p" in text
    assert "let t_confirm = span - 50p" in text
    return copy


def test_benches_bring_no_models_or_cell(tmp_path):
    paths = {path.stem: path for path in benches.write_all(tmp_path / "build", log=print)}
    for name in ("offset", "delay", "levels"):
        text = paths[name].read_text()
        print(f"{name} bench, {len(text.splitlines())} lines")
        assert not re.search(r"^\s*\.(lib|include)\b", text, re.MULTILINE | re.IGNORECASE)
        assert "xdut inp inn clk ibias outp outn vdd 0 igm_comparator\n" in text


# Hand values: the ramp's levels are -60, -50, ... +60 mV, so the decision changes
# between 0 and +10 mV for +0.73 mV and between -10 and 0 mV for -0.73 mV, and the
# bisection halves that interval 7 times.
#   vos = +0.73 mV: mids 5, 2.5, 1.25, 0.625, 0.9375, 0.78125, 0.703125 mV decide
#     P, P, P, N, P, P, N, ending in [0.703125, 0.78125], reported 0.7421875 mV
#   vos = -0.73 mV: the mirror image, reported -0.7421875 mV
@pytest.mark.parametrize("vos_mv, low_mv, hand_mv, hand_decisions", [
    (0.73, 0, 0.7421875, "PPPNPPN"),
    (-0.73, -10, -0.7421875, "NNNPNNP"),
])
def test_offset_against_hand_bisection(tmp_path, vos_mv, low_mv, hand_mv, hand_decisions):
    _, decisions, result = bisect_mv(vos_mv, low_mv, low_mv + 10)
    assert (decisions, result) == (hand_decisions, hand_mv)

    print(f"offset bench on the stand-in with vos = {vos_mv} mV")
    deck = bench_on("offset", tmp_path, standin(tmp_path, vos=f"{vos_mv}m"))
    found = run(deck, tmp_path, expect=("ramp_changes", "offset_mv", "confirmed"))
    print(f"  hand value {hand_mv} mV, confirmed 1")
    assert found["ramp_changes"] == 1
    assert found["interval_low_mv"] == pytest.approx(low_mv)
    assert abs(found["offset_mv"] - hand_mv) <= HALF_STEP_MV
    assert found["confirmed"] == 1


# Hand values with first = 2 mV on vos = 0.73 mV: the first decision after a reset sees
# 2.73 mV and the second 0.73 mV. The bench reads the second decision, so it reports
# 0.7421875 mV as above. The bug reads the first: mids 5, 2.5, 3.75, 3.125, 2.8125,
# 2.65625, 2.734375 mV decide P, N, P, P, P, N, P, ending in [2.65625, 2.734375], reported
# 2.6953125 mV. Its confirmation at 2.6953125 +-0.1 mV still reads the second decision
# against 0.73 mV, which is OUTP both times, so confirmed = 0.
def test_first_decision_is_left_out(tmp_path):
    _, decisions, result = bisect_mv(2.73, 0, 10)
    assert (decisions, result) == ("PNPPPNP", 2.6953125)

    print("offset bench on the stand-in with vos = 0.73 mV, first = 2 mV")
    cell = standin(tmp_path, vos="0.73m", first="2m")
    deck = bench_on("offset", tmp_path, cell)
    found = run(deck, tmp_path, expect=("offset_mv", "confirmed"))
    print("  hand value 0.7421875 mV, confirmed 1")
    assert abs(found["offset_mv"] - 0.7421875) <= HALF_STEP_MV
    assert found["confirmed"] == 1

    print(f"the same on a copy patched with {FIRST_DECISION_BUG.name}")
    copy = first_decision_copy(deck, tmp_path / "bug")
    bug = run(copy, copy.parent, expect=("offset_mv", "confirmed"))
    print("  hand value 2.6953125 mV, confirmed 0")
    assert abs(bug["offset_mv"] - 2.6953125) <= HALF_STEP_MV
    assert bug["offset_mv"] - found["offset_mv"] == pytest.approx(2, abs=0.1)
    assert bug["confirmed"] == 0


@pytest.mark.parametrize("tdp_ps, tdn_ps", [(180, 140), (140, 180)])
def test_delay_against_set_values(tmp_path, tdp_ps, tdn_ps):
    print(f"delay bench on the stand-in with tdp = {tdp_ps} ps, tdn = {tdn_ps} ps")
    deck = bench_on("delay", tmp_path, standin(tmp_path, tdp=f"{tdp_ps}p", tdn=f"{tdn_ps}p"))
    found = run(deck, tmp_path, expect=("correct", "delay_plus_ps", "delay_minus_ps", "delay_ps"))
    print(f"  hand values {tdp_ps} ps, {tdn_ps} ps, delay_ps {max(tdp_ps, tdn_ps)} ps, correct 1")
    assert found["correct"] == 1
    assert abs(found["delay_plus_ps"] - tdp_ps) <= DELAY_TOLERANCE_PS
    assert abs(found["delay_minus_ps"] - tdn_ps) <= DELAY_TOLERANCE_PS
    assert abs(found["delay_ps"] - max(tdp_ps, tdn_ps)) <= DELAY_TOLERANCE_PS


# Hand values: after three OUTN decisions at 0 V the offset sits at +5 mV, so +1 mV
# decides OUTN, and after three OUTP decisions it sits at -5 mV, so -1 mV decides OUTP.
def test_memory_of_the_last_decision_is_not_correct(tmp_path):
    print("delay bench on the stand-in with hyst = 5 mV")
    deck = bench_on("delay", tmp_path, standin(tmp_path, hyst="5m"))
    found = run(deck, tmp_path, expect=("correct",))
    print("  hand value correct 0, no delay")
    assert found["correct"] == 0
    assert found["plus"] < 0 < found["minus"]
    for name in ("delay_plus_ps", "delay_minus_ps", "delay_ps"):
        assert name not in found


# Hand values: past +-60 mV every ramp level decides the same, so the ramp has no change
@pytest.mark.parametrize("vos_mv", [70, -70])
def test_offset_beyond_the_ramp_prints_no_offset(tmp_path, vos_mv):
    print(f"offset bench on the stand-in with vos = {vos_mv} mV")
    deck = bench_on("offset", tmp_path, standin(tmp_path, vos=f"{vos_mv}m"))
    found = run(deck, tmp_path, expect=("ramp_changes",))
    print("  hand value 0 ramp changes, no offset")
    assert found["ramp_changes"] == 0
    for name in ("offset_mv", "confirmed", "interval_low_mv", "bisection_mv"):
        assert name not in found


# Hand values: with vos = +0.03 mV the ramp changes between 0 and +10 mV, and every
# bisection step decides OUTP, ending in [0, 0.078125] next to the low edge. The step at
# the edge itself decides OUTN from a reset, as the ramp did, so 0.0390625 mV stands.
def test_offset_next_to_an_edge_is_kept(tmp_path):
    print("offset bench on the stand-in with vos = 0.03 mV")
    deck = bench_on("offset", tmp_path, standin(tmp_path, vos="0.03m"))
    found = run(deck, tmp_path, expect=("offset_mv", "confirmed", "edge_decision"))
    print("  hand value 0.0390625 mV, edge decision OUTN, confirmed 1")
    assert found["interval_low_mv"] == pytest.approx(0)
    assert found["edge_decision"] < 0
    assert abs(found["offset_mv"] - 0.0390625) <= HALF_STEP_MV
    assert found["confirmed"] == 1


# Hand values: with vos = -1 mV and hyst = 2 mV the ramp, after OUTN decisions, sees
# +1 mV and changes between 0 and +10 mV. From a reset the second decision follows an
# OUTP decision and sees -3 mV, so the bisection ends next to 0 mV, and the step at 0 mV
# decides OUTP against the ramp's OUTN. The offset lies outside the interval.
def test_offset_outside_the_interval_prints_no_offset(tmp_path):
    print("offset bench on the stand-in with vos = -1 mV, hyst = 2 mV")
    deck = bench_on("offset", tmp_path, standin(tmp_path, vos="-1m", hyst="2m"))
    found = run(deck, tmp_path, expect=("bisection_mv", "edge_decision"))
    print("  hand value bisection 0.0390625 mV, edge decision OUTP, no offset")
    assert found["interval_low_mv"] == pytest.approx(0)
    assert found["bisection_mv"] == pytest.approx(0.0390625)
    assert found["edge_decision"] > 0
    for name in ("offset_mv", "confirmed"):
        assert name not in found


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SpiceError, match="no deck at") as err:
        spicerun.run(tmp_path / "offset.sp", tmp_path, expect=("offset_mv",))
    print(err.value)


def test_error_in_the_stand_in_fails(tmp_path):
    print("delay bench on the broken stand-in")
    deck = bench_on("delay", tmp_path, CASES / "comparator_standin_broken.sp")
    with pytest.raises(SpiceError, match="undefined_switch") as err:
        spicerun.run(deck, tmp_path, expect=("correct",))
    print(err.value)


# Hand values of the level bench: the limits are 0.7 and 0.3 of 1.2 V, 840 and 360 mV.
# A winning output at 0.71 or 0.69 of the supply (852 or 828 mV) lies 12 mV inside or
# outside, as does a losing output at 0.29 or 0.31 (348 or 372 mV). The bench holds
# INP 300 and 100 mV below the threshold (OUTN wins) and 100 and 300 mV above it (OUTP
# wins) and reports the least margin of every case.
LEVEL_CASES = ("below_300mv", "below_100mv", "above_100mv", "above_300mv")


def level_run(tmp_path, **levels):
    print("level bench on the stand-in with " + ", ".join(f"{k} = {v}" for k, v in levels.items()))
    deck = bench_on("levels", tmp_path, standin(tmp_path, **levels))
    expect = ("level_margin_mv", "levels_ok") + tuple(f"margin_{case}_mv" for case in LEVEL_CASES)
    return run(deck, tmp_path, expect=expect)


@pytest.mark.parametrize("levels, hand_mv", [
    (dict(hip="0.71"), 12), (dict(hip="0.69"), -12),
    (dict(hin="0.71"), 12), (dict(hin="0.69"), -12),
    (dict(lon="0.29"), 12), (dict(lon="0.31"), -12),
    (dict(lop="0.29"), 12), (dict(lop="0.31"), -12),
])
def test_levels_just_inside_and_past_each_limit(tmp_path, levels, hand_mv):
    found = level_run(tmp_path, **levels)
    print(f"  hand value {hand_mv} mV, levels_ok {int(hand_mv > 0)}")
    assert found["level_margin_mv"] == pytest.approx(hand_mv, abs=0.5)
    assert found["levels_ok"] == (1 if hand_mv > 0 else 0)


# Hand values: OUTP at 0.75 and OUTN at 0.72 of the supply leave 60 mV when OUTP wins and
# 24 mV when OUTN wins, and the reverse with the levels exchanged; the least is 24 mV.
@pytest.mark.parametrize("hip, hin, above_mv, below_mv", [
    ("0.75", "0.72", 60, 24), ("0.72", "0.75", 24, 60),
])
def test_levels_take_the_least_margin_in_either_order(tmp_path, hip, hin, above_mv, below_mv):
    found = level_run(tmp_path, hip=hip, hin=hin)
    print(f"  hand values {above_mv} mV above, {below_mv} mV below, least 24 mV")
    for case in LEVEL_CASES:
        hand = above_mv if case.startswith("above") else below_mv
        assert found[f"margin_{case}_mv"] == pytest.approx(hand, abs=0.5)
    assert found["level_margin_mv"] == pytest.approx(24, abs=0.5)
    assert found["levels_ok"] == 1


# Hand values: with first = 150 mV the first decision after each reset sees the input
# 150 mV lower, so the 100 mV case above the threshold decides OUTN once and then OUTP.
# The last sample is right, but the first leaves OUTP at 0 V and OUTN at 1.2 V.
def test_levels_fail_on_a_wrong_early_decision(tmp_path):
    found = level_run(tmp_path, first="150m")
    print("  hand value -840 mV at the first sample of above_100mv, levels_ok 0")
    assert found["outp_above_100mv_v"] == pytest.approx(1.2, abs=1e-3)
    assert found["margin_above_100mv_mv"] == pytest.approx(-840, abs=0.5)
    assert found["margin_above_300mv_mv"] == pytest.approx(360, abs=0.5)
    assert found["levels_ok"] == 0


def test_level_bench_on_the_broken_stand_in_fails(tmp_path):
    print("level bench on the broken stand-in")
    deck = bench_on("levels", tmp_path, CASES / "comparator_standin_broken.sp")
    with pytest.raises(SpiceError, match="undefined_switch") as err:
        spicerun.run(deck, tmp_path, expect=("levels_ok",))
    print(err.value)

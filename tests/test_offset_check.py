"""Offset bench against input steps about its offset"""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from iguardmatch import comparator, offset_check
from iguardmatch.offset_check import CheckError
from iguardmatch.sizing import corners, runs

ROOT = Path(__file__).resolve().parents[1]
CELL = "igm_comparator"
RIGHT = [1.2, -1.2, 1.2, -1.2, 1.2, -1.2]

# Input devices 10% wider, one side at a time
WIDER = {
    "XMP1": ("XMP1 AN INP S1 VSS sg13_lv_nmos w=4.0u", "XMP1 AN INP S1 VSS sg13_lv_nmos w=4.4u"),
    "XMP2": ("XMP2 AP INN S2 VSS sg13_lv_nmos w=4.0u", "XMP2 AP INN S2 VSS sg13_lv_nmos w=4.4u"),
}


@pytest.fixture(scope="module")
def point():
    return runs.Point(corners.named("tt"), 0.6)


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """The nominal schematic with one input device wider, per device"""
    design = comparator.load(ROOT / "tests" / "cases" / "comparator_b3.toml")
    text = comparator.netlist(design, name=CELL)
    folder = tmp_path_factory.mktemp("netlists")
    paths = {}
    for device, (line, wider) in WIDER.items():
        assert text.count(line) == 1, f"{device} line not found once in the netlist"
        paths[device] = folder / f"{CELL}_{device.lower()}_wider.spice"
        paths[device].write_text(text.replace(line, wider))
    return paths


@pytest.fixture(scope="module")
def checks(netlists, point, tmp_path_factory):
    """Offset bench and steps deck on both netlists, two checks at a time"""
    folder = tmp_path_factory.mktemp("checks")
    print(f"\noffset check of {', '.join(netlists)} 10% wider at {point.tag()}")
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {device: pool.submit(offset_check.check, path, CELL, point, folder / device,
                                       log=lambda text, device=device: print(f"{device}: {text}"))
                   for device, path in netlists.items()}
        return {device: future.exception() or future.result()
                for device, future in futures.items()}


def result_of(checks, device):
    """Figures of a check, also of one whose steps decided the wrong way"""
    outcome = checks[device]
    if isinstance(outcome, CheckError) and outcome.result:
        return outcome.result
    if isinstance(outcome, Exception):
        pytest.fail(f"{device} wider: {outcome}")
    return outcome


# Schematic at tt, 0.6 V

# Held for 20 cycles after a +1 mV step, the -0.2 mV step of this cell still decided OUTP,
# and -0.25 mV decided OUTN. After an OUTP decision its threshold lies 0.20 to 0.25 mV below
# the offset that the bench bisects after a reset.
STICKS = pytest.mark.xfail(strict=True, reason="XMP2 wider: offset +4.1016 mV, the -0.2 mV step "
                                               "decided OUTP (+1.2 V); decisions +1.2 +1.2 +1.2 "
                                               "-1.2 +1.2 -1.2 V")


@pytest.mark.parametrize("device", list(WIDER))
def test_the_bench_reports_a_confirmed_offset(checks, device):
    result = result_of(checks, device)
    print(f"{device} wider: offset {result.offset_mv:+.4f} mV, confirmed {result.confirmed}")
    assert abs(result.offset_mv) > 1
    assert result.confirmed


@pytest.mark.parametrize("device", ["XMP1", pytest.param("XMP2", marks=STICKS)])
def test_the_steps_decide_as_the_bisection_says(checks, device):
    result = result_of(checks, device)
    print(f"{device} wider: steps about {result.offset_mv:+.4f} mV")
    for step, decision in zip(offset_check.STEPS_MV, result.decisions):
        print(f"  {step:+g} mV: {decision:+.4f} V")
    if isinstance(checks[device], Exception):
        pytest.fail(str(checks[device]))


def test_the_offsets_have_opposite_signs(checks):
    first, second = (result_of(checks, device).offset_mv for device in WIDER)
    print(f"XMP1 wider {first:+.4f} mV, XMP2 wider {second:+.4f} mV")
    assert first * second < 0


def test_steps_about_a_wrong_offset_fail(netlists, point, checks, tmp_path):
    # Run the steps about 0 mV; the offset lies several mV away, so one side decides wrong
    offset_mv = result_of(checks, "XMP1").offset_mv
    print(f"steps about 0 mV on XMP1 wider, whose offset is {offset_mv:+.4f} mV")
    decisions = offset_check.steps(netlists["XMP1"], CELL, point, 0.0, tmp_path)
    wrong = "OUTP" if offset_mv < 0 else "OUTN"
    with pytest.raises(CheckError) as caught:
        offset_check.judge(decisions, swing=point.corner.vdd / 2)
    print(caught.value)
    for number, step in enumerate(offset_check.STEPS_MV, start=1):
        named = f"step {number} ({step:+g} mV) decided {wrong}" in str(caught.value)
        assert named == ((step < 0) == (wrong == "OUTP"))


# Judging made-up decisions

def test_all_right_passes():
    print(f"decisions {RIGHT}")
    offset_check.judge(RIGHT, swing=0.6)


@pytest.mark.parametrize("order", ["plus first", "minus first"])
@pytest.mark.parametrize("wrong", [0.2, -0.2])
def test_one_wrong_step_at_the_limit_fails(order, wrong):
    steps = list(offset_check.STEPS_MV)
    if order == "minus first":
        steps = [-step for step in steps]
    decisions = [1.2 if step > 0 else -1.2 for step in steps]
    index = steps.index(wrong)
    decisions[index] = -decisions[index]
    print(f"steps {steps}, decisions {decisions}")
    got, want = ("OUTN", "OUTP") if wrong > 0 else ("OUTP", "OUTN")
    message = f"step {index + 1} ({wrong:+g} mV) decided {got} ({-wrong / abs(wrong) * 1.2:+.3f} V), {want} expected"
    with pytest.raises(CheckError, match=f"^{re.escape(message)}$"):
        offset_check.judge(decisions, swing=0.6, steps=steps)


@pytest.mark.parametrize("decisions, message", [
    (RIGHT[:5], "5 decisions for 6 steps"),
    (RIGHT[:3] + [None] + RIGHT[4:], r"step 4 \(-0.5 mV\): the decision is not a number: None"),
    (RIGHT[:2] + ["1.2V"] + RIGHT[3:], r"step 3 \(\+0.5 mV\): the decision is not a number: '1.2V'"),
    (RIGHT[:5] + [float("nan")], r"step 6 \(-1 mV\): the decision is not a number: nan"),
    (RIGHT[:1] + [-0.05] + RIGHT[2:], r"step 2 \(-0.2 mV\) is unresolved at -0.050 V"),
])
def test_a_missing_garbled_or_unresolved_decision_fails(decisions, message):
    print(f"decisions {decisions}")
    with pytest.raises(CheckError, match=message):
        offset_check.judge(decisions, swing=0.6)


# Decks that print no usable decisions

DECK = """Decision lines without a comparator
v1 a 0 1
r1 a 0 1k
{element}
.control
op
{lines}
.endc
.end
"""


@pytest.mark.parametrize("element, lines, message", [
    ("", "echo decision_1 = 1.2\necho decision_2 = -1.2", "figure decision_3 was not printed"),
    ("", "\n".join(f"echo decision_{k} = 1.2" for k in range(1, 6)) + "\necho decision_6 = high",
     "figure decision_6 is not a number"),
    ("xdut a 0 no_such_cell", "echo decision_1 = 1.2", "failed"),
])
def test_a_deck_without_usable_decisions_fails(element, lines, message, tmp_path):
    text = DECK.format(element=element, lines=lines)
    print(text)
    with pytest.raises(CheckError, match=message):
        offset_check.deck_run(text, "decisions", tmp_path, expect=offset_check.NAMES)

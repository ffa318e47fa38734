"""Offset split by device group"""

import shutil
from pathlib import Path

import pytest

from iguardmatch import comparator, spicerun
from iguardmatch.sizing import crosscheck, kit, offset_split, runs
from iguardmatch.sizing.crosscheck import Comparison
from iguardmatch.sizing.offset_split import Device, Sensitivity, SplitError, STEP, Unit

CASES = Path(__file__).parent / "cases" / "offset_split"
DESIGN = Path(comparator.__file__).resolve().parents[1] / "tests" / "cases" / "comparator_b3.toml"
STORED = CASES / "split_tail_tt_600mV.toml"

# Groups above a fifth of the stored split at tt and 0.6 V, largest first
CHECKED = ("stage_pair", "input_pair")

MADE_UP = {"sg13_lv_nmos": kit.Mismatch("sg13_lv_nmos", vth=0.004, beta=0.006, dw=0.005, dl=0.003),
           "sg13_lv_pmos": kit.Mismatch("sg13_lv_pmos", vth=0.003, beta=0.004, dw=0.005, dl=0.003)}


@pytest.fixture(scope="module")
def design():
    return comparator.load(DESIGN)


@pytest.fixture(scope="module")
def point():
    return runs.Point(crosscheck.corner("tt"), 0.6)


@pytest.fixture(scope="module")
def stored(design, point):
    return offset_split.read_sensitivities(STORED, design, point)


@pytest.fixture(scope="module")
def operating(design, point, stored, tmp_path_factory):
    print("running the operating point at the decision")
    return offset_split.operating_point(design, point, tmp_path_factory.mktemp("operating"), stored[0].nominal)


@pytest.fixture(scope="module")
def whole(point, design, stored, operating):
    return offset_split.split(point, design.input_stage, stored, operating, offset_split.mismatches())


@pytest.fixture(scope="module")
def live(design, point, tmp_path_factory):
    """Slopes of the checked groups measured again"""
    print(f"measuring the slopes of {', '.join(CHECKED)}")
    return offset_split.measure(design, point, tmp_path_factory.mktemp("slopes"), groups=CHECKED)


# Cross-check against one-group Monte Carlo runs

def test_the_checked_groups_hold_a_fifth_of_the_variance(whole):
    offset_split.print_split(whole)
    assert whole.checked() == list(CHECKED)


def test_the_live_slopes_repeat_the_stored_ones(stored, live):
    _, measured = live
    before = {s.unit: s for s in stored}
    for sensitivity in measured:
        print(f"{sensitivity.unit.shifted}: slope {sensitivity.slope:.4f} now, "
              f"{before[sensitivity.unit].slope:.4f} stored")
        assert sensitivity.linear and sensitivity.resolved
        assert abs(sensitivity.slope - before[sensitivity.unit].slope) <= STEP / sensitivity.delta


@pytest.fixture(scope="module")
def monte_carlo(design, point, operating, live, tmp_path_factory):
    """Each checked group's prediction from its live slopes against its own samples"""
    _, measured = live
    results = {}
    for group in CHECKED:
        own = [s for s in measured if s.unit.group == group]
        prediction = offset_split.split(point, design.input_stage, own, operating, offset_split.mismatches())
        results[group] = offset_split.cross_check(design, prediction, group, tmp_path_factory.mktemp(group))
        result = results[group][0]
        print(f"{group}: prediction {result.prediction * 1e3:.3f} mV, {offset_split.SAMPLES} samples "
              f"{result.simulation * 1e3:.3f} mV, ratio {result.ratio:.3f}")
    return results


@pytest.mark.parametrize("group", CHECKED)
def test_group_sigma_agrees_with_monte_carlo(monte_carlo, group):
    result, samples = monte_carlo[group]
    assert not samples.unconfirmed
    assert result.agrees


@pytest.mark.parametrize("group", CHECKED)
@pytest.mark.parametrize("factor", [2, 0.5])
def test_a_factor_of_two_fails_the_comparison(monte_carlo, group, factor):
    result, _ = monte_carlo[group]
    assert not Comparison("offset_split", factor * result.prediction, result.simulation, "V").agrees


def test_a_sample_without_an_offset_fails_the_run(design, point, tmp_path):
    # 100 mV on the INP device puts the offset beyond the ramp's 60 mV
    shifted = offset_split.shifted_point(point, "XMP1", 0.1)
    samples = offset_split.sample_offsets(design, shifted, tmp_path, 2, groups=("input_pair",))
    assert len(samples.failures) == 2 and not samples.offsets
    with pytest.raises(SplitError, match="2 of 2 samples have no offset"):
        samples.sigma()


# Linearity and resolution of a slope

UNIT = Unit("latch_p", "XMXP1", ("XMXP1", "XMXP2"))


def sensitivity(up, down, delta=5e-3):
    return Sensitivity(UNIT, delta, 0.0, up, -down)


def test_the_slope_is_the_span_over_twice_the_shift():
    assert sensitivity(1.5e-3, 1.5e-3).slope == pytest.approx(0.3, rel=1e-12)


@pytest.mark.parametrize("swap", [False, True])
def test_a_slope_just_past_the_linearity_limit_is_flagged(swap):
    # Halves of 2 mV and d agree while 2 - d <= 0.1 (2 + d) + 2 steps
    up = 2e-3
    edge = (up * (1 - offset_split.LINEARITY / 2) - 2 * STEP) / (1 + offset_split.LINEARITY / 2)
    for down, linear in ((edge * 1.001, True), (edge * 0.999, False)):
        halves = (down, up) if swap else (up, down)
        assert sensitivity(*halves).linear is linear


def test_a_bend_is_flagged():
    assert not Sensitivity(UNIT, 5e-3, 0.0, 1e-3, 1e-3).linear


def test_a_slope_under_four_steps_is_unresolved():
    assert sensitivity(2 * STEP, 2 * STEP).resolved
    assert not sensitivity(2 * STEP, 1.99 * STEP).resolved


def test_a_shift_outside_its_range_is_refused(design, point, tmp_path):
    for delta in (0.5e-3, 25e-3):
        with pytest.raises(SplitError, match="outside 1 to 20 mV"):
            offset_split.measure(design, point, tmp_path, groups=("latch_p",), delta=delta)
    assert not any(tmp_path.iterdir())


# Group shares

def devices(gm_id=5.0):
    return {name: Device(name, "sg13_lv_pmos", 2.4, 0.2, 1, gm_id)
            for name in ("XMXP1", "XMXP2", "XMRS1", "XMRS2")}


def slopes(order):
    latch = Sensitivity(UNIT, 5e-3, 0.0, 1.5e-3, -1.5e-3)
    reset = Sensitivity(Unit("reset", "XMRS1", ("XMRS1", "XMRS2")), 5e-3, 0.0, 0.5e-3, -0.5e-3)
    return [latch, reset] if order else [reset, latch]


@pytest.mark.parametrize("order", [True, False])
def test_unequal_groups_share_the_variance_in_either_order(point, order):
    result = offset_split.split(point, "split_tail", slopes(order), devices(), MADE_UP)
    mismatch = MADE_UP["sg13_lv_pmos"]
    device = (mismatch.vth_sigma(2.4, 0.2) ** 2 + (mismatch.beta_sigma(2.4, 0.2) / 5.0) ** 2)
    assert result.variances["latch_p"] == pytest.approx(2 * 0.3 ** 2 * device, rel=1e-12)
    assert result.variances["reset"] == pytest.approx(2 * 0.1 ** 2 * device, rel=1e-12)
    assert result.shares == pytest.approx({"latch_p": 0.9, "reset": 0.1}, rel=1e-12)
    assert result.checked() == ["latch_p"]
    assert result.checked(0.05) == ["latch_p", "reset"]


def test_a_device_off_at_the_decision_keeps_only_its_threshold(point):
    result = offset_split.split(point, "split_tail", slopes(True), devices(gm_id=None), MADE_UP)
    vth = MADE_UP["sg13_lv_pmos"].vth_sigma(2.4, 0.2)
    assert result.variances["latch_p"] == pytest.approx(2 * (0.3 * vth) ** 2, rel=1e-12)
    assert result.off == ["XMRS1", "XMRS2", "XMXP1", "XMXP2"]


@pytest.mark.parametrize("variances", [{"latch_p": 3.0, "reset": 1.0}, {"reset": 1.0, "latch_p": 3.0}])
def test_shares_of_unequal_groups(variances):
    assert offset_split.shares(variances) == {"latch_p": 0.75, "reset": 0.25}


@pytest.mark.parametrize("share, checked", [(1.0001, True), (0.9999, False)])
def test_a_group_just_under_a_fifth_is_not_checked(point, share, checked):
    # Slope of the reset pair that gives it share times a fifth of the variance
    target = offset_split.SHARE * share
    slope = 0.3 * (target / (1 - target)) ** 0.5
    reset = Sensitivity(Unit("reset", "XMRS1", ("XMRS1", "XMRS2")), 5e-3, 0.0, slope * 5e-3, -slope * 5e-3)
    result = offset_split.split(point, "split_tail", slopes(True)[:1] + [reset], devices(), MADE_UP)
    assert result.shares["reset"] == pytest.approx(target, rel=1e-9)
    assert ("reset" in result.checked()) is checked


@pytest.mark.parametrize("variances, message", [
    ({"latch_p": 0.0, "reset": 0.0}, "no variance"),
    ({"latch_p": -1.0, "reset": 2.0}, "variance of latch_p"),
    ({"latch_p": float("nan")}, "variance of latch_p"),
])
def test_shares_without_meaning_are_refused(variances, message):
    with pytest.raises(SplitError, match=message):
        offset_split.shares(variances)


# Group names

def test_an_unknown_group_fails(design, point, tmp_path):
    with pytest.raises(SplitError, match="no mismatch group latch; the groups are input_pair"):
        offset_split.units(design, ["latch"])
    with pytest.raises(SplitError, match="no mismatch group nosuch"):
        offset_split.sample_offsets(design, point, tmp_path, 20, groups=("nosuch",))
    with pytest.raises(SplitError, match="no mismatch group nosuch"):
        offset_split.predict_split(design, point, tmp_path, groups=["nosuch"])
    with pytest.raises(SplitError, match="no mismatch group latch_x"):
        offset_split.split(point, "split_tail", [Sensitivity(Unit("latch_x", "XMXP1", ("XMXP1",)), 5e-3, 0, 1e-3,
                                                      -1e-3)], devices(), MADE_UP)
    assert not any(tmp_path.iterdir())


def test_each_stage_has_its_own_units(design):
    split_tail = {unit.shifted: unit for unit in offset_split.units(design)}
    plain = {unit.shifted: unit for unit in offset_split.units(design.with_stage("plain"))}
    assert split_tail["XMP1"].devices == ("XMP1", "XMP2") and "XMP2" not in split_tail
    assert "XMBL1" in split_tail and "XMBL1" not in plain
    assert plain["XMT"].group == "tails" and "XMT" not in split_tail
    assert plain["XMQ1"].devices == ("XMQ1", "XMQ2") and "XMQ2" not in plain
    assert plain["XMM1"].group == "loads" and plain["XMS"].group == "tails"
    assert len(split_tail) == 32 and len(plain) == 32


# Broken inputs

def broken_kit(root, parameters=None):
    models = root / kit.KIT / kit.MODELS
    models.mkdir(parents=True)
    real = kit.models_folder()
    shutil.copyfile(real / kit.FORM_FILE, models / kit.FORM_FILE)
    if parameters is not None:
        shutil.copyfile(CASES / parameters, models / kit.PARAMETER_FILE)
    return root


@pytest.mark.parametrize("parameters, message", [
    (None, "missing kit file"),
    ("mismatch_garbled.lib", "cannot parse line 3"),
])
def test_a_missing_or_garbled_mismatch_file_stops_the_split(design, point, tmp_path, parameters, message):
    root = broken_kit(tmp_path / "pdk", parameters)
    with pytest.raises(kit.KitError, match=message):
        offset_split.predict_split(design, point, tmp_path / "runs", pdk_root=root)
    assert not (tmp_path / "runs").exists()


def operating_figures(name):
    return spicerun.figures((CASES / name).read_text())


def test_the_operating_point_log_reads(design):
    found = offset_split.read_operating(operating_figures("operating.txt"), offset_split.instances(design))
    assert found["XMXP1"].gm_id == pytest.approx(4.368, rel=1e-3)
    assert found["XMSP"].gm_id is None


@pytest.mark.parametrize("name, message", [
    ("operating_garbled.txt", "printed no gm_xmxp1"),
    ("operating_short.txt", "printed no ids_xmrs2"),
])
def test_a_garbled_or_short_operating_point_log_stops(design, name, message):
    with pytest.raises(SplitError, match=message):
        offset_split.read_operating(operating_figures(name), offset_split.instances(design))


@pytest.mark.parametrize("change, message", [
    ({"gm_xmp1": float("nan")}, "printed gm_xmp1 = nan"),
    ({"decision_ps": 1200.0}, "did not fall half way"),
    ({"decision_ps": -5.0}, "did not fall half way"),
])
def test_an_operating_point_without_meaning_stops(design, change, message):
    figures = dict(operating_figures("operating.txt"), **change)
    with pytest.raises(SplitError, match=message):
        offset_split.read_operating(figures, offset_split.instances(design))


@pytest.mark.parametrize("name, message", [
    ("none.toml", "no stored slopes"),
    ("slopes_garbled.toml", "not TOML"),
    ("slopes_incomplete.toml", "slope 2 is incomplete"),
])
def test_missing_or_garbled_stored_slopes_stop(design, point, name, message):
    with pytest.raises(SplitError, match=message):
        offset_split.read_sensitivities(CASES / name, design, point)


def test_stored_slopes_of_another_netlist_or_point_stop(design, point):
    with pytest.raises(SplitError, match="fingerprint"):
        offset_split.read_sensitivities(STORED, design.resized(latch_p=(2.4, 0.26)), point)
    with pytest.raises(SplitError, match="stage is 'split_tail', not 'plain'"):
        offset_split.read_sensitivities(STORED, design.with_stage("plain"), point)
    with pytest.raises(SplitError, match="vcm is 0.6, not 0.9"):
        offset_split.read_sensitivities(STORED, design, runs.Point(point.corner, 0.9))


def test_samples_with_a_failure_have_no_sigma():
    samples = offset_split.Samples(((1, 1e-3, True), (2, -1e-3, True)), ((3, "no offset"),))
    with pytest.raises(SplitError, match="1 of 3 samples have no offset \\(seeds 3\\)"):
        samples.sigma()
    assert offset_split.Samples(((1, 1e-3, True), (2, -1e-3, False)), ()).sigma() == pytest.approx(2 ** 0.5 * 1e-3)


def test_the_command_fails_on_a_missing_design(tmp_path, capsys):
    assert offset_split.main(["--design", str(tmp_path / "none.toml"), "--out", str(tmp_path)]) == 1
    assert "is missing" in capsys.readouterr().err

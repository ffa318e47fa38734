"""Recovery and delay predictions against hand calculations and ngspice"""

import dataclasses
import math
from pathlib import Path

import pytest

from iguardmatch import comparator, spicerun
from iguardmatch.sizing import corners, crosscheck, devicedata, dynamics
from iguardmatch.sizing.crosscheck import Comparison
from iguardmatch.sizing.dynamics import DynamicsError

CASES = Path(__file__).parent / "cases" / "dynamics"
DESIGN = Path(__file__).resolve().parents[1] / "tests" / "cases" / "comparator_b3.toml"
PERIOD = 2e-9


@pytest.fixture(scope="module")
def design():
    return comparator.load(DESIGN)


def recorded_bias(name, corner_name, vcm):
    figures = spicerun.figures((CASES / name).read_text(), dynamics.BIAS_FIGURES)
    return dynamics.Bias.from_figures(figures, corners.named(corner_name), vcm, PERIOD)


@pytest.fixture(scope="module")
def tt_bias():
    return recorded_bias("bias_tt_600mV.txt", "tt", 0.6)


@pytest.fixture(scope="module")
def ss_cold_bias():
    return recorded_bias("bias_ss_cold_900mV.txt", "ss_cold", 0.9)


@pytest.fixture(scope="module")
def tt_tables(tables):
    return crosscheck.table_source(tables, "tt")


@pytest.fixture(scope="module")
def ss_cold_tables(tables):
    return crosscheck.table_source(tables, "ss_cold")


# Formulas against hand calculations

def test_kick():
    # 0.6 V step through 9.8 fF into 19.6 fF
    assert dynamics.kick(-0.6, 9.8e-15, 19.6e-15) == pytest.approx(-0.3, rel=1e-12)


def test_equalised():
    # G = C leaves exp(-2)
    assert dynamics.equalised(-0.5, 20e-15, 20e-15) == pytest.approx(-0.5 * math.exp(-2), rel=1e-12)


def test_slew_with_a_constant_current():
    # 2 uA into 20 fF for 1 ns
    assert dynamics.slew(0.6, lambda v: 2e-6, 20e-15, 1e-9) == pytest.approx(0.7, rel=1e-12)


def test_slew_with_a_conductance_follows_its_exponential():
    # 20 uS against 20 fF is a 1 ns time constant
    voltage = dynamics.slew(0.6, lambda v: -20e-6 * (v - 0.5), 20e-15, 1e-9)
    assert voltage == pytest.approx(0.5 + 0.1 * math.exp(-1), rel=1e-5)


@pytest.mark.parametrize("value, limit, expected", [
    (-0.2, -0.5, -0.2),
    (-0.5, -0.2, -0.2),
    (-0.5, 0.2, -0.2),
    (0.3, -0.4, 0.3),
])
def test_limited_keeps_the_smaller_size_and_the_value_sign(value, limit, expected):
    assert dynamics.limited(value, limit) == expected


def test_integration_time():
    # 5 fF falling 0.8 V at 20 uA
    assert dynamics.integration_time(5e-15, 0.8, 20e-6) == pytest.approx(200e-12, rel=1e-12)


@pytest.mark.parametrize("signal", [2e-3, -2e-3])
def test_stage_imbalance_takes_the_size_of_the_signal(signal):
    # gm/ID 10, 2 mV, 0.8 V of fall
    assert dynamics.stage_imbalance(10, signal, 0.8) == pytest.approx(16e-3, rel=1e-12)


def test_regeneration_time():
    # 40 ps over ln(0.6 V / 6 mV)
    assert dynamics.regeneration_time(40e-12, 0.6, 6e-3) == pytest.approx(40e-12 * math.log(100), rel=1e-12)


@pytest.mark.parametrize("imbalance, refused", [(0.6 * 0.999, False), (0.6, True), (0.6 * 1.001, True)])
def test_regeneration_time_at_the_swing(imbalance, refused):
    if refused:
        with pytest.raises(DynamicsError, match="nothing left to regenerate"):
            dynamics.regeneration_time(40e-12, 0.6, imbalance)
    else:
        assert dynamics.regeneration_time(40e-12, 0.6, imbalance) > 0


def test_channel_conductance_of_a_square_law_device():
    # beta 1 mA/V2, 0.3 V overdrive: 25 uA and 200 uS at 0.1 V, 300 uS at 0 V
    point = {"id_per_um": 1e-3 * (0.3 * 0.1 - 0.1 ** 2 / 2), "gds_per_um": 1e-3 * (0.3 - 0.1)}
    assert dynamics.channel_conductance(point) == pytest.approx(3e-4, rel=1e-12)


@pytest.mark.parametrize("vds, expected", [(0.2 * 1.001, True), (0.2 * 0.999, False)])
def test_saturation_at_two_over_gm_id(vds, expected):
    assert dynamics.saturated({"gm_id": 10.0}, vds) is expected


@pytest.mark.parametrize("first, second, expected", [
    (200e-12, 300e-12, 300e-12),
    (300e-12, 200e-12, 300e-12),
    (None, 200e-12, None),
    (200e-12, None, None),
])
def test_slower_of_two_delays(first, second, expected):
    assert dynamics.slower(first, second) == expected


@pytest.mark.parametrize("call", [
    lambda: dynamics.kick(-0.6, 0, 20e-15),
    lambda: dynamics.equalised(-0.5, -1e-15, 20e-15),
    lambda: dynamics.slew(0.6, lambda v: 0.0, 20e-15, 1e-9, steps=0),
    lambda: dynamics.integration_time(5e-15, 0.8, 0),
    lambda: dynamics.stage_imbalance(float("nan"), 1e-3, 0.8),
    lambda: dynamics.regeneration_time(40e-12, 0.6, 0),
])
def test_an_input_without_meaning_is_refused(call):
    with pytest.raises(DynamicsError):
        call()


# Missing and garbled inputs

def test_a_missing_table_stops_the_prediction(design, tt_bias, tmp_path):
    with pytest.raises(devicedata.DeviceDataError, match="no such table"):
        dynamics.predict_recovery(crosscheck.table_source(tmp_path, "tt"), design, tt_bias)


def test_a_garbled_table_stops_the_prediction(design, tt_bias):
    with pytest.raises(devicedata.DeviceDataError, match="sg13_lv_pmos_tt.csv:6: id_per_um is not a number"):
        dynamics.predict_recovery(crosscheck.table_source(CASES / "garbled", "tt"), design, tt_bias)


def test_a_bias_run_without_a_figure_is_refused():
    figures = spicerun.figures((CASES / "bias_tt_600mV.txt").read_text())
    del figures["stage_gate_level"]
    with pytest.raises(DynamicsError, match="printed no stage_gate_level"):
        dynamics.Bias.from_figures(figures, corners.named("tt"), 0.6, PERIOD)


def test_a_garbled_bias_figure_is_refused():
    text = (CASES / "bias_tt_600mV.txt").read_text().replace("fall_kick = 0.151454", "fall_kick = 0.15x")
    with pytest.raises(spicerun.SpiceError, match="fall_kick is not a number"):
        spicerun.figures(text, dynamics.BIAS_FIGURES)


# Streaming figures

def stream_figures(name):
    return spicerun.figures((CASES / name).read_text(), dynamics.STREAM_FIGURES)


def test_streaming_figures_by_hand():
    recovery = dynamics.Recovery.from_figures(stream_figures("stream_ss_cold_900mV.txt"), 0.9)
    assert recovery.residue_minus == pytest.approx(0.00100445 - 0.00299891, rel=1e-9)
    assert recovery.residue_plus == pytest.approx(-0.00303588 + 0.00307818, rel=1e-9)
    assert recovery.delay == pytest.approx(378.84e-12, rel=1e-9)
    assert recovery.settled_delay == pytest.approx(304.54e-12, rel=1e-9)


def test_a_wrong_decision_has_no_delay():
    recovery = dynamics.Recovery.from_figures(stream_figures("stream_tt_600mV.txt"), 0.6)
    assert not recovery.correct and recovery.delay is None
    assert recovery.settled_correct and recovery.settled_delay is not None


def test_a_residue_as_large_as_the_step_is_refused():
    figures = stream_figures("stream_tt_600mV.txt")
    figures["residue_minus"] = -0.6
    with pytest.raises(DynamicsError, match="residue_minus = -600 mV is not smaller than the 600 mV input step"):
        dynamics.Recovery.from_figures(figures, 0.6)


def test_a_right_decision_without_its_delay_is_refused():
    figures = stream_figures("stream_ss_cold_900mV.txt")
    del figures["delay_minus_ps"]
    with pytest.raises(DynamicsError, match="printed no delay_minus_ps"):
        dynamics.Recovery.from_figures(figures, 0.9)


# Predictions at recorded bias points

def test_recovery_prediction_by_hand(design, tt_tables, tt_bias):
    prediction = dynamics.predict_recovery(tt_tables, design, tt_bias)
    node = prediction.node
    print(f"recovery at tt 0.6 V: {prediction.residue * 1e3:.3f} mV from {prediction.start * 1e3:.1f} mV")
    assert node.tau == pytest.approx(node.capacitance / node.conductance, rel=1e-12)
    assert prediction.kick == pytest.approx((0.6 - 1.2) * node.coupling / node.capacitance, rel=1e-12)
    assert prediction.start == pytest.approx(prediction.full_scale + prediction.kick, rel=1e-12)
    expected = (prediction.start * math.exp(-2 * prediction.conductance_time / node.capacitance)
                * math.exp(-(PERIOD / 2 - tt_bias.equaliser_on) / node.tau))
    assert prediction.residue == pytest.approx(expected, rel=1e-12)
    assert prediction.residue < 0 and abs(prediction.residue) < abs(prediction.full_scale)


def test_the_off_side_never_passes_the_settled_full_scale(design, tt_tables, tt_bias):
    prediction = dynamics.predict_recovery(tt_tables, design, dataclasses.replace(tt_bias, full_scale=-0.05))
    assert prediction.full_scale == pytest.approx(-0.05, rel=1e-12)


def test_delay_prediction_by_hand(design, ss_cold_tables, ss_cold_bias):
    prediction = dynamics.predict_delay(ss_cold_tables, design, ss_cold_bias)
    print(f"delay at ss_cold 0.9 V: {prediction.integration * 1e12:.1f} ps of integration and "
          f"{prediction.regeneration * 1e12:.1f} ps of regeneration")
    assert prediction.integration == pytest.approx(
        prediction.capacitance * (1.2 - prediction.release) / prediction.current, rel=1e-12)
    assert prediction.regeneration == pytest.approx(prediction.tau * math.log(0.6 / prediction.imbalance),
                                                    rel=1e-12)
    assert prediction.delay == pytest.approx(prediction.integration + prediction.regeneration, rel=1e-12)


def test_a_larger_signal_gives_a_shorter_delay(design, ss_cold_tables, ss_cold_bias):
    small, large = (dynamics.predict_delay(ss_cold_tables, design, ss_cold_bias, signal=value).delay
                    for value in (1e-3, 4e-3))
    assert large == pytest.approx(small - math.log(4) * dynamics.predict_delay(
        ss_cold_tables, design, ss_cold_bias).tau, rel=1e-9)


# Points outside the formulas

def test_an_input_device_in_triode_is_refused(design, tt_tables, tt_bias):
    bias = dataclasses.replace(tt_bias, source_level=tt_bias.output_level - 0.05)
    with pytest.raises(DynamicsError, match="in triode"):
        dynamics.predict_recovery(tt_tables, design, bias)


def test_an_input_device_below_its_saturation_voltage_is_refused(design, tt_tables, tt_bias):
    # 0.12 V across it with 0.6 V of gate drive, far below 2 / (gm/ID)
    source = tt_bias.output_level - 0.12
    bias = dataclasses.replace(tt_bias, source_level=source, vcm=source + 0.6)
    with pytest.raises(DynamicsError, match="in triode at the threshold"):
        dynamics.predict_recovery(tt_tables, design, bias)


@pytest.mark.parametrize("on, off", [(0.0, 0.43e-9), (0.12e-9, 1.0e-9), (0.12e-9, 1.001e-9)])
def test_a_pulse_outside_the_reset_phase_is_refused(design, tt_tables, tt_bias, on, off):
    bias = dataclasses.replace(tt_bias, equaliser_on=on, equaliser_off=off)
    with pytest.raises(DynamicsError, match="does not lie inside"):
        dynamics.predict_recovery(tt_tables, design, bias)


def test_a_pulse_that_ends_just_before_the_edge_is_taken(design, tt_tables, tt_bias):
    bias = dataclasses.replace(tt_bias, equaliser_off=0.999e-9)
    assert dynamics.predict_recovery(tt_tables, design, bias).residue < 0


def test_a_residue_not_smaller_than_the_full_scale_is_refused(design, tt_tables, tt_bias):
    bias = dataclasses.replace(tt_bias, full_scale=-0.01,
                               conductance_times=(1e-18,) * len(dynamics.LADDER))
    with pytest.raises(DynamicsError, match="not smaller than the full-scale difference"):
        dynamics.predict_recovery(tt_tables, design, bias)


def test_an_equaliser_level_outside_the_copies_is_refused(design, tt_tables, tt_bias):
    with pytest.raises(DynamicsError, match="outside the copies"):
        dynamics.predict_recovery(tt_tables, design, dataclasses.replace(tt_bias, fall_kick=0.5))


@pytest.mark.parametrize("level", [0.6, 0.62])
def test_equaliser_conductance_time_is_interpolated_in_its_logarithm(tt_bias, level):
    levels = [tt_bias.output_level + offset for offset in dynamics.LADDER]
    pairs = sorted(zip(levels, tt_bias.conductance_times))
    (low, low_g), (high, high_g) = next((a, b) for a, b in zip(pairs, pairs[1:]) if a[0] <= level <= b[0])
    expected = low_g * (high_g / low_g) ** ((level - low) / (high - low))
    assert tt_bias.conductance_time(level) == pytest.approx(expected, rel=1e-12)


def test_no_signal_has_no_delay(design, ss_cold_tables, ss_cold_bias):
    with pytest.raises(DynamicsError, match="no signal"):
        dynamics.predict_delay(ss_cold_tables, design, ss_cold_bias, signal=0)


@pytest.mark.parametrize("signal, refused", [(-1e-6, True), (1e-6, False)])
def test_a_signal_against_the_settled_one_is_a_wrong_decision(design, ss_cold_tables, ss_cold_bias,
                                                               signal, refused):
    if refused:
        with pytest.raises(DynamicsError, match="decision is wrong"):
            dynamics.predict_delay(ss_cold_tables, design, ss_cold_bias, signal=signal)
    else:
        assert dynamics.predict_delay(ss_cold_tables, design, ss_cold_bias, signal=signal).delay > 0


def test_reset_devices_too_weak_to_hold_the_outputs_are_refused(design, ss_cold_tables, ss_cold_bias):
    with pytest.raises(DynamicsError, match="cannot hold the outputs"):
        dynamics.predict_delay(ss_cold_tables, design.resized(reset=(0.15, 1.0)), ss_cold_bias)


# Against ngspice

@pytest.fixture(scope="module")
def checks(tables, design, tmp_path_factory):
    """Both cross-checks, each a bias run and a streaming run"""
    folder = tmp_path_factory.mktemp("dynamics")
    return {"recovery": dynamics.check_recovery(tables, design, folder / "recovery"),
            "delay": dynamics.check_delay(tables, design, folder / "delay")}


@pytest.mark.parametrize("name", ["recovery", "delay"])
def test_prediction_agrees_with_simulation(checks, name):
    result = checks[name].comparison
    print(f"{name} ({result.label}): prediction {result.prediction:.4g} {result.unit}, "
          f"simulation {result.simulation:.4g} {result.unit}, ratio {result.ratio:.3f}")
    assert result.agrees


@pytest.mark.parametrize("name", ["recovery", "delay"])
@pytest.mark.parametrize("factor", [2, 0.5, -1])
def test_a_factor_of_two_or_a_flipped_sign_fails(checks, name, factor):
    result = checks[name].comparison
    assert not Comparison(name, factor * result.prediction, result.simulation, result.unit).agrees


def test_the_residue_explains_the_wrong_decision_at_tt(checks):
    check = checks["recovery"]
    signal = check.simulated.settled_minus
    print(f"tt 0.6 V after full scale: residue {check.simulated.residue_minus * 1e3:.2f} mV simulated, "
          f"{check.prediction.residue * 1e3:.2f} mV predicted, against {signal * 1e3:.2f} mV of signal")
    assert not check.simulated.correct
    assert check.simulated.first_minus < 0 < signal
    assert abs(check.prediction.residue) > signal


# Listed misses at the other cross-check's point, from the same runs

@pytest.mark.xfail(strict=True, raises=DynamicsError,
                   reason="at ss_cold 0.9 V the input device has 104.9 mV across it at the threshold, "
                   "below 2 / (gm/ID) of its 4 um finger (105.5 mV), so the prediction refuses the "
                   "point as triode where the run leaves 2.0 mV")
def test_recovery_at_the_delay_point(ss_cold_tables, design, checks):
    check = checks["delay"]
    prediction = dynamics.predict_recovery(ss_cold_tables, design, check.bias)
    result = Comparison("recovery", prediction.residue, check.simulated.residue_minus, "V")
    print(f"recovery at ss_cold 0.9 V: prediction {result.prediction * 1e3:.3f} mV, "
          f"simulation {result.simulation * 1e3:.3f} mV, ratio {result.ratio:.3f}")
    assert result.agrees


@pytest.mark.xfail(strict=True, reason="the settled delay at tt 0.6 V is predicted 283 ps against 214 ps "
                   "(ratio 1.32): the regeneration term, 184 ps, stands for a hand-over that overlaps "
                   "the first stage's fall in the run")
def test_settled_delay_at_the_recovery_point(tt_tables, design, checks):
    check = checks["recovery"]
    prediction = dynamics.predict_delay(tt_tables, design, check.bias)
    result = Comparison("delay", prediction.delay, check.simulated.settled_delay, "s")
    print(f"settled delay at tt 0.6 V: prediction {result.prediction * 1e12:.1f} ps, "
          f"simulation {result.simulation * 1e12:.1f} ps, ratio {result.ratio:.3f}")
    assert result.agrees


@pytest.mark.xfail(strict=True, raises=DynamicsError,
                   reason="after full scale at ss_cold 0.9 V no residue is predicted, because the "
                   "input device reads in triode there, so no delay is predicted where the run "
                   "decides in 379 ps")
def test_delay_after_full_scale_at_the_delay_point(ss_cold_tables, design, checks):
    check = checks["delay"]
    residue = dynamics.predict_recovery(ss_cold_tables, design, check.bias).residue
    prediction = dynamics.predict_delay(ss_cold_tables, design, check.bias, signal=check.bias.signal + residue)
    assert Comparison("delay", prediction.delay, check.simulated.delay, "s").agrees

"""Sizing predictions against hand calculations"""

import math

import pytest

from iguardmatch.sizing import predict
from iguardmatch.sizing.kit import KitError, Mismatch
from iguardmatch.sizing.predict import PredictionError

MISMATCH = Mismatch("sg13_lv_nmos", vth=0.004, beta=0.006, dw=0.005, dl=0.003)


def test_pair_offset_sigma():
    # 4 um by 0.5 um at gm/ID = 10: 4.00 mV of threshold and 1.054 % of current factor
    vth = math.sqrt(2) * 0.004 / math.sqrt(2.0)
    beta = math.sqrt(2) * math.sqrt(0.006 ** 2 / 2.0 + (0.005 / 4) ** 2 + (0.003 / 0.5) ** 2)
    expected = math.sqrt(vth ** 2 + (beta / 10) ** 2)
    assert expected == pytest.approx(4.137e-3, rel=1e-3)
    assert predict.pair_offset_sigma(MISMATCH, 4, 0.5, 10) == pytest.approx(expected, rel=1e-12)


def test_pair_offset_falls_as_gm_id_rises():
    low, high = (predict.pair_offset_sigma(MISMATCH, 4, 0.5, gm_id) for gm_id in (5, 20))
    assert high < low


def test_mirror_ratio_sigma():
    # Reference 2 um by 1 um, output 4 um by 1 um, gm/ID = 15
    vth = math.sqrt(0.004 ** 2 / 2 + 0.004 ** 2 / 4)
    beta = math.sqrt(0.006 ** 2 / 2 + (0.005 / 2) ** 2 + 0.003 ** 2 + 0.006 ** 2 / 4 + (0.005 / 4) ** 2 + 0.003 ** 2)
    expected = math.hypot(15 * vth, beta)
    assert predict.mirror_ratio_sigma(MISMATCH, (2, 1, 1), (4, 1, 1), 15) == pytest.approx(expected, rel=1e-12)


def test_mirror_ratio_sigma_is_the_same_either_way_round():
    one = predict.mirror_ratio_sigma(MISMATCH, (2, 1, 1), (4, 1, 1), 15)
    other = predict.mirror_ratio_sigma(MISMATCH, (4, 1, 1), (2, 1, 1), 15)
    assert one == pytest.approx(other, rel=1e-12)


def test_regeneration_tau():
    # 20 fF over 100 uS + 60 uS of gm less 6 uS + 4 uS of gds
    assert predict.regeneration_tau(20e-15, 100e-6, 60e-6, 6e-6, 4e-6) == pytest.approx(133.33e-12, rel=1e-4)


def test_settling_tau_and_residue():
    # 15 fF over 27 uS of gm and 3 uS of gds, then a 0.6 V step after 2.3026 tau leaves a tenth
    tau = predict.settling_tau(15e-15, 27e-6, 3e-6)
    assert tau == pytest.approx(500e-12, rel=1e-12)
    assert predict.residue(0.6, tau, math.log(10) * tau) == pytest.approx(0.06, rel=1e-9)
    assert predict.residue(-0.6, tau, 0) == -0.6


def test_output_conductance_slows_the_latch_and_speeds_the_diode():
    assert predict.regeneration_tau(20e-15, 100e-6, 60e-6, 6e-6, 4e-6) > predict.regeneration_tau(
        20e-15, 100e-6, 60e-6, 0, 0)
    assert predict.settling_tau(15e-15, 27e-6, 3e-6) < predict.settling_tau(15e-15, 27e-6, 0)


def test_a_latch_whose_output_conductance_outweighs_its_gm_is_refused():
    with pytest.raises(PredictionError, match="does not regenerate"):
        predict.regeneration_tau(20e-15, 10e-6, 10e-6, 15e-6, 6e-6)


@pytest.mark.parametrize("call", [
    lambda: predict.pair_offset_sigma(MISMATCH, 4, 0.5, 0),
    lambda: predict.mirror_ratio_sigma(MISMATCH, (2, 1, 1), (4, 1, 1), -1),
    lambda: predict.regeneration_tau(0, 1e-4, 1e-4, 1e-6, 1e-6),
    lambda: predict.regeneration_tau(20e-15, 1e-4, float("nan"), 1e-6, 1e-6),
    lambda: predict.regeneration_tau(20e-15, 1e-4, 1e-4, -1e-6, 1e-6),
    lambda: predict.settling_tau(15e-15, 0, 1e-6),
    lambda: predict.settling_tau(15e-15, 30e-6, float("inf")),
    lambda: predict.residue(0.6, 0, 1e-9),
    lambda: predict.residue(0.6, 1e-9, -1e-12),
    lambda: predict.residue(float("inf"), 1e-9, 1e-9),
    lambda: predict.residue("0.6", 1e-9, 1e-9),
])
def test_an_input_without_meaning_is_refused(call):
    with pytest.raises(PredictionError):
        call()


def test_a_device_size_without_meaning_is_refused():
    with pytest.raises(KitError):
        predict.pair_offset_sigma(MISMATCH, 0, 0.5, 10)

"""Mismatch coefficients read from the kit"""

import math
import shutil
from pathlib import Path

import pytest

from iguardmatch.sizing import kit
from iguardmatch.sizing.kit import KitError, Mismatch

CASES = Path(__file__).resolve().parent / "cases" / "kit"
NMOS, PMOS = kit.DEVICES


def fake_kit(root, parameters="parameters.lib", form="form.lib"):
    """A kit tree under root holding the two mismatch files of tests/cases/kit"""
    models = root / kit.KIT / kit.MODELS
    models.mkdir(parents=True)
    if parameters:
        shutil.copyfile(CASES / parameters, models / kit.PARAMETER_FILE)
    if form:
        shutil.copyfile(CASES / form, models / kit.FORM_FILE)
    return root


# The real kit

@pytest.mark.parametrize("device", kit.DEVICES)
def test_the_kit_gives_every_coefficient(device):
    found = kit.read_mismatch(device)
    print(found)
    assert 0.5e-3 < found.vth < 20e-3
    assert 0.5e-3 < found.beta < 50e-3
    assert 0 < found.dw < 0.05 and 0 < found.dl < 0.05


def test_the_kit_gives_each_device_its_own_coefficients():
    assert kit.read_mismatch(NMOS) != kit.read_mismatch(PMOS)


# Values and the form they are applied in

def test_coefficients_come_from_the_named_parameters(tmp_path):
    root = fake_kit(tmp_path)
    assert kit.read_mismatch(NMOS, root) == Mismatch(NMOS, 0.004, 0.006, 0.005, 0.003)
    assert kit.read_mismatch(PMOS, root) == Mismatch(PMOS, 0.002, 0.003, 0.005, 0.003)


def test_pair_sigmas_match_a_hand_calculation(tmp_path):
    found = kit.read_mismatch(NMOS, fake_kit(tmp_path))

    # 4 um by 0.5 um, m = 1: area 2 um2
    vth, beta = found.pair(4, 0.5)
    assert vth == pytest.approx(math.sqrt(2) * 0.004 / math.sqrt(2), rel=1e-12)
    assert beta == pytest.approx(math.sqrt(2) * math.sqrt(0.006 ** 2 / 2 + (0.005 / 4) ** 2 + (0.003 / 0.5) ** 2),
                                 rel=1e-12)

    # The multiplier adds area to the coefficient terms only
    vth, beta = found.pair(4, 0.5, m=2)
    assert vth == pytest.approx(math.sqrt(2) * 0.004 / math.sqrt(4), rel=1e-12)
    assert beta == pytest.approx(math.sqrt(2) * math.sqrt(0.006 ** 2 / 4 + (0.005 / 4) ** 2 + (0.003 / 0.5) ** 2),
                                 rel=1e-12)


@pytest.mark.parametrize("w, l, m", [(0, 1, 1), (1, -0.1, 1), (1, 1, 0), (float("nan"), 1, 1)])
def test_a_size_that_is_not_positive_is_refused(w, l, m):
    with pytest.raises(KitError, match="must be a positive number"):
        Mismatch(NMOS, 0.004, 0.006, 0.005, 0.003).pair(w, l, m)


# Refusals

def test_another_kit_is_refused(tmp_path):
    with pytest.raises(KitError, match="kit nokit is not supported"):
        kit.read_mismatch(NMOS, fake_kit(tmp_path), kit="nokit")


def test_an_unknown_device_is_refused(tmp_path):
    with pytest.raises(KitError, match="device sg13_hv_nmos is not one of"):
        kit.read_mismatch("sg13_hv_nmos", fake_kit(tmp_path))


def test_no_kit_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.read_mismatch(NMOS)


@pytest.mark.parametrize("parameters, form, device, message", [
    (None, "form.lib", NMOS, "missing kit file .*sg13g2_moslv_mismatch.lib"),
    ("parameters.lib", None, NMOS, "missing kit file .*sg13g2_moslv_mod_mismatch.lib"),
    ("parameters_missing.lib", "form.lib", NMOS, r"parameter sg13g2_lv_nmos_factuo_mm \(factuo of sg13_lv_nmos\) is missing"),
    ("parameters_garbled.lib", "form.lib", NMOS, "cannot parse line 7 of .*: .param sg13g2_lv_pmos_delvto_mm"),
    ("parameters_twice.lib", "form.lib", NMOS, "parameter sg13g2_lv_nmos_delvto_mm is set twice"),
    ("parameters_negative.lib", "form.lib", NMOS, "sg13g2_lv_nmos_dl_mm of sg13_lv_nmos is -3e-09, not positive"),
    ("parameters.lib", "form_unknown.lib", NMOS, r"cannot parse line 9 of .*: \+ delvto='agauss\(0, sg13g2_lv_nmos_delvto_mm/sqrt\(l\*w"),
    ("parameters.lib", "form_unset.lib", PMOS, "parameter sg13g2_lv_pmos_delvto_mmx"),
    ("parameters.lib", "form_off.lib", NMOS, "does not default mm_ok to 1"),
    ("parameters.lib", "form_no_pmos.lib", PMOS, "no subcircuit sg13_lv_pmos"),
    ("parameters.lib", "form_no_factuo.lib", NMOS, "applies no factuo mismatch"),
    ("parameters.lib", "form_two_names.lib", NMOS, "applies delvto from sg13g2_lv_nmos_delvto_alt, sg13g2_lv_nmos_delvto_mm"),
])
def test_a_broken_kit_file_stops_with_its_reason(tmp_path, parameters, form, device, message):
    root = fake_kit(tmp_path, parameters, form)
    with pytest.raises(KitError, match=message):
        kit.read_mismatch(device, root)


def test_the_other_device_still_reads_when_one_subcircuit_is_broken(tmp_path):
    root = fake_kit(tmp_path, "parameters.lib", "form_no_pmos.lib")
    assert kit.read_mismatch(NMOS, root).vth == 0.004


# Command line

def test_the_command_prints_both_devices(capsys):
    assert kit.main(["--size", "4", "0.5"]) == 0
    printed = capsys.readouterr().out
    assert NMOS in printed and PMOS in printed and "at 4 um by 0.5 um" in printed


def test_the_command_fails_without_a_kit(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert kit.main([]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err

"""Comparator schematic and its sizing runs"""

import re
from pathlib import Path

import pytest

from iguardmatch import comparator
from iguardmatch.sizing import corners, runs, startpoint

DESIGN = Path("tests/cases/comparator_b3.toml")
CASES = Path(__file__).parent / "cases" / "comparator"
DEVICE = re.compile(r"^(X\w+) (\S+) (\S+) (\S+) (\S+) (\S+) w=")


def devices(text):
    return {m.group(1): m.groups()[1:] for line in text.splitlines()
            if (m := DEVICE.match(line))}


def test_split_tail_netlist():
    print("rendering the split-tail comparator")
    design = comparator.load(DESIGN)
    text = comparator.netlist(design)
    found = devices(text)
    assert ".subckt igm_comparator INP INN CLK IBIAS OUTP OUTN VDD VSS" in text
    # 18 in the preamplifier, 2 in the clock inverter, 10 in the equaliser, 5 in the
    # first stage and 7 in the latch
    assert len(found) == 42
    assert {model for *_, model in found.values()} == {"sg13_lv_nmos", "sg13_lv_pmos"}
    assert found["XMP1"][:3] == ("AN", "INP", "S1") and found["XMP2"][:3] == ("AP", "INN", "S2")
    assert found["XMRS1"][:2] == ("OUTN", "DIN") and found["XMRS2"][:2] == ("OUTP", "DIP")
    assert "mm_ok" not in text
    # The bias diode takes 5 uA in five 1 um fingers, as the sketch's 1 uA in one
    assert "XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w=1.0u l=2.0u ng=1 m=5" in text


def test_plain_netlist():
    print("rendering the plain-pair comparator")
    design = comparator.load(DESIGN).with_stage("plain")
    found = devices(comparator.netlist(design))
    assert len(found) == 20 + 24
    assert found["XMT"][:3] == ("TP", "IBIAS", "VSS")
    # The PMOS pair's tail comes from the sense device on TP, and each side folds into the
    # load of the other side, so that INP moves AN as the NMOS pair does
    assert found["XMS"][:3] == ("PD", "IBIAS", "TP") and found["XMTQ"][:3] == ("TQ", "PD", "VDD")
    assert found["XMQ1"][:3] == ("FP", "INP", "TQ") and found["XMM1"][:3] == ("AP", "FP", "VSS")
    assert found["XMQ2"][:3] == ("FN", "INN", "TQ") and found["XMM2"][:3] == ("AN", "FN", "VSS")
    assert "XMC" not in found and "XMBL1" not in found


@pytest.mark.parametrize("stage", sorted(comparator.STAGES))
def test_every_instance_has_a_group(stage):
    print(f"checking the mismatch groups of the {stage} comparator")
    design = comparator.load(DESIGN).with_stage(stage)
    text = comparator.netlist(design, mismatch={"reset": 1})
    found = devices(text)
    assert set(found) <= set(comparator.GROUP_OF)
    on = [name for name, line in ((n, l) for l in text.splitlines()
                                  for n in found if l.startswith(n + " "))
          if line.endswith("mm_ok=1")]
    assert sorted(on) == ["XMRS1", "XMRS2"]


def test_unknown_group_fails():
    design = comparator.load(DESIGN)
    with pytest.raises(comparator.DesignError, match="unknown mismatch groups: latch"):
        comparator.netlist(design, mismatch={"latch": 1})


def test_shift_sits_in_series_with_the_gate():
    print("shifting the gate of XMP2 by -2 mV")
    text = comparator.netlist(comparator.load(DESIGN), shifts={"XMP2": -0.002})
    assert "VXMP2_SHIFT INN XMP2_G -0.002" in text
    assert devices(text)["XMP2"][:2] == ("AP", "XMP2_G")
    with pytest.raises(comparator.DesignError, match="no such instances to shift: XMQ"):
        comparator.netlist(comparator.load(DESIGN), shifts={"XMQ": 0.001})


@pytest.mark.parametrize("case, message", [
    ("no_stage.toml", "input_stage must be one of"),
    ("missing_size.toml", "has no size for reset"),
    ("unknown_size.toml", "sizes that no device takes: resets"),
    ("off_grid.toml", "is not on the 5 nm grid"),
    ("fingers_split.toml", "1005 nm in 2 fingers is off the 5 nm grid"),
    ("negative_bias.toml", "ibias_ua = -5.0 is not a positive current"),
    ("no_plain.toml", "[stage.plain] is missing or not a table"),
    ("garbled.toml", "is not TOML"),
    ("absent.toml", "is missing"),
])
def test_garbled_design_fails(case, message):
    print(f"loading the design case {case}")
    with pytest.raises(comparator.DesignError) as err:
        comparator.load(CASES / case)
    print(f"  {err.value}")
    assert message in str(err.value)


def test_the_design_file_renders():
    design = comparator.load("designs/comparator.toml")
    text = comparator.netlist(design)
    print(f"designs/comparator.toml: {design.input_stage} preamplifier")
    assert ".subckt igm_comparator INP INN CLK IBIAS OUTP OUTN VDD VSS" in text
    assert {d.name for d in comparator.parse_devices(text)} >= {"XMP1", "XMP2", "XMRS1"}


def test_command_writes_the_netlist(tmp_path, capsys):
    assert comparator.main(["--design", str(DESIGN), "--out", str(tmp_path)]) == 0
    assert (tmp_path / "igm_comparator.spice").is_file()
    assert comparator.main(["--design", str(CASES / "absent.toml"), "--out", str(tmp_path)]) == 1


# The offset deck against a known shift in series with an input

def tt():
    return next(c for c in corners.load() if c.name == "tt")


def test_offset_follows_a_shift_at_the_input(tmp_path):
    """A source of delta in series with INP's gate moves the offset by exactly delta."""
    design = comparator.load(DESIGN)
    print("offset of the nominal comparator at tt, 0.6 V")
    nominal, confirmed = runs.offset(design, runs.Point(tt()), tmp_path / "nominal")
    print(f"  {nominal:.4f} mV, confirmed {confirmed}")
    assert confirmed and abs(nominal) < 1.0
    for instance, volts in (("XMP1", 0.005), ("XMP2", -0.003)):
        point = runs.Point(tt(), shifts=((instance, volts),))
        shifted, confirmed = runs.offset(design, point, tmp_path / point.tag())
        # A shift on the INN side acts with the opposite sign
        expected = nominal + (volts if instance == "XMP1" else -volts) * 1e3
        print(f"  {instance} shifted {volts * 1e3:+.0f} mV: {shifted:.4f} mV, "
              f"expected {expected:.4f} mV")
        assert confirmed
        assert shifted == pytest.approx(expected, abs=0.1)


# Figures of the starting point

def test_start_point_table(tmp_path):
    rows = [("offset_sigma_mv", "tt", 0.6, 4.25111, "40 samples"),
            ("delay_ps", "ss_cold", 0.3, None, "a decision was wrong")]
    startpoint.write(rows, tmp_path / "plain.csv", "plain")
    lines = (tmp_path / "plain.csv").read_text().splitlines()
    assert lines[0].startswith("# Generated by")
    assert lines[2:] == ["plain,offset_sigma_mv,tt,0.6,4.25111,40 samples",
                         "plain,delay_ps,ss_cold,0.3,,a decision was wrong"]


def test_start_point_without_a_design_fails(tmp_path, capsys):
    assert startpoint.main(["--design", str(CASES / "absent.toml"), "--out", str(tmp_path)]) == 1
    assert "is missing" in capsys.readouterr().err


def test_device_lines_read_in_copies_or_fingers():
    one, two = comparator.parse_devices(
        "XMP2 AP INN S2 VSS sg13_lv_nmos w=4.0u l=0.6u ng=1 m=2\n"
        "XMP1 AN INP S1 VSS sg13_lv_nmos w=8.0u l=0.6u ng=2 m=1\n"
        "* a comment\nVXMP1_SHIFT INP XMP1_G 0.001")
    assert (one.finger_um, one.fingers) == (two.finger_um, two.fingers) == (4.0, 2)
    assert one.w_um == two.w_um == 8.0 and (one.gate, two.gate) == ("INN", "INP")


@pytest.mark.parametrize("line, message", [
    ("XMP2 AP INN S2 VSS sg13_lv_nmos l=0.6u", "cannot read the size of XMP2"),
    ("XMP2 AP INN S2 VSS sg13_lv_nmos w=4u l=0.6u m=1.5", "ng and m must be whole numbers"),
    ("XMP2 AP INN S2 sg13_lv_nmos w=4u l=0.6u", "cannot read the device line"),
])
def test_garbled_device_line_fails(line, message):
    with pytest.raises(comparator.DesignError, match=message):
        comparator.parse_devices(line)

"""Pair bench on its stand-in cells, and the ngspice runner"""

import math
from pathlib import Path

import pytest

from iguardmatch import benches, spicerun
from iguardmatch.spicerun import SpiceError

CASES = Path(__file__).parent / "cases"
FIGURES = ("offset_centroid_uv", "offset_interdigitated_uv", "offset_dense_uv")

# Stand-in cells: nvt = 40 mV and 10 fF on each drain before the extra load
NVT = 40e-3
CDRAIN = 10e-15


def balance_uv(extra_a, extra_b):
    """Input at which both drains cross together, in uV.

    Each drain falls at I/C, and the tail current divides as I_A / I_B = exp(vid / nvt),
    so the drains cross together when I_A / I_B = C_A / C_B, at vid = nvt ln(C_A / C_B).
    """
    return 1e6 * NVT * math.log((CDRAIN + extra_a) / (CDRAIN + extra_b))


def bench_on(stand_in, folder):
    """Render the pair bench into folder and include a stand-in after its title."""
    rendered = benches.write_all(folder / "build", log=print)[0]
    title, rest = rendered.read_text().split("\n", 1)
    deck = folder / f"pair_{stand_in}.sp"
    deck.write_text(f"{title}\n.include {CASES / f'pair_standin_{stand_in}.sp'}\n{rest}")
    return deck


def test_renderer_writes_the_pair_bench(tmp_path, capsys):
    assert benches.main(["--build", str(tmp_path)]) == 0
    deck = tmp_path / "benches" / "pair.sp"
    assert f"wrote {deck}" in capsys.readouterr().out
    text = deck.read_text()
    print(f"pair bench, {len(text.splitlines())} lines")
    assert text.startswith("Differential pair offset bench\n")
    assert ".lib" not in text and ".include" not in text
    assert "xcc ga_cc gb_cc da_cc db_cc s_cc 0 igm_pair_centroid" in text
    assert "xid ga_id gb_id da_id db_id s_id 0 igm_pair_interdigitated" in text
    assert "xdn ga_dn gb_dn da_dn db_dn s_dn 0 igm_pair_dense" in text


# Hand values, nvt ln(C_A / C_B) with 10 fF and the extra load on one drain:
#   40 mV ln(10.5 / 10) = +1951.6 uV     40 mV ln(10 / 10.2) = -792.1 uV
#   40 mV ln(10 / 10.3) = -1182.4 uV
#   40 mV ln(10 / 12.2) = -7954.0 uV     40 mV ln(12.2 / 10) = +7954.0 uV (just inside 8.192 mV)
@pytest.mark.parametrize("stand_in, extra, hand", [
    ("a", dict(cc=(0.5e-15, 0), id=(0, 0.2e-15), dn=(0, 0.3e-15)), (1951.6, -792.1, -1182.4)),
    ("b", dict(cc=(0, 0.5e-15), id=(0.2e-15, 0), dn=(0.3e-15, 0)), (-1951.6, 792.1, 1182.4)),
    ("inside", dict(cc=(0, 2.2e-15), id=(2.2e-15, 0), dn=(2.2e-15, 0)),
     (-7954.0, 7954.0, 7954.0)),
])
def test_offsets_against_hand_values(tmp_path, stand_in, extra, hand):
    for tag, value in zip(("cc", "id", "dn"), hand):
        assert balance_uv(*extra[tag]) == pytest.approx(value, abs=0.1)

    print(f"pair bench on stand-in {stand_in}")
    found = spicerun.run(bench_on(stand_in, tmp_path), tmp_path, expect=FIGURES)
    for figure, value in zip(FIGURES, hand):
        print(f"  {figure} {found[figure]:.1f}, hand value {value:.1f}")
        assert math.copysign(1, found[figure]) == math.copysign(1, value)
        assert abs(found[figure] - value) <= 0.05 * abs(value)


def test_balance_past_the_range_prints_no_offset(tmp_path):
    # 40 mV ln(12.4 / 10) = 8604.5 uV, past +8.192 mV on the centroid pair and -8.192 mV
    # on the interdigitated and the dense pair
    assert balance_uv(2.4e-15, 0) == pytest.approx(8604.5, abs=0.1)
    print("pair bench on stand-in beyond")
    deck = bench_on("beyond", tmp_path)
    with pytest.raises(SpiceError, match="offset_centroid_uv was not printed"):
        spicerun.run(deck, tmp_path, expect=FIGURES)

    log = (tmp_path / f"{deck.stem}.log").read_text()
    for cell in ("igm_pair_centroid", "igm_pair_interdigitated", "igm_pair_dense"):
        assert f"{cell}: no balance within +-8.192 mV, no offset" in log
    with pytest.raises(SpiceError, match="offset_interdigitated_uv was not printed"):
        spicerun.figures(log, expect=FIGURES[1:])
    with pytest.raises(SpiceError, match="offset_dense_uv was not printed"):
        spicerun.figures(log, expect=FIGURES[2:])


def test_drain_that_never_crosses_fails(tmp_path):
    print("pair bench on stand-in stuck")
    deck = bench_on("stuck", tmp_path)
    with pytest.raises(SpiceError, match="fall_b_id .* failed"):
        spicerun.run(deck, tmp_path, expect=FIGURES)
    log = (tmp_path / f"{deck.stem}.log").read_text()
    assert "igm_pair_interdigitated: a drain did not cross the level, no offset" in log
    assert "offset_dense_uv" in log


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SpiceError, match="no deck at"):
        spicerun.run(tmp_path / "absent.sp", tmp_path, expect=FIGURES)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        spicerun.run(CASES / "spice_unparsed_figure.sp", tmp_path)


def test_error_in_log_fails(tmp_path):
    with pytest.raises(SpiceError, match="unknown subckt") as err:
        spicerun.run(CASES / "spice_unknown_cell.sp", tmp_path)
    print(err.value)


def test_unparsed_figure_fails(tmp_path):
    with pytest.raises(SpiceError, match="not a number: offset_centroid_uv = 1951 uV") as err:
        spicerun.run(CASES / "spice_unparsed_figure.sp", tmp_path, expect=FIGURES[:1])
    print(err.value)


@pytest.mark.parametrize("line, bad", [
    ("Error: unknown subckt: x1 a 0 igm_nocell", True),
    (" meas tran fall_b_id when v(db_id)=6.000000e-01 fall=1 from=1.000000e-09 failed!", True),
    ("tran simulation(s) aborted", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-09", True),
    ("frobnicate: no such command available in ngspice", True),
    ("Warning from checkvalid: vector fall_a_cc is not available or has zero length.", True),
    ("Reset re-loads circuit differential pair offset bench", False),
    ("No. of Data Rows : 2018", False),
    (" Reference value :  1.79420e-09", False),
    ("Note: Simulation executed from .control section ", False),
])
def test_log_lines_that_void_a_run(line, bad):
    assert bool(spicerun.errors(line)) == bad


@pytest.mark.parametrize("value", ["abc", "nan", "inf", "1.2.3", "1951 uV", ""])
def test_garbled_values_fail(value):
    with pytest.raises(SpiceError, match="not a number"):
        spicerun.figures(f"offset_centroid_uv = {value}\n", expect=FIGURES[:1])


def test_figures_are_read_and_repeats_refused():
    log = "fall_a_cc           =  1.307981e-09\noffset_centroid_uv = -7.91000e+02\n"
    assert spicerun.figures(log, expect=FIGURES[:1]) == {
        "fall_a_cc": 1.307981e-09, "offset_centroid_uv": -791.0}
    with pytest.raises(SpiceError, match="printed 2 times"):
        spicerun.figures(log + "offset_centroid_uv = 5\n", expect=FIGURES[:1])


def test_spiceinit_keeps_kit_lines_and_sets_one_thread(tmp_path):
    (tmp_path / ".spiceinit").write_text("osdi 'psp103.osdi'\nset num_threads=4\n")
    lines = spicerun.spiceinit(tmp_path).read_text().splitlines()
    assert lines == ["osdi 'psp103.osdi'", "set num_threads=1"]

"""Mirror bench on its stand-in cells"""

import math
import re
from pathlib import Path

import pytest

from iguardmatch import benches, spicerun
from iguardmatch.spicerun import SpiceError

CASES = Path(__file__).parent / "cases"
CELLS = {"simple": "igm_mirror", "cascode": "igm_mirror_cascode"}
FIGURES = {"simple": "error_pct", "cascode": "error_cascode_pct"}

# Stand-in cells: gm = 50 uS, v0 = 0.4 V, ratio 2, 1 mohm for an absent resistor
GM = 50e-6
V0 = 0.4
RATIO = 2
IREF = 5e-6
NONE = 1e-3


def error_pct(rref, rout):
    """Ratio error with a resistor on each source, 100 ((1 + gm Rref) / (1 + N gm Rout) - 1).

    IN settles where gm (V(IN) - v0) = iref (1 + gm Rref), so the output takes
    N iref (1 + gm Rref) / (1 + N gm Rout). Rout alone gives -N gm R / (1 + N gm R),
    and Rref alone gives +gm R.
    """
    return 100 * ((1 + GM * rref) / (1 + RATIO * GM * rout) - 1)


def slope_error_pct(lam, vout):
    """Ratio error of devices with (1 + lambda Vds) and OUT at vout, (1 + lambda vout) / (1 + lambda V(IN)) - 1.

    V(IN) solves gm (x - v0) (1 + lambda x) = iref, a quadratic in x.
    """
    b = 1 - lam * V0
    vin = (-b + math.sqrt(b * b + 4 * lam * (V0 + IREF / GM))) / (2 * lam)
    return 100 * ((1 + lam * vout) / (1 + lam * vin) - 1)


def bench_on(stand_in, folder, edit=None):
    """Render the mirror bench into folder, include a stand-in after its title and apply edit."""
    rendered = benches.write_all(folder / "build", log=print)
    text = next(path for path in rendered if path.name == "mirror.sp").read_text()
    title, rest = text.split("\n", 1)
    if edit:
        rest = edit(rest)
    deck = folder / f"mirror_{stand_in}.sp"
    deck.write_text(f"{title}\n.include {CASES / f'mirror_standin_{stand_in}.sp'}\n{rest}")
    return deck


def run_and_log(deck, folder):
    """Run a deck that must fail; return the error and the log."""
    with pytest.raises(SpiceError) as err:
        spicerun.run(deck, folder, expect=tuple(FIGURES.values()))
    print(f"  {err.value}")
    return str(err.value), (folder / f"{deck.stem}.log").read_text()


def test_renderer_writes_the_mirror_bench(tmp_path, capsys):
    assert benches.main(["--build", str(tmp_path)]) == 0
    deck = tmp_path / "benches" / "mirror.sp"
    assert f"wrote {deck}" in capsys.readouterr().out
    text = deck.read_text()
    print(f"mirror bench, {len(text.splitlines())} lines")
    assert text.startswith("Current mirror ratio bench\n")
    assert ".lib" not in text and ".include" not in text
    assert ".param vdd=1.2 iref=5u\n" in text

    # Check ports IN OUT S VSS and the feeds of each cell
    for tag, cell in CELLS.items():
        assert f"x{tag} in_{tag} out_{tag} 0 0 {cell}\n" in text
        assert f"iref_{tag} vdd in_{tag} {{iref}}\n" in text
        assert f"ehold_{tag} hold_{tag} 0 in_{tag} 0 1\n" in text
        assert f"vout_{tag} hold_{tag} out_{tag} 0\n" in text
        assert f"(2 * iin_{tag}) - 1)" in text
        print(f"  {cell}: ports IN OUT S VSS, ratio 2")


# Hand values, 100 ((1 + gm Rref) / (1 + 2 gm Rout) - 1) with gm = 50 uS:
#   Rout 200 ohm -1.9608 %    Rref 500 ohm +2.4999 %
#   Rref 200 ohm +0.9999 %    Rout 500 ohm -4.7619 %
@pytest.mark.parametrize("stand_in, resistors, hand", [
    ("a", dict(simple=(NONE, 200), cascode=(500, NONE)), dict(simple=-1.9608, cascode=2.4999)),
    ("b", dict(simple=(200, NONE), cascode=(NONE, 500)), dict(simple=0.9999, cascode=-4.7619)),
])
def test_errors_against_hand_values(tmp_path, stand_in, resistors, hand):
    """Rout alone gives -N gm R / (1 + N gm R) and Rref alone gives +gm R, with N = 2."""
    for tag in CELLS:
        assert error_pct(*resistors[tag]) == pytest.approx(hand[tag], abs=1e-4)

    print(f"mirror bench on stand-in {stand_in}")
    found = spicerun.run(bench_on(stand_in, tmp_path), tmp_path, expect=tuple(FIGURES.values()))
    for tag, figure in FIGURES.items():
        print(f"  {figure} {found[figure]:.4f}, hand value {hand[tag]:.4f}")
        assert math.copysign(1, found[figure]) == math.copysign(1, hand[tag])
        assert abs(found[figure] - hand[tag]) <= 0.05 * abs(hand[tag])


def test_held_output_removes_the_output_slope(tmp_path):
    # (1 + 0.2 * 0.9) / (1 + 0.2 * 0.49107) - 1 = +7.447 % with OUT tied to 0.9 V
    held = error_pct(NONE, NONE)
    tied = slope_error_pct(0.2, 0.9)
    assert tied == pytest.approx(7.447, abs=1e-3)

    print("mirror bench on stand-in slope, OUT held at IN")
    found = spicerun.run(bench_on("slope", tmp_path), tmp_path, expect=tuple(FIGURES.values()))
    for figure in FIGURES.values():
        print(f"  {figure} {found[figure]:.6f}, hand value {held:.6f}")
        assert abs(found[figure] - held) <= 1e-5

    print("mirror bench on stand-in slope, OUT tied to 0.9 V")

    def tie(text):
        text, count = re.subn(r"^ehold_(\w+) hold_\1 0 in_\1 0 1$", r"vtie_\1 hold_\1 0 0.9",
                              text, flags=re.MULTILINE)
        assert count == 2
        return text

    folder = tmp_path / "tied"
    found = spicerun.run(bench_on("slope", folder, edit=tie), folder,
                         expect=tuple(FIGURES.values()))
    for figure in FIGURES.values():
        print(f"  {figure} {found[figure]:.4f}, hand value {tied:.4f}")
        assert abs(found[figure] - tied) <= 0.05 * abs(tied)


def test_output_without_current_prints_no_error(tmp_path):
    print("mirror bench on stand-in dead: no output current, then 5 nA reversed")
    err, log = run_and_log(bench_on("dead", tmp_path), tmp_path)
    assert "error_pct was not printed" in err
    for tag, cell in CELLS.items():
        assert f"{cell}: no output current, {FIGURES[tag]} not printed" in log
    with pytest.raises(SpiceError, match="error_cascode_pct was not printed"):
        spicerun.figures(log, expect=("error_cascode_pct",))


def test_input_just_inside_the_supply_prints_the_errors(tmp_path):
    print("mirror bench on stand-in inside: IN at 10 mV and at vdd - 10 mV")
    found = spicerun.run(bench_on("inside", tmp_path), tmp_path, expect=tuple(FIGURES.values()))
    for figure in FIGURES.values():
        print(f"  {figure} {found[figure]:.6f}")
        assert abs(found[figure]) <= 1e-5


def test_input_just_outside_the_supply_prints_no_error(tmp_path):
    print("mirror bench on stand-in outside: IN at -10 mV and at vdd + 10 mV")
    err, log = run_and_log(bench_on("outside", tmp_path), tmp_path)
    assert "error_pct was not printed" in err
    for tag, cell in CELLS.items():
        assert f"{cell}: IN outside 0 to vdd, {FIGURES[tag]} not printed" in log
    with pytest.raises(SpiceError, match="error_cascode_pct was not printed"):
        spicerun.figures(log, expect=("error_cascode_pct",))


def test_missing_operating_point_fails(tmp_path):
    print("mirror bench on stand-in unsolved")
    err, log = run_and_log(bench_on("unsolved", tmp_path), tmp_path)
    assert "mirror_unsolved.sp failed" in err
    assert "op simulation(s) aborted" in log
    for tag, cell in CELLS.items():
        assert f"{cell}: no operating point, {FIGURES[tag]} not printed" in log


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SpiceError, match="no deck at") as err:
        spicerun.run(tmp_path / "build" / "benches" / "mirror.sp", tmp_path,
                     expect=tuple(FIGURES.values()))
    print(err.value)


def test_unparsed_figure_fails(tmp_path):
    def garble(text):
        assert "print error_pct\n" in text
        return text.replace("print error_pct\n", 'echo "error_pct = $&error_pct %"\n')

    print("mirror bench on stand-in a, error_pct printed with its unit")
    deck = bench_on("a", tmp_path, edit=garble)
    with pytest.raises(SpiceError, match=r"error_pct is not a number: error_pct = -1\.96\S* %") as err:
        spicerun.run(deck, tmp_path, expect=tuple(FIGURES.values()))
    print(err.value)

"""Capacitance balance of two nets"""

import subprocess
import sys
from pathlib import Path

import pytest

from iguardmatch import balance
from iguardmatch.balance import BalanceError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
PAIR = CASES / "balance_pair.sp"

# Sums of balance_pair.sp, worked out in the test, in aF, um2 and um:
#   pair_a_heavy  DA = Cw2 + Cw3 + Cw4 = 1200 + 400 + 50 = 1650
#                 DB = Cw6 + Cw7 + Cw10 = 1100 + 250 + 20 = 1370
#                 mutual = Cw0 + Cw1 = 1700 + 300 = 2000, and Cw5 joins DA to itself
#                 DA area = 0.38 + 0.5 (X0, X2 drains), perimeter = 2.38 + 3
#                 DB area = 0.38 + 0.3 + 0.1 (X1 source, X3 drain and source), perimeter = 2.38 + 2 + 1
#   pair_b_heavy  DA = Cw1 = 800, DB = Cw2 + Cw3 = 900 + 150 = 1050, mutual = Cw0 = 500
#                 DA and DB areas 0.38, perimeters 2.38
A_HEAVY = {"DA_af": 1650, "DB_af": 1370, "difference_af": 280, "mutual_af": 2000,
           "DA_diffusion_area_um2": 0.88, "DA_diffusion_perimeter_um": 5.38,
           "DB_diffusion_area_um2": 0.78, "DB_diffusion_perimeter_um": 5.38}
B_HEAVY = {"DA_af": 800, "DB_af": 1050, "difference_af": -250, "mutual_af": 500,
           "DA_diffusion_area_um2": 0.38, "DA_diffusion_perimeter_um": 2.38,
           "DB_diffusion_area_um2": 0.38, "DB_diffusion_perimeter_um": 2.38}


def run(*args):
    return subprocess.run([sys.executable, "-m", "iguardmatch.balance", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("cell, expected", [("pair_a_heavy", A_HEAVY), ("pair_b_heavy", B_HEAVY)])
def test_sums_and_difference(cell, expected):
    print(f"measuring DA and DB of {cell}")
    figures = balance.measure(PAIR, cell, "DA", "DB").figures()
    assert figures == pytest.approx(expected)


@pytest.mark.parametrize("cell, expected", [("pair_a_heavy", A_HEAVY), ("pair_b_heavy", B_HEAVY)])
def test_exchanged_nets_give_the_opposite_difference(cell, expected):
    print(f"measuring {cell} as DA, DB and as DB, DA")
    forward = balance.measure(PAIR, cell, "DA", "DB")
    backward = balance.measure(PAIR, cell, "DB", "DA")
    assert forward.difference * 1e18 == pytest.approx(expected["difference_af"])
    assert backward.difference * 1e18 == pytest.approx(-expected["difference_af"])
    assert backward.mutual == pytest.approx(forward.mutual)
    assert backward.net_a == forward.net_b and backward.net_b == forward.net_a


def test_larger_net_sets_the_sign():
    print("comparing the sign of the difference in both cells")
    assert balance.measure(PAIR, "pair_a_heavy", "DA", "DB").difference > 0
    assert balance.measure(PAIR, "pair_b_heavy", "DA", "DB").difference < 0


def test_mutual_capacitance_left_out_of_both_totals():
    print("checking that Cw0 and Cw1 count as mutual alone")
    result = balance.measure(PAIR, "pair_a_heavy", "DA", "DB")
    total = (1650 + 1370 + 2000) * 1e-18
    assert result.net_a.capacitance + result.net_b.capacitance + result.mutual == pytest.approx(total)
    assert result.net_a.capacitance * 1e18 == pytest.approx(1650)


def test_other_net_with_the_same_prefix_is_not_a_piece():
    print("measuring DA against DAX, which only starts like DA")
    result = balance.measure(PAIR, "pair_a_heavy", "DA", "DAX")

    # DA keeps Cw2 and Cw3 and all of its DB coupling, and DAX has Cw8
    assert result.net_a.capacitance * 1e18 == pytest.approx(1200 + 400 + 2000)
    assert result.net_b.capacitance * 1e18 == pytest.approx(300)
    assert result.mutual * 1e18 == pytest.approx(50)


def test_command_prints_every_figure():
    print("running the command on pair_a_heavy")
    done = run(PAIR, "pair_a_heavy", "DA", "DB")
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(printed) == list(A_HEAVY)
    assert {name: float(text) for name, text in printed.items()} == pytest.approx(A_HEAVY)


@pytest.mark.parametrize("netlist, cell, net_a, net_b, message", [
    ("balance_absent.sp", "pair", "DA", "DB", "no netlist at"),
    ("balance_pair.sp", "pair_c_heavy", "DA", "DB", "no cell pair_c_heavy"),
    ("balance_pair.sp", "pair_a_heavy", "DC", "DB", "net DC has no piece"),
    ("balance_pair.sp", "pair_a_heavy", "DA", "D", "net D has no piece"),
    ("balance_pair.sp", "pair_a_heavy", "DA", "DA", "both nets are DA"),
    ("balance_garbled_capacitor.sp", "pair", "DA", "DB", ":7: capacitor line does not parse"),
    ("balance_short_capacitor.sp", "pair", "DA", "DB", ":6: capacitor line does not parse"),
    ("balance_garbled_device.sp", "pair", "DA", "DB", ":4: device X1 has no readable ad"),
    ("balance_device_without_source.sp", "pair", "DA", "DB", ":3: device X0 has no readable as"),
    ("balance_unknown_element.sp", "pair", "DA", "DB", ":5: line does not parse"),
    ("balance_cut_short.sp", "pair", "DA", "DB", "has no .ends"),
    ("balance_no_capacitor.sp", "pair", "DA", "DB", "holds no capacitor"),
    ("balance_only_mutual.sp", "pair", "DA", "DB", "net DA has no capacitance to another net"),
])
def test_failures(netlist, cell, net_a, net_b, message):
    print(f"expecting '{message}' from {netlist} {cell} {net_a} {net_b}")
    with pytest.raises(BalanceError, match=message):
        balance.measure(CASES / netlist, cell, net_a, net_b)
    done = run(CASES / netlist, cell, net_a, net_b)
    assert done.returncode != 0
    assert message in done.stderr
    assert done.stdout == ""

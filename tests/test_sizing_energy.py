"""Energy per decision: prediction, deck and cross-check"""

import math
from pathlib import Path

import pytest

from iguardmatch import comparator
from iguardmatch.sizing import corners, crosscheck, devicedata, energy, kit, runs
from iguardmatch.sizing.crosscheck import Comparison
from iguardmatch.sizing.energy import EnergyError

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "tests" / "cases" / "comparator_b3.toml"
CASES = Path(__file__).resolve().parent / "cases" / "energy"
NMOS, PMOS = kit.DEVICES


@pytest.fixture(scope="module")
def design():
    return comparator.load(DESIGN)


@pytest.fixture(scope="module")
def hot():
    return corners.named("ff_hot")


# Cross-check against the simulated cycle

@pytest.fixture(scope="module")
def lookup(tables, hot):
    return crosscheck.table_source(tables, hot.name)


@pytest.fixture(scope="module")
def cycle(design, hot, tmp_path_factory):
    """The operating point and both input patterns simulated once at ff_hot"""
    folder = tmp_path_factory.mktemp("energy")
    point = runs.Point(hot)
    print("simulating the operating point and 2 patterns of 10 cycles at ff_hot")
    return (energy.operating_point(design, point, folder / "operating"),
            energy.simulate(design, point, folder / "cycle"))


@pytest.fixture(scope="module")
def predicted(design, hot, lookup, cycle):
    operating, _ = cycle
    return energy.predict_worse(design, hot, lookup, operating)


def test_prediction_agrees_with_the_simulated_cycle(design, predicted, cycle):
    _, simulation = cycle
    result = Comparison("energy", predicted.energy_fj, simulation.energy_fj, "fJ")
    energy.report(predicted, simulation)
    print(f"energy: prediction {result.prediction:.1f} fJ, simulation {result.simulation:.1f} fJ, "
          f"ratio {result.ratio:.3f}")
    assert result.agrees


def test_the_worse_pattern_is_the_same_in_prediction_and_simulation(predicted, cycle):
    _, simulation = cycle
    print(f"worse pattern: predicted {predicted.overdrive * 1e3:g} mV, "
          f"simulated {simulation.worse.overdrive * 1e3:g} mV")
    assert predicted.overdrive == simulation.worse.overdrive


def test_every_counted_decision_is_right(cycle):
    _, simulation = cycle
    assert [pattern.wrong for pattern in simulation.patterns] == [0, 0]


@pytest.mark.parametrize("factor", [2, 0.5])
def test_a_factor_of_two_fails_the_comparison(predicted, cycle, factor):
    _, simulation = cycle
    assert not Comparison("energy", factor * predicted.energy_fj, simulation.energy_fj, "fJ").agrees


def test_the_other_device_data_fails_the_comparison(design, hot, lookup, cycle):
    operating, simulation = cycle

    def swapped(device):
        return lookup(PMOS if device == NMOS else NMOS)

    prediction = energy.predict_worse(design, hot, swapped, operating)
    result = Comparison("energy", prediction.energy_fj, simulation.energy_fj, "fJ")
    print(f"energy with the other device's data: ratio {result.ratio:.3f}")
    assert not result.agrees


def test_the_deck_and_the_operating_point_agree(cycle):
    operating, simulation = cycle
    assert simulation.operating == operating


# Hand calculations

def test_static_energy_matches_a_hand_calculation():
    # 18 uA from 1.2 V for 2 ns
    assert energy.static_energy(18e-6, 1.2, 2e-9) == pytest.approx(43.2e-15, rel=1e-12)


def test_switched_and_dumped_energy_match_a_hand_calculation():
    assert energy.switched_energy(10e-15, 0.9, 1.2) == pytest.approx(10.8e-15, rel=1e-12)
    assert energy.charge_energy(5e-15, 1.2) == pytest.approx(6e-15, rel=1e-12)


def test_dwell_matches_a_hand_calculation():
    assert energy.dwell_time(50e-12, 0.6, 6e-3) == pytest.approx(50e-12 * math.log(100), rel=1e-12)
    assert energy.dwell_time(50e-12, 0.6, 0.7) == 0.0


class Linear:
    """Both devices of an inverter carrying k times their gate voltage"""

    vdd = 1.2

    def current(self, key, vds, vgs):
        return 1e-4 * vgs


@pytest.mark.parametrize("share, mean", [(1.0, 0.3e-4), (0.5, 0.2e-4)])
def test_crowbar_matches_a_hand_calculation(share, mean):
    # min(share k v, k (VDD - v)) is a triangle: mean k VDD / 4 with equal devices, and
    # 0.24 k V^2 / 1.2 V with the NMOS at half strength
    assert energy.crowbar_charge(Linear(), "n", "p", 100e-12, nmos_share=share) == pytest.approx(
        100e-12 * mean, rel=1e-9)


class Fight:
    """Latch stand-in: a 10 uA reset device above 0.6 V, 20 uA PMOS, no latch NMOS"""

    vdd = 1.2

    def current(self, key, vds, vgs):
        if key == "reset":
            return 10e-6 if vgs > 0.6 else 0.0
        if key == "latch_p":
            return 20e-6 if vds > 0 else 0.0
        if key == "latch_tail":
            return 1e-3 * vds
        return 0.0


@pytest.mark.parametrize("tail_on, output", [(0.0, 0.12), (30e-12, 0.09)])
def test_handover_matches_a_hand_calculation(tail_on, output):
    # DIN falls 10 V/ns from 1.2 V to the release at 0.3 V: 90 steps of 1 ps, the reset device
    # conducting in the first 60. The outputs gain (20 - 10) uA or 20 uA into 10 fF a step
    # once the latch tail is on, and stay at 0 V before.
    fight = energy.handover(Fight(), 10e-15, 1.2, 1e10, 0.0, tail_on, 0.3, steps=90)
    assert fight.reset_charge == pytest.approx(0.6e-15, rel=1e-9)
    assert fight.charge == pytest.approx(0.6e-15, rel=1e-9)
    assert fight.output == pytest.approx(output, rel=1e-6)
    assert fight.time == pytest.approx(90e-12, rel=1e-12)


class Flat:
    """A table whose capacitances are constant and whose current is 1e-4 A/V per um times vgs"""

    lengths = devicedata.LENGTHS_UM
    widths = devicedata.WIDTHS_UM
    path = "flat"

    def held_width(self, w_um):
        return min(max(w_um, self.widths[0]), self.widths[-1])

    def point(self, l_um, vds, vgs, w_um=1.0):
        return {"id_per_um": 1e-4 * vgs, "gm_id": 10.0, "gds_per_um": 1e-6, "cg_per_um": 1e-15,
                "cd_per_um": 0.5e-15, "cgd_per_um": 0.2e-15, "cdg_per_um": 0.3e-15}


@pytest.fixture(scope="module")
def flat(design, hot):
    operating = energy.OperatingPoint(10e-6, 0.8, 0.6, 0.2)
    prediction = energy.predict_energy(design, hot, lambda device: Flat(), operating, 1e-3)
    return {term.name: term.energy for term in prediction.terms}, prediction


# Widths in um: clock 1.5 / 0.75, delay 0.3 / 0.15, NAND 0.3 / 0.6, driver 0.6 / 0.3,
# equaliser 2 / 1, stage pair 2, stage tail 1, precharge 0.5, latch tail 4, latch 2.4 / 0.6,
# reset 1.2. Per um: cg 1, cd 0.5, cgd 0.2, cdg 0.3 fF, so a junction is 0.3 fF.
@pytest.mark.parametrize("name, femtojoules", [
    # 10 uA, 1.2 V, 2 ns
    ("static current", 24.0),
    # (0.8 (1.5 + 0.75) + 4 (1 + 0.2 * 1.0 / 1.2) + 1.2 (0.3 + 0.15) + 0.3 + 0.6) fF * 1.44 V^2
    ("CLKB node", (1.8 + 4 * (1 + 0.2 / 1.2) + 0.54 + 0.9) * 1.44),
    # 0.8 (0.3 + 0.15) + 0.3 + 0.6
    ("C2 node", 1.26 * 1.44),
    # 0.8 * 0.3 + 0.5 * 0.3 + 0.8 * 0.6 + 1.2 (0.6 + 0.3) + 2.0
    ("EQB node", 3.95 * 1.44),
    # 0.8 (0.6 + 0.3) + 1.0
    ("EQ node", 1.72 * 1.44),
    # two 0.6 um junctions up to VDD less a threshold of 1e-7 / 0.13 A/um over 1e-4 A/V
    ("NAND inner node", 0.36 * (1.2 - 1e-3 / 0.13) * 1.2),
    # 2 (0.8 * 0.5 + 0.5 * 2.0 + 1.2 + 0.1 * 1.2)
    ("DIN and DIP", 5.44 * 1.44),
    # 0.8 * 1.0 + 2 * 2.0 (1 - 0.2 + 0.3), up to 0.6 V
    ("TAIL node", 5.2 * 0.6 * 1.2),
    # 0.5 * 4 + 2 * 0.3 * 2.4, from 0.2 V
    ("LT node", 3.44 * 1.0 * 1.2),
    # 1.5 + 0.75 + 1.0 + 2 * 0.5
    ("CLK gates", 4.25 * 1.44),
])
def test_each_node_term_matches_a_hand_calculation(flat, name, femtojoules):
    terms, _ = flat
    assert terms[name] == pytest.approx(femtojoules * 1e-15, rel=1e-6)


def test_the_crowbar_terms_match_a_hand_calculation(flat):
    _, prediction = flat
    clock, pulse = [(term.block, term.energy) for term in prediction.terms if term.name == "crowbar"]

    # Clock inverter: two 20 ps edges, min(0.75 v, 1.5 (1.2 - v)) 1e-4 A holding 3.6e-5 A V
    assert clock == ("clock inverter", pytest.approx(2 * 20e-12 * 3e-5 * 1.2, rel=1e-6))

    # Equaliser: C2 falls in 1.26 fF * 1.2 V / 12 uA (0.15 um at 1.2e-4 A/um scaled to
    # L = 1.5 um) = 126 ps, with 9 uA through the NAND and 12 uA through the driver on the mean
    assert pulse == ("equaliser pulse", pytest.approx(126e-12 * (9e-6 + 12e-6) * 1.2, rel=1e-6))


def test_the_output_terms_match_a_hand_calculation(flat, design):
    terms, _ = flat
    point = energy.metastable(energy.Devices(design, lambda device: Flat(), 1.2))
    swing = point.output
    print(f"flat tables: metastable outputs at {swing:.4f} V")

    # 5 fF, junctions 0.3 * 2.4 and drains 0.5 (0.6 + 1.2), NMOS gate 0.6, PMOS gate 2.4,
    # PMOS overlap 0.2 * 2.4 (1 + swing / 1.2) and NMOS overlap 0.2 * 0.6 swing / 1.2
    rising = 5 + 0.72 + 0.9 + 0.6 + 2.4 + 0.48 * (1 + swing / 1.2) + 0.12 * swing / 1.2
    assert terms["rising output"] == pytest.approx(rising * 1.44e-15, rel=1e-6)
    assert terms["falling output"] == pytest.approx(7.22e-15 * swing * 1.2, rel=1e-6)


def test_the_metastable_point_balances_the_latch(design, hot, lookup):
    devices = energy.Devices(design, lookup, hot.vdd)
    point = energy.metastable(devices)
    pull_up, level = energy.pull_up(devices, point.output)
    print(f"metastable: {point.output:.3f} V, LT {point.tail:.3f} V, {point.current * 1e6:.1f} uA, "
          f"tau {point.tau * 1e12:.1f} ps")
    assert pull_up == pytest.approx(devices.current("latch_n", point.output, point.output), rel=1e-4)
    assert level == pytest.approx(point.tail)
    assert point.output < level <= hot.vdd
    assert 0 < point.tau < 1e-9


# The worse of two patterns

@pytest.mark.parametrize("energies, chosen", [
    ({1e-3: 180.0, 0.1: 170.0}, 1e-3),
    ({1e-3: 170.0, 0.1: 180.0}, 0.1),
    ({0.1: 170.0, 1e-3: 180.0}, 1e-3),
    ({0.1: 180.0, 1e-3: 170.0}, 0.1),
])
def test_worse_picks_the_larger_energy(energies, chosen):
    assert energy.worse(energies) == (chosen, energies[chosen])


@pytest.mark.parametrize("energies, message", [
    ({}, "no input pattern"),
    ({1e-3: float("nan"), 0.1: 170.0}, "must be a finite number"),
    ({0.0: 180.0}, "overdrive = 0.0 must be greater than 0"),
])
def test_worse_refuses_bad_input(energies, message):
    with pytest.raises(EnergyError, match=message):
        energy.worse(energies)


def figures(fine, coarse, chosen=None):
    """What the deck prints, with 1 mV at fine fJ and 100 mV at coarse fJ"""
    found = {"static_ua": 18.0, "an_v": 0.76, "ap_v": 0.76, "tail_v": 0.78, "lt_v": 0.23,
             "energy_fj": max(fine, coarse) if chosen is None else chosen}
    for tag, value in (("1mv", fine), ("100mv", coarse)):
        found.update({f"vdd_fj_{tag}": value - 9.0, f"clock_fj_{tag}": 9.0, f"energy_fj_{tag}": value,
                      f"wrong_{tag}": 0.0})
    return found


@pytest.mark.parametrize("fine, coarse, overdrive", [(185.0, 169.0, 1e-3), (169.0, 185.0, 0.1)])
def test_the_simulated_worse_pattern_is_chosen_in_both_orders(monkeypatch, design, hot, tmp_path,
                                                               fine, coarse, overdrive):
    monkeypatch.setattr(runs, "run", lambda *args, **values: figures(fine, coarse))
    simulation = energy.simulate(design, runs.Point(hot), tmp_path)
    assert simulation.worse.overdrive == overdrive
    assert energy.energy_fj(design, runs.Point(hot), tmp_path) == 185.0


def test_a_deck_whose_choice_is_not_the_worse_pattern_fails(monkeypatch, design, hot, tmp_path):
    monkeypatch.setattr(runs, "run", lambda *args, **values: figures(185.0, 169.0, chosen=169.0))
    with pytest.raises(EnergyError, match="the deck chose 169 fJ where the worse pattern gives 185 fJ"):
        energy.simulate(design, runs.Point(hot), tmp_path)


@pytest.mark.parametrize("name", ["energy_fj_100mv", "energy_fj", "tail_v"])
def test_a_missing_figure_fails(monkeypatch, design, hot, tmp_path, name):
    printed = figures(185.0, 169.0)
    del printed[name]
    monkeypatch.setattr(runs, "run", lambda *args, **values: printed)
    with pytest.raises(EnergyError, match=f"printed no {name}"):
        energy.simulate(design, runs.Point(hot), tmp_path)


def test_the_prediction_takes_the_worse_pattern_in_both_orders(flat, design, hot):
    operating = energy.OperatingPoint(10e-6, 0.8, 0.6, 0.2)
    for patterns in ((1e-3, 0.1), (0.1, 1e-3)):
        prediction = energy.predict_worse(design, hot, lambda device: Flat(), operating, patterns)
        assert prediction.overdrive == 1e-3


# Missing, garbled and impossible input

@pytest.mark.parametrize("folder, message", [
    ("none", "no such table"),
    ("garbled", "cd_per_um is not a number: 'n/a'"),
    ("dropped_column", "columns missing: cd_per_um"),
])
def test_a_missing_or_garbled_table_fails(design, hot, folder, message):
    tables = crosscheck.table_source(CASES / folder, hot.name)
    operating = energy.OperatingPoint(18e-6, 0.76, 0.78, 0.23)
    with pytest.raises(devicedata.DeviceDataError, match=message):
        energy.predict_energy(design, hot, tables, operating, 1e-3)


@pytest.mark.parametrize("call, message", [
    (lambda: energy.switched_energy(-1e-15, 1.2, 1.2), "capacitance = -1e-15 must not be negative"),
    (lambda: energy.switched_energy(1e-15, -0.1, 1.2), "swing = -0.1 must not be negative"),
    (lambda: energy.static_energy(18e-6, 1.2, 0), "period = 0 must be greater than 0"),
    (lambda: energy.static_energy(-1e-6, 1.2, 2e-9), "static current = -1e-06 must not be negative"),
    (lambda: energy.charge_energy(float("inf"), 1.2), "charge = inf must be a finite number"),
    (lambda: energy.dwell_time(0, 0.6, 1e-3), "tau = 0 must be greater than 0"),
    (lambda: energy.handover(Fight(), 10e-15, 0.3, 1e10, 0.0, 0.0, 0.3), "not below the first-stage"),
    (lambda: energy.handover(Fight(), 10e-15, 1.2, 1e10, 0.0, 0.0, 0.3, steps=0), "steps = 0"),
])
def test_impossible_input_is_refused(call, message):
    with pytest.raises(EnergyError, match=message):
        call()


@pytest.mark.parametrize("options, message", [
    ({"period": 0}, "period = 0 must be greater than 0"),
    ({"overdrive": -1e-3}, "overdrive = -0.001 must be greater than 0"),
    ({"operating": energy.OperatingPoint(-1e-6, 0.8, 0.6, 0.2)}, "static current"),
    ({"operating": energy.OperatingPoint(10e-6, 0.8, 0.6, 1.3)}, "swing = -0.1"),
])
def test_the_prediction_refuses_impossible_input(design, hot, options, message):
    values = dict(operating=energy.OperatingPoint(10e-6, 0.8, 0.6, 0.2), overdrive=1e-3)
    values.update(options)
    with pytest.raises(EnergyError, match=message):
        energy.predict_energy(design, hot, lambda device: Flat(), **values)


def test_a_length_below_the_sweep_is_refused(design, hot):
    short = design.resized(latch_n=(0.6, 0.1))
    with pytest.raises(EnergyError, match="latch_n: L = 0.1 um is shorter than the shortest swept"):
        energy.predict_energy(short, hot, lambda device: Flat(), energy.OperatingPoint(10e-6, 0.8, 0.6, 0.2),
                              1e-3)


def test_a_length_between_the_sweep_points_is_flagged(design, hot):
    longer = design.resized(latch_p=(2.4, 0.26))
    prediction = energy.predict_energy(longer, hot, lambda device: Flat(),
                                       energy.OperatingPoint(10e-6, 0.8, 0.6, 0.2), 1e-3)
    print("\n".join(prediction.notes))
    assert any(note.startswith("latch_p: L = 0.26 um lies between the swept 0.2 and 0.3 um")
               for note in prediction.notes)
    assert any(note.startswith("delay_n: L = 1.5 um is beyond") for note in prediction.notes)


def test_the_command_fails_without_tables(tmp_path, capsys):
    assert energy.main(["--design", str(DESIGN), "--tables", str(tmp_path / "none"),
                        "--out", str(tmp_path / "out")]) == 1
    assert "no such table" in capsys.readouterr().err


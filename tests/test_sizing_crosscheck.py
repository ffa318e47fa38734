"""Sizing predictions against ngspice at one point each"""

import math

import pytest

from iguardmatch.sizing import crosscheck, kit
from iguardmatch.sizing.crosscheck import Comparison, CrossCheckError

NMOS, PMOS = kit.DEVICES


@pytest.fixture(scope="module")
def corner():
    return crosscheck.corner()


@pytest.fixture(scope="module")
def lookup(tables, corner):
    return crosscheck.table_source(tables, corner.name)


@pytest.fixture(scope="module")
def simulated(lookup, corner, tmp_path_factory):
    """Each figure simulated once at its committed point"""
    folder = tmp_path_factory.mktemp("crosscheck")
    print("simulating the four cross-check points")
    return {
        "pair_offset": crosscheck.simulate_pair_offset(lookup, crosscheck.PairPoint(), corner, folder / "pair"),
        "mirror_ratio": crosscheck.simulate_mirror_ratio(crosscheck.MirrorPoint(), corner, folder / "mirror"),
        "regeneration": crosscheck.simulate_regeneration(crosscheck.LatchPoint(), corner, folder / "latch"),
        "settling": crosscheck.simulate_settling(crosscheck.SettlingPoint(), corner, folder / "settling"),
    }


def predictions(lookup, corner, swapped=False):
    """The four predictions, or each made with the other device's data"""
    nmos_mismatch = kit.read_mismatch(PMOS if swapped else NMOS)
    latch = crosscheck.LatchPoint()
    nmos, pmos = crosscheck.latch_points(lookup, latch, corner.vdd)
    if swapped:
        vm, _, _ = crosscheck.metastable_point(lookup(NMOS), lookup(PMOS), latch.wn, latch.wp, latch.l, corner.vdd)
        nmos = lookup(PMOS).point(latch.l, vm, vm, w_um=latch.wn)
        pmos = lookup(NMOS).point(latch.l, corner.vdd - vm, corner.vdd - vm, w_um=latch.wp)
    return {
        "pair_offset": crosscheck.predict_pair_offset(lookup, crosscheck.PairPoint(), nmos_mismatch),
        "mirror_ratio": crosscheck.predict_mirror_ratio(lookup, crosscheck.MirrorPoint(), nmos_mismatch),
        "regeneration": crosscheck.predict_regeneration(latch, nmos, pmos),
        "settling": crosscheck.predict_settling(lookup, crosscheck.SettlingPoint(device=NMOS if swapped else PMOS)),
    }


# Agreement at the committed points
# The comparator's checks have tolerances here too, and their own test files
DEVICE_CHECKS = ("pair_offset", "mirror_ratio", "regeneration", "settling")


@pytest.mark.parametrize("name", DEVICE_CHECKS)
def test_prediction_agrees_with_simulation(lookup, corner, simulated, name):
    result = Comparison(name, predictions(lookup, corner)[name], simulated[name], "")
    print(f"{name}: prediction {result.prediction:.4g}, simulation {result.simulation:.4g}, "
          f"ratio {result.ratio:.3f}")
    assert result.agrees


@pytest.mark.parametrize("name", DEVICE_CHECKS)
def test_the_other_device_data_fails_the_comparison(lookup, corner, simulated, name):
    result = Comparison(name, predictions(lookup, corner, swapped=True)[name], simulated[name], "")
    print(f"{name} with the other device's data: ratio {result.ratio:.3f}")
    assert not result.agrees


@pytest.mark.parametrize("name", DEVICE_CHECKS)
@pytest.mark.parametrize("factor", [2, 0.5])
def test_a_factor_of_two_fails_the_comparison(lookup, corner, simulated, name, factor):
    result = Comparison(name, factor * predictions(lookup, corner)[name], simulated[name], "")
    assert not result.agrees


@pytest.fixture(scope="module")
def short_pair(lookup, corner, tmp_path_factory):
    point = crosscheck.SHORT_PMOS_PAIR
    return point, crosscheck.simulate_pair_offset(lookup, point, corner, tmp_path_factory.mktemp("short"))


@pytest.mark.parametrize("device, agrees", [(PMOS, True), (NMOS, False)])
def test_short_pmos_pair_agrees_only_with_its_own_coefficients(lookup, short_pair, device, agrees):
    point, simulation = short_pair
    prediction = crosscheck.predict_pair_offset(lookup, point, kit.read_mismatch(device))
    result = Comparison("pair_offset", prediction, simulation, "V")
    print(f"short PMOS pair with {device} coefficients: ratio {result.ratio:.3f}")
    assert result.agrees is agrees


@pytest.fixture(scope="module")
def pmos_mirror(corner, tmp_path_factory):
    print("simulating the PMOS mirror")
    return crosscheck.simulate_mirror_ratio(crosscheck.PMOS_MIRROR, corner, tmp_path_factory.mktemp("pmos_mirror"),
                                            samples=crosscheck.PMOS_MIRROR_SAMPLES, seed=crosscheck.SEED)


@pytest.mark.parametrize("table, coefficients, agrees", [("own", PMOS, True), (NMOS, PMOS, False),
                                                         ("own", NMOS, False)])
def test_pmos_mirror_agrees_only_with_its_own_data(lookup, pmos_mirror, table, coefficients, agrees):
    # Hand the other device's table over whatever device is asked for
    tables = lookup if table == "own" else lambda device: lookup(table)
    prediction = crosscheck.predict_mirror_ratio(tables, crosscheck.PMOS_MIRROR, kit.read_mismatch(coefficients))
    result = Comparison("mirror_ratio", prediction, pmos_mirror, "1")
    print(f"PMOS mirror with the {table} table and {coefficients} coefficients: prediction "
          f"{result.prediction:.4g}, simulation {result.simulation:.4g}, ratio {result.ratio:.3f}")
    assert result.agrees is agrees


# Time constants at tt, the latch at ss_cold and an NMOS diode at ff_hot
# With the output conductance counted, each reads within this fraction of its simulation
TIME_CONSTANT_ERROR = 0.05
SLOW, FAST = crosscheck.SLOW_LATCH_CORNER, crosscheck.FAST_SETTLING_CORNER


@pytest.fixture(scope="module")
def other_corners(tables, tmp_path_factory):
    folder = tmp_path_factory.mktemp("corners")
    print(f"simulating the latch at {SLOW} and the NMOS diode at {FAST}")
    return {("regeneration", SLOW): crosscheck.simulate_regeneration(crosscheck.LatchPoint(), crosscheck.corner(SLOW),
                                                                     folder / "latch"),
            ("settling", FAST): crosscheck.simulate_settling(crosscheck.FAST_NMOS_SETTLING, crosscheck.corner(FAST),
                                                             folder / "settling")}


def time_constant(tables, name, corner_name):
    here = crosscheck.corner(corner_name)
    lookup = crosscheck.table_source(tables, here.name)
    if name == "regeneration":
        point = crosscheck.LatchPoint()
        return crosscheck.predict_regeneration(point, *crosscheck.latch_points(lookup, point, here.vdd))
    point = crosscheck.FAST_NMOS_SETTLING if corner_name == FAST else crosscheck.SettlingPoint()
    return crosscheck.predict_settling(lookup, point)


@pytest.mark.parametrize("name, corner_name", [("regeneration", "tt"), ("regeneration", SLOW), ("settling", "tt"),
                                               ("settling", FAST)])
def test_time_constant_reads_within_a_few_percent(tables, simulated, other_corners, name, corner_name):
    simulation = simulated[name] if corner_name == "tt" else other_corners[(name, corner_name)]
    result = Comparison(name, time_constant(tables, name, corner_name), simulation, "s")
    print(f"{name} at {corner_name}: prediction {result.prediction * 1e12:.1f} ps, simulation "
          f"{result.simulation * 1e12:.1f} ps, ratio {result.ratio:.3f}")
    assert result.agrees
    assert abs(result.ratio - 1) <= TIME_CONSTANT_ERROR


# Tolerance edges

@pytest.mark.parametrize("name", list(crosscheck.TOLERANCES))
def test_tolerance_edges(name):
    tolerance = crosscheck.TOLERANCES[name]
    for ratio, agrees in ((1 + tolerance * 0.999, True), (1 + tolerance * 1.001, False),
                          (1 - tolerance * 0.999, True), (1 - tolerance * 1.001, False)):
        assert Comparison(name, ratio * 1e-3, 1e-3, "").agrees is agrees


# Statistics and fits

def test_sample_sigma_matches_a_hand_calculation():
    # Mean 2.5, squared deviations 5 over 3
    assert crosscheck.sample_sigma([1.0, 2.0, 3.0, 4.0], 4) == pytest.approx(math.sqrt(5 / 3), rel=1e-12)


@pytest.mark.parametrize("values, count, message", [
    ([1.0, 2.0, 3.0], 4, "expected 4 samples, got 3"),
    ([1.0, float("nan"), 3.0], 3, "not a finite number"),
    ([1.0], 1, "at least 2 samples"),
])
def test_sample_sigma_refuses_bad_samples(values, count, message):
    with pytest.raises(CrossCheckError, match=message):
        crosscheck.sample_sigma(values, count)


def test_collect_refuses_a_missing_figure():
    with pytest.raises(CrossCheckError, match="figures not printed: offset_1"):
        crosscheck.collect({"offset_0": 1.0, "offset_2": 2.0}, "offset", 3)


def test_regeneration_slope_matches_a_hand_calculation():
    tau = 100e-12
    imbalances = (1e-4, 1e-3, 1e-2)
    times = [50e-12 + tau * math.log(0.6 / v) for v in imbalances]
    assert crosscheck.regeneration_slope(imbalances, times) == pytest.approx(tau, rel=1e-9)
    assert crosscheck.regeneration_slope(imbalances[::-1], times[::-1]) == pytest.approx(tau, rel=1e-9)


@pytest.mark.parametrize("imbalances, times, message", [
    ((1e-4, 1e-3), (2e-10, 1e-10), "at least three"),
    ((1e-4, 1e-3, 1e-3), (3e-10, 2e-10, 1e-10), "distinct and positive"),
    ((1e-4, 1e-3, 1e-2), (1e-10, 2e-10, 3e-10), "does not fall"),
])
def test_regeneration_slope_refuses_bad_input(imbalances, times, message):
    with pytest.raises(CrossCheckError, match=message):
        crosscheck.regeneration_slope(imbalances, times)


def test_settling_constant_matches_a_hand_calculation():
    fraction = 1 - math.exp(-1)
    assert crosscheck.settling_constant(0.2e-9, 0.3e-9, fraction) == pytest.approx(100e-12, rel=1e-9)
    assert crosscheck.settling_constant(0.2e-9, 0.2e-9 + 100e-12 * math.log(2), 0.5) == pytest.approx(100e-12,
                                                                                                      rel=1e-9)


@pytest.mark.parametrize("crossing, fraction, message", [
    (0.1e-9, 0.5, "before the step"),
    (0.3e-9, 1.0, "between 0 and 1"),
])
def test_settling_constant_refuses_bad_input(crossing, fraction, message):
    with pytest.raises(CrossCheckError, match=message):
        crosscheck.settling_constant(0.2e-9, crossing, fraction)


# Operating points

def test_diode_point_that_does_not_settle_fails(lookup):
    with pytest.raises(CrossCheckError, match="did not settle in 1 steps"):
        crosscheck.diode_point(lookup(PMOS), 0.3, 2.5e-6, iterations=1)


def test_diode_point_has_its_gate_at_its_drain(lookup):
    point = crosscheck.diode_point(lookup(PMOS), 0.3, 2.5e-6)
    assert point["id_per_um"] == pytest.approx(2.5e-6, rel=1e-6)
    assert 0.3 < point["vgs"] < 0.9


def test_latch_without_a_metastable_point_fails(lookup):
    with pytest.raises(CrossCheckError, match="no metastable point"):
        crosscheck.metastable_point(lookup(NMOS), lookup(PMOS), 1.0, 1e-6, 0.3, 1.2)


# Simulation guards

def test_a_step_of_the_wrong_sense_fails(corner, tmp_path):
    point = crosscheck.SettlingPoint(step_fraction=-0.02)
    with pytest.raises(CrossCheckError, match="did not fall"):
        crosscheck.simulate_settling(point, corner, tmp_path)


# Command line

def test_the_command_fails_without_tables(tmp_path, capsys):
    assert crosscheck.main(["--tables", str(tmp_path / "none"), "--out", str(tmp_path / "out")]) == 1
    assert "no such table" in capsys.readouterr().err

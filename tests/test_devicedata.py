"""Operating-point tables and the corner reader"""

import math
import shutil
import tomllib
from pathlib import Path

import pytest

from iguardmatch import netlist, spicerun
from iguardmatch.sizing import corners, devicedata
from iguardmatch.sizing.corners import CornerError
from iguardmatch.sizing.devicedata import DeviceDataError

CASES = Path(__file__).resolve().parent / "cases" / "devicedata"
NMOS, PMOS = devicedata.DEVICES
FREQUENCY = 1e6
BIAS = {"l_um": 0.13, "vds": 0.6, "vgs": 0.6}


@pytest.fixture(scope="module")
def capacitance(tables):
    """Gate, drain and gate-drain capacitances of one device at BIAS from a separate AC run, by device."""
    tt = next(corner for corner in corners.load() if corner.name == "tt")
    found = {}
    for device in devicedata.DEVICES:
        folder = spicerun.kit_folder(tables / "ac" / device)
        deck = folder / "devicedata_ac.sp"
        deck.write_text(netlist.render(
            "devicedata_ac.sp.j2", device=device, process=tt.process, temp=tt.temp,
            pmos=device == PMOS, width="1", length=f"{BIAS['l_um']:g}",
            vgs=f"{BIAS['vgs']:g}", vds=f"{BIAS['vds']:g}", frequency=f"{FREQUENCY:g}"))
        found[device] = spicerun.run(deck, folder, expect=("cg_ac", "cd_ac", "cgd_ac", "cdg_ac"), kit=True)
    return found


def nmos_tt(tables):
    return devicedata.table(tables, NMOS, "tt")


# Generator

def test_every_device_at_every_corner_of_the_limits_file(tables):
    with corners.LIMITS.open("rb") as stream:
        names = [entry["name"] for entry in tomllib.load(stream)["corner"]]
    assert len(names) == 7
    expected = {f"{device}_{name}.csv" for device in devicedata.DEVICES for name in names}
    assert {path.name for path in tables.glob("*.csv")} == expected
    for device in devicedata.DEVICES:
        for name in names:
            table = devicedata.table(tables, device, name)
            assert (table.device, table.corner) == (device, name)
            assert table.lengths == devicedata.LENGTHS_UM
            assert table.widths == devicedata.WIDTHS_UM


def test_every_table_says_generated(tables):
    for path in tables.glob("*.csv"):
        assert path.read_text().splitlines()[0] == devicedata.GENERATED


def test_generator_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DeviceDataError, match="PDK_ROOT is not set"):
        devicedata.generate(tmp_path, jobs=1)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(DeviceDataError, match="start-up file is missing"):
        devicedata.generate(tmp_path, jobs=1)


def test_failed_ngspice_run_fails_the_generator(tmp_path):
    wrong = corners.Corner("wrong", "xx", 1.2, 27)
    with pytest.raises(DeviceDataError, match="at wrong"):
        devicedata.generate(tmp_path, jobs=2, corner_list=[wrong])
    assert not list(tmp_path.glob("*.csv"))


# Sweep data from ngspice

def test_sweep_reads_each_vector():
    columns = devicedata.read_sweep(CASES / "sweep.txt", ["v(g)", "@n.xm1.nsg13_lv_nmos[ids]"], 2)
    assert columns["v(g)"] == [0.0, 0.025]
    assert columns["@n.xm1.nsg13_lv_nmos[ids]"][1] == pytest.approx(1.302219872713e-11)


@pytest.mark.parametrize("name, vectors, rows, message", [
    ("sweep.txt", ["v(g)", "@n.xm2.nsg13_lv_nmos[ids]"], 2, "vectors missing"),
    ("sweep.txt", ["v(g)"], 3, "2 sweep points where 3"),
    ("sweep_short_row.txt", ["v(g)"], 2, "3 fields where the header has 4"),
    ("sweep_nan.txt", ["@n.xm1.nsg13_lv_nmos[ids]"], 2, "not a number"),
    ("absent.txt", ["v(g)"], 2, "no sweep data"),
])
def test_garbled_sweep_fails(name, vectors, rows, message):
    with pytest.raises(DeviceDataError, match=message):
        devicedata.read_sweep(CASES / name, vectors, rows)


def test_negative_pmos_current_fails():
    vgs, vds = devicedata.grid(devicedata.VGS_SWEEP), devicedata.grid(devicedata.VDS_SWEEP)
    steps = [(d, g) for d in vds for g in vgs]
    columns = {"v(g)": [-g for _, g in steps], "v(d)": [-d for d, _ in steps]}
    for index in range(1, len(devicedata.SIZES) + 1):
        for variable in devicedata.VARIABLES:
            columns[devicedata.vector(PMOS, index, variable)] = [1e-15] * len(steps)
    assert len(devicedata.tabulate(columns, PMOS)) == len(steps) * len(devicedata.SIZES)
    columns[devicedata.vector(PMOS, 3, "ids")][5] = -1e-6
    with pytest.raises(DeviceDataError, match="not positive"):
        devicedata.tabulate(columns, PMOS)


# Reading tables

def test_missing_table_fails(tmp_path):
    with pytest.raises(DeviceDataError, match="no such table"):
        devicedata.table(tmp_path, NMOS, "tt")


@pytest.mark.parametrize("name, message", [
    ("non_numeric.csv", "gm_id|id_per_um is not a number"),
    ("dropped_column.csv", "columns missing: gm_id"),
    ("no_generated_line.csv", "first line"),
    ("ragged.csv", "ragged grid"),
    ("ragged_widths.csv", "ragged grid: W = 2 um has another list of lengths"),
    ("empty.csv", "no rows"),
    ("old_format.csv", "no w_um column"),
])
def test_garbled_table_fails(name, message):
    with pytest.raises(DeviceDataError, match=message) as caught:
        devicedata.load(CASES / name)
    assert name in str(caught.value)


def test_table_under_another_device_name_fails(tables, tmp_path):
    shutil.copyfile(tables / f"{NMOS}_tt.csv", tmp_path / f"{PMOS}_tt.csv")
    with pytest.raises(DeviceDataError, match=f"holds {NMOS} at tt"):
        devicedata.table(tmp_path, PMOS, "tt")


def test_nmos_and_pmos_differ(tables):
    nmos = devicedata.table(tables, NMOS, "tt").point(**BIAS)
    pmos = devicedata.table(tables, PMOS, "tt").point(**BIAS)
    for key in devicedata.VALUES:
        assert abs(nmos[key] / pmos[key] - 1) > 0.05, key


# Lookups

@pytest.mark.parametrize("l_um, vds, vgs", [
    (0.13, 0.6, 1.2 + 0.001),
    (0.13, 0.6, -0.001),
    (0.13, 0.099, 0.6),
    (0.13, 1.201, 0.6),
    (0.14, 0.6, 0.6),
])
def test_point_outside_the_sweep_is_refused(tables, l_um, vds, vgs):
    with pytest.raises(DeviceDataError):
        nmos_tt(tables).point(l_um, vds, vgs)


@pytest.mark.parametrize("l_um, vds, vgs", [
    (0.13, 0.1, 0.0), (0.13, 1.2, 1.2), (1.0, 0.1, 1.2), (1.0, 1.2, 0.0),
])
def test_point_at_the_grid_edges_is_accepted(tables, l_um, vds, vgs):
    for device in devicedata.DEVICES:
        found = devicedata.table(tables, device, "tt").point(l_um, vds, vgs)
        assert found["id_per_um"] > 0 and found["cg_per_um"] > 0


def test_point_between_grid_points_is_linear(tables):
    table = nmos_tt(tables)
    low, high = table.point(0.13, 0.6, 0.6), table.point(0.13, 0.6, 0.625)
    middle = table.point(0.13, 0.6, 0.6125)
    for key in devicedata.VALUES:
        assert middle[key] == pytest.approx((low[key] + high[key]) / 2)


@pytest.mark.parametrize("device", devicedata.DEVICES)
def test_density_just_past_the_range_is_refused(tables, device):
    table = devicedata.table(tables, device, "tt")
    low, high = table.density_range(0.13, 0.6)
    assert table.at_density(0.13, 0.6, low)["vgs"] == pytest.approx(0.0, abs=1e-9)
    assert table.at_density(0.13, 0.6, high)["vgs"] == pytest.approx(1.2, abs=1e-9)
    for density in (low * 0.999, high * 1.001):
        with pytest.raises(DeviceDataError, match="outside"):
            table.at_density(0.13, 0.6, density)


@pytest.mark.parametrize("device", devicedata.DEVICES)
def test_gmid_just_past_the_range_is_refused(tables, device):
    table = devicedata.table(tables, device, "tt")
    low, high = table.gmid_range(0.13, 0.6)
    assert table.at_gmid(0.13, 0.6, low)["vgs"] == pytest.approx(1.2, abs=1e-9)
    assert table.at_gmid(0.13, 0.6, high)["gm_id"] == pytest.approx(high)
    for gm_id in (low * 0.999, high * 1.001):
        with pytest.raises(DeviceDataError, match="outside"):
            table.at_gmid(0.13, 0.6, gm_id)


@pytest.mark.parametrize("device", devicedata.DEVICES)
@pytest.mark.parametrize("vds, vgs", [(0.6, 0.6), (0.65, 0.31), (0.65, 0.51), (1.15, 0.8)])
def test_lookups_round_trip(tables, device, vds, vgs):
    table = devicedata.table(tables, device, "tt")
    found = table.point(0.13, vds, vgs)
    assert table.at_density(0.13, vds, found["id_per_um"])["vgs"] == pytest.approx(vgs, abs=1e-3)
    assert table.at_gmid(0.13, vds, found["gm_id"])["vgs"] == pytest.approx(vgs, abs=1e-3)


def test_current_floor_limits_every_lookup():
    table = devicedata.load(CASES / "small.csv")
    assert devicedata.ID_FLOOR > 5e-16
    with pytest.raises(DeviceDataError, match="below the floor"):
        table.point(0.13, 0.5, 0.0)
    assert table.point(0.13, 0.6, 0.0)["gm_id"] == 29

    # The floor bounds the density range at vds 0.5, the lowest point at 0.6
    assert table.density_range(0.13, 0.5) == (devicedata.ID_FLOOR, 1e-6)
    assert table.density_range(0.13, 0.6) == (2e-15, 2e-6)

    # The gm/ID search stops at the floor at vds 0.5 and at the weak-inversion peak at 0.6
    assert table.gmid_range(0.13, 0.5) == (10, 31)
    assert table.gmid_range(0.13, 0.6) == (10, 31)
    for vds in (0.5, 0.6):
        with pytest.raises(DeviceDataError, match="outside"):
            table.at_gmid(0.13, vds, 31.5)
    assert table.at_gmid(0.13, 0.6, 30)["vgs"] == pytest.approx(0.1 + 0.1 / 3)


def test_current_that_does_not_rise_is_refused():
    table = devicedata.load(CASES / "not_rising.csv")
    table.at_density(0.13, 0.5, 1e-8)
    with pytest.raises(DeviceDataError, match="does not rise"):
        table.at_density(0.13, 0.6, 1e-8)


# Cross-checks against a second simulation

@pytest.mark.parametrize("device", devicedata.DEVICES)
def test_gmid_matches_the_slope_of_the_current(tables, device):
    table = devicedata.table(tables, device, "tt")
    l_um, vds, vgs = BIAS["l_um"], BIAS["vds"], BIAS["vgs"]
    found = table.point(l_um, vds, vgs)
    slope = (table.point(l_um, vds, vgs + 0.025)["id_per_um"]
             - table.point(l_um, vds, vgs - 0.025)["id_per_um"]) / 0.05
    assert slope / found["id_per_um"] == pytest.approx(found["gm_id"], rel=0.05)


@pytest.mark.parametrize("device", devicedata.DEVICES)
def test_gds_matches_the_slope_of_the_current(tables, device):
    table = devicedata.table(tables, device, "tt")
    l_um, vds, vgs = BIAS["l_um"], BIAS["vds"], BIAS["vgs"]
    slope = (table.point(l_um, vds + 0.1, vgs)["id_per_um"]
             - table.point(l_um, vds - 0.1, vgs)["id_per_um"]) / 0.2
    assert slope == pytest.approx(table.point(**BIAS)["gds_per_um"], rel=0.10)


@pytest.mark.parametrize("device", devicedata.DEVICES)
def test_capacitances_match_an_ac_run(tables, capacitance, device):
    found = devicedata.table(tables, device, "tt").point(**BIAS)
    measured = capacitance[device]
    assert found["cg_per_um"] == pytest.approx(measured["cg_ac"], rel=0.05)
    assert found["cd_per_um"] == pytest.approx(measured["cd_ac"], rel=0.10)
    assert found["cgd_per_um"] == pytest.approx(measured["cgd_ac"], rel=0.10)
    assert found["cdg_per_um"] == pytest.approx(measured["cdg_ac"], rel=0.10)


# Corners

def test_corners_follow_the_file_order():
    found = corners.load(CASES / "corners.toml")
    assert found == [("tt", "tt", 1.2, 27), ("ss_cold", "ss", 1.2, -40)]
    assert [corner.name for corner in corners.load()][:2] == ["tt", "ss_cold"]


@pytest.mark.parametrize("name, message", [
    ("absent.toml", "no such limits file"),
    ("corners_none.toml", r"no \[\[corner\]\] entries"),
    ("corners_no_name.toml", "corner 2 lacks name"),
    ("corners_no_process.toml", r"corner 2 \(ss_cold\) lacks process"),
    ("corners_no_vdd.toml", r"corner 2 \(ss_cold\) lacks vdd"),
    ("corners_no_temp.toml", r"corner 2 \(ss_cold\) lacks temp"),
    ("corners_process_xx.toml", "unknown process 'xx'"),
])
def test_bad_corners_fail(name, message):
    with pytest.raises(CornerError, match=message):
        corners.load(CASES / name)


def test_corner_by_name():
    assert corners.named("ss_cold", CASES / "corners.toml").temp == -40
    with pytest.raises(CornerError, match="no corner nocorner in the specification"):
        corners.named("nocorner", CASES / "corners.toml")


# Lookups between the swept lengths

@pytest.fixture(scope="module")
def two_lengths():
    return devicedata.table(CASES / "two_lengths", "sg13_lv_nmos", "tt")


def test_between_interpolates_current_in_inverse_length_and_capacitance_in_length(two_lengths):
    # L = 0.6 um lies a third of the way from 0.5 to 1.0 um in 1/L and a fifth in L
    point = two_lengths.between(0.6, 1.2, 1.2)
    assert point["id_per_um"] == pytest.approx(2.5e-6, rel=1e-9)
    assert point["gds_per_um"] == pytest.approx(1e-7 - 0.5e-7 / 3, rel=1e-9)
    assert point["gm_id"] == pytest.approx(5.2, rel=1e-9)
    assert point["cg_per_um"] == pytest.approx(1.2e-15, rel=1e-9)
    assert point["cdg_per_um"] == pytest.approx(0.44e-15, rel=1e-9)


def test_between_at_a_swept_length_reads_the_table(two_lengths):
    assert two_lengths.between(1.0, 1.2, 1.2)["id_per_um"] == pytest.approx(1.5e-6, rel=1e-12)


@pytest.mark.parametrize("length", [0.3, 1.5])
def test_between_outside_the_swept_lengths_is_refused(two_lengths, length):
    with pytest.raises(DeviceDataError, match="outside the swept lengths"):
        two_lengths.between(length, 1.2, 1.2)


# Lookups at other widths

@pytest.fixture(scope="module")
def two_widths():
    return devicedata.table(CASES / "two_widths", NMOS, "tt")


def direct_vgs(folder, device, corner_name, w_um, l_um, vds, id_per_um):
    """The vgs at which one finger of w_um carries id_per_um, from its own DC sweep."""
    corner = corners.named(corner_name)
    folder = spicerun.kit_folder(folder)
    deck = folder / "vgs_at_density.sp"
    deck.write_text(netlist.environment(CASES).get_template("vgs_at_density.sp.j2").render(
        device=device, process=corner.process, temp=corner.temp, pmos=device == PMOS,
        width=f"{w_um:g}", length=f"{l_um:g}", vds=f"{vds:g}", current=f"{id_per_um * w_um:.6e}"))
    return spicerun.run(deck, folder, expect=("vgs_at",), kit=True)["vgs_at"]


def test_the_tables_hold_one_to_eight_microns():
    assert {1.0, 2.0, 4.0, 8.0} <= set(devicedata.WIDTHS_UM)
    assert devicedata.WIDTHS_UM == tuple(sorted(devicedata.WIDTHS_UM))


def test_every_lookup_defaults_to_one_micron(tables):
    table = nmos_tt(tables)
    assert table.point(**BIAS) == table.point(**BIAS, w_um=1.0)
    assert table.between(0.4, 0.6, 0.6) == table.between(0.4, 0.6, 0.6, w_um=1.0)
    assert table.at_density(0.13, 0.6, 1e-6) == table.at_density(0.13, 0.6, 1e-6, w_um=1.0)
    assert table.at_gmid(0.13, 0.6, 12) == table.at_gmid(0.13, 0.6, 12, w_um=1.0)


def test_width_between_swept_ones_is_linear_in_log_width(two_widths):
    # W = 2 um lies halfway from 1 to 4 um in log W, two thirds of the way in 1/W
    point = two_widths.point(0.5, 1.2, 1.2, w_um=2.0)
    assert point["id_per_um"] == pytest.approx(2.25e-6, rel=1e-9)
    assert point["gm_id"] == pytest.approx(6.5, rel=1e-9)
    assert point["cg_per_um"] == pytest.approx(1.3e-15, rel=1e-9)
    assert point["cd_per_um"] == pytest.approx(7.5e-16, rel=1e-9)
    assert two_widths.between(0.5, 1.2, 1.2, w_um=4.0)["id_per_um"] == pytest.approx(1.5e-6, rel=1e-12)
    assert two_widths.at_density(0.5, 1.2, 2.25e-6, w_um=2.0)["vgs"] == pytest.approx(1.2, abs=1e-9)


@pytest.mark.parametrize("w_um, held", [(0.15, 1.0), (1.0, 1.0), (2.5, 2.5), (4.0, 4.0), (6.0, 4.0)])
def test_a_finger_outside_the_axis_is_held_at_its_nearest_width(two_widths, w_um, held):
    print(f"W = {w_um} um on the axis {two_widths.widths} is read at {two_widths.held_width(w_um)} um")
    assert two_widths.held_width(w_um) == held


@pytest.mark.parametrize("w_um", [0.5, 0.999, 8.001, 16.0, float("nan")])
@pytest.mark.parametrize("lookup", [
    lambda table, w_um: table.point(0.13, 0.6, 0.6, w_um=w_um),
    lambda table, w_um: table.between(0.4, 0.6, 0.6, w_um=w_um),
    lambda table, w_um: table.at_density(0.13, 0.6, 1e-6, w_um=w_um),
    lambda table, w_um: table.at_gmid(0.13, 0.6, 12, w_um=w_um),
    lambda table, w_um: table.density_range(0.13, 0.6, w_um=w_um),
    lambda table, w_um: table.gmid_range(0.13, 0.6, w_um=w_um),
])
def test_width_outside_the_axis_is_refused(tables, lookup, w_um):
    with pytest.raises(DeviceDataError, match=r"outside the swept widths \(1, 2, 4, 8 um\)"):
        lookup(nmos_tt(tables), w_um)


@pytest.mark.parametrize("l_um, id_per_um, w_um", [(1.0, 0.32e-6, 8.0), (0.5, 2.5e-6, 8.0),
                                                   (0.5, 2.5e-6, 5.5)])
def test_wide_nmos_vgs_matches_a_direct_run(tables, l_um, id_per_um, w_um):
    table = nmos_tt(tables)
    wide = table.at_density(l_um, 0.6, id_per_um, w_um=w_um)["vgs"]
    narrow = table.at_density(l_um, 0.6, id_per_um)["vgs"]
    direct = direct_vgs(tables / "direct" / f"l{l_um:g}_w{w_um:g}", NMOS, "tt", w_um, l_um, 0.6,
                        id_per_um)
    print(f"W = {w_um:g} um, L = {l_um:g} um at {id_per_um * 1e6:g} uA/um: table {wide * 1e3:.1f} mV, "
          f"direct run {direct * 1e3:.1f} mV, 1 um table {narrow * 1e3:.1f} mV")
    assert wide == pytest.approx(direct, abs=5e-3)

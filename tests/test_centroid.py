"""Common-centroid checks of the geometry test"""

import itertools

import klayout.db as kdb
import pytest

from iguardmatch import geomtest
from iguardmatch.layout import cells
from iguardmatch.layout.fingers import ArrayLayout, FingerArray
from iguardmatch.layout.geometry import Cell
from iguardmatch.geomtest import Gate, Report

# Test rows: NMOS fingers on a 1 um pitch, roomy enough to move a finger 0.5 um
WIDTH, LENGTH, PITCH, END = 500, 130, 1000, 500

# Diff pair A B B A, sharing the source between the halves
PAIR_GATES = ["INP", "INN", "INN", "INP"]
PAIR_DIFFUSIONS = ["D1", "S", "D2", "S", "D1"]
PAIR = ("nMOS INP (D1, S)", "nMOS INN (D2, S)")

# Mirror A B B A with a diode-connected reference
MIRROR_GATES = ["G", "G", "G", "G"]
MIRROR_DIFFUSIONS = ["G", "S", "OUT", "S", "G"]
MIRROR = ("nMOS G (G, S)", "nMOS G (OUT, S)")


# Cascode mirror in two rows of D O D R D O D: the reference (gate X, diffusions
# X and S) and output (gate X, diffusions Y and S) below, their cascodes (gate
# IN, diffusions IN and X, and OUT and Y) above. X and Y carry no label and are
# joined by wires, so klayout names them itself.
UPPER_Y = 2000
LOWER_GATES = ["VSS", "X", "VSS", "X", "VSS", "X", "VSS"]
LOWER_DIFFUSIONS = ["VSS", "Y", "S", "X", "S", "S", "Y", "VSS"]
UPPER_GATES = ["VSS", "IN", "VSS", "IN", "VSS", "IN", "VSS"]
UPPER_DIFFUSIONS = ["VSS", "OUT", "Y", "X", "IN", "Y", "OUT", "VSS"]
INTERNAL = ("X", "Y")
UPPER_GROUP = "nMOS gate IN"


def with_dummies(gates, diffusions):
    return ["VSS"] + gates + ["VSS"], ["VSS"] + diffusions + ["VSS"]


def finger_xs(count, shifts):
    return [k * PITCH + shifts.get(k, 0) for k in range(count)]


def diffusion_middles(xs):
    """Centres of the diffusion strips of a row, on the grid."""
    edges = [xs[0] - END] + [e for x in xs for e in (x, x + LENGTH)] + [xs[-1] + LENGTH + END]
    return [(edges[2 * k] + edges[2 * k + 1]) // 2 // 5 * 5 for k in range(len(xs) + 1)]


def draw_row(cell, gate_nets, diffusion_nets, y=0, shifts=None, hidden=()):
    """Draw one row of fingers; shifts moves single fingers along the row, in nm, and
    nets in hidden get no label."""
    assert len(diffusion_nets) == len(gate_nets) + 1
    xs = finger_xs(len(gate_nets), shifts or {})
    left, right = xs[0] - END, xs[-1] + LENGTH + END
    cell.add("ndiff", left, y, right, y + WIDTH)

    # Contact each diffusion region and label its strip off the cut
    for middle, net in zip(diffusion_middles(xs), diffusion_nets):
        cell.add("ndc", middle - 80, y + 170, middle + 80, y + 330)
        cell.add("m1", middle - 130, y + 120, middle + 130, y + 380)
        if net not in hidden:
            cell.label(net, "m1", middle, y + 355)

    # Give each finger its own poly pad, contact and label below the row
    for x, net in zip(xs, gate_nets):
        cell.add("poly", x, y - 300, x + LENGTH, y + WIDTH + 180)
        cell.add("poly", x - 85, y - 600, x + 215, y - 300)
        cell.add("pc", x - 15, y - 530, x + 145, y - 370)
        cell.add("m1", x - 65, y - 580, x + 195, y - 320)
        if net not in hidden:
            cell.label(net, "m1", x + 65, y - 345)
    nets = set(cell.ports) | set(gate_nets) | set(diffusion_nets)
    cell.ports = sorted(nets - set(hidden))
    return cell


def declare(*rows):
    """Schematic entries of hand-drawn rows, given as (gate nets, diffusion nets)."""
    return [dict(name=f"XM{n}", d=diffusions[k + 1], g=gate, s=diffusions[k], b="VSS",
                 model="sg13_lv_nmos", w=WIDTH, l=LENGTH, m=1)
            for n, (gates, diffusions) in enumerate(rows)
            for k, gate in enumerate(gates)]


def one_row(name, gate_nets, diffusion_nets, shifts=None):
    return draw_row(Cell(name), gate_nets, diffusion_nets, shifts=shifts)


def check(draw, cell, centroid=True, **options):
    report = geomtest.check(draw(cell), centroid=centroid, **options)
    print(geomtest.summary(report))
    return report


def device_failures(report):
    return [f for f in report.failures if f.startswith("centroids of")]


def dummy_failures(report):
    return [f for f in report.failures if "dummy gates lies" in f]


# Drawn cells

@pytest.mark.parametrize("shift, passes", [(0, True), (10, True), (15, False), (20, False)])
def test_pair_centroids_one_grid_apart(draw, shift, passes):
    print(f"drawing a pair with one INP finger moved {shift} nm")
    cell = one_row(f"igm_cc_pair_{shift}", PAIR_GATES, PAIR_DIFFUSIONS, shifts={0: shift})
    report = check(draw, cell)
    assert len(report.centroids) == 2
    if passes:
        assert not report.failures
        return
    assert len(report.failures) == 1
    message = device_failures(report)[0]
    assert all(name in message for name in PAIR)
    assert f"{shift / 2:.1f} nm apart" in message


def test_mirror_keeps_its_halves_apart(draw):
    print("drawing a 1:1 mirror in common centroid")
    gates, diffusions = with_dummies(MIRROR_GATES, MIRROR_DIFFUSIONS)
    report = check(draw, one_row("igm_cc_mirror", gates, diffusions), dummies=True)
    assert not report.failures
    assert sorted(geomtest.device_name(key) for key in report.centroids) == sorted(MIRROR)


def test_mirror_with_shifted_output_finger_fails(draw):
    print("drawing the mirror with one output finger moved 0.5 um")
    gates, diffusions = with_dummies(MIRROR_GATES, MIRROR_DIFFUSIONS)
    cell = one_row("igm_cc_mirror_shifted", gates, diffusions, shifts={2: 500})
    report = check(draw, cell, dummies=True)
    message = device_failures(report)[0]
    assert all(name in message for name in MIRROR)
    assert "250.0 nm apart" in message


@pytest.mark.parametrize("move, passes", [(10, True), (15, False), (20, False)])
def test_end_dummy_moved_outwards(draw, move, passes):
    print(f"drawing a pair with its last dummy moved out {move} nm")
    gates, diffusions = with_dummies(PAIR_GATES, PAIR_DIFFUSIONS)
    cell = one_row(f"igm_cc_dummy_{move}", gates, diffusions, shifts={len(gates) - 1: move})
    report = check(draw, cell, dummies=True)
    if passes:
        assert not report.failures
        return
    assert len(report.failures) == 1
    assert f"lies {move / 2:.1f} nm from the group's centroid" in dummy_failures(report)[0]


def test_end_dummy_removed(draw):
    print("drawing a pair with its last dummy left out")
    gates, diffusions = with_dummies(PAIR_GATES, PAIR_DIFFUSIONS)
    report = check(draw, one_row("igm_cc_dummy_gone", gates[:-1], diffusions[:-1]))
    assert "the last gate" in report.failures[0]
    assert "lies 2500.0 nm from the group's centroid" in dummy_failures(report)[0]


def test_dummy_between_devices_passes(draw):
    print("drawing D A B D B A D with a dummy in the middle")
    gates = ["VSS", "INP", "INN", "VSS", "INN", "INP", "VSS"]
    diffusions = ["VSS", "D1", "S", "D2", "D2", "S", "D1", "VSS"]
    report = check(draw, one_row("igm_cc_middle", gates, diffusions), dummies=True)
    assert not report.failures
    assert sorted(geomtest.device_name(key) for key in report.centroids) == sorted(PAIR)
    assert sum(g.dummy for g in report.gates) == 3


@pytest.mark.parametrize("shift, passes", [(0, True), (20, False)])
def test_two_row_quad(draw, shift, passes):
    print(f"drawing a two-row quad with one INN finger of the top row moved {shift} nm")
    cell = Cell(f"igm_cc_quad_{shift}")
    draw_row(cell, ["VSS", "INP", "INN", "VSS"], ["VSS", "D1", "S", "D2", "VSS"])
    draw_row(cell, ["VSS", "INN", "INP", "VSS"], ["VSS", "D2", "S", "D1", "VSS"], y=2000,
             shifts={1: shift})
    report = check(draw, cell, dummies=True)
    assert len(report.rows) == 2
    assert "centroid of nMOS INP (D1, S)" in geomtest.summary(report)
    if passes:
        assert not report.failures
        return
    assert f"{shift / 2:.1f} nm apart" in device_failures(report)[0]


def test_one_device_fails(draw, capsys):
    print("drawing a plain finger array and calling it common centroid")
    array = ArrayLayout(FingerArray("igm_cc_one", "n", 1000, 130, 2, 1, tap=True)).cell
    gds = draw(array)
    assert geomtest.main([str(gds)]) == 0
    assert geomtest.main([str(gds), "--centroid"]) == 1
    out = capsys.readouterr().out
    assert "called common centroid but yields 1 device(s)" in out
    assert out.rstrip().endswith("geometry test: FAIL")


def test_design_attribute_sets_the_check(draw, monkeypatch, capsys):
    print("checking drawn cells through a design list")
    good = one_row("igm_cc_good", PAIR_GATES, PAIR_DIFFUSIONS)
    bad = one_row("igm_cc_bad", PAIR_GATES, PAIR_DIFFUSIONS, shifts={0: 20})
    folder = draw(good).parent
    draw(bad)

    def designs(centroid):
        return [cells.Design(c.name, "test", c, "", guarded=False, dummies=False,
                             centroid=centroid,
                             devices=declare((PAIR_GATES, PAIR_DIFFUSIONS)))
                for c in (good, bad)]

    monkeypatch.setattr(cells, "load", lambda path: designs(False))
    assert geomtest.main(["--designs", "any.toml", "--gds-dir", str(folder)]) == 0
    monkeypatch.setattr(cells, "load", lambda path: designs(True))
    assert geomtest.main(["--designs", "any.toml", "--gds-dir", str(folder)]) == 1
    out = capsys.readouterr().out
    assert "PASS igm_cc_good" in out and "FAIL igm_cc_bad" in out
    assert "10.0 nm apart" in out


def test_missing_gds_fails_with_centroid(tmp_path, capsys):
    assert geomtest.main([str(tmp_path / "none.gds"), "--centroid"]) == 1
    assert "no such GDS file" in capsys.readouterr().out


# Cascode mirror, grouped by gate net

def cascode(name, lower=None, upper=None):
    """Draw the cascode mirror; lower and upper move single fingers of each row, in nm."""
    cell = Cell(name)
    pads = {"X": [], "Y": []}
    x_gates = []
    for y, gates, diffusions, shifts in ((0, LOWER_GATES, LOWER_DIFFUSIONS, lower or {}),
                                         (UPPER_Y, UPPER_GATES, UPPER_DIFFUSIONS, upper or {})):
        draw_row(cell, gates, diffusions, y=y, shifts=shifts, hidden=INTERNAL)
        xs = finger_xs(len(gates), shifts)
        x_gates += [x for x, net in zip(xs, gates) if net == "X"]
        for middle, net in zip(diffusion_middles(xs), diffusions):
            if net in pads:
                pads[net].append((middle, y))

    # Join X on Metal1 below the lower row, up to every X gate pad and diffusion
    spans = [(x - 65, x + 195) for x in x_gates] + [(m - 130, m + 130) for m, _ in pads["X"]]
    cell.add("m1", min(a for a, _ in spans), -1000, max(b for _, b in spans), -800)
    for x in x_gates:
        cell.add("m1", x - 65, -800, x + 195, -580)
    for middle, y in pads["X"]:
        cell.add("m1", middle - 130, -1000, middle + 130, y + 380)

    # Join Y on Metal2 between the rows, with Via1 on each diffusion contact
    middles = [m for m, _ in pads["Y"]]
    cell.add("m2", min(middles) - 130, 900, max(middles) + 130, 1160)
    for middle, y in pads["Y"]:
        cell.add("via1", middle - 100, y + 150, middle + 100, y + 350)
        cell.add("m2", middle - 130, min(y + 120, 900), middle + 130, max(y + 380, 1160))
    return cell


def cascode_groups(report):
    """The device keys of the lower (gate X) and the upper (gate IN) group."""
    assert len(report.groups) == 2, report.groups
    upper = report.groups[UPPER_GROUP]
    (lower,) = [keys for name, keys in report.groups.items() if name != UPPER_GROUP]
    assert len(lower) == 2 and len(upper) == 2
    return lower, upper


def names_group(message, keys):
    devices = all(geomtest.device_name(key) in message for key in keys)
    return devices and f"on gate net {keys[0][1]}" in message


def test_cascode_mirror_groups_by_gate(draw):
    print("drawing the two-row cascode mirror, rows D O D R D O D")
    gds = draw(cascode("igm_cc_cascode"))
    report = geomtest.check(gds, dummies=True, centroid="gate")
    print(geomtest.summary(report))
    assert not report.failures
    lower, upper = cascode_groups(report)
    assert lower[0][1].startswith("$")
    assert f"  {UPPER_GROUP}:" in geomtest.summary(report)

    print("checking the same cell as one group")
    report = geomtest.check(gds, dummies=True, centroid=True)
    print(geomtest.summary(report))
    assert len(report.failures) == 1
    assert "2000.0 nm apart" in report.failures[0]
    assert "(4 of 6 device pairs beyond it)" in report.failures[0]


@pytest.mark.parametrize("row", ["lower", "upper"])
@pytest.mark.parametrize("shift, passes", [(10, True), (15, False)])
def test_cascode_output_finger_moved(draw, row, shift, passes):
    print(f"drawing the cascode mirror with one output finger of the {row} row moved {shift} nm")
    cell = cascode(f"igm_cc_cascode_{row}_{shift}", **{row: {1: shift}})
    report = check(draw, cell, centroid="gate", dummies=True)
    lower, upper = cascode_groups(report)
    if passes:
        assert not report.failures
        return
    assert len(report.failures) == 1
    message = device_failures(report)[0]
    assert names_group(message, lower if row == "lower" else upper)
    assert f"{shift / 2:.1f} nm apart" in message


@pytest.mark.parametrize("lower_shift, upper_shift", [(15, 25), (25, 15)])
def test_cascode_wider_group_reported_first(draw, lower_shift, upper_shift):
    print(f"drawing the cascode mirror with output fingers moved {lower_shift} nm (lower) "
          f"and {upper_shift} nm (upper)")
    # Move the rows apart in opposite directions, so the dummies stay on the mean
    cell = cascode(f"igm_cc_cascode_{lower_shift}_{upper_shift}",
                   lower={1: lower_shift}, upper={5: -upper_shift})
    report = check(draw, cell, centroid="gate", dummies=True)
    lower, upper = cascode_groups(report)
    messages = device_failures(report)
    assert len(report.failures) == len(messages) == 2
    wider, narrower = (lower, upper) if lower_shift > upper_shift else (upper, lower)
    assert names_group(messages[0], wider)
    assert names_group(messages[1], narrower)
    assert f"{max(lower_shift, upper_shift) / 2:.1f} nm apart" in messages[0]
    assert f"{min(lower_shift, upper_shift) / 2:.1f} nm apart" in messages[1]


def test_gate_mode_without_a_shared_gate_fails(draw):
    print("drawing a pair A B B A, whose gate nets hold one device each")
    gds = draw(one_row("igm_cc_by_gate_pair", PAIR_GATES, PAIR_DIFFUSIONS))
    assert not geomtest.check(gds, centroid=True).failures
    report = geomtest.check(gds, centroid="gate")
    print(geomtest.summary(report))
    assert report.failures == ["called common centroid by gate but no gate net holds two "
                               "devices (2 device(s) on 2 gate net(s))"]


def test_unknown_centroid_mode_fails(draw):
    gds = draw(cascode("igm_cc_cascode_mode"))
    for mode in ("gates", "ALL", "", None, 0, 1):
        print(f"checking the cascode mirror with centroid={mode!r}")
        report = geomtest.check(gds, centroid=mode)
        print(geomtest.summary(report))
        assert report.failures == [f"unknown centroid mode {mode!r}; known: False, True, "
                                   "'all', 'gate' or a dict of groups"]


def test_cli_selects_the_centroid_mode(draw, capsys):
    print("checking the cascode mirror and a pair through the command line")
    mirror = str(draw(cascode("igm_cc_cascode_cli")))
    pair = str(draw(one_row("igm_cc_pair_cli", PAIR_GATES, PAIR_DIFFUSIONS)))
    assert geomtest.main([mirror]) == 0
    assert geomtest.main([mirror, "--centroid"]) == 1
    assert geomtest.main([mirror, "--centroid-by-gate"]) == 0
    assert geomtest.main([pair, "--centroid"]) == 0
    assert geomtest.main([pair, "--centroid-by-gate"]) == 1
    out = capsys.readouterr().out
    print(out)
    assert out.count("2000.0 nm apart") == 1
    assert out.count("called common centroid by gate but") == 1
    with pytest.raises(SystemExit):
        geomtest.main([mirror, "--centroid", "--centroid-by-gate"])


def test_design_attribute_selects_gate_mode(draw, monkeypatch, capsys):
    print("checking cascode mirrors through a design list in gate mode")
    good = cascode("igm_cc_cascode_good")
    bad = cascode("igm_cc_cascode_bad", lower={1: 20})
    folder = draw(good).parent
    draw(bad)

    def designs(centroid):
        rows = ((LOWER_GATES, LOWER_DIFFUSIONS), (UPPER_GATES, UPPER_DIFFUSIONS))
        return [cells.Design(c.name, "test", c, "", guarded=False, dummies=True,
                             centroid=centroid, devices=declare(*rows))
                for c in (good, bad)]

    for centroid, status in ((False, 0), ("gate", 1), (True, 1), ("gates", 1)):
        monkeypatch.setattr(cells, "load", lambda path: designs(centroid))
        assert geomtest.main(["--designs", "any.toml", "--gds-dir", str(folder)]) == status
        out = capsys.readouterr().out
        print(out)
        if centroid == "gate":
            assert "PASS igm_cc_cascode_good" in out and "FAIL igm_cc_cascode_bad" in out
            assert "10.0 nm apart" in out
        if centroid == "gates":
            assert out.count("unknown centroid mode 'gates'") == 2


# Gates without a drawing

def gate(net, x0, y0, x1=None, y1=None, drain="D", row=0):
    """An NMOS gate from its box in nm; the rail net makes it a dummy."""
    box = kdb.Box(x0, y0, x0 + LENGTH if x1 is None else x1, y0 + WIDTH if y1 is None else y1)
    return Gate("n", box, net, (drain, "S"), row=row, dummy=net == "VSS")


def report_of(*gates):
    report = Report("synthetic")
    report.gates = list(gates)
    return report


@pytest.mark.parametrize("moved, passes", [
    (gate("B", 5, 0), True),                    # one grid along x
    (gate("B", 0, -5), True),                   # one grid along y
    (gate("B", 3, 4), True),                    # 3, 4, 5 nm
    (gate("B", 4, 4), False),                   # 5.7 nm
    (gate("B", 0, 6), False),
    (gate("B", 2, 0, 137), True),               # centre 69.5 against 65, 4.5 nm
    (gate("B", 3, 0, 138), False),              # 5.5 nm, two half-nm centres
])
def test_one_grid_is_decided_exactly(moved, passes):
    report = report_of(gate("A", 0, 0), moved)
    geomtest.check_centroid(report)
    print(report.failures)
    assert not report.failures if passes else len(report.failures) == 1


def test_centroid_weights_gates_by_area():
    # A's fingers have centres 65 and 425 nm and areas 1:2, so 305 nm, not 245 nm
    report = report_of(gate("A", 0, 0), gate("A", 295, 0, x1=555), gate("B", 240, 0))
    geomtest.check_centroid(report)
    print(report.failures)
    assert report.centroids[("n", "A", ("D", "S"))] == (305, 250)
    assert not report.failures


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_largest_distance_in_any_order(order):
    # Centroids at 0, 10 and 30 nm: the worst pair is A and C
    devices = [gate("A", 0, 0), gate("B", 10, 0), gate("C", 30, 0)]
    report = report_of(*(devices[k] for k in order))
    geomtest.check_centroid(report)
    print(order, report.failures)
    assert len(report.failures) == 1
    message = report.failures[0]
    assert "nMOS A (D, S)" in message and "nMOS C (D, S)" in message
    assert "30.0 nm apart" in message and "(3 of 3 device pairs" in message


@pytest.mark.parametrize("dummies, passes", [
    ([gate("VSS", -500, 0), gate("VSS", 510, 0)], True),     # 5 nm off
    ([gate("VSS", -500, 0), gate("VSS", 520, 0)], False),    # 10 nm off
    ([gate("VSS", -520, 0), gate("VSS", 500, 0)], False),
    ([gate("VSS", 0, -10)], False),
    ([], True),
])
def test_dummy_centroid_against_the_group(dummies, passes):
    report = report_of(gate("A", 0, 0), gate("B", 0, 0, drain="D2"), *dummies)
    geomtest.check_centroid(report)
    print(report.failures)
    if passes:
        assert not report.failures
    else:
        assert "dummy gates lies 10.0 nm from the group's centroid" in report.failures[0]


@pytest.mark.parametrize("gates, count", [
    ([gate("A", 0, 0), gate("A", 500, 0)], 1),
    ([gate("VSS", 0, 0)], 0),
])
def test_fewer_than_two_devices_fails(gates, count):
    report = report_of(*gates)
    geomtest.check_centroid(report)
    assert report.failures == [f"called common centroid but yields {count} device(s)"]


def test_dummy_in_no_row_fails():
    # Every gate lies on Activ, so a drawn cell always gives it a row
    report = report_of(gate("VSS", 0, 0), gate("VSS", 500, 0, row=-1), gate("A", 1000, 0))
    geomtest.check_dummy_rows(report)
    assert len(report.failures) == 1
    assert "(0.565, 0.250) um on net VSS belongs to no row" in report.failures[0]


# Gate groups without a drawing

def on_gate(drain, x0, y0=0, net="G"):
    return gate(net, x0, y0, drain=drain)


@pytest.mark.parametrize("moved, passes", [
    (on_gate("D2", 5), True),
    (on_gate("D2", 0, -5), True),
    (on_gate("D2", 3, 4), True),
    (on_gate("D2", 4, 4), False),
    (on_gate("D2", 6), False),
])
def test_gate_group_one_grid_is_decided_exactly(moved, passes):
    report = report_of(on_gate("D1", 0), moved)
    geomtest.check_centroid(report, "gate")
    print(moved.box, report.failures)
    assert not report.failures if passes else len(report.failures) == 1


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_gate_group_largest_distance_in_any_order(order):
    # Centroids at 0, 10 and 30 nm on one gate net: the worst pair is D1 and D3
    devices = [on_gate("D1", 0), on_gate("D2", 10), on_gate("D3", 30)]
    report = report_of(*(devices[k] for k in order))
    geomtest.check_centroid(report, "gate")
    print(order, report.failures)
    assert len(report.failures) == 1
    message = report.failures[0]
    assert "nMOS G (D1, S)" in message and "nMOS G (D3, S)" in message
    assert "on gate net G lie 30.0 nm apart" in message and "(3 of 3 device pairs" in message


@pytest.mark.parametrize("order", list(itertools.permutations(range(4))))
def test_wider_gate_group_first_in_any_order(order):
    # Group G spreads 10 nm and group H 20 nm
    devices = [on_gate("D1", 0), on_gate("D2", 10),
               on_gate("D1", 0, 2000, net="H"), on_gate("D2", 20, 2000, net="H")]
    report = report_of(*(devices[k] for k in order))
    geomtest.check_centroid(report, "gate")
    print(order, report.failures)
    assert len(report.failures) == 2
    assert "on gate net H lie 20.0 nm apart" in report.failures[0]
    assert "on gate net G lie 10.0 nm apart" in report.failures[1]


def test_device_alone_on_its_gate_is_left_out():
    # The dummies sit on the mean of all three devices, at 1065 nm
    report = report_of(on_gate("D1", 0), on_gate("D2", 0), on_gate("D1", 3000, net="H"),
                       gate("VSS", -1000, 0), gate("VSS", 3000, 0))
    geomtest.check_centroid(report, "gate")
    text = geomtest.summary(report)
    print(text)
    assert not report.failures
    assert list(report.groups) == ["nMOS gate G"]
    assert "  alone on their gate nets:\n    centroid of nMOS H (D1, S)" in text


@pytest.mark.parametrize("gates, devices, nets", [
    ([gate("A", 0, 0), gate("B", 500, 0)], 2, 2),
    ([gate("A", 0, 0), gate("A", 500, 0)], 1, 1),
    ([gate("VSS", 0, 0)], 0, 0),
])
def test_no_shared_gate_fails(gates, devices, nets):
    report = report_of(*gates)
    geomtest.check_centroid(report, "gate")
    print(report.failures)
    assert report.failures == ["called common centroid by gate but no gate net holds two "
                               f"devices ({devices} device(s) on {nets} gate net(s))"]


def test_unknown_mode_is_refused():
    with pytest.raises(ValueError, match="unknown centroid mode 'rows'"):
        geomtest.check_centroid(report_of(on_gate("D1", 0), on_gate("D2", 0)), "rows")

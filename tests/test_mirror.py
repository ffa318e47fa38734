"""Current mirror generator and its schematic"""

import re
from collections import Counter
from fractions import Fraction

import pytest

from iguardmatch.layout import cells
from iguardmatch.layout.fingers import STRIP_WIDTH
from iguardmatch.layout.geometry import GeometryError
from iguardmatch.layout.mirror import Mirror, MirrorError, MirrorLayout, check_balance, schematic_devices
from iguardmatch.layout.pair import Pair, PairError, PairLayout
from iguardmatch.layout.rows import Device
from iguardmatch.layout.rules import GRID, rule

from rowtools import device_lines, held_dummies, row, symbols

ENTRY = dict(name="igm_t", generator="mirror", kind="n", w_um=1.0, l_um=0.13, fingers=2,
             ratio=2)

# Devices of the cascode row, whose sources are signal nets
CASCODES = {"R": Device("IN", "IN", "X"), "O": Device("IN", "OUT", "Y")}


def make(**changes):
    values = dict(name="igm_t", kind="n", w=1000, l=130, fingers=2, ratio=2)
    values.update(changes)
    return Mirror(**values)


def make_pair(**changes):
    values = dict(name="igm_t", kind="n", w=1000, l=130, fingers=4)
    values.update(changes)
    return Pair(**values)


# Refusals

@pytest.mark.parametrize("changes, message", [
    (dict(pattern="spiral"), "pattern must be one of interdigitated, centroid, not 'spiral'"),
    (dict(fingers=0), "fingers must be a whole number of at least 1, not 0"),
    (dict(fingers=1.5), "fingers must be a whole number of at least 1, not 1.5"),
    (dict(fingers=True), "fingers must be a whole number of at least 1, not True"),
    (dict(ratio=0), "ratio must be a whole number of at least 1, not 0"),
    (dict(ratio=2.5), "ratio must be a whole number of at least 1, not 2.5"),
    (dict(cascode="yes"), "cascode must be true or false, not 'yes'"),
    (dict(dummies=0), "needs at least one dummy at each end of every row, not 0"),
    (dict(shield=295), "the outer buses must be at least as tall as the inner ones (300 nm), "
                       "not 295 nm"),
    (dict(fingers=1, ratio=1), "give the reference an even finger count, for example 2 fingers"),
    (dict(order="ORX"), "order 'ORX' must hold only the letters R and O"),
    (dict(order="oro"), "order 'oro' must hold only the letters R and O"),
    (dict(order="OR"), "order OR gives 2 fingers to the reference and 2 to the output, "
                       "not 2 and 4"),
    (dict(order="RRO"), "order RRO gives 4 fingers to the reference and 2 to the output, "
                        "not 2 and 4"),
    (dict(order="ROO"), "order ROO puts the centroids of the reference and the output apart, "
                        "so it is no common centroid"),
])
def test_refused_parameters(changes, message):
    print(f"refusing {changes}")
    with pytest.raises(MirrorError, match=re.escape(message)):
        make(**changes)


def test_shield_off_grid():
    print("refusing a shield of 2002 nm")
    with pytest.raises(GeometryError, match=re.escape("igm_t shield height = 2002 nm is off "
                                                      "the 5 nm grid")):
        make(shield=2002)


def test_least_accepted_values():
    print("one finger, ratio 1, one dummy, a shield as tall as the buses")
    make(fingers=1, ratio=1, pattern="interdigitated")
    make(dummies=1)
    make(shield=300)


def test_order_apart_accepted_interdigitated():
    print("order ROO under interdigitated")
    p = make(order="ROO", pattern="interdigitated")
    assert p.unit_order() == "ROO"
    assert symbols(p.layout_rows()[0]) == "|RR.OO.OO|"


# Sizes of two-finger units that once were refused, (2, 1), (2, 3) and (6, 1), are now
# drawn in one-finger units; tests/test_repairs_layout.py holds them
@pytest.mark.parametrize("fingers, ratio", [(1, 1), (3, 1), (1, 3)])
def test_named_finger_count_is_accepted(fingers, ratio):
    print(f"centroid of {fingers} fingers at 1:{ratio}, then the count its refusal names")
    with pytest.raises(MirrorError, match="cannot share a centroid") as err:
        make(fingers=fingers, ratio=ratio)
    named = int(re.search(r"for example (\d+) fingers", str(err.value)).group(1))
    print(f"refusal names {named} fingers")
    make(fingers=named, ratio=ratio)


# Unit orders

@pytest.mark.parametrize("fingers, ratio, pattern, order", [
    # R 1 unit at 1, O 2 units at 0 and 2, both centred on 1
    (2, 2, "centroid", "ORO"),
    # R 2 units at 1 and 4, O 4 units at 0, 2, 3 and 5, both centred on 2.5
    (4, 2, "centroid", "OROORO"),
    # R 2 units at 1 and 2, O 2 units at 0 and 3, both centred on 1.5
    (4, 1, "centroid", "ORRO"),
    # R 1 unit at 2, O 4 units at 0, 1, 3 and 4, both centred on 2
    (2, 4, "centroid", "OOROO"),
    # One-finger units: R 1 unit at 1, O 2 units at 0 and 2, both centred on 1
    (1, 2, "centroid", "ORO"),
    # R 4 units at 1, 3, 4 and 6, O 4 units at 0, 2, 5 and 7, both centred on 3.5
    (8, 1, "centroid", "ORORRORO"),
    # One-finger units: R 3 units at 2, 4 and 6, O 6 units summing to 24, both centred on 4
    (3, 2, "centroid", "OOROROROO"),
    # One-finger units, R 3 and O 3 alternating, no centroid asked
    (3, 1, "interdigitated", "OROROR"),
    # R 1 unit, O 3 units, R in the third of four places
    (2, 3, "interdigitated", "OORO"),
])
def test_unit_order(fingers, ratio, pattern, order):
    print(f"order of {fingers} fingers at 1:{ratio}, {pattern}")
    p = make(fingers=fingers, ratio=ratio, pattern=pattern)
    assert p.unit_order() == order

    # Count the units of each device
    assert order.count("R") == fingers // p.unit
    assert order.count("O") == ratio * order.count("R")

    # Check the centroids of a common-centroid order
    if pattern == "centroid":
        places = {d: [k for k, letter in enumerate(order) if letter == d] for d in "RO"}
        centre = {d: Fraction(sum(k), len(k)) for d, k in places.items()}
        assert centre["R"] == centre["O"]


# Rows

MIRROR_ROW = ("|OO.RR.OO|", ["VSS", "S", "OUT", "S", "S", "IN", "S", "S", "OUT", "S", "VSS"])
CASCODE_LOWER = ("|OO.RR.OO|", ["VSS", "S", "Y", "S", "S", "X", "S", "S", "Y", "S", "VSS"])
CASCODE_UPPER = ("|OO.RR.OO|", ["Y", "Y", "OUT", "Y", "X", "IN", "X", "Y", "OUT", "Y", "Y"])


@pytest.mark.parametrize("changes, expected, tied", [
    (dict(), [MIRROR_ROW], [False]),
    (dict(cascode=True), [CASCODE_LOWER, CASCODE_UPPER], [False, True]),
    (dict(fingers=1, cascode=True), [
        ("|O.R.O|", ["VSS", "S", "Y", "X", "S", "Y", "S", "VSS"]),
        ("|O.R.O|", ["Y", "Y", "OUT", "IN", "X", "OUT", "Y", "Y"])], [False, True]),
])
def test_rows(changes, expected, tied):
    print(f"rows of {changes or 'the 1:2 mirror'}")
    p = make(**changes)
    rows = p.layout_rows()
    assert [(symbols(r), list(r.regions)) for r in rows] == [(g, r) for g, r in expected]
    assert [spec.tied for spec in p.row_specs()] == tied


def test_cascode_ends_on_unit_sources():
    print("outer regions of the 1:2 cascode mirror")
    p = make(cascode=True)
    specs, rows = p.row_specs(), p.layout_rows()

    # Check the lower row ends on the rail
    assert rows[0].regions[0] == rows[0].regions[-1] == p.rail

    # Check the upper row ends on its end units' sources
    upper, spec = rows[1], specs[1]
    assert upper.regions[0] == spec.devices[spec.order[0]].source
    assert upper.regions[-1] == spec.devices[spec.order[-1]].source
    assert p.rail not in upper.regions


# Balance

def test_output_sources_beside_the_rail_refused():
    print("balance of |OO.RR.OO| with the rail beyond the end dummies")
    p = make(cascode=True)
    gates, regions = CASCODE_UPPER
    untied = [p.rail] + regions[1:-1] + [p.rail]
    with pytest.raises(MirrorError, match="cannot be balanced") as err:
        check_balance(p, [row(gates, untied)], CASCODES)
    assert "dummy to rail" in str(err.value)


def test_tied_output_sources_pass():
    print("balance of |OO.RR.OO| tied")
    p = make(cascode=True)
    check_balance(p, [row(*CASCODE_UPPER)], CASCODES)


def test_pair_ends_beside_the_rail_refused():
    print("balance of the separate-source pair ABBA/ABBA")
    with pytest.raises(PairError, match="the pattern cannot be balanced") as err:
        make_pair(fingers=8, rows=2, source="separate", order="ABBA/ABBA")
    assert "dummy to rail" in str(err.value)


def test_pair_ends_shared_pass():
    print("balance of the separate-source pair AB/BA")
    p = make_pair(fingers=4, rows=2, source="separate", order="AB/BA")
    assert [spec.tied for spec in p.row_specs()] == [False, False]
    assert [symbols(r) for r in p.layout_rows()] == ["|AA.BB|", "|BB.AA|"]


def test_one_row_pair_drawn_tied():
    print("drawing the one-row separate-source pair")
    p = make_pair(source="separate")
    assert [spec.tied for spec in p.row_specs()] == [True]
    regions = p.layout_rows()[0].regions
    assert regions[0] == regions[-1] == "SA"
    assert p.rail not in regions

    # Check the outer strips start on the diffusion, not at the rail bar
    layout = PairLayout(p)
    place = layout.places[0]
    for x in (place.centres[0], place.centres[-1]):
        strips = [r for r in layout.cell.rects if r.layer == "m1"
                  and r.x0 == x - STRIP_WIDTH // 2 and r.width == STRIP_WIDTH]
        assert len(strips) == 1
        assert strips[0].y0 >= 0


# Schematic

@pytest.mark.parametrize("changes, devices", [
    (dict(), [("XR", "IN", "IN", "S", "VSS", 2), ("XO", "OUT", "IN", "S", "VSS", 4),
              ("XMD1", "S", "VSS", "S", "VSS", 2), ("XMD2", "S", "VSS", "VSS", "VSS", 2)]),
    (dict(cascode=True), [
        ("XR", "X", "X", "S", "VSS", 2), ("XO", "Y", "X", "S", "VSS", 4),
        ("XRC", "IN", "IN", "X", "VSS", 2), ("XOC", "OUT", "IN", "Y", "VSS", 4),
        ("XMD1", "S", "VSS", "S", "VSS", 2), ("XMD2", "S", "VSS", "VSS", "VSS", 2),
        ("XMD3", "X", "VSS", "Y", "VSS", 2), ("XMD4", "Y", "VSS", "Y", "VSS", 2)]),
    (dict(kind="p", l=500, ratio=4, cascode=True), [
        ("XR", "X", "X", "S", "VDD", 2), ("XO", "Y", "X", "S", "VDD", 8),
        ("XRC", "IN", "IN", "X", "VDD", 2), ("XOC", "OUT", "IN", "Y", "VDD", 8),
        ("XMD1", "S", "VDD", "S", "VDD", 4), ("XMD2", "S", "VDD", "VDD", "VDD", 2),
        ("XMD3", "X", "VDD", "Y", "VDD", 2), ("XMD4", "Y", "VDD", "Y", "VDD", 4)]),
])
def test_schematic_devices(changes, devices):
    print(f"schematic of {changes or 'the 1:2 mirror'}")
    p = make(**changes)
    assert device_lines(schematic_devices(p)) == devices

    # Count the held-off dummies against the rows
    held = sum(d["m"] for d in schematic_devices(p) if d["name"].startswith("XMD"))
    assert held == held_dummies(p)
    assert all(d["d"] != d["s"] or d["d"] != p.rail for d in schematic_devices(p))


@pytest.mark.parametrize("changes", [dict(fingers=1), dict(fingers=1, cascode=True),
                                     dict(dummies=2, cascode=True)])
def test_held_dummies_match_rows(changes):
    print(f"held-off dummies of {changes}")
    p = make(**changes)
    held = sum(d["m"] for d in schematic_devices(p) if d["name"].startswith("XMD"))
    assert held == held_dummies(p)


# Layout

def row_strips(cell, place):
    """Signal strips of one drawn row by their diffusion net, left to right."""
    half = STRIP_WIDTH // 2
    strips = []
    for x, net in zip(place.centres, place.regions):
        found = [r for r in cell.rects if r.layer == "m1" and r.x0 == x - half
                 and r.x1 == x + half and r.y1 == place.top]
        if found:
            strips.append((net, found[0]))
    return strips


@pytest.mark.parametrize("changes", [dict(), dict(cascode=True), dict(fingers=1),
                                     dict(kind="p", l=500, ratio=4, cascode=True)])
def test_reference_drain_tied_to_its_gate(changes):
    print(f"drawing {changes or 'the 1:2 mirror'} and following its drain strips")
    p = make(**changes)
    layout = MirrorLayout(p)
    assert len(layout.places) == len(p.row_specs())
    for spec, place in zip(p.row_specs(), layout.places):
        first = place.bars[0]
        reference, output = spec.devices["R"].drain, spec.devices["O"].drain
        strips = row_strips(layout.cell, place)
        assert sum(net == reference for net, _ in strips) == p.fingers // p.unit
        assert sum(net == output for net, _ in strips) == p.ratio * p.fingers // p.unit

        # Check each reference drain lands on the first gate bar
        for net, strip in strips:
            if net == reference:
                assert first[1] < strip.y0 < first[3]
                assert first[0] <= strip.x0 and strip.x1 <= first[2]

        # Check no output drain comes down to any gate bar
        for net, strip in strips:
            if net == output:
                assert strip.y0 > first[3] + GRID


@pytest.mark.parametrize("changes", [dict(), dict(cascode=True)])
def test_port_labels(changes):
    print(f"labels of {changes or 'the 1:2 mirror'}")
    cell = MirrorLayout(make(**changes)).cell
    assert cell.ports == ["IN", "OUT", "S"]
    assert Counter(label.text for label in cell.labels) == Counter(["IN", "OUT", "S"])
    cell.check_labels()


def test_pmos_rows_in_nwell():
    print("drawing the 1:4 PMOS cascode mirror")
    p = make(kind="p", l=500, ratio=4, cascode=True)
    rects = MirrorLayout(p).cell.rects
    wells = [r for r in rects if r.layer == "nwell"]
    diffusions = [r for r in rects if r.layer == "pdiff"]
    assert not [r for r in rects if r.layer == "ndiff"]
    assert len(diffusions) == 2

    # Check each row sits in a well with its enclosure
    margin = rule("NW.c")
    for d in diffusions:
        assert any(w.x0 <= d.x0 - margin and w.y0 <= d.y0 - margin and
                   d.x1 + margin <= w.x1 and d.y1 + margin <= w.y1 for w in wells)


# Cells

def write_design(tmp_path, entry):
    lines = ["[[cell]]"]
    for key, value in entry.items():
        text = f'"{value}"' if isinstance(value, str) else str(value).lower()
        lines.append(f"{key} = {text}")
    path = tmp_path / "mirror.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_design_entry_without_fingers(tmp_path):
    print("loading a mirror entry with no fingers")
    entry = {k: v for k, v in ENTRY.items() if k != "fingers"}
    with pytest.raises(GeometryError, match="igm_t: mirror entry has no fingers"):
        cells.load(write_design(tmp_path, entry))


@pytest.mark.parametrize("changes, centroid", [
    (dict(), "gate"),
    (dict(cascode=True), "gate"),
    (dict(pattern="interdigitated"), False),
])
def test_design_entry(tmp_path, changes, centroid):
    print(f"loading the mirror entry {changes or 'as it stands'}")
    designs = cells.load(write_design(tmp_path, dict(ENTRY, **changes)))
    assert len(designs) == 1
    design = designs[0]
    assert design.name == "igm_t"
    assert design.generator == "mirror"
    assert design.centroid == centroid and type(design.centroid) is type(centroid)
    assert design.guarded and design.dummies
    assert design.layout.ports == ["IN", "OUT", "S", "VSS"]
    assert ".subckt igm_t IN OUT S VSS" in design.netlist.splitlines()

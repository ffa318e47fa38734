"""Declared devices in the geometry test"""

from pathlib import Path

import klayout.db as kdb
import pytest

from iguardmatch import geomtest
from iguardmatch.geomtest import Declaration, Gate, Report
from iguardmatch.layout import cells
from iguardmatch.layout.fingers import STRIP_WIDTH, ArrayLayout, FingerArray, schematic_devices
from iguardmatch.layout.geometry import Rect

CASES = Path(__file__).parent / "cases" / "geomtest"
RAILS = {"n": {"VSS"}, "p": {"VDD"}}
PORTS = ("G", "D", "S", "VSS")


def design(name):
    return next(d for d in cells.load("designs/primitives.toml") if d.name == name)


def declaration(d):
    return Declaration(tuple(d.devices), tuple(d.layout.ports))


def check(draw, cell, declared, **options):
    report = geomtest.check(draw(cell), declared=declared, **options)
    print(geomtest.summary(report))
    return report


# Comparison on gates without a drawing

def entry(g, d, s, w=1000, l=130, m=1, model="sg13_lv_nmos"):
    return dict(name=f"XM{g}{d}{s}", d=d, g=g, s=s, b="VSS", model=model, w=w, l=l, m=m)


def gates(*fingers):
    """Gates from (gate, first, second, width, length) tuples, placed along a row."""
    return [Gate("n", kdb.Box(k * 1000, 0, k * 1000 + 130, 1000), g, (a, b), w=w, l=l)
            for k, (g, a, b, w, l) in enumerate(fingers)]


def compare(found, declared, ports=PORTS):
    report = Report("igm_case")
    report.gates = found
    geomtest.check_declared(report, Declaration(tuple(declared), ports), RAILS)
    for message in report.failures:
        print(f"  {message}")
    return report.failures


PAIR = [("G", "S", "D", 1000, 130), ("G", "D", "S", 1000, 130)]


def test_same_devices_pass():
    print("comparing two fingers with their declaration")
    assert compare(gates(*PAIR), [entry("G", "D", "S", m=2)]) == []


@pytest.mark.parametrize("found_w, declared_w", [(995, 1000), (1000, 995)])
def test_width_one_grid_off_fails(found_w, declared_w):
    print(f"comparing a finger of {found_w} nm with a declared {declared_w} nm")
    found = gates(PAIR[0], ("G", "D", "S", found_w, 130))
    failures = compare(found, [entry("G", "D", "S", w=declared_w, m=2)])
    assert len(failures) == 1
    assert f"{(1000 + found_w) * 1e-3:.3f} um wide" in failures[0]
    assert f"{2 * declared_w * 1e-3:.3f} um wide" in failures[0]


@pytest.mark.parametrize("found_l, declared_l", [(135, 130), (130, 135)])
def test_length_one_grid_off_fails(found_l, declared_l):
    print(f"comparing gates of {found_l} nm with a declared {declared_l} nm")
    found = gates(("G", "S", "D", 1000, found_l), ("G", "D", "S", 1000, found_l))
    failures = compare(found, [entry("G", "D", "S", l=declared_l, m=2)])
    assert len(failures) == 1
    assert f"L = {found_l * 1e-3:.3f} um, declared" in failures[0]


@pytest.mark.parametrize("found_count, declared_count", [(3, 2), (2, 3)])
def test_finger_count_differs(found_count, declared_count):
    print(f"comparing {found_count} fingers with {declared_count} declared")
    found = gates(*[("G", "S", "D", 1000, 130)] * found_count)
    failures = compare(found, [entry("G", "D", "S", m=declared_count)])
    assert failures == [f"nMOS G (D, S): found {found_count} finger(s), "
                        f"{found_count:.3f} um wide in all, L = 0.130 um, declared "
                        f"{declared_count} finger(s), {declared_count:.3f} um wide in all, "
                        "L = 0.130 um"]


def test_other_kind_fails():
    print("comparing an NMOS with a declared PMOS")
    failures = compare(gates(*PAIR), [entry("G", "D", "S", m=2, model="sg13_lv_pmos")])
    assert len(failures) == 2
    assert any("declared pMOS G (D, S)" in f and "not in the layout" in f for f in failures)
    assert any("found nMOS G (D, S)" in f and "does not declare" in f for f in failures)


def test_undeclared_device_fails_with_the_count():
    print("comparing a pair and an extra finger on another drain")
    found = gates(*PAIR, ("G", "S", "D2", 1000, 130))
    failures = compare(found, [entry("G", "D", "S", m=2)])
    assert failures[0] == "found 2 devices where the design declares 1"
    assert "found nMOS G (D2, S)" in failures[1]


def test_rail_dummies_are_left_out():
    print("comparing with an outer dummy on the rail alone, which LVS drops")
    found = gates(("VSS", "VSS", "VSS", 1000, 130), ("VSS", "VSS", "S", 1000, 130), *PAIR)
    declared = [entry("G", "D", "S", m=2), entry("VSS", "S", "VSS")]
    assert compare(found, declared) == []


def test_dummy_tied_between_units_fails():
    print("comparing a dummy between two units whose gate is tied to S on both sides")
    found = gates(*PAIR, ("S", "S", "S", 1000, 130), *PAIR)
    declared = [entry("G", "D", "S", m=4), entry("VSS", "S", "S")]
    failures = compare(found, declared)
    assert any("declared nMOS VSS (S, S)" in f and "not in the layout" in f for f in failures)
    assert any("found nMOS S (S, S)" in f and "as a dummy tied to S instead of the body "
               "rail VSS would be" in f for f in failures)


def test_internal_nets_are_matched():
    print("comparing a cascode with unlabelled internal nets named the other way round")
    found = gates(("B", "$2", "S", 1000, 130), ("B", "$5", "S", 1000, 130),
                  ("G", "$2", "B", 1000, 130), ("G", "$5", "D", 1000, 130))
    declared = [entry("B", "Y", "S"), entry("B", "X", "S"),
                entry("G", "Y", "B"), entry("G", "D", "X")]
    assert compare(found, declared, ports=("G", "B", "D", "S", "VSS")) == []
    print("and with the internal nets crossed between the rows")
    declared = [entry("B", "Y", "S"), entry("B", "X", "S"),
                entry("G", "X", "B"), entry("G", "D", "X")]
    assert compare(found, declared, ports=("G", "B", "D", "S", "VSS"))


@pytest.mark.parametrize("count, passes", [(6, True), (7, False)])
def test_internal_net_limit(count, passes):
    print(f"comparing a chain with {count} unlabelled internal nets")
    chain = ["S"] + [f"N{k}" for k in range(count)] + ["D"]
    found_chain = ["S"] + [f"${k}" for k in range(count)] + ["D"]
    found = gates(*[("G", a, b, 1000, 130) for a, b in zip(found_chain, found_chain[1:])])
    declared = [entry("G", b, a) for a, b in zip(chain, chain[1:])]
    failures = compare(found, declared)
    if passes:
        assert failures == []
    else:
        assert failures == [f"declared devices cannot be compared: {count} declared internal "
                            f"nets and {count} unlabelled nets are more than the 6 that can be "
                            "matched"]


@pytest.mark.parametrize("broken, cause", [
    (dict(model="nokit_nmos"), "unknown model 'nokit_nmos'"),
    (dict(m=0), "m = 0, not a whole number"),
    (dict(w="1u"), "w = '1u', not a whole number"),
    (dict(l=True), "l = True, not a whole number"),
    (dict(g=None), "a net that is not a name"),
])
def test_garbled_declaration_fails(broken, cause):
    print(f"comparing with a declaration garbled by {broken}")
    failures = compare(gates(*PAIR), [dict(entry("G", "D", "S", m=2), **broken)])
    assert len(failures) == 1
    assert failures[0].startswith("declared devices cannot be compared") and cause in failures[0]


def test_declaration_without_a_field_fails():
    print("comparing with a declared device that has no drain")
    broken = entry("G", "D", "S", m=2)
    del broken["d"]
    failures = compare(gates(*PAIR), [broken])
    assert failures == ["declared devices cannot be compared: declared device XMGDS has no d"]


# Drawn mutations of the sign-off cells

def test_source_strip_removed_fails_on_the_count(draw):
    print("drawing igm_fingers_p without the Metal1 strip of its first source")
    d = design("igm_fingers_p")
    cell = d.layout
    strip = min((r for r in cell.rects if r.layer == "m1" and r.width == STRIP_WIDTH
                 and r.y0 > 0), key=lambda r: r.x0)
    cell.rects = [r for r in cell.rects if not (r.layer in ("m1", "via1") and r.y1 > 0
                                                and strip.x0 <= r.x0 and r.x1 <= strip.x1)]
    report = check(draw, cell, declaration(d), dummies=True)
    assert "found 4 devices where the design declares 2" in report.failures


def test_sign_off_cell_passes_with_its_declaration(draw):
    print("drawing igm_fingers_n as designed")
    d = design("igm_fingers_n")
    report = check(draw, d.layout, declaration(d), dummies=True)
    assert report.failures == [] and report.declared == 2


def test_dummy_gate_tied_to_its_source_fails(draw):
    print("drawing igm_fingers_n with its left dummy gate tied to S instead of VSS")
    d = design("igm_fingers_n")
    cell = d.layout
    tie = Rect("m1", 45, -460, 535, -200)
    strip = Rect("m1", 555, 20, 765, 2050)
    assert tie in cell.rects and strip in cell.rects, "the drawing of igm_fingers_n changed"
    cell.rects.remove(tie)
    cell.add("m1", 275, -460, 765, -200)
    cell.add("m1", 555, -460, 765, 20)
    report = check(draw, cell, declaration(d), dummies=True)
    assert any("found nMOS S (S, VSS)" in f and "as a dummy tied to S instead of the body "
               "rail VSS would be" in f for f in report.failures)
    assert "found 3 devices where the design declares 2" in report.failures


def wrong_ring(band_only):
    """An NMOS array inside an n-well ring, with the well over all or under the band only."""
    inner = FingerArray("igm_case_wrong_ring_array", "n", 2000, 500, 2, 1, tap=False)
    array = ArrayLayout(inner)
    name = "igm_case_wrong_ring" + ("_band" if band_only else "")
    cell = cells.guard(name, array.cell, array.rail_columns, "nwell", {})
    if band_only:
        (well,) = [r for r in cell.rects if r.layer == "nwell"]
        cell.rects.remove(well)
        band = 780
        for box in ((well.x0, well.y0, well.x1, well.y0 + band),
                    (well.x0, well.y1 - band, well.x1, well.y1),
                    (well.x0, well.y0, well.x0 + band, well.y1),
                    (well.x1 - band, well.y0, well.x1, well.y1)):
            cell.add("nwell", *box)
    return cell, Declaration(tuple(schematic_devices(inner)), tuple(cell.ports))


def test_nmos_inside_nwell_ring_fails(draw):
    print("drawing an NMOS array inside an n-well ring whose well covers it")
    cell, declared = wrong_ring(band_only=False)
    report = check(draw, cell, declared, guarded=True, dummies=True)
    assert len(report.failures) == 4
    assert all("is n+ diffusion inside NWell, so it forms no NMOS or PMOS" in f
               for f in report.failures)


def test_nmos_inside_nwell_band_ring_fails(draw):
    print("drawing an NMOS array inside an n-well ring whose well lies under the band only")
    cell, declared = wrong_ring(band_only=True)
    report = check(draw, cell, declared, guarded=True, dummies=True)
    outside = [f for f in report.failures
               if "lies outside every closed substrate (p+) tap ring" in f]
    assert len(outside) == 4
    assert report.rings == {"n": 0, "p": 1}


# Design entries

@pytest.mark.parametrize("case, cause", [
    ("no_kind.toml", "cell igm_case_no_kind has no kind"),
    ("garbled_width.toml", "igm_case_garbled_width w_um = 'one' is not a number of microns"),
    ("no_name.toml", "cell entry 1 has no name"),
    ("encloses_number.toml", "cell igm_case_encloses_number has a value of the wrong kind"),
    ("cell_not_table.toml", "cell must be a list of [[cell]] tables"),
])
def test_garbled_design_entry_fails(tmp_path, capsys, case, cause):
    print(f"checking the design file {case}")
    assert geomtest.main(["--designs", str(CASES / case), "--gds-dir", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    print(out)
    assert cause in out and out.rstrip().endswith("geometry test: FAIL")


def test_missing_design_entry_fails(tmp_path, draw, capsys):
    print("checking a cell that the design file does not hold")
    folder = draw(design("igm_fingers_n").layout).parent
    assert geomtest.main(["--designs", "designs/primitives.toml", "--gds-dir", str(folder),
                          "--cell", "igm_fingers_n", "--cell", "igm_case_none"]) == 1
    out = capsys.readouterr().out
    print(out)
    assert "FAIL igm_case_none: designs/primitives.toml has no design entry" in out
    assert "PASS igm_fingers_n" in out


def test_design_without_devices_fails(tmp_path, monkeypatch, capsys):
    print("checking a design that declares no devices")
    d = design("igm_fingers_n")
    d.devices = None
    monkeypatch.setattr(cells, "load", lambda path: [d])
    assert geomtest.main(["--designs", "any.toml", "--gds-dir", str(tmp_path)]) == 1
    assert "igm_fingers_n: the design declares no devices" in capsys.readouterr().out

"""Finger array generator and its schematic"""

import pytest

from iguardmatch.layout import cells, fingers
from iguardmatch.layout.fingers import ArrayLayout, FingerArray, schematic_devices
from iguardmatch.netlist import render
from iguardmatch.layout.rules import RuleError


def array(**changes):
    values = dict(name="igm_t", kind="n", w=1000, l=130, fingers=4, dummies=1, tap=True)
    values.update(changes)
    return FingerArray(**values)


@pytest.mark.parametrize("field, good, bad, rule", [
    ("l", 130, 125, "Gat.a"),
    ("w", 150, 145, "Act.a"),
])
def test_sizes_at_and_past_each_rule(field, good, bad, rule):
    array(**{field: good})
    with pytest.raises(RuleError) as err:
        array(**{field: bad})
    assert err.value.rule == rule
    assert "SG13G2 Layout Rules" in str(err.value)


def test_width_below_activ_rule():
    with pytest.raises(RuleError) as err:
        array(w=145)
    assert err.value.rule == "Act.a"


def test_generators_without_pads_refuse_a_narrow_finger():
    fingers.check_contacts("igm_t", 300)
    with pytest.raises(RuleError) as err:
        fingers.check_contacts("igm_t", 295)
    assert err.value.rule == "Cnt.c"


@pytest.mark.parametrize("w", [150, 295])
def test_narrow_finger_has_contact_pads(w):
    print(f"drawing four fingers of {w} nm")
    cell = ArrayLayout(array(w=w, l=500)).cell
    diffs = [r for r in cell.rects if r.layer == "ndiff"]
    pads = [r for r in diffs if r.height == 300]
    contacts = [r for r in cell.rects if r.layer == "ndc"]
    polys = [r for r in cell.rects if r.layer == "poly" and r.width == 500 and r.y1 > w]

    # One pad a contact, each holding its contact with Cnt.c all round
    assert len(pads) == len(contacts) == 7
    for pad, cut in zip(sorted(pads, key=lambda r: r.x0), sorted(contacts, key=lambda r: r.x0)):
        assert cut.x0 - pad.x0 == cut.y0 - pad.y0 == pad.x1 - cut.x1 == pad.y1 - cut.y1 == 70

    # Every pad keeps Gat.d from every gate, so the pitch is l + 2 * (70 + 70) + 160
    gaps = [max(g.x0 - pad.x1, pad.x0 - g.x1) for pad in pads for g in polys]
    assert min(gaps) == 70
    xs = sorted(g.x0 for g in polys)
    assert {b - a for a, b in zip(xs, xs[1:])} == {500 + 2 * 140 + 160}


def test_wide_finger_keeps_its_pitch():
    cell = ArrayLayout(array(w=300, l=500)).cell
    assert all(r.height == 300 for r in cell.rects if r.layer == "ndiff")
    assert len([r for r in cell.rects if r.layer == "ndiff"]) == 1
    xs = sorted(r.x0 for r in cell.rects if r.layer == "poly" and r.width == 500 and r.y1 > 300)
    assert {b - a for a, b in zip(xs, xs[1:])} == {500 + 2 * 110 + 160}


@pytest.mark.parametrize("constant, good, bad, rule", [
    ("BUS_GAP", 210, 205, "M2.b"),
    ("BAR_GAP", 180, 175, "M1.b"),
])
def test_plan_spacings_at_and_past_each_rule(monkeypatch, constant, good, bad, rule):
    monkeypatch.setattr(fingers, constant, good)
    fingers.check_plan(array())
    monkeypatch.setattr(fingers, constant, bad)
    with pytest.raises(RuleError) as err:
        fingers.check_plan(array())
    assert err.value.rule == rule


@pytest.mark.parametrize("changes, message", [
    (dict(kind="x"), "kind must be"),
    (dict(fingers=0), "fingers must be"),
    (dict(dummies=-1), "dummies must be"),
    (dict(w=1002), "off the 5 nm grid"),
])
def test_bad_parameters(changes, message):
    with pytest.raises(ValueError, match=message):
        array(**changes)


def test_region_nets_even_and_odd():
    assert array(fingers=4).region_nets() == ["VSS", "S", "D", "S", "D", "S", "VSS"]
    assert array(fingers=3, kind="p").region_nets() == ["VDD", "S", "D", "S", "D", "VDD"]
    assert array(fingers=2, dummies=0).region_nets() == ["S", "D", "S"]


def test_schematic_dummies_follow_the_end_diffusion():
    even = {d["name"]: d for d in schematic_devices(array(fingers=4))}
    odd = {d["name"]: d for d in schematic_devices(array(fingers=3))}
    assert (even["XMDL"]["d"], even["XMDR"]["d"]) == ("S", "S")
    assert (odd["XMDL"]["d"], odd["XMDR"]["d"]) == ("S", "D")
    assert all(d["g"] == "VSS" for n, d in odd.items() if n != "XM1")
    assert [d["name"] for d in schematic_devices(array(dummies=0))] == ["XM1"]


def test_netlist_text():
    params = array(fingers=4, w=2000, l=500)
    text = render("devices.spice.j2", name="igm_t", ports=["G", "D", "S", "VSS"],
                  devices=schematic_devices(params), source="test", description="test")
    assert ".subckt igm_t G D S VSS" in text
    assert "XM1 D G S VSS sg13_lv_nmos w=2.0u l=0.5u ng=1 m=4" in text
    assert text.rstrip().endswith(".ends igm_t")


def test_layout_counts_match_parameters():
    layout = ArrayLayout(array(fingers=4, dummies=1)).cell
    gates = [r for r in layout.rects if r.layer == "poly" and r.y1 > 1000]
    assert len(gates) == 6
    assert layout.ports == ["G", "D", "S", "VSS"]
    layout.check_labels()


def test_design_file_errors(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text("[[cell]]\nname = 'x'\ngenerator = 'nosuch'\n")
    with pytest.raises(ValueError, match="unknown generator"):
        cells.load(bad)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[cell]\nname = \n")
    with pytest.raises(ValueError, match="not TOML"):
        cells.load(garbled)
    with pytest.raises(ValueError, match="missing"):
        cells.load(tmp_path / "none.toml")


def test_ring_guards_its_own_type(tmp_path):
    wrong = tmp_path / "wrong.toml"
    wrong.write_text("[[cell]]\nname = 'x'\ngenerator = 'ring'\nring = 'nwell'\n"
                     "encloses = { kind = 'n', w_um = 1.0, l_um = 0.13, fingers = 2 }\n")
    with pytest.raises(ValueError, match="guards p-type"):
        cells.load(wrong)

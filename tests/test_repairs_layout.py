"""Mirror units, refusal names and refused cells in a build"""

import re
import tomllib
from pathlib import Path

import pytest

from iguardmatch import geomtest
from iguardmatch.__main__ import main as iguardmatch_main
from iguardmatch.geomtest import Declaration
from iguardmatch.layout import cells
from iguardmatch.layout.mirror import Mirror, MirrorError

CASES = Path(__file__).parent / "cases"
SIZES = CASES / "repairs_mirror_sizes.toml"
REFUSED = CASES / "repairs_refused.toml"
ONE_REFUSED = CASES / "repairs_one_refused.toml"


def entry(path, name):
    entries = tomllib.loads(path.read_text())["cell"]
    return next(e for e in entries if e["name"] == name)


def design(path, name):
    """One cell of a design file, built by its own generator alone."""
    found = entry(path, name)
    return cells.GENERATORS[found["generator"]](found, path.as_posix())


def make(**changes):
    values = dict(name="igm_t", kind="n", w=1000, l=500, fingers=2, ratio=1)
    values.update(changes)
    return Mirror(**values)


# Mirror units

@pytest.mark.parametrize("fingers, ratio, order, unit, units", [
    # Sign-off sizes keep their two-finger units
    (2, 2, "", 2, "ORO"),
    (2, 4, "", 2, "OOROO"),
    (4, 1, "", 2, "ORRO"),
    # Two-finger units cannot balance these, so one-finger units are drawn
    (2, 1, "", 1, "ORRO"),
    (2, 3, "", 1, "OOROOROO"),
    (6, 1, "", 1, "ORORORRORORO"),
    (2, 1, "ROOR", 1, "ROOR"),
    (4, 1, "ROOR", 2, "ROOR"),
])
def test_unit_choice(fingers, ratio, order, unit, units):
    print(f"units of {fingers} fingers at 1:{ratio}, order {order or 'by default'}")
    p = make(fingers=fingers, ratio=ratio, order=order)
    assert (p.unit, p.unit_order()) == (unit, units)


@pytest.mark.parametrize("pattern", ["centroid", "interdigitated"])
@pytest.mark.parametrize("cascode", [False, True])
def test_every_balanced_size_is_drawn(pattern, cascode):
    print(f"sizes of a {pattern} mirror, cascode {cascode}")
    for fingers in range(1, 9):
        for ratio in range(1, 6):
            # Only a common centroid of odd counts on both sides stays out of reach
            odd = pattern == "centroid" and fingers % 2 and ratio % 2
            if odd:
                with pytest.raises(MirrorError, match="cannot share a centroid"):
                    make(fingers=fingers, ratio=ratio, pattern=pattern, cascode=cascode)
            else:
                make(fingers=fingers, ratio=ratio, pattern=pattern, cascode=cascode)


@pytest.mark.parametrize("fingers, ratio", [(1, 1), (1, 3), (3, 1), (5, 5), (7, 3)])
@pytest.mark.parametrize("cascode", [False, True])
def test_refusal_names_a_size_that_works(fingers, ratio, cascode):
    print(f"refusing {fingers} fingers at 1:{ratio}, then drawing the count it names")
    with pytest.raises(MirrorError, match="cannot share a centroid") as err:
        make(fingers=fingers, ratio=ratio, cascode=cascode)
    named = int(re.search(r"for example (\d+) fingers", str(err.value)).group(1))
    print(f"  {err.value}")
    make(fingers=named, ratio=ratio, cascode=cascode)


@pytest.mark.parametrize("name", ["repairs_mirror_two_one", "repairs_mirror_two_three",
                                  "repairs_mirror_six_one", "repairs_mirror_order",
                                  "repairs_mirror_cascode"])
def test_mirror_size_passes_the_geometry_test(draw, name):
    print(f"drawing {name} and checking it against its declared devices")
    d = design(SIZES, name)
    declared = Declaration(tuple(d.devices), tuple(d.layout.ports))
    report = geomtest.check(draw(d.layout), guarded=d.guarded, dummies=d.dummies,
                            centroid=d.centroid, declared=declared)
    print(geomtest.summary(report))
    assert report.failures == [] and report.declared


# Refusal names

@pytest.mark.parametrize("name, cause", [
    ("repairs_refused_pair", "a common centroid needs an even number of fingers"),
    ("repairs_refused_mirror", "cannot share a centroid"),
    ("repairs_refused_array", "gate length 100 nm is below"),
    ("repairs_refused_fingers", "gate length 100 nm is below"),
])
def test_refusal_names_the_cell(name, cause):
    print(f"refusing {name}")
    with pytest.raises(ValueError) as err:
        design(REFUSED, name)
    message = str(err.value)
    print(f"  {message}")
    assert message.startswith(f"{name}: ")
    assert f"{name}_" not in message
    assert cause in message


# Refused cells in a build

def test_load_still_refuses_the_file():
    print(f"loading {ONE_REFUSED.name} in one piece")
    with pytest.raises(ValueError, match="repairs_bad_mirror: 1 reference and 1 output units"):
        cells.load(ONE_REFUSED)


def test_build_goes_on_past_a_refused_cell(tmp_path, capsys):
    print(f"building {ONE_REFUSED.name}")
    status = iguardmatch_main(["build", "--designs", str(ONE_REFUSED),
                               "--build", str(tmp_path)])
    out, err = capsys.readouterr()
    print(out + err)
    assert status != 0
    assert (tmp_path / "netlist" / "repairs_good_mirror.spice").is_file()
    assert (tmp_path / "gds" / "repairs_good_mirror.gds").is_file()
    assert not (tmp_path / "netlist" / "repairs_bad_mirror.spice").exists()
    assert "repairs_bad_mirror: 1 reference and 1 output units cannot share a centroid" in err
    assert "repairs_bad_mirror_mirror" not in out + err


def test_geometry_test_goes_on_past_a_refused_cell(draw, capsys):
    print(f"checking {ONE_REFUSED.name} with the good cell drawn")
    folder = draw(design(ONE_REFUSED, "repairs_good_mirror").layout).parent
    status = geomtest.main(["--designs", str(ONE_REFUSED), "--gds-dir", str(folder)])
    out = capsys.readouterr().out
    print(out)
    assert status == 1
    assert "PASS repairs_good_mirror" in out
    assert "repairs_bad_mirror: 1 reference and 1 output units cannot share a centroid" in out
    assert out.rstrip().endswith("geometry test: FAIL")

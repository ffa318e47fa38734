"""Geometry model and Magic emitter"""

import pytest

from iguardmatch.layout import magic
from iguardmatch.layout.geometry import Cell, GeometryError, Rect


def test_rect_on_grid():
    r = Rect("m1", 0, 0, 200, 300)
    assert (r.width, r.height) == (200, 300)


@pytest.mark.parametrize("coords", [(0, 0, 201, 300), (3, 0, 200, 300), (0, 0, 200, 302)])
def test_off_grid_refused(coords):
    with pytest.raises(GeometryError, match="off the 5 nm grid"):
        Rect("m1", *coords)


def test_float_refused():
    with pytest.raises(GeometryError, match="not an integer"):
        Rect("m1", 0, 0, 200.0, 300)


def test_unknown_layer_refused():
    with pytest.raises(GeometryError, match="unknown layer 'metal9'"):
        Rect("metal9", 0, 0, 200, 300)


@pytest.mark.parametrize("coords", [(0, 0, 0, 300), (0, 0, 200, 0), (0, 0, -5, 300), (0, 300, 200, 0)])
def test_empty_rect_refused(coords):
    with pytest.raises(GeometryError, match="zero or negative size"):
        Rect("m1", *coords)


def test_label_must_sit_on_its_layer():
    cell = Cell("t", ports=["A"])
    cell.add("m1", 0, 0, 500, 500)
    cell.label("A", "m2", 100, 100)
    with pytest.raises(GeometryError, match="lies on no m2 shape"):
        cell.check_labels()


def test_missing_port_label():
    cell = Cell("t", ports=["A", "B"])
    cell.add("m1", 0, 0, 500, 500)
    cell.label("A", "m1", 100, 100)
    with pytest.raises(GeometryError, match="no label for port"):
        cell.check_labels()


def test_instance_mirror_and_move():
    inner = Cell("inner")
    inner.add("m1", 100, 0, 300, 200)
    outer = Cell("outer")
    outer.place(inner, dx=1000, dy=50, mirror=True)
    (r,) = outer.flat_rects()
    assert (r.x0, r.y0, r.x1, r.y1) == (700, 50, 900, 250)


def small_cell(name="igm_test_wire"):
    cell = Cell(name, ports=["A"])
    cell.add("m1", 0, 0, 1000, 300)
    cell.label("A", "m1", 500, 150)
    return cell


def test_magic_writes_gds_and_mag(draw):
    print("running Magic on a one-wire cell")
    gds = draw(small_cell())
    assert gds.is_file() and gds.stat().st_size > 0
    assert (gds.parent.parent / "mag" / "igm_test_wire.mag").is_file()


def test_magic_error_leaves_no_gds(tmp_path, monkeypatch):
    # Break the script the way a bad layer name in Tcl would
    real = magic.tcl_script
    monkeypatch.setattr(magic, "tcl_script",
                        lambda *a: real(*a).replace("paint m1", "paint nosuchlayer", 1))
    with pytest.raises(magic.MagicError) as err:
        magic.write_cell(small_cell("igm_test_broken"), tmp_path / "build")
    print(err.value)
    assert "igm_test_broken" in str(err.value) and "nosuchlayer" in str(err.value)
    assert not list((tmp_path / "build" / "gds").glob("*"))


def test_magic_error_removes_old_gds(tmp_path, monkeypatch):
    build = tmp_path / "build"
    good = magic.write_cell(small_cell("igm_test_again"), build, log=lambda _: None)
    assert good.is_file()
    real = magic.tcl_script
    monkeypatch.setattr(magic, "tcl_script",
                        lambda *a: real(*a).replace("paint m1", "paint nosuchlayer", 1))
    with pytest.raises(magic.MagicError):
        magic.write_cell(small_cell("igm_test_again"), build, log=lambda _: None)
    assert not good.exists()
    assert not list((build / "gds").glob("*.gds"))


def test_missing_kit_is_a_clear_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(magic.MagicError, match="start-up file is missing"):
        magic.write_cell(small_cell(), tmp_path / "build")
    assert not list((tmp_path / "build" / "gds").glob("*.gds"))


def test_error_scan():
    assert magic.scan_errors("Loading foo\nError: unknown layer nosuch\n") == [
        "Error: unknown layer nosuch"]
    assert magic.scan_errors("Sourcing design .magicrc for technology ihp-sg13g2 ...\n") == []


def test_magic_drc_count_is_read_once():
    assert magic.drc_count("igm_t", "Loading\nIGM-MAGIC-DRC 8\nIGM-MAGIC-DONE\n") == 8
    assert magic.drc_count("igm_t", "IGM-MAGIC-DRC 0\n") == 0


@pytest.mark.parametrize("output", ["", "IGM-MAGIC-DRC \n", "IGM-MAGIC-DRC x\n",
                                    "IGM-MAGIC-DRC 1\nIGM-MAGIC-DRC 2\n"])
def test_missing_or_garbled_magic_drc_count_fails(output):
    with pytest.raises(magic.MagicError, match="no single DRC count"):
        magic.drc_count("igm_t", output)

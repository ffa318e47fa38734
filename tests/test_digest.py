"""Recorded digests of the sign-off cells"""

import pytest

import celldigest
from iguardmatch import geomtest
from iguardmatch.layout import cells
from iguardmatch.layout.geometry import Rect

RECORDED = celldigest.read()


def test_record_names_its_writer():
    first = celldigest.RECORD.read_text().splitlines()[0]
    assert first == celldigest.TITLE
    assert len(RECORDED) == 14


def test_recorded_cells_are_unchanged(tmp_path):
    print(f"drawing {len(RECORDED)} recorded cells")
    chosen = celldigest.designs(list(RECORDED))
    assert [d.name for d in chosen] == list(RECORDED)
    found = celldigest.digests(chosen, tmp_path / "build")
    changed = [name for name, value in RECORDED.items() if found[name] != value]
    assert not changed, f"the drawing of {', '.join(changed)} changed"


def test_one_grid_changes_the_digest(draw):
    print("moving one poly shape of igm_pair_centroid by one grid")
    design = next(d for d in cells.load(celldigest.DESIGNS) if d.name == "igm_pair_centroid")
    before = geomtest.digest(draw(design.layout))
    inner = design.layout.instances[0].cell
    first = next(n for n, r in enumerate(inner.rects) if r.layer == "poly")
    r = inner.rects[first]
    inner.rects[first] = Rect(r.layer, r.x0, r.y0 - 5, r.x1, r.y1)
    assert geomtest.digest(draw(design.layout)) != before
    assert before == RECORDED["igm_pair_centroid"]


def test_same_cell_same_digest(draw):
    print("drawing igm_ring_substrate twice")
    design = next(d for d in cells.load(celldigest.DESIGNS) if d.name == "igm_ring_substrate")
    first = geomtest.digest(draw(design.layout))
    assert geomtest.digest(draw(design.layout)) == first


def test_unknown_cell_refused():
    with pytest.raises(KeyError, match="has no cell igm_none"):
        celldigest.designs(["igm_none"])

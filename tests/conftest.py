"""Shared helpers of the unit tests"""

import pytest

from iguardmatch.layout import magic
from iguardmatch.sizing import devicedata


@pytest.fixture
def draw(tmp_path):
    """Write a cell with Magic into a fresh build folder and return its GDS."""
    def write(cell):
        return magic.write_cell(cell, tmp_path / "build", log=lambda _: None)
    return write


@pytest.fixture(scope="session")
def tables(tmp_path_factory):
    """Every operating-point table, generated once from the real kit on two workers."""
    out = tmp_path_factory.mktemp("devicedata")
    devicedata.generate(out, jobs=2)
    return out

"""Shared helpers of the unit tests"""

import pytest

from iguardmatch.layout import magic


@pytest.fixture
def draw(tmp_path):
    """Write a cell with Magic into a fresh build folder and return its GDS."""
    def write(cell):
        return magic.write_cell(cell, tmp_path / "build", log=lambda _: None)
    return write

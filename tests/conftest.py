"""Shared fixtures.  Kit cells serve as test subjects: they are read from the
kit's GDS at run time and copied only into the test's tmp_path, never into
the repo."""
from pathlib import Path

import pytest

from budl import checks


@pytest.fixture
def kit_copy(tmp_path):
    """kit_copy(kit_name, new_name, edit=None) -> GDS path holding a copy of
    a kit cell under new_name; edit(layout, cell) may change it first."""
    def write(kit_name: str, new_name: str, edit=None) -> Path:
        layout = checks.kit_layout()
        cell = layout.cell(kit_name)
        if edit:
            edit(layout, cell)
        cell.name = new_name
        out = tmp_path / f"{new_name}.gds"
        cell.write(str(out))
        return out
    return write

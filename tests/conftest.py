"""Shared fixtures.  Kit cells serve as test subjects: they are read from the
kit's GDS at run time and copied only into the test's tmp_path, never into
the repo.

No test is skipped (tests/unit/test_no_skips.py): a test that runs a program
says so with @pytest.mark.tools("iverilog", ...) and fails, naming the
program, where it is missing."""
import shutil
from pathlib import Path

import pytest

from budl import checks

# The programs tests run, by the package they come from.
TOOLS = {"iverilog": "Icarus Verilog", "vvp": "Icarus Verilog", "yosys": "Yosys", "sta": "OpenSTA"}
HOW_CI_GETS_TOOLS = ("CI does not install EDA tools: the machine kind has them preinstalled (under /opt, "
                     "on PATH through /usr/local/bin), and .ci/run stops at its start when one is missing")


def pytest_configure(config):
    config.addinivalue_line("markers", "tools(*programs): the test runs these programs and fails, naming them, "
                                       "where one is not on PATH")


def pytest_runtest_setup(item):
    for marker in item.iter_markers("tools"):
        unknown = [p for p in marker.args if p not in TOOLS]
        if unknown:
            pytest.fail(f"{item.nodeid}: tools mark names {', '.join(unknown)}, not in TOOLS of {__file__}",
                        pytrace=False)
        missing = [f"{p} ({TOOLS[p]})" for p in marker.args if not shutil.which(p)]
        if missing:
            pytest.fail(f"{item.nodeid} needs {', '.join(missing)}, not on PATH. {HOW_CI_GETS_TOOLS}.",
                        pytrace=False)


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


def qmux_grid(placement: int, column_gap: float | None = None):
    """(tech, cell, geometry, xs, ys) of budl_qmux_1's placement number
    `placement` (from 0) on the native engine's grid: a cell small enough for
    the router's tests to run in a second."""
    from budl import netlist, template
    from budl import tech as techmod
    from budl.engines import native
    from budl.place import place
    tech = techmod.load()
    cell = netlist.read(Path(__file__).resolve().parent.parent / "cells" / "budl_qmux_1" / "budl_qmux_1.cdl")
    f = template.frame(tech)
    chosen = place(cell, tech, {"n": f.n_top - f.n_bottom, "p": f.p_top - f.p_bottom})[placement]
    sites = int(-(-round(chosen.width, 3) // f.site))
    geo = native.Geometry(chosen, tech, round(sites * f.site, 3), 1)
    xs, ys = native._grid(geo, tech, column_gap)
    return tech, cell, geo, xs, ys

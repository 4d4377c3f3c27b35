"""Shared fixtures.  Kit cells serve as test subjects: they are read from the
kit's GDS at run time and copied only into the test's tmp_path, never into
the repo.

No test is skipped (tests/unit/test_no_skips.py): a test that runs a program
says so with @pytest.mark.tools("iverilog", ...) and fails, naming the
program, where it is missing."""
import os
import shutil
from pathlib import Path

import pytest

from budl import checks, extract, spice

SIGNOFF = Path(__file__).resolve().parent / "signoff"
BUILT_GDS = SIGNOFF.parents[1] / "build" / "gds"

# The programs tests run, by the package they come from.
TOOLS = {"iverilog": "Icarus Verilog", "vvp": "Icarus Verilog", "yosys": "Yosys", "sta": "OpenSTA"}
HOW_CI_GETS_TOOLS = ("CI does not install EDA tools: the machine kind has them preinstalled (under /opt, "
                     "on PATH through /usr/local/bin), and .ci/run stops at its start when one is missing")


def pytest_configure(config):
    config.addinivalue_line("markers", "tools(*programs): the test runs these programs and fails, naming them, "
                                       "where one is not on PATH")
    config.addinivalue_line("markers", "long: the test runs for minutes on two cores (an ORFS block run, a build, "
                                       "a characterisation, an abutment array's DRC); long tests start first")
    # pytest-xdist's load scheduling hands each worker a first chunk of a quarter of its share (24
    # of the sign-off's 192 tests on two workers): the long tests, first in order, would all land
    # on one worker and run one after another.  Handed out one by one (a worker holds its test and
    # the next), they spread over the workers.
    if config.pluginmanager.hasplugin("xdist") and config.option.maxschedchunk is None:
        config.option.maxschedchunk = 1


def pytest_collection_modifyitems(items):
    """The long tests first, each file's in its order, then the others: under pytest-xdist the
    workers share the long tests and end together on short ones (CI's time on two cores, V10)."""
    items.sort(key=lambda item: item.get_closest_marker("long") is None)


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
def shared_folder(tmp_path_factory) -> Path:
    """A folder of this pytest run that all its pytest-xdist workers see: the one that holds the
    workers' own base folders (pytest-xdist names each <run's base folder>/popen-gwN), or, in a
    run without workers, pytest's base folder itself.  It goes with the base folder, so a later
    run starts without it."""
    base = tmp_path_factory.getbasetemp()
    return base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base


@pytest.fixture
def extraction_cache(shared_folder) -> Path:
    """This run's extractions (budl.extract.extract_cached): a layout is extracted once per
    content in a pytest run, by whichever worker and test asks first; a changed copy gets its own."""
    return shared_folder / "extract-cache"


class BuiltExtractions:
    """extracted[cell] -> the Magic netlist of build/gds/<cell>.gds, extracted on first use."""

    def __init__(self, gds_dir: Path, cache: Path):
        self.gds_dir, self.cache = gds_dir, cache

    def __getitem__(self, cell: str) -> Path:
        gds = self.gds_dir / f"{cell}.gds"
        if not gds.is_file():
            pytest.fail(f"{gds} missing: run make cells first", pytrace=False)
        return extract.extract_cached(gds, cell, self.cache).spice


@pytest.fixture
def extracted(extraction_cache) -> BuiltExtractions:
    """The built cells extracted, each once in a pytest run: the sign-off's tests of extracted
    cells read one netlist per cell (a planted fault extracts its own damaged copy instead)."""
    return BuiltExtractions(BUILT_GDS, extraction_cache)


@pytest.fixture(autouse=True)
def shared_simulations(request):
    """A sign-off test's ngspice runs go through one folder of the pytest run
    (budl.spice.share_results): a deck that another test already ran, the same
    text to the byte, is read back rather than run again (the extracted cells'
    marks and the schematic's share their leakage runs; every test of a corner
    shares its pre-driver runs).  Unit tests run every deck."""
    if request.path.is_relative_to(SIGNOFF):
        spice.share_results(request.getfixturevalue("shared_folder") / "spice-results")
    yield
    spice.share_results(None)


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


@pytest.fixture
def kit_tree(tmp_path):
    """kit_tree(*files) -> a folder to give budl as PDK_ROOT: its ihp-sg13g2
    holds real copies of the named kit files (each a tuple of path parts, as
    budl.tech.RULE_TABLE) and links to everything else of the kit, so a test
    edits or patches those copies and leaves the kit itself as it is."""
    from budl import tech as techmod

    def _unfold(source: Path, copy: Path):
        # A linked folder becomes a real one whose entries link to the kit's.
        if copy.is_symlink():
            copy.unlink()
        copy.mkdir()
        for entry in source.iterdir():
            (copy / entry.name).symlink_to(entry)

    def write(*files: tuple[str, ...]) -> Path:
        kit = techmod.pdk_root()
        root = tmp_path / "pdk"
        root.mkdir()
        _unfold(kit, root / kit.name)
        for parts in files:
            source, copy = kit, root / kit.name
            for part in parts[:-1]:
                source, copy = source / part, copy / part
                if copy.is_symlink():
                    _unfold(source, copy)
            (copy / parts[-1]).unlink()
            shutil.copyfile(source / parts[-1], copy / parts[-1])
        return root
    return write


@pytest.fixture
def tech_with_rule(kit_tree, monkeypatch):
    """Deliberate test bug: tech_with_rule(key, value) -> budl.tech loaded,
    through PDK_ROOT, from a kit tree whose rule table holds `value` under
    `key` (a key of its drc_rules, as "M1_b")."""
    import json

    from budl import tech as techmod

    def load(key: str, value: float):
        root = kit_tree(techmod.RULE_TABLE)
        table = root.joinpath("ihp-sg13g2", *techmod.RULE_TABLE)
        rules = json.loads(table.read_text())
        assert key in rules["drc_rules"], f"{table}: no rule {key} to change"
        rules["drc_rules"][key] = value
        table.write_text(json.dumps(rules))
        with monkeypatch.context() as env:
            env.setenv("PDK_ROOT", str(root))
            return techmod.load()
    return load

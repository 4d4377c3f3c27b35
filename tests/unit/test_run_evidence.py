"""Only the latest run is evidence (budl.stages, budl.unmet, budl.figures): a
kept build/ lends an earlier run's passes, stages, figure records and built
cells to no later run; the committed lib/ and lef/ are never evidence; with
no run at all every row of targets.toml that needs one is unmet.  Each case
beside its control, the same evidence in the latest run, which counts."""
import json
import shutil
from pathlib import Path

import pytest

from budl import figures, stages, unmet
from budl.views import lef

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "unmet"
TEST = "tests/signoff/test_alpha.py::test_passes"     # passed in tests/cases/unmet/junit.xml


def _as_run(monkeypatch, run: str) -> None:
    monkeypatch.setenv(stages.RUN_ENV, run)


def _signoff(root: Path) -> None:
    """The sign-off's JUnit XML and its stage, in the current run."""
    junit = stages.junit_dir(root, stages.current_run())
    junit.mkdir(parents=True)
    shutil.copyfile(CASES / "junit.xml", junit / "signoff.xml")
    stages.append("signoff", 0.0, 0, root / "build" / "stages.jsonl")


def _why(root: Path, **row) -> str:
    verdicts = unmet.unmet([unmet.Row("A1", "a row", 1, **row)], unmet.Evidence.of(root))
    return verdicts[0].why if verdicts else ""


@pytest.mark.parametrize("later", [None, "later"], ids=["same run", "a later run"])
def test_an_earlier_runs_passes_are_not_lent(tmp_path, monkeypatch, later):
    _as_run(monkeypatch, "earlier")
    _signoff(tmp_path)
    if later:
        _as_run(monkeypatch, later)
        stages.append("cells", 0.0, 0, tmp_path / "build" / "stages.jsonl")
    assert _why(tmp_path, tests=[TEST]) == (f"test did not run: {TEST}" if later else "")
    assert _why(tmp_path, stages=["signoff"]) == ("stage did not run: signoff" if later else "")
    assert [s.name for s in stages.read(tmp_path / "build" / "stages.jsonl")] == (["cells"] if later else ["signoff"])


def test_records_older_than_runs_are_no_evidence(tmp_path):
    """Stage lines without a run (written before runs were recorded) name no latest run."""
    record = tmp_path / "build" / "stages.jsonl"
    record.parent.mkdir(parents=True)
    record.write_text(json.dumps({"name": "unit", "seconds": 1.0, "status": 0, "cores": 2, "started": 0.0}) + "\n")
    assert stages.latest_run(record) is None and stages.read(record) == []
    assert _why(tmp_path, stages=["unit"]) == "stage did not run: unit"


@pytest.mark.parametrize("later", [None, "later"], ids=["same run", "a later run"])
def test_an_earlier_runs_figure_record_is_not_lent(tmp_path, monkeypatch, later):
    _as_run(monkeypatch, "earlier")
    stages.append("drc", 0.0, 0, tmp_path / "build" / "stages.jsonl").run
    figures.record("abutment", "all_with_all", {"markers": 0, "junctions": 4, "instances": 8}, tmp_path)
    if later:
        _as_run(monkeypatch, later)
        stages.append("unit", 0.0, 0, tmp_path / "build" / "stages.jsonl").run
    got = figures.measure("abutment:markers", tmp_path)
    assert got.value == (None if later else 0.0), got.note


@pytest.mark.parametrize("later", [None, "later"], ids=["same run", "a later run"])
def test_cells_an_earlier_run_built_are_not_lent(tmp_path, monkeypatch, later):
    _as_run(monkeypatch, "earlier")
    run = stages.append("cells", 0.0, 0, tmp_path / "build" / "stages.jsonl").run
    (tmp_path / "build" / "cells.json").write_text(json.dumps([{"cell": "budl_qmux_1", "chosen": "native",
                                                                 "sites": 8, "run": run}]))
    if later:
        _as_run(monkeypatch, later)
        stages.append("unit", 0.0, 0, tmp_path / "build" / "stages.jsonl").run
    got = figures.measure("sites:budl_qmux_1", tmp_path)
    assert got.value == (None if later else 8), got.note


# ------------------------------------------------------------------ pin access

@pytest.fixture
def library_root(tmp_path) -> Path:
    """A checkout with the project's cell list and a latest run."""
    (tmp_path / "cells").symlink_to(ROOT / "cells")
    stages.append("unit", 0.0, 0, tmp_path / "build" / "stages.jsonl").run
    return tmp_path


def test_pin_access_of_the_library_lef(library_root):
    figures.record_pin_access(lef.read(ROOT / "lef" / "budl.lef"), "lef/budl.lef", library_root)
    off = figures.measure("pin_access:pins_off_track", library_root)
    assert off.value == 0 and off.note.endswith("signal pins of lef/budl.lef on a track"), off.note
    assert figures.measure("pin_access:on_track_pct", library_root).value == 100


def test_pin_access_of_a_lef_without_the_librarys_cells_measures_nothing(library_root):
    """The kit's LEF holds none of Budl's cells: no "0 of 0 pins off track"."""
    from budl import tech as techmod
    figures.record_pin_access(lef.read(techmod.kit_path(*techmod.CELL_LEF)), "the kit's LEF", library_root)
    for quantity in ("pins_off_track", "on_track_pct"):
        got = figures.measure(f"pin_access:{quantity}", library_root)
        assert got.value is None and got.note.startswith("the kit's LEF: lacks budl_"), got.note


def test_pin_access_of_one_missing_cell_names_it(library_root):
    macros = lef.read(ROOT / "lef" / "budl.lef")
    del macros["budl_d3lif_1"]
    figures.record_pin_access(macros, "a LEF", library_root)
    got = figures.measure("pin_access:pins_off_track", library_root)
    assert got.value is None and got.note == "a LEF: lacks budl_d3lif_1", got.note


def test_pin_access_over_no_signal_pin_measures_nothing(library_root):
    figures.record("pin_access", "library", {"source": "a LEF", "cells": {c: {} for c in
                                              (ROOT / "cells" / "library.txt").read_text().split()
                                              if c.startswith("budl_")}}, library_root)
    got = figures.measure("pin_access:on_track_pct", library_root)
    assert got.value is None and got.note == "a LEF: no signal pin in the library's cells", got.note


def test_pin_access_reads_no_committed_lef(library_root):
    got = figures.measure("pin_access:pins_off_track", library_root)
    assert got.value is None and got.note.startswith("no LEF written in the latest run"), got.note


# ------------------------------------------------------------------ no run at all

def test_with_no_run_every_row_that_needs_one_is_unmet(tmp_path):
    """The project's targets.toml on a checkout with the committed lib/ and lef/
    but no build/: every row is listed (a row with no evidence named is listed
    as such), and the rows that the committed files could have met say why."""
    for folder in ("cells", "lib", "lef"):
        (tmp_path / folder).symlink_to(ROOT / folder)
    rows = unmet.load(ROOT / "targets.toml")
    verdicts = {v.row.id: v for v in unmet.unmet(rows, unmet.Evidence.of(tmp_path))}
    assert sorted(verdicts) == sorted(r.id for r in rows)
    assert "make lib" in verdicts["ff-clk2q-sdfrbn_1"].why
    assert "make lib" in verdicts["C8d"].why
    assert "no LEF written in the latest run" in verdicts["T2"].why


# ------------------------------------------------------------------ the command make runs

def test_the_stages_command_records_runs_and_tables_the_latest(tmp_path, monkeypatch, capsys):
    """`python -m budl.stages run/record/table`, as the Makefile and .ci/run call it: stages of
    an earlier run are left out of the table, and a failed command's exit code is kept."""
    root = ["--root", str(tmp_path)]
    _as_run(monkeypatch, "earlier")
    assert stages.main(root + ["run", "unit", "--", "true"]) == 0
    _as_run(monkeypatch, "later")
    assert stages.main(root + ["run", "cells", "--", "false"]) == 1
    assert stages.main(root + ["record", "ci", "--started", "0", "--status", "1"]) == 0
    capsys.readouterr()
    assert stages.main(root + ["table"]) == 0
    table = capsys.readouterr().out
    assert "| cells | FAILED (1) |" in table and "| **whole run** | FAILED (1) |" in table, table
    assert "| unit |" not in table, table

"""The figure that judges row V6 (budl.figures, routed:library_cells_unused): the library's
cells that no signed-off routed block places, read from the runs' records
(build/figures/routed/*.json, written by budl.block_orfs.run_flow).  Planted records: one
cell only in a run that failed its sign-off, one cell in no run; the others in a signed-off
run."""
import pytest

from budl import figures, stages

LIBRARY = ("budl_a_1", "budl_b_1", "budl_c_1")


@pytest.fixture
def root(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "library.txt").write_text("# planted library\n" + "\n".join(LIBRARY) + "\n")
    for cell in LIBRARY:
        (tmp_path / "cells" / cell).mkdir()
        (tmp_path / "cells" / cell / f"{cell}.cdl").write_text(f".SUBCKT {cell} A Y VDD VSS\n.ENDS\n")
    stages.append("unit", 0.0, 0, tmp_path / "build" / "stages.jsonl").run
    return tmp_path


def _record(root, name, ok, cells):
    figures.record("routed", name, {"ok": ok, "cells": {c: 16 for c in cells}}, root)


def test_no_routed_run_measures_nothing(root):
    fig = figures.measure("routed:library_cells_unused", root)
    assert fig.value is None and fig.note == "no routed block recorded"


def test_a_cell_only_in_a_failed_run_counts_as_unrouted(root):
    _record(root, "good", True, ["budl_a_1", "budl_c_1"])
    _record(root, "failed", False, ["budl_b_1"])
    fig = figures.measure("routed:library_cells_unused", root)
    assert fig.value == 1 and fig.note == "in no signed-off routed block: budl_b_1 (signed off: good)"
    _record(root, "failed", True, ["budl_b_1"])
    fig = figures.measure("routed:library_cells_unused", root)
    assert fig.value == 0 and fig.note == "every cell routed (signed off: failed, good)"


def test_a_cell_in_no_run_is_named(root):
    _record(root, "good", True, ["budl_a_1", "budl_b_1"])
    fig = figures.measure("routed:library_cells_unused", root)
    assert fig.value == 1 and fig.note.startswith("in no signed-off routed block: budl_c_1 ")

"""Sign-off of the lclayout engine on budl_qmux_1: the kit's DRC (counted
from the .lyrdb) and the kit's LVS (judged by its log and the .lvsdb
cross-reference, as its exit code is 0 even on a mismatch)."""
import os
import subprocess
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

import budl.netlist
import budl.tech
from budl.engines import lclayout_engine as lc

REPO = Path(__file__).resolve().parents[2]
CELL = "budl_qmux_1"
CDL = REPO / "cells" / CELL / f"{CELL}.cdl"
KIT_TOOLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
MAX_SITES = 8  # issue 2: budl_qmux_1 at most 8 sites wide


def kit_python() -> str:
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        pytest.fail("PYTHON_EXE is not set: it must name the python with the klayout the kit's decks want")
    return exe


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    out = tmp_path_factory.mktemp("lclayout") / f"{CELL}.gds"
    result = lc.synthesize(budl.netlist.read(CDL), budl.tech.load(), out)
    print(f"{CELL}: lclayout {result.width_sites} sites")
    return result


def test_width(layout):
    assert layout.width_sites <= MAX_SITES


def test_kit_drc_clean(layout, tmp_path):
    run = subprocess.run([kit_python(), str(KIT_TOOLS / "drc" / "run_drc.py"), f"--path={layout.gds}",
                          f"--topcell={CELL}", "--no_density", f"--run_dir={tmp_path}"],
                         capture_output=True, text=True, timeout=600)
    reports = list(tmp_path.glob(f"*_{CELL}_full.lyrdb"))
    assert reports, f"the kit's DRC wrote no report:\n{run.stdout[-2000:]}{run.stderr[-2000:]}"
    report = rdb.ReportDatabase()
    report.load(str(reports[0]))
    violations = [f"{report.category_by_id(item.category_id()).name()}: {[str(v) for v in item.each_value()]}"
                  for item in report.each_item()]
    assert violations == []


def test_kit_lvs_matches(layout, tmp_path):
    run = subprocess.run([kit_python(), str(KIT_TOOLS / "lvs" / "run_lvs.py"), f"--layout={layout.gds}",
                          f"--netlist={CDL}", f"--topcell={CELL}", f"--run_dir={tmp_path}"],
                         capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr + "".join(p.read_text() for p in tmp_path.glob("*.log"))
    assert "Congratulations! Netlists match." in log, log[-3000:]
    lvsdb = list(tmp_path.glob("*.lvsdb"))
    assert lvsdb, "the kit's LVS wrote no .lvsdb"
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb[0]))
    statuses = [pair.status() for pair in lvs.xref().each_circuit_pair()]
    assert statuses and all(s == db.NetlistCrossReference.Match for s in statuses)
    extracted = lvs.netlist().circuit_by_name(CELL)
    assert {p.name() for p in extracted.each_pin()} == set(budl.netlist.read(CDL).ports)


def test_repeatable(layout, tmp_path):
    again = lc.synthesize(budl.netlist.read(CDL), budl.tech.load(), tmp_path / f"{CELL}.gds")
    first, second = db.Layout(), db.Layout()
    first.read(str(layout.gds))
    second.read(str(again.gds))
    for index in first.layer_indexes():
        info = first.get_info(index)
        a = db.Region(first.top_cell().shapes(index))
        b = db.Region(second.top_cell().shapes(second.layer(info)))
        assert (a ^ b).is_empty(), f"layer {info} differs between two runs"

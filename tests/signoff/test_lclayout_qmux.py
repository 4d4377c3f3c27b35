"""Sign-off of the lclayout engine on budl_qmux_1: the kit's DRC (counted
from the .lyrdb) and the kit's LVS (judged by its log and the .lvsdb
cross-reference, as its exit code is 0 even on a mismatch), both through
budl.checks as every cell's are."""
from pathlib import Path

import klayout.db as db
import pytest

import budl.netlist
import budl.tech
from budl import checks
from budl.engines import lclayout_engine as lc

REPO = Path(__file__).resolve().parents[2]
CELL = "budl_qmux_1"
CDL = REPO / "cells" / CELL / f"{CELL}.cdl"
MAX_SITES = 8  # specification figure qmux1-sites: budl_qmux_1 at most 8 sites wide


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    out = tmp_path_factory.mktemp("lclayout") / f"{CELL}.gds"
    result = lc.synthesize(budl.netlist.read(CDL), budl.tech.load(), out)
    print(f"{CELL}: lclayout {result.width_sites} sites")
    return result


def test_width(layout):
    assert layout.width_sites <= MAX_SITES


def test_kit_drc_clean(layout, tmp_path):
    assert checks.run_drc(layout.gds, CELL, tmp_path).counts == {}


def test_kit_lvs_matches(layout, tmp_path):
    result = checks.run_lvs(layout.gds, CDL, CELL, tmp_path)
    assert result.match, result.reasons
    lvs = db.LayoutVsSchematic()
    lvs.read(str(result.lvsdb))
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

"""Slow: budl.characterize re-simulates one arc of the kit's inv_1 (from its
schematic CDL) and lands within 10 % of the kit's own Liberty table."""
import pytest

from budl import characterize, liberty

CELL = "sg13g2_inv_1"
SLEW_INDEX, LOAD_INDEX = 1, 2


def test_inv_1_arc_matches_kit(tmp_path):
    cond = characterize.conditions("typ")
    slew, load = cond.slews[SLEW_INDEX], cond.loads[LOAD_INDEX]
    spec = characterize.kit_cell_spec(CELL)
    ours = characterize.simulate_point(spec, "typ", "A", "Y", {}, slew, load, run_root=tmp_path)
    timing = characterize.kit_library(cond.kit_lib).get("cell", CELL).get("pin", "Y").all("timing")[0]
    for table in timing.groups:
        kit = liberty.table_values(table)[SLEW_INDEX, LOAD_INDEX]
        assert ours[table.kind] == pytest.approx(kit, rel=0.10), table.kind


def test_halved_delay_would_be_caught(tmp_path):
    """The re-simulation check fails on a table whose delay was halved."""
    cond = characterize.conditions("typ")
    spec = characterize.kit_cell_spec(CELL)
    ours = characterize.simulate_point(spec, "typ", "A", "Y", {}, cond.slews[3], cond.loads[3], run_root=tmp_path)
    timing = characterize.kit_library(cond.kit_lib).get("cell", CELL).get("pin", "Y").all("timing")[0]
    rise = next(t for t in timing.groups if t.kind == "cell_rise")
    halved = liberty.table_values(rise)[3, 3] / 2
    assert ours["cell_rise"] != pytest.approx(halved, rel=0.10)

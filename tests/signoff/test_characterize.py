"""Slow: budl.characterize re-simulates one arc of the kit's inv_1 (from its
schematic CDL) and lands within 10 % of the kit's own Liberty table."""
import pytest

from budl import characterize, figures, liberty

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


@pytest.mark.long
def test_characteriser_reproduces_the_kits_tables(tmp_path):
    """Every table point of the kit's inv_1 and a22oi_1 re-characterised from the kit's CDL
    (budl.characterize.validate); the median and worst delay errors are recorded for the
    unmet list, which compares them with their targets."""
    errors = characterize.validate(report=tmp_path / "validation.md", run_root=tmp_path / "runs")
    cond = characterize.conditions("typ")
    points = len(cond.slews) * len(cond.loads)
    # Every delay table of every kit arc is compared, point by point.
    assert len(errors["delay"]) > 0 and len(errors["delay"]) % points == 0
    recorded = figures.measure("validation:delay_median_pct")
    assert recorded.value is not None and recorded.value >= 0

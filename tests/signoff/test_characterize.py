"""Slow: budl.characterize re-simulates one arc of the kit's inv_1 (from its
schematic CDL) and lands within 10 % of the kit's own Liberty table; the same
check rejects a copy of the kit's Liberty file with that arc's delay halved."""
import json
from pathlib import Path

import pytest

from budl import characterize, figures, liberty, stages
from budl import tech as techmod

import test_planted as planted

CELL = "sg13g2_inv_1"
SLEW_INDEX, LOAD_INDEX = 1, 2
TOLERANCE = 0.10


def _arc(lib: liberty.Group) -> liberty.Group:
    return lib.get("cell", CELL).get("pin", "Y").all("timing")[0]


def kit_point_errors(lib_path: Path, simulated: dict[str, float]) -> list[str]:
    """Each table of inv_1's A-to-Y arc in lib_path whose value at the chosen
    grid point is more than TOLERANCE off the simulated one (ns)."""
    errors = []
    for table in _arc(liberty.read(lib_path)).groups:
        kit = liberty.table_values(table, str(lib_path))[SLEW_INDEX, LOAD_INDEX]
        if abs(simulated[table.kind] - kit) > TOLERANCE * kit:
            errors.append(f"{lib_path}: {CELL} {table.kind}: simulated {simulated[table.kind]:.4f} ns, "
                          f"table {kit:.4f} ns")
    return errors


@pytest.fixture(scope="module")
def kit_point(tmp_path_factory):
    """(the kit's typ Liberty file, inv_1's arc simulated at the chosen point)."""
    cond = characterize.conditions("typ")
    spec = characterize.kit_cell_spec(CELL)
    simulated = characterize.simulate_point(spec, "typ", "A", "Y", {}, cond.slews[SLEW_INDEX],
                                            cond.loads[LOAD_INDEX], run_root=tmp_path_factory.mktemp("inv_1"))
    return techmod.kit_path(*characterize.KIT_LIB_DIR, cond.kit_lib), simulated


def test_inv_1_arc_matches_kit(kit_point):
    kit_lib, simulated = kit_point
    assert kit_point_errors(kit_lib, simulated) == []


def test_halved_delay_would_be_caught(kit_point, tmp_path):
    """Planted fault (D5): a copy of the kit's Liberty file with inv_1's cell_rise
    table halved; the check that passes the kit's file rejects the copy."""
    kit_lib, simulated = kit_point
    rise = next(t for t in _arc(liberty.read(kit_lib)).groups if t.kind == "cell_rise")
    halved = planted.liberty_table_changed(kit_lib, rise, lambda v: v / 2, tmp_path / kit_lib.name)
    assert kit_point_errors(kit_lib, simulated) == []
    errors = kit_point_errors(halved, simulated)
    assert errors and all("cell_rise" in e for e in errors), \
        f"{halved}: inv_1's cell_rise halved is not what the check reports: {errors}"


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
    # The record this process's run wrote (the unmet list reads it when that run is the latest).
    recorded = json.loads((figures.ROOT / "build" / "figures" / "validation" / "characterizer.json").read_text())
    assert recorded["run"] == stages.current_run() and recorded["delay_median_pct"] >= 0

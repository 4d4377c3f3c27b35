"""Pass marks of the dynamic qmux cells on their schematic netlists, and the
planted faults that the marks must catch (issue 4).

Faulty netlist copies are written into pytest's run folder, never committed.
Each mark runs ngspice a few seconds per corner.
"""
import pytest

from budl import dynamic
from budl.dynamic_faults import keeper_cut, precharge_pmos_shorted

DYNAMIC_CELLS = sorted(dynamic.PRECHARGE_INPUTS)
# The D3L cells precharge through two series pMOS, one per precharging input; Domino has one.
SERIES_PRECHARGE_CELLS = [c for c, inputs in sorted(dynamic.PRECHARGE_INPUTS.items()) if len(inputs) == 2]
CORNERS = sorted(dynamic.CORNERS)


def _check(result):
    print(result)
    assert result.passed, str(result)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", DYNAMIC_CELLS)
def test_full_rail(cell, corner, tmp_path):
    _check(dynamic.full_rail_mark(dynamic.hand_cdl(cell), corner, tmp_path))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", DYNAMIC_CELLS)
def test_keeper_hold(cell, corner, tmp_path):
    _check(dynamic.keeper_hold_mark(dynamic.hand_cdl(cell), corner, tmp_path))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", DYNAMIC_CELLS)
def test_no_crowbar(cell, corner, tmp_path):
    _check(dynamic.crowbar_mark(dynamic.hand_cdl(cell), corner, tmp_path))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", DYNAMIC_CELLS)
def test_keeper_cut_fails_hold(cell, corner, tmp_path):
    faulty = keeper_cut(dynamic.hand_cdl(cell), tmp_path / "fault")
    result = dynamic.keeper_hold_mark(faulty, corner, tmp_path)
    print(result)
    assert not result.passed, f"keeper feedback cut not caught:\n{result}"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell, gate", [(cell, gate) for cell in SERIES_PRECHARGE_CELLS
                                        for gate in dynamic.PRECHARGE_INPUTS[cell]])
def test_shorted_precharge_pmos_fails_crowbar(cell, gate, corner, tmp_path):
    faulty = precharge_pmos_shorted(dynamic.hand_cdl(cell), tmp_path / "fault", gate)
    result = dynamic.crowbar_mark(faulty, corner, tmp_path)
    print(result)
    assert not result.passed, f"shorted precharge pMOS ({gate}) not caught:\n{result}"

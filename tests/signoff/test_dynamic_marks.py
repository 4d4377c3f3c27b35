"""Pass marks of the dynamic qmux cells on their schematic netlists, and the
planted faults that the marks must catch (specification rows M1-M3, F2).

Faulty netlist copies (tests/signoff/test_planted.py) are written into pytest's run
folder, never committed.  Each mark runs ngspice a few seconds per corner.
The crowbar mark's reference is each cell extracted by Magic from its built
layout (build/gds: make cells first), the pytest run's one extraction of it
(the `extracted` fixture of tests/conftest.py).
"""

import pytest

from budl import dynamic

import test_planted as planted

DYNAMIC_CELLS = sorted(dynamic.PRECHARGE_INPUTS)
CORNERS = sorted(dynamic.CORNERS)


def _check(result):
    print(result)
    assert result.passed, str(result)


def _rejects(result, fault: str):
    print(result)
    assert not result.passed, f"{fault} not caught:\n{result}"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", DYNAMIC_CELLS)
def test_full_rail(cell, corner, tmp_path):
    _check(dynamic.full_rail_mark(dynamic.hand_cdl(cell), corner, tmp_path))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", DYNAMIC_CELLS)
def test_keeper_hold(cell, corner, tmp_path):
    """The hand CDL holds q; the same mark fails a copy with the keeper's gate tied to VDD."""
    hand = dynamic.hand_cdl(cell)
    _check(dynamic.keeper_hold_mark(hand, corner, tmp_path / "good"))
    faulty = planted.keeper_cut(hand, tmp_path / "fault")
    _rejects(dynamic.keeper_hold_mark(faulty, corner, tmp_path / "fault"), "keeper feedback cut")


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", DYNAMIC_CELLS)
def test_no_crowbar(cell, corner, extracted, tmp_path):
    """The schematic's settled VDD current in every state against the leakage of
    a distinct good netlist of the cell, the one extracted from its layout; with
    that same reference, a copy with a precharge pMOS shorted (each in turn) fails."""
    reference = extracted[cell]
    hand, gates = dynamic.hand_cdl(cell), dynamic.PRECHARGE_INPUTS[cell]
    shorted = [planted.precharge_pmos_shorted(hand, tmp_path / f"short_{gate}", gate) for gate in gates]
    good, *faulty = dynamic.crowbar_marks([hand, *shorted], corner, tmp_path, reference=reference)
    _check(good)
    for gate, result in zip(gates, faulty):
        _rejects(result, f"precharge pMOS gated by {gate} shorted")

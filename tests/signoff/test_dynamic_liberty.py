"""Liberty of a dynamic cell against a fresh simulation: one evaluation arc
and one precharge arc of the D3L Ci-pair qmux, re-simulated at a point off
the table grid, lie within 10 % of the table (bilinear interpolation, as
STA reads it); the same check rejects a copy of the file with the
evaluation arc's delay table halved.

The cell is characterised here from its schematic CDL on the 2 x 2 part of
the kit's grid around the point (the same runs as the full 7 x 7
characterisation makes there), written with the Liberty writer and read
back, so the numbers checked are those of a written file.  About 30 ngspice
runs (each arc re-simulated once, for the good file and the doctored copy):
some 15 s on 8 cores, a minute on 2.
"""
from pathlib import Path

import numpy as np
import pytest

from budl import characterize, liberty

import test_planted as planted

REPO = Path(__file__).resolve().parents[2]
CELL = "budl_d3lqmux_1"
CORNER = "typ"
SLEW_INDEX, LOAD_INDEX = 3, 2     # the point lies between these grid points and the next ones
TOLERANCE = 0.10
# (pin, side state, table, timing_type): In1 evaluating (F rises), Ci1 precharging (F falls).
EVALUATION = ("In1", {"Ci1": 1, "Ci2": 0, "In2": 0}, "cell_rise", "combinational_rise")
PRECHARGE = ("Ci1", {"In1": 1, "Ci2": 0, "In2": 0}, "cell_fall", "combinational_fall")
ARCS = {"evaluation": EVALUATION, "precharge": PRECHARGE}


def _when(state):
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def _bilinear(table: liberty.Group, slew: float, load: float) -> float:
    slews, loads = liberty.index(table, 1), liberty.index(table, 2)
    along_load = [np.interp(load, loads, row) for row in liberty.table_values(table)]
    return float(np.interp(slew, slews, along_load))


def _table(lib: liberty.Group, pin: str, state: dict, kind: str, timing_type: str) -> liberty.Group:
    out = lib.get("cell", CELL).get("pin", "F")
    group = next(t for t in out.all("timing") if t.attrs["related_pin"] == pin
                 and t.attrs["timing_type"] == timing_type and t.attrs.get("when") == _when(state))
    return next(g for g in group.groups if g.kind == kind)


@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    root = tmp_path_factory.mktemp("dynamic_liberty")
    cond = characterize.conditions(CORNER)
    slews = cond.slews[SLEW_INDEX:SLEW_INDEX + 2]
    loads = cond.loads[LOAD_INDEX:LOAD_INDEX + 2]
    spec = characterize.budl_cell_spec(REPO / "cells" / CELL / f"{CELL}.cdl")
    cells = characterize.characterize([spec], CORNER, run_root=root / "runs", slews=slews, loads=loads)
    path = characterize.write_library(root / "budl_part.lib", CORNER, cells, slews, loads)
    # Off the grid: the geometric middle of the bracket in both slew and load.
    point = (float(np.sqrt(slews[0] * slews[1])), float(np.sqrt(loads[0] * loads[1])))
    return spec, path, point, root


@pytest.fixture(scope="module")
def resimulated(characterised):
    """Each arc's delay simulated at the off-grid point: {name in ARCS: ns}."""
    spec, _, (slew, load), root = characterised
    return {name: characterize.simulate_point(spec, CORNER, pin, "F", state, slew, load,
                                              run_root=root / "point")[kind]
            for name, (pin, state, kind, _) in ARCS.items()}


def arc_error(lib_path: Path, arc, slew: float, load: float, simulated: float) -> str | None:
    """What is wrong when the table of `arc` in lib_path, read at (slew, load),
    lies more than TOLERANCE off the simulated delay (ns); None when it does not."""
    pin, state, kind, timing_type = arc
    value = _bilinear(_table(liberty.read(lib_path), pin, state, kind, timing_type), slew, load)
    message = (f"{lib_path}: {CELL} {pin} [{_when(state)}] {kind} at {slew:.4g} ns, {load:.4g} pF: "
               f"table {value:.4f} ns, simulated {simulated:.4f} ns")
    print(message)
    return message if abs(value / simulated - 1) > TOLERANCE else None


@pytest.mark.parametrize("arc", sorted(ARCS))
def test_resimulated_arc_matches_table(characterised, resimulated, arc):
    _, path, (slew, load), _ = characterised
    assert arc_error(path, ARCS[arc], slew, load, resimulated[arc]) is None


def test_halved_delay_is_caught(characterised, resimulated, tmp_path):
    """Planted fault (D5): a copy of the written file with the evaluation arc's
    delay table halved; the check that passes the file rejects the copy."""
    _, path, (slew, load), _ = characterised
    pin, state, kind, timing_type = EVALUATION
    halved = planted.liberty_table_changed(path, _table(liberty.read(path), pin, state, kind, timing_type),
                                           lambda v: v / 2, tmp_path / path.name)
    assert arc_error(path, EVALUATION, slew, load, resimulated["evaluation"]) is None
    assert arc_error(halved, EVALUATION, slew, load, resimulated["evaluation"]) is not None, \
        f"{halved}: the evaluation delay halved passes the re-simulation check"


def test_no_arc_where_the_circuit_has_none(characterised):
    """In1 falling leaves an evaluated D3L qmux high: no precharge group for In1."""
    _, path, _, _ = characterised
    lib = liberty.read(path)
    out = lib.get("cell", CELL).get("pin", "F")
    assert not [t for t in out.all("timing") if t.attrs["related_pin"].startswith("In")
                and t.attrs["timing_type"] == "combinational_fall"]
    assert lib.get("cell", CELL).attrs["budl_precharge"] == "!Ci1&!Ci2"

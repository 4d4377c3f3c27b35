"""Pass marks of the dynamic qmux cells on their schematic netlists, and the
planted faults that the marks must catch (issue 4).

Faulty netlist copies are written into pytest's run folder, never committed.
Each mark runs ngspice a few seconds per corner.
"""
import re
from pathlib import Path

import pytest

from budl import dynamic

DYNAMIC_CELLS = sorted(dynamic.PRECHARGE_INPUTS)
CI_PAIR_CELLS = ["budl_d3lqmux_1", "budl_d3lqmux_2"]
CORNERS = sorted(dynamic.CORNERS)


def _devices(text: str):
    """(line index, words) of the CDL's MOS cards."""
    lines = text.splitlines()
    return lines, [(i, ln.split()) for i, ln in enumerate(lines)
                   if ln[:1] in "Mm" and len(ln.split()) >= 6]


def keeper_cut(cdl: Path, out_dir: Path) -> Path:
    """Copy with the keeper's gate taken off F and tied to VDD (feedback cut)."""
    cell = dynamic.load_cell(cdl)
    lines, devices = _devices(cdl.read_text())
    keepers = [i for i, w in devices if w[5] == "sg13_lv_pmos" and w[2] == cell.output
               and cell.q_net in (w[1], w[3])]
    assert len(keepers) == 1, f"{cdl}: expected one keeper, found {len(keepers)}"
    words = lines[keepers[0]].split()
    words[2] = "VDD"
    lines[keepers[0]] = " ".join(words)
    return _write(out_dir, cdl.name, lines)


def precharge_pmos_shorted(cdl: Path, out_dir: Path, gate: str) -> Path:
    """Copy with the series precharge pMOS gated by `gate` shorted source to drain."""
    lines, devices = _devices(cdl.read_text())
    hits = [w for _, w in devices if w[5] == "sg13_lv_pmos" and w[2] == gate]
    assert len(hits) == 1, f"{cdl}: expected one pMOS gated by {gate}, found {len(hits)}"
    ends = next(i for i, ln in enumerate(lines) if re.match(r"\s*\.ends", ln, re.I))
    lines.insert(ends, f"RSHORT {hits[0][1]} {hits[0][3]} 1")
    return _write(out_dir, cdl.name, lines)


def _write(out_dir: Path, name: str, lines: list[str]) -> Path:
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / name
    path.write_text("\n".join(lines) + "\n")
    return path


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
@pytest.mark.parametrize("cell", CI_PAIR_CELLS)
def test_keeper_cut_fails_hold(cell, corner, tmp_path):
    faulty = keeper_cut(dynamic.hand_cdl(cell), tmp_path / "fault")
    result = dynamic.keeper_hold_mark(faulty, corner, tmp_path)
    print(result)
    assert not result.passed, f"keeper feedback cut not caught:\n{result}"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("gate", ["Ci1", "Ci2"])
@pytest.mark.parametrize("cell", CI_PAIR_CELLS)
def test_shorted_precharge_pmos_fails_crowbar(cell, gate, corner, tmp_path):
    faulty = precharge_pmos_shorted(dynamic.hand_cdl(cell), tmp_path / "fault", gate)
    result = dynamic.crowbar_mark(faulty, corner, tmp_path)
    print(result)
    assert not result.passed, f"shorted precharge pMOS ({gate}) not caught:\n{result}"

"""An output no instance uses (a flip-flop's Q_N in a block) in the kit's
deep LVS: budl_sdfrbn_1 alone in a top cell whose labels name every pin but
Q_N, the reference netlist (as OpenROAD's write_cdl writes it) with Q_N on a
net of its own.

The layout's extraction makes a cell pin only for a net that reaches the
parent, so the cell's Q_N has no layout pin while the schematic's .SUBCKT
keeps it; KLayout's compare pairs that pin with none as a match, and
checks.xref_reasons accepts it only where every instance leaves the pin open
(checks.open_everywhere).  The same layout against a schematic that uses
Q_N, and a layout that labels Q_N as a port against the open schematic,
must fail.  Needs `make cells` (the sign-off tier runs it)."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest
from test_lvs_damage import built_gds

from budl import build, checks
from budl import tech as techmod

CELL = "budl_sdfrbn_1"
PORTS = "Q Q_N CLK D RESET_B SCD SCE VDD VSS".split()   # the cell's .SUBCKT order


def _top(tmp_path: Path, labelled: set[str]) -> Path:
    """Deliberate test bug: Q_N made a top port where `labelled` holds it;
    the cell in top cell t, with a top-level label on each named pin."""
    tech = techmod.load()
    layout = checks.read_layout(built_gds(CELL))
    cell = checks.find_cell(layout, CELL, built_gds(CELL))
    top = layout.create_cell("t")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    text = layout.layer(*tech.layer("Metal1.text"))
    found = set()
    for shape in cell.shapes(text).each():
        if shape.is_text() and shape.text_string in labelled:
            top.shapes(text).insert(shape.text)
            found.add(shape.text_string)
    assert found == labelled, f"{CELL}: no label for {labelled - found}"
    out = tmp_path / "t.gds"
    layout.write(str(out))
    return out


def _reference(tmp_path: Path, q_n_port: bool) -> Path:
    """Deliberate test bug: Q_N used, on a port of t, where q_n_port; top t
    calling the cell, Q_N otherwise on an open net."""
    ports = [p for p in PORTS if p != "Q_N"] + (["Q_N"] if q_n_port else [])
    nets = [p if p != "Q_N" or q_n_port else "net_open_qn" for p in PORTS]
    out = tmp_path / "t.cdl"
    out.write_text(f".SUBCKT t {' '.join(ports)}\nX1 {' '.join(nets)} {CELL}\n.ENDS\n"
                   + build.cdl_path(CELL).read_text())
    return out


@pytest.mark.parametrize("label_q_n, q_n_port, match", [(False, False, True), (False, True, False),
                                                        (True, False, False)],
                         ids=["open on both sides", "schematic uses it", "layout makes it a port"])
def test_unused_output_in_deep_lvs(tmp_path, label_q_n, q_n_port, match):
    labelled = set(PORTS) - ({"Q_N"} if not label_q_n else set())
    result = checks.run_lvs(_top(tmp_path, labelled), _reference(tmp_path, q_n_port), "t", tmp_path / "lvs",
                            deep=True)
    assert result.match is match, result.reasons

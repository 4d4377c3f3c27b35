"""Liberty for dynamic (precharged) cells, and one writer for libraries that
mix them with static cells.

    write(path, header, cells)   # cells: liberty.CellData and DynamicCellData

A dynamic cell's output has two kinds of arcs, each its own timing group:
- evaluation: an input edge that ends precharge or completes a product term
  makes the output rise: `timing_type : combinational_rise` with cell_rise
  and rise_transition only;
- precharge: an input edge into the precharge condition makes the output
  fall: `timing_type : combinational_fall` with cell_fall and fall_transition.
An edge that leaves the output where it is (an evaluated D3L qmux keeps F
high when an In falls) has no group at all.  internal_power holds
rise_power for evaluations and fall_power for precharges.

The cell states its precharge condition three ways: a comment for readers,
the user attribute `budl_precharge` (declared with `define`, so OpenSTA and
other Liberty readers accept it) holding a Liberty expression, and the
output's `function`, which is 0 while the condition holds.  The cell is
`dont_use`: a synthesis tool would take it for a static gate, while it is
correct only with inputs that obey its precharge/evaluate protocol.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from budl import liberty

PRECHARGE_ATTRIBUTE = "budl_precharge"
EVALUATION = "combinational_rise"
PRECHARGE = "combinational_fall"
EDGE_TABLES = {EVALUATION: ("cell_rise", "rise_transition"), PRECHARGE: ("cell_fall", "fall_transition")}
EDGE_POWER = {EVALUATION: "rise_power", PRECHARGE: "fall_power"}


@dataclass
class EdgeArc:
    """One evaluation or precharge arc in one side-input state (when=None: the default arc)."""
    related_pin: str
    timing_type: str  # EVALUATION | PRECHARGE
    sense: str  # positive_unate | negative_unate
    when: str | None
    sdf_cond: str | None
    tables: dict[str, np.ndarray]  # EDGE_TABLES[timing_type] + EDGE_POWER[timing_type]


@dataclass
class DynamicOutputPin:
    name: str
    function: str  # 0 while precharging
    arcs: list[EdgeArc]


@dataclass
class DynamicCellData:
    name: str
    area: float | None
    precharge: str  # Liberty expression of the precharge condition, e.g. "!Ci1&!Ci2"
    leakage: list[tuple[str, float]]  # (when, pW)
    inputs: list[liberty.InputPin]
    outputs: list[DynamicOutputPin]
    loads: list[float] | None = None  # index_2 of its tables (pF); None: the header's


def _timing_lines(arc: EdgeArc, h: liberty.Header) -> list[str]:
    out = ["      timing () {", f'        related_pin : "{arc.related_pin}";']
    if arc.sdf_cond:
        out.append(f'        sdf_cond : "{arc.sdf_cond}";')
    out += [f"        timing_sense : {arc.sense};", f"        timing_type : {arc.timing_type};"]
    if arc.when:
        out.append(f'        when : "{arc.when}";')
    for kind in EDGE_TABLES[arc.timing_type]:
        out += liberty._table(kind, liberty.DELAY_TEMPLATE, h, arc.tables[kind], "        ")
    return out + ["      }"]


def _power_lines(arcs: list[EdgeArc], h: liberty.Header) -> list[str]:
    """One internal_power group per (related pin, when): the evaluation's
    rise_power and, where there is one, the precharge's fall_power."""
    groups: dict[tuple[str, str | None], dict[str, np.ndarray]] = {}
    for arc in arcs:
        kind = EDGE_POWER[arc.timing_type]
        groups.setdefault((arc.related_pin, arc.when), {})[kind] = arc.tables[kind]
    out = []
    for (pin, when), tables in groups.items():
        out += ["      internal_power () {", f'        related_pin : "{pin}";']
        if when:
            out.append(f'        when : "{when}";')
        for kind in liberty.POWER_TABLES:
            if kind in tables:
                out += liberty._table(kind, liberty.POWER_TEMPLATE, h, tables[kind], "        ")
        out.append("      }")
    return out


def _dynamic_cell_lines(c: DynamicCellData, h: liberty.Header) -> list[str]:
    h = liberty.cell_header(h, c.loads)
    # Area, leakage and input pins are written as for a static cell.
    lines = liberty._cell_lines(liberty.CellData(c.name, c.area, c.leakage, c.inputs, []), h)
    head = [f"    /* dynamic cell: precharges while {c.precharge}; its output is then 0 */",
            f'    {PRECHARGE_ATTRIBUTE} : "{c.precharge}";',
            "    dont_use : true;"]
    pins = []
    for pin in c.outputs:
        pins += [f"    pin ({pin.name}) {{", '      direction : "output";', f'      function : "{pin.function}";',
                 f"      min_capacitance : {liberty._num(min(h.loads))};",
                 f"      max_capacitance : {liberty._num(max(h.loads))};"]
        for arc in pin.arcs:
            pins += _timing_lines(arc, h)
        pins += _power_lines(pin.arcs, h)
        pins.append("    }")
    return lines[:1] + head + lines[1:-1] + pins + lines[-1:]


def text(header: liberty.Header, cells: list) -> str:
    lines = liberty._header_lines(header)
    if any(isinstance(c, DynamicCellData) for c in cells):
        lines.append(f"  define ({PRECHARGE_ATTRIBUTE}, cell, string);")
    for cell in sorted(cells, key=lambda c: c.name):
        lines += (_dynamic_cell_lines(cell, header) if isinstance(cell, DynamicCellData)
                  else liberty._cell_lines(cell, header))
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(path: str | Path, header: liberty.Header, cells: list) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(header, cells))
    return path

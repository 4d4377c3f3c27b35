"""Liberty cells of flip-flops, in the format budl.liberty writes for combinational cells.

    text = library_text(header, templates, combinational_cells, flipflop_cells)

A flip-flop cell has its `ff` group, output pins with clock-to-output
arcs (timing_type rising_edge / falling_edge) and asynchronous arcs
(clear / preset), and input pins carrying their constraint arcs (setup_*,
hold_*, recovery_*, removal_*, min_pulse_width).  Constraint tables use
the kit's constraint templates (copied by name and index from the kit's
Liberty at run time into `Templates`), delay tables budl.liberty's 7x7
template on the kit's grid.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from budl import liberty
from budl.liberty import _cell_lines, _header_lines, _num, _row

@dataclass(frozen=True)
class Templates:
    constrained: tuple[float, ...]   # index_1 of constraint tables: constrained pin slew (ns)
    related: tuple[float, ...]       # index_2: related (clock) pin slew
    pulse: tuple[float, ...]         # index_1 of min_pulse_width tables: the pulsed pin's slew

    @property
    def constraint_name(self) -> str:
        return f"budl_constraint_{len(self.constrained)}x{len(self.related)}"

    @property
    def mpw_name(self) -> str:
        return f"budl_mpw_{len(self.pulse)}"

    def lines(self) -> list[str]:
        return [f"  lu_table_template ({self.constraint_name}) {{",
                "    variable_1 : constrained_pin_transition;",
                "    variable_2 : related_pin_transition;",
                f'    index_1 ("{_row(self.constrained)}");',
                f'    index_2 ("{_row(self.related)}");',
                "  }",
                f"  lu_table_template ({self.mpw_name}) {{",
                "    variable_1 : constrained_pin_transition;",
                f'    index_1 ("{_row(self.pulse)}");',
                "  }"]


@dataclass
class OutputArc:
    related_pin: str
    timing_type: str                 # falling_edge | rising_edge | clear | preset
    sense: str
    tables: dict[str, np.ndarray]    # any of liberty.TIMING_TABLES, (slews, loads)


@dataclass
class FFOutput:
    name: str
    function: str
    arcs: list[OutputArc]
    power: dict[str, dict[str, np.ndarray]] = field(default_factory=dict)  # related pin -> rise/fall_power


@dataclass
class Constraint:
    related_pin: str
    timing_type: str                 # setup_falling, hold_falling, recovery_*, removal_*, min_pulse_width
    tables: dict[str, np.ndarray]    # rise_constraint / fall_constraint


@dataclass
class FFInput:
    pin: liberty.InputPin
    clock: bool = False
    constraints: list[Constraint] = field(default_factory=list)


@dataclass
class FFCellData:
    name: str
    area: float | None
    ff: tuple[str, str]                       # state variables
    ff_attrs: list[tuple[str, str]]           # (key, value) of the ff group
    leakage: list[tuple[str, float]]          # (when, pW)
    inputs: list[FFInput]
    outputs: list[FFOutput]
    loads: list[float] | None = None  # index_2 of its delay and power tables (pF); None: the header's

    @property
    def leakage_mean(self) -> float:
        return float(np.mean([v for _, v in self.leakage]))


def _table(kind: str, template: str, indexes: list, values: np.ndarray, ind: str) -> list[str]:
    lines = [f"{ind}{kind} ({template}) {{"]
    lines += [f'{ind}  index_{n} ("{_row(ix)}");' for n, ix in enumerate(indexes, 1)]
    rows = np.atleast_2d(values)
    lines.append(f"{ind}  values ( \\")
    lines.append(", \\\n".join(f'{ind}    "{_row(r)}"' for r in rows) + " \\")
    return lines + [f"{ind}  );", f"{ind}}}"]


def _cell(c: FFCellData, h: liberty.Header, t: Templates) -> list[str]:
    h = liberty.cell_header(h, c.loads)
    out = liberty.cell_head(c.name, c.area)
    out.append(f"    cell_leakage_power : {_num(c.leakage_mean)};")
    for when, value in c.leakage:
        out += ["    leakage_power () {", f"      value : {_num(value)};", f'      when : "{when}";', "    }"]
    out.append(f"    ff ({c.ff[0]},{c.ff[1]}) {{")
    out += [f'      {k} : "{v}";' for k, v in c.ff_attrs]
    out.append("    }")
    delay_index = [h.slews, h.loads]
    for pin in c.outputs:
        out += [f"    pin ({pin.name}) {{", '      direction : "output";', f'      function : "{pin.function}";',
                f"      min_capacitance : {_num(min(h.loads))};", f"      max_capacitance : {_num(max(h.loads))};"]
        for arc in pin.arcs:
            out += ["      timing () {", f'        related_pin : "{arc.related_pin}";',
                    f"        timing_sense : {arc.sense};", f"        timing_type : {arc.timing_type};"]
            for kind in liberty.TIMING_TABLES:
                if kind in arc.tables:
                    out += _table(kind, liberty.DELAY_TEMPLATE, delay_index, arc.tables[kind], "        ")
            out.append("      }")
        for related, tables in pin.power.items():
            out += ["      internal_power () {", f'        related_pin : "{related}";']
            for kind in liberty.POWER_TABLES:
                out += _table(kind, liberty.POWER_TEMPLATE, delay_index, tables[kind], "        ")
            out.append("      }")
        out.append("    }")
    for ip in c.inputs:
        p = ip.pin
        out += [f"    pin ({p.name}) {{", '      direction : "input";']
        if ip.clock:
            out.append("      clock : true;")
        out += [f"      max_transition : {_num(max(h.slews))};",
                f"      capacitance : {_num(p.capacitance)};",
                f"      rise_capacitance : {_num(p.rise_capacitance)};",
                f"      rise_capacitance_range ({_num(p.rise_range[0])}, {_num(p.rise_range[1])});",
                f"      fall_capacitance : {_num(p.fall_capacitance)};",
                f"      fall_capacitance_range ({_num(p.fall_range[0])}, {_num(p.fall_range[1])});"]
        for con in ip.constraints:
            out += ["      timing () {", f'        related_pin : "{con.related_pin}";',
                    f"        timing_type : {con.timing_type};"]
            pulse = con.timing_type == "min_pulse_width"
            template, index = (t.mpw_name, [t.pulse]) if pulse else (t.constraint_name, [t.constrained, t.related])
            for kind in ("rise_constraint", "fall_constraint"):
                if kind in con.tables:
                    out += _table(kind, template, index, con.tables[kind], "        ")
            out.append("      }")
        out.append("    }")
    out.append("  }")
    return out


def library_text(header: liberty.Header, templates: Templates, combinational: list[liberty.CellData],
                 flipflops: list[FFCellData]) -> str:
    lines = _header_lines(header) + templates.lines()
    cells = [(c.name, _cell_lines(c, header)) for c in combinational]
    cells += [(c.name, _cell(c, header, templates)) for c in flipflops]
    for _, cell_lines in sorted(cells):
        lines += cell_lines
    lines.append("}")
    return "\n".join(lines) + "\n"


def _split(path: Path) -> tuple[list[str], list[tuple[str, list[str]]]]:
    """A Liberty file written by Budl: the lines before its first cell, and (name, lines) of each cell."""
    lines = path.read_text().rstrip("\n").split("\n")
    if lines[-1] != "}":
        raise liberty.LibertyError(f"{path}: does not end with the library's closing brace")
    body = lines[:-1]
    first = next((k for k, line in enumerate(body) if line.startswith("  cell (")), len(body))
    cells: list = []
    k = first
    while k < len(body):
        end = k + 1
        while end < len(body) and not body[end].startswith("  cell ("):
            end += 1
        cells.append((body[k].split("(")[1].split(")")[0], body[k:end]))
        k = end
    return body[:first], cells


def cells_in(path: str | Path) -> list[tuple[str, list[str]]]:
    return _split(Path(path))[1]


def merge(path: str | Path, new_cells: list[tuple[str, list[str]]], template_lines: list[str]) -> Path:
    """Put cells (name, Liberty lines) into a Liberty file written by Budl, in
    name order, replacing any cell of the same name; the other cells stay as
    they are, the templates go before the first cell (once).  Written through
    a temporary file."""
    path = Path(path)
    head, cells = _split(path)
    replaced = {name for name, _ in new_cells}
    cells = [c for c in cells if c[0] not in replaced] + list(new_cells)
    if "\n".join(template_lines) in "\n".join(head):
        template_lines = []
    out = head + template_lines
    for _, cell_lines in sorted(cells, key=lambda c: c[0]):
        out += cell_lines
    tmp = path.with_suffix(".tmp")
    tmp.write_text("\n".join(out + ["}"]) + "\n")
    tmp.replace(path)
    return path


def add_flipflops(path: str | Path, templates: Templates, header: liberty.Header,
                  flipflops: list[FFCellData]) -> Path:
    """Add flip-flops, and the constraint templates they use, to a Liberty
    file written by budl.characterize (budl.seqliberty.merge)."""
    return merge(path, [(c.name, _cell(c, header, templates)) for c in flipflops], templates.lines())

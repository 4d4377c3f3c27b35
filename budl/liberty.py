"""Liberty files: a writer for characterisation results and a reader for comparing numbers.

Writer: `write(path, header, cells)` with the dataclasses below (units as the
kit's: ns, pF, V, uA, pW; internal energy in pJ = V * pF).

Reader: `read(path) -> Group` parses any Liberty file into a tree of groups;
`numbers(group)` flattens a library into {key: value or numpy table} keyed by
cell, pin, related pin, `when` and attribute, and `compare(a, b)` lists every
number that differs by more than the tolerance (or exists on one side only, or
is nan or inf on either side).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
DELAY_TEMPLATE = "budl_delay_7x7"
POWER_TEMPLATE = "budl_power_7x7"


class LibertyError(Exception):
    pass


# ----------------------------------------------------------------- data model

@dataclass
class Header:
    name: str
    voltage: float
    temperature: float
    process: float
    thresholds: dict[str, float]  # input_threshold_pct_rise ... slew_derate_from_library
    slews: list[float]  # index_1 of every table (ns)
    loads: list[float]  # index_2 (pF)
    comment: str = ""


@dataclass
class Arc:
    """One input-to-output arc in one side-input state (when=None: the default arc)."""
    related_pin: str
    sense: str  # positive_unate | negative_unate | non_unate
    when: str | None
    sdf_cond: str | None
    tables: dict[str, np.ndarray]  # TIMING_TABLES + POWER_TABLES, shape (slews, loads)


@dataclass
class InputPin:
    name: str
    rise_capacitance: float
    fall_capacitance: float
    rise_range: tuple[float, float]
    fall_range: tuple[float, float]

    @property
    def capacitance(self) -> float:
        return (self.rise_capacitance + self.fall_capacitance) / 2


@dataclass
class OutputPin:
    name: str
    function: str
    arcs: list[Arc]


@dataclass
class CellData:
    name: str
    area: float | None
    leakage: list[tuple[str, float]]  # (when, pW)
    inputs: list[InputPin]
    outputs: list[OutputPin]
    loads: list[float] | None = None  # index_2 of its tables (pF); None: the header's

    @property
    def leakage_mean(self) -> float:
        return float(np.mean([v for _, v in self.leakage]))


# --------------------------------------------------------------------- writer

def _num(x: float) -> str:
    return f"{x:.6g}"


def _row(values) -> str:
    return ", ".join(_num(v) for v in values)


def _table(kind: str, template: str, header: Header, values: np.ndarray, ind: str) -> list[str]:
    lines = [f"{ind}{kind} ({template}) {{",
             f'{ind}  index_1 ("{_row(header.slews)}");',
             f'{ind}  index_2 ("{_row(header.loads)}");',
             f"{ind}  values ( \\"]
    rows = [f'{ind}    "{_row(r)}"' for r in values]
    lines.append(", \\\n".join(rows) + " \\")
    lines += [f"{ind}  );", f"{ind}}}"]
    return lines


def _header_lines(h: Header) -> list[str]:
    out = [f"library ({h.name}) {{"]
    if h.comment:
        out.append(f'  comment : "{h.comment}";')
    out += ["  delay_model : table_lookup;",
            "  capacitive_load_unit (1,pf);",
            '  current_unit : "1uA";',
            '  leakage_power_unit : "1pW";',
            '  pulling_resistance_unit : "1kohm";',
            '  time_unit : "1ns";',
            '  voltage_unit : "1V";',
            "  default_cell_leakage_power : 0;",
            "  default_fanout_load : 1;",
            "  default_inout_pin_cap : 0;",
            "  default_input_pin_cap : 0;",
            "  default_output_pin_cap : 0;",
            f"  default_max_transition : {_num(max(h.slews))};",
            f"  default_max_capacitance : {_num(max(h.loads))};",
            "  in_place_swap_mode : match_footprint;"]
    out += [f"  {k} : {_num(v)};" for k, v in sorted(h.thresholds.items())]
    out += [f"  nom_process : {_num(h.process)};",
            f"  nom_temperature : {_num(h.temperature)};",
            f"  nom_voltage : {_num(h.voltage)};",
            f"  operating_conditions ({h.name}) {{",
            f"    process : {_num(h.process)};",
            f"    temperature : {_num(h.temperature)};",
            f"    voltage : {_num(h.voltage)};",
            "  }",
            f"  default_operating_conditions : {h.name};"]
    for kind, name, var1 in (("lu_table_template", DELAY_TEMPLATE, "input_net_transition"),
                             ("power_lut_template", POWER_TEMPLATE, "input_transition_time")):
        out += [f"  {kind} ({name}) {{",
                f"    variable_1 : {var1};",
                "    variable_2 : total_output_net_capacitance;",
                f'    index_1 ("{_row(h.slews)}");',
                f'    index_2 ("{_row(h.loads)}");',
                "  }"]
    return out


def footprint(cell: str) -> str:
    """The cell's footprint, as the kit names them: its function family, the
    name without the library prefix and the drive.  Cells of one family are
    swapped in place by a resizer (in_place_swap_mode : match_footprint)."""
    m = re.fullmatch(r"budl_(\w+?)_(\d+)", cell)
    if m is None:
        raise LibertyError(f"cell {cell}: not named budl_<function>_<drive>, so it has no footprint")
    return m.group(1)


def drive(cell: str) -> int:
    """The cell's drive, the number its name ends in, as Budl and the kit name
    cells (budl_qmux_2, sg13g2_a22oi_2: 2)."""
    m = re.fullmatch(r"\w+?_(\d+)", cell)
    if m is None:
        raise LibertyError(f"cell {cell}: its name does not end in _<drive>, so it has no drive")
    return int(m.group(1))


def cell_header(h: Header, loads: list[float] | None) -> Header:
    """The header a cell's tables are written with: its own load axis where it
    has one (each drive on the kit's grid for that drive)."""
    return h if loads is None else replace(h, loads=list(loads))


def cell_head(name: str, area: float | None) -> list[str]:
    """The opening lines of a cell group: name, area, footprint."""
    out = [f"  cell ({name}) {{"]
    if area is not None:
        out.append(f"    area : {_num(area)};")
    return out + [f'    cell_footprint : "{footprint(name)}";']


def _cell_lines(c: CellData, h: Header) -> list[str]:
    h = cell_header(h, c.loads)
    out = cell_head(c.name, c.area)
    out.append(f"    cell_leakage_power : {_num(c.leakage_mean)};")
    for when, value in c.leakage:
        out += ["    leakage_power () {", f"      value : {_num(value)};", f'      when : "{when}";', "    }"]
    for pin in c.outputs:
        out += [f"    pin ({pin.name}) {{", '      direction : "output";', f'      function : "{pin.function}";',
                f"      min_capacitance : {_num(min(h.loads))};", f"      max_capacitance : {_num(max(h.loads))};"]
        for arc in pin.arcs:
            out += ["      timing () {", f'        related_pin : "{arc.related_pin}";']
            if arc.sdf_cond:
                out.append(f'        sdf_cond : "{arc.sdf_cond}";')
            out += [f"        timing_sense : {arc.sense};", "        timing_type : combinational;"]
            if arc.when:
                out.append(f'        when : "{arc.when}";')
            for kind in TIMING_TABLES:
                out += _table(kind, DELAY_TEMPLATE, h, arc.tables[kind], "        ")
            out.append("      }")
        for arc in pin.arcs:
            out += ["      internal_power () {", f'        related_pin : "{arc.related_pin}";']
            if arc.when:
                out.append(f'        when : "{arc.when}";')
            for kind in POWER_TABLES:
                out += _table(kind, POWER_TEMPLATE, h, arc.tables[kind], "        ")
            out.append("      }")
        out.append("    }")
    for pin in c.inputs:
        out += [f"    pin ({pin.name}) {{", '      direction : "input";',
                f"      max_transition : {_num(max(h.slews))};",
                f"      capacitance : {_num(pin.capacitance)};",
                f"      rise_capacitance : {_num(pin.rise_capacitance)};",
                f"      rise_capacitance_range ({_num(pin.rise_range[0])}, {_num(pin.rise_range[1])});",
                f"      fall_capacitance : {_num(pin.fall_capacitance)};",
                f"      fall_capacitance_range ({_num(pin.fall_range[0])}, {_num(pin.fall_range[1])});",
                "    }"]
    out.append("  }")
    return out


def text(header: Header, cells: list[CellData]) -> str:
    lines = _header_lines(header)
    for cell in sorted(cells, key=lambda c: c.name):
        lines += _cell_lines(cell, header)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(path: str | Path, header: Header, cells: list[CellData]) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(header, cells))
    return path


# --------------------------------------------------------------------- reader

@dataclass
class Group:
    kind: str
    args: list[str]
    line: int
    attrs: dict[str, str] = field(default_factory=dict)  # simple attributes, quotes stripped
    complex: list[tuple[str, list[str]]] = field(default_factory=list)
    groups: list["Group"] = field(default_factory=list)
    source: str = ""    # the file it was read from, for errors that name file and line

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def all(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]

    def get(self, kind: str, name: str) -> "Group | None":
        return next((g for g in self.groups if g.kind == kind and g.name == name), None)

    def complex_attr(self, name: str) -> list[str] | None:
        return next((args for n, args in self.complex if n == name), None)


_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+')


def _tokens(source: str):
    """(token, line) pairs; comments and backslash line continuations removed."""
    source = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), source, flags=re.S)
    source = re.sub(r"\\\r?\n", " \n", source)
    line = 1
    pos = 0
    for m in _TOKEN.finditer(source):
        line += source.count("\n", pos, m.start())
        pos = m.start()
        tok = m.group(0)
        if tok != "\\":
            yield tok, line


def _unquote(tok: str) -> str:
    return tok[1:-1] if len(tok) >= 2 and tok[0] == '"' else tok


def parse(source: str, where: str = "<text>") -> Group:
    toks = list(_tokens(source))
    n = len(toks)
    i = 0

    def fail(msg: str, at: int) -> LibertyError:
        line = toks[min(at, n - 1)][1] if toks else 0
        return LibertyError(f"{where}:{line}: {msg}")

    def args_until_close(j: int) -> tuple[list[str], int]:
        out, cur = [], []
        while j < n and toks[j][0] != ")":
            t = toks[j][0]
            if t == ",":
                out.append(" ".join(cur))
                cur = []
            else:
                cur.append(_unquote(t))
            j += 1
        if j >= n:
            raise fail("unclosed '('", j)
        if cur or out:
            out.append(" ".join(cur))
        return out, j + 1

    def body(group: Group, j: int) -> int:
        while j < n:
            t = toks[j][0]
            if t == "}":
                return j + 1
            if t == ";":
                j += 1
                continue
            if j + 1 >= n:
                raise fail(f"unexpected end after '{t}'", j)
            nxt = toks[j + 1][0]
            if nxt == ":":
                k = j + 2
                vals = []
                while k < n and toks[k][0] not in (";", "}"):
                    vals.append(_unquote(toks[k][0]))
                    k += 1
                group.attrs[t] = " ".join(vals)
                j = k
            elif nxt == "(":
                args, k = args_until_close(j + 2)
                if k < n and toks[k][0] == "{":
                    sub = Group(t, args, toks[j][1], source=where)
                    k = body(sub, k + 1)
                    group.groups.append(sub)
                else:
                    group.complex.append((t, args))
                j = k
            else:
                raise fail(f"expected ':' or '(' after '{t}', found '{nxt}'", j + 1)
        raise fail(f"group {group.kind} ({group.name}) is not closed", j)

    while i < n and toks[i][0] != "library":
        i += 1
    if i + 1 >= n or toks[i + 1][0] != "(":
        raise LibertyError(f"{where}: no library group")
    args, i = args_until_close(i + 2)
    if i >= n or toks[i][0] != "{":
        raise fail("library group has no body", i)
    lib = Group("library", args, toks[i][1], source=where)
    body(lib, i + 1)
    return lib


def read(path: str | Path) -> Group:
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such file")
    return parse(path.read_text(), str(path))


def _floats(text: str, group: Group, what: str, where: str = "") -> list[float]:
    """The numbers of one attribute; an empty list, a word that is no number,
    or nan or inf (which float() reads, and which every comparison would then
    let pass) is refused, naming the file and the group's line."""
    at = f"{where or group.source}:{group.line}"
    words = text.replace(",", " ").split()
    try:
        values = [float(x) for x in words]
    except ValueError:
        raise LibertyError(f"{at}: {group.kind} {what} holds a word that is no number: {text.strip()!r}") from None
    if not values:
        raise LibertyError(f"{at}: {group.kind} {what} is empty")
    unjudged = [w for w, v in zip(words, values) if not math.isfinite(v)]
    if unjudged:
        raise LibertyError(f"{at}: {group.kind} {what} holds {unjudged[0]!r}, which is not a finite number")
    return values


def table_values(group: Group, where: str = "") -> np.ndarray:
    """The values of a table, one row per string; rows of unequal length, or a
    table whose rows and columns differ from its own index_1 and index_2, are
    refused (a reader that kept them would compare the wrong points)."""
    rows = group.complex_attr("values")
    if rows is None:
        raise LibertyError(f"{where or group.source}:{group.line}: table {group.kind} has no values")
    values = [_floats(r, group, "values", where) for r in rows]
    if len({len(r) for r in values}) != 1:
        raise LibertyError(f"{where or group.source}:{group.line}: table {group.kind} has rows of "
                           f"{sorted({len(r) for r in values})} values")
    table = np.array(values)
    own = tuple(len(index(group, n)) for n in (1, 2) if group.complex_attr(f"index_{n}") is not None)
    if own and (table.shape if len(own) == 2 else (table.size,)) != own:
        raise LibertyError(f"{where or group.source}:{group.line}: table {group.kind} is {table.shape[0]} x "
                           f"{table.shape[1]}, its index is {' x '.join(map(str, own))}")
    return table


def index(group: Group, n: int) -> list[float]:
    """index_n of a table or template."""
    vals = group.complex_attr(f"index_{n}")
    if vals is None:
        raise LibertyError(f"{group.source}:{group.line}: {group.kind} ({group.name}) has no index_{n}")
    return _floats(" ".join(vals), group, f"index_{n}")


def numbers(lib: Group) -> dict[tuple, float | np.ndarray]:
    """Every number of every cell, keyed (cell, what, ...) for comparison."""
    out: dict[tuple, float | np.ndarray] = {}

    def put(key: tuple, value) -> None:
        k, n = key, 2
        while k in out:  # two groups with the same key: keep both, numbered
            k, n = key + (f"#{n}",), n + 1
        out[k] = value

    def number(group: Group, attr: str) -> float:
        if attr not in group.attrs:
            raise LibertyError(f"{group.source}:{group.line}: {group.kind} has no {attr}")
        values = _floats(group.attrs[attr], group, attr)
        if len(values) != 1:
            raise LibertyError(f"{group.source}:{group.line}: {group.kind} {attr} is {len(values)} numbers, not one")
        return values[0]

    for cell in lib.all("cell"):
        c = cell.name
        for attr in ("area", "cell_leakage_power"):
            if attr in cell.attrs:
                put((c, attr), number(cell, attr))
        for lp in cell.all("leakage_power"):
            put((c, "leakage_power", lp.attrs.get("when", "")), number(lp, "value"))
        for pin in cell.all("pin"):
            p = pin.name
            for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if attr in pin.attrs:
                    put((c, p, attr), number(pin, attr))
            for grp in pin.all("timing") + pin.all("internal_power"):
                base = (c, p, grp.attrs.get("related_pin", ""), grp.attrs.get("when", ""))
                for tab in grp.groups:
                    if tab.complex_attr("values") is not None:
                        put(base + (tab.kind,), table_values(tab))
    return out


# Relative tolerance with an absolute floor per quantity (units: ns, pF, pJ, pW).
DEFAULT_REL_TOL = 0.02
ABS_FLOOR = {"cell_rise": 1e-4, "cell_fall": 1e-4, "rise_transition": 1e-4, "fall_transition": 1e-4,
             "rise_power": 2e-5, "fall_power": 2e-5, "capacitance": 1e-5, "rise_capacitance": 1e-5,
             "fall_capacitance": 1e-5, "leakage_power": 1.0, "cell_leakage_power": 1.0, "area": 1e-3}


def compare(a: dict, b: dict, rel_tol: float = DEFAULT_REL_TOL, abs_floor: dict | None = None) -> list[str]:
    """Differences between two `numbers()` dicts; empty when they agree.  A
    value that is not a finite number, on either side, is a difference."""
    floor = ABS_FLOOR if abs_floor is None else abs_floor
    if not (a or b):
        return ["nothing to compare: both sides hold no number"]
    problems = [f"only in the first: {k}" for k in a if k not in b]
    problems += [f"only in the second: {k}" for k in b if k not in a]
    for key in a:
        if key not in b:
            continue
        kind = next((k for k in reversed(key) if k in floor), None)
        va, vb = np.asarray(a[key], float), np.asarray(b[key], float)
        if va.shape != vb.shape:
            problems.append(f"{key}: table shape {va.shape} against {vb.shape}")
            continue
        unjudged = [(side, v) for side, v in (("first", va), ("second", vb)) if not np.isfinite(v).all()]
        if unjudged:
            # nan fails every comparison, so a difference against it would never be found
            problems += [f"{key}: {int((~np.isfinite(v)).sum())} value(s) in the {side} not a finite number"
                         + (f", the first at {_at(~np.isfinite(v))}" if v.ndim else "") for side, v in unjudged]
            continue
        allowed = floor.get(kind, 0.0) + rel_tol * np.abs(vb)
        bad = np.abs(va - vb) > allowed
        if bad.any():
            i = np.unravel_index(np.argmax(np.abs(va - vb) - allowed), va.shape) if va.ndim else ()
            problems.append(f"{key}: {int(bad.sum())} value(s) differ, worst {va[i]:.6g} against {vb[i]:.6g}"
                            + (f" at {tuple(int(x) for x in i)}" if va.ndim else ""))
    return problems


def _at(mask: np.ndarray) -> tuple[int, ...]:
    """The (row, column) of a table's first true entry."""
    return tuple(int(x) for x in np.argwhere(mask)[0])

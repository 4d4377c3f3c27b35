"""One Markdown datasheet per cell, generated under build/datasheet/.

Function and truth table come from the CDL (budl.views.logic), the picture
and the size from the layout, the widths of the nearest shipped cells from
the kit's LEF at run time.  Characterised numbers come as CornerNumbers
(Liberty units: ns, pF, pJ; leakage in nW), which corner_numbers() reads
out of a Liberty file (Budl's or the kit's) at chosen slew/load points.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.lay as lay
import numpy as np

from budl import ffspec, liberty, netlist
from budl import tech as techmod
from budl.views import lef, logic

LAYER_PROPS = ("libs.tech", "klayout", "tech", "sg13g2.lyp")
PIXELS_PER_UM = 160


@dataclass
class ArcPoint:
    """One table point of one arc: related_pin -> pin at an input slew and a load."""
    related_pin: str
    pin: str
    slew: float             # ns (Liberty slew, 20-80 %)
    load: float             # pF
    cell_rise: float        # ns
    cell_fall: float
    rise_transition: float
    fall_transition: float
    rise_power: float       # pJ, internal energy per output rise
    fall_power: float


@dataclass
class ConstraintPoint:
    """A flip-flop's timing check at its table's first point (the smallest slews)."""
    pin: str
    check: str              # setup_falling, hold_rising, recovery_*, removal_*, min_pulse_width
    rise: float             # ns; nan where the table is absent
    fall: float


@dataclass
class CornerNumbers:
    corner: str                              # e.g. "typ 1.20 V 25 C"
    pin_caps: dict[str, float]               # pF
    arcs: list[ArcPoint] = field(default_factory=list)
    leakage: float | None = None             # nW, mean over the input states
    constraints: list[ConstraintPoint] = field(default_factory=list)


CHECKS = ("setup", "hold", "recovery", "removal", "min_pulse_width")   # timing_type prefixes of timing checks


LEAKAGE_UNITS_NW = {"1pW": 1e-3, "1nW": 1.0, "1uW": 1e3}
LOAD_VARIABLE = "total_output_net_capacitance"


def _lookup(lib: liberty.Group, table: liberty.Group, slew: float, load: float, where: str) -> float:
    """Bilinear interpolation of a 2-D table at (input slew, output load); a
    scalar table (Liberty's built-in `scalar` template) is its one value."""
    if table.name == "scalar":
        return float(liberty.table_values(table, where).flat[0])
    template = lib.get("lu_table_template", table.name) or lib.get("power_lut_template", table.name)
    indexes = []
    for n in (1, 2):
        own = table.complex_attr(f"index_{n}")
        if own is None and template is None:
            raise liberty.LibertyError(f"{where}:{table.line}: {table.kind} has no index_{n} and no template")
        indexes.append(liberty.index(table if own is not None else template, n))
    values = liberty.table_values(table, where)
    if template is not None and template.attrs.get("variable_1") == LOAD_VARIABLE:
        indexes, values = indexes[::-1], values.T
    for axis, v, name in ((indexes[0], slew, "slew"), (indexes[1], load, "load")):
        if not axis[0] <= v <= axis[-1]:
            raise liberty.LibertyError(f"{where}:{table.line}: {name} {v} is outside the table ({axis[0]}..{axis[-1]})")
    along_load = [np.interp(load, indexes[1], row) for row in values]
    return float(np.interp(slew, indexes[0], along_load))


def _arcs_in_order(groups: list[liberty.Group], related: str) -> list[liberty.Group]:
    """The arcs of one related pin, those without `when` (the default ones) first.
    A dynamic cell splits one pin's arcs over a rise group and a fall group."""
    mine = [g for g in groups if g.attrs.get("related_pin") == related]
    return [g for g in mine if "when" not in g.attrs] + [g for g in mine if "when" in g.attrs]


def corner_numbers(lib_path: str | Path, cell_name: str, points: list[tuple[float, float]],
                   label: str | None = None) -> CornerNumbers:
    """Pin capacitances, the default arcs at each (slew ns, load pF) point, and
    the leakage of one cell in one Liberty file."""
    lib = liberty.read(lib_path)
    where = str(lib_path)
    cell = lib.get("cell", cell_name)
    if cell is None:
        raise liberty.LibertyError(f"{where}: no cell {cell_name}")
    pins = cell.all("pin")
    caps = {p.name: float(p.attrs["capacitance"]) for p in pins
            if p.attrs.get("direction") == "input" and "capacitance" in p.attrs}
    arcs = []
    for out in (p for p in pins if p.attrs.get("direction") == "output"):
        related = dict.fromkeys(g.attrs.get("related_pin", "") for g in out.all("timing"))
        for rel in related:
            timing = _arcs_in_order(out.all("timing"), rel)
            power = _arcs_in_order(out.all("internal_power"), rel)
            for slew, load in points:
                def value(groups, kind):
                    tab = next((t for g in groups for t in g.groups if t.kind == kind), None)
                    return _lookup(lib, tab, slew, load, where) if tab is not None else float("nan")
                arcs.append(ArcPoint(rel, out.name, slew, load,
                                     *(value(timing, k) for k in liberty.TIMING_TABLES),
                                     *(value(power, k) for k in liberty.POWER_TABLES)))
    constraints = []
    for pin in (p for p in pins if p.attrs.get("direction") == "input"):
        for g in pin.all("timing"):
            check = g.attrs.get("timing_type", "")
            if check.startswith(CHECKS):
                first = {t.kind: float(liberty.table_values(t, where).flat[0]) for t in g.groups}
                constraints.append(ConstraintPoint(pin.name, check, first.get("rise_constraint", float("nan")),
                                                   first.get("fall_constraint", float("nan"))))
    unit = lib.attrs.get("leakage_power_unit", "1pW")
    if unit not in LEAKAGE_UNITS_NW:
        raise liberty.LibertyError(f"{where}: leakage_power_unit {unit} is not one of {', '.join(LEAKAGE_UNITS_NW)}")
    if "cell_leakage_power" in cell.attrs:
        leak = float(cell.attrs["cell_leakage_power"])
    else:
        states = [float(g.attrs["value"]) for g in cell.all("leakage_power")]
        leak = float(np.mean(states)) if states else None
    return CornerNumbers(label or Path(lib_path).stem, caps, arcs,
                         None if leak is None else leak * LEAKAGE_UNITS_NW[unit], constraints)


def render_png(gds: str | Path, cell_name: str, out: str | Path) -> Path:
    """PNG of the cell with the kit's layer colours, no GUI."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout, cell, source = lef.load_cell(gds, cell_name)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.show_layout(layout, False)
    view.load_layer_props(str(techmod.kit_path(*LAYER_PROPS)))
    view.active_cellview().cell = cell
    view.max_hier()
    view.zoom_fit()
    box = cell.dbbox()
    view.save_image(str(out), max(200, int(box.width() * PIXELS_PER_UM)), max(200, int(box.height() * PIXELS_PER_UM)))
    return out


def kit_widths(names: list[str]) -> dict[str, float]:
    """Cell widths (um) from the kit's stdcell LEF, read at run time."""
    path = techmod.kit_path(*techmod.CELL_LEF)
    macros = lef.read(path)
    missing = [n for n in names if n not in macros]
    if missing:
        raise lef.LefError(f"{path}: no MACRO {', '.join(missing)}")
    return {n: macros[n].size[0] for n in names}


def _table(head: list[str], rows: list[list[str]]) -> list[str]:
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + ["| " + " | ".join(r) + " |" for r in rows]


def _fmt(v: float, scale: float, digits: int = 1) -> str:
    """A table number; "-" for an arc the cell does not have (NaN), such as the
    falling arc of a dynamic cell's evaluating input."""
    return "-" if np.isnan(v) else f"{v * scale:.{digits}f}"


def dynamic_lines(cell: netlist.Cell) -> list[str]:
    """How a dynamic cell is used: its precharge condition and the input rule it relies on."""
    held = ", ".join(f"{p} = {v}" for p, v in cell.precharge.items())
    others = [p for p in cell.inputs if p not in cell.precharge]
    return ["## Dynamic operation", "",
            f"Precharges while {held}: the dynamic node is pulled high and every output is 0.  "
            f"The cell evaluates when one of {', '.join(cell.precharge)} rises; the truth table holds in "
            f"evaluation.  {', '.join(others)} may rise while the cell evaluates but must not fall "
            "(the Domino condition: a discharged node is not restored until the next precharge).  "
            "A keeper holds the node high in an evaluation that does not discharge it.  Liberty: evaluation arcs (input rising to output rising) and precharge arcs "
            "(precharging input falling to output falling); the Verilog model drives the output low "
            "while the cell precharges.", ""]


def comparison_line(name: str, width: float, site: float, shipped: list[str]) -> str:
    widths = kit_widths(shipped)
    total = sum(widths.values())
    parts = " + ".join(f"{n} {w:g} um" for n, w in widths.items())
    change = (width - total) / total * 100
    return (f"{name}: {width:g} um ({round(width / site)} sites) against {' + '.join(shipped)}: "
            f"{total:g} um ({round(total / site)} sites; {parts}), {change:+.0f} % width.")


def _arc_rows(numbers: CornerNumbers, label: str) -> list[list[str]]:
    return [[label, f"{a.related_pin}->{a.pin}", _fmt(a.slew, 1e3), _fmt(a.load, 1e3),
             _fmt(a.cell_rise, 1e3), _fmt(a.cell_fall, 1e3), _fmt(a.rise_transition, 1e3),
             _fmt(a.fall_transition, 1e3), _fmt(a.rise_power, 1e3, 2), _fmt(a.fall_power, 1e3, 2)]
            for a in numbers.arcs]


ARC_HEAD = ["corner", "arc", "slew ps", "load fF", "rise ps", "fall ps", "rise tr ps", "fall tr ps",
            "rise E fJ", "fall E fJ"]


def flipflop_lines(ff: ffspec.FlipFlop, cell: netlist.Cell) -> list[str]:
    """A flip-flop's function as its Liberty ff group states it, and why it
    captures on the falling edge."""
    lines = [f"Flip-flop, state {ff.iq} / {ff.iqn}:", ""]
    lines += [f"- {key}: `{value}`" for key, value in ff.liberty_attrs()]
    lines += [f"- {out}: `{expr}`" for out, expr in ff.outputs.items()]
    lines += ["", f"Ports (CDL order): {', '.join(f'{p} ({cell.directions[p]})' for p in cell.ports)}.", ""]
    if ff.falling_edge:
        lines += ["It captures on the falling edge of "
                  f"{ff.clock}: a D3L or Domino array evaluates while the clock is high, so the "
                  "registers behind it take the result at the end of evaluation, and those in front "
                  "launch new data as the array starts to precharge.  The kit has no falling-edge "
                  "flip-flop; a build-time check (budl.ffcheck) refuses a Budl flip-flop equal in "
                  "function to a shipped one.  See docs/flipflops.md.", ""]
    return lines


def page(cell: netlist.Cell, gds: str | Path, png_name: str, corners: list[CornerNumbers] = (),
         shipped: list[str] = (), shipped_corners: list[CornerNumbers] = (),
         tech: techmod.Tech | None = None) -> str:
    """The Markdown text.  shipped names the nearest kit cell(s); shipped_corners
    are their numbers at the same points (corner labels naming the kit cell),
    shown under the cell's own."""
    tech = tech or techmod.load()
    pins = lef.read_layout(gds, cell.name, tech)
    site = tech.template["site_width"]
    width = pins.boundary.width() * pins.dbu
    height = pins.boundary.height() * pins.dbu
    lines = [f"# {cell.name}", "", "## Function", ""]
    if ffspec.is_flipflop(cell.path):
        lines += flipflop_lines(ffspec.from_cdl(cell.path), cell)
    else:
        functions = logic.cell_functions(cell)
        lines += [f"`{out} = {logic.verilog(expr)}`  " for out, expr in functions.items()]
        lines += ["", f"Ports (CDL order): {', '.join(f'{p} ({cell.directions[p]})' for p in cell.ports)}.", "",
                  "## Truth table", ""]
        rows = [[str(s[i]) for i in cell.inputs] + [str(o[k]) for k in cell.outputs]
                for s, o in logic.truth_table(functions, cell.inputs)]
        lines += _table(cell.inputs + cell.outputs, rows)
        lines += [""] + (dynamic_lines(cell) if cell.precharge else [])
    lines += ["## Layout", "", f"![{cell.name} layout]({png_name})", "",
              f"Size: {width:g} x {height:g} um = {round(width / site)} sites, {width * height:.3f} um^2.", ""]
    if shipped:
        lines += ["## Nearest shipped cells", "", comparison_line(cell.name, width, site, list(shipped)), ""]
    if corners:
        lines += ["## Pin capacitance", ""]
        lines += _table(["pin"] + [c.corner + " fF" for c in corners],
                        [[p] + [_fmt(c.pin_caps[p], 1e3, 2) if p in c.pin_caps else "-" for c in corners]
                         for p in cell.inputs])
        lines += ["", "## Delay and internal energy", ""]
        rows = [r for c in corners for r in _arc_rows(c, c.corner)]
        rows += [r for c in shipped_corners for r in _arc_rows(c, c.corner)]
        lines += _table(ARC_HEAD, rows)
        checks = [(c.corner, k) for c in list(corners) + list(shipped_corners) for k in c.constraints]
        if checks:
            lines += ["", "## Timing checks", "",
                      "At each table's first point (the kit grid's smallest slews, constrained pin and clock); "
                      "Budl's flip-flops check against the falling clock edge, the kit's against the rising one.", ""]
            lines += _table(["corner", "pin", "check", "rise ps", "fall ps"],
                            [[corner, k.pin, k.check, _fmt(k.rise, 1e3, 0), _fmt(k.fall, 1e3, 0)]
                             for corner, k in checks])
        leak = [c for c in corners if c.leakage is not None]
        if leak:
            lines += ["", "Leakage (mean over input states): " +
                      ", ".join(f"{c.corner} {c.leakage:.3g} nW" for c in leak) + "."]
    else:
        lines += ["Characterised numbers: none given (run the characteriser and pass them in)."]
    return "\n".join(lines) + "\n"


def write(cell: netlist.Cell, gds: str | Path, out_dir: str | Path, corners: list[CornerNumbers] = (),
          shipped: list[str] = (), shipped_corners: list[CornerNumbers] = (),
          tech: techmod.Tech | None = None) -> Path:
    """build/datasheet/<cell>.md and <cell>.png."""
    out_dir = Path(out_dir)
    png = render_png(gds, cell.name, out_dir / f"{cell.name}.png")
    md = out_dir / f"{cell.name}.md"
    md.write_text(page(cell, gds, png.name, corners, shipped, shipped_corners, tech))
    return md

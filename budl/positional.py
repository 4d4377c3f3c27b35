"""Positional LVS (D7): the cell called by position, as a block's netlist calls it.

A single-cell LVS pairs the cell's pins with its CDL's ports through their
nets and names, never by position: two ports swapped in the CDL's .SUBCKT
line alone still match.  OpenROAD's write_cdl, a block's LVS and every
schematic netlister call the cell by the order of that line, so the order is
a contract with the other views.

Here the cell is placed, unmoved, in a top cell that labels each port on the
cell's own pin shape (a Metal1.text label, as the kit's deck reads pins, at
the cell's label of that name where it lies on a Metal1.pin shape); the
schematic top calls the cell with one X line in the port order of its LEF
(cells/<cell>/<cell>.lef, whose signal pins the Verilog model's port list
must follow), read from those views and never from the CDL under test, which
follows verbatim as the cell's reference.  The kit's run_lvs.py compares the
two levels (--run_mode=deep) in its strict port mode (never
--ignore_top_ports_mismatch): the cell against its .SUBCKT, the top against
the X line, where a port out of place reads "layout port Ci1 is wired where
the schematic has port CI2".  A port the layout does not label on its pin
shape gets no top label, and the run fails naming it.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

from budl import checks
from budl import tech as techmod
from budl.views import lef as lefview

ROOT = Path(__file__).resolve().parent.parent
VERILOG = ROOT / "verilog" / "budl.v"
TOP_SUFFIX = "_positional"
RAIL_USES = ("POWER", "GROUND")   # LEF pins the Verilog model leaves out
VERILOG_HEADER = re.compile(r"^\s*module\s+(\w+)\b(.*?);", re.M | re.S)
VERILOG_PORTS = re.compile(r"\s*\(\s*([A-Za-z_]\w*(?:\s*,\s*[A-Za-z_]\w*)*)\s*\)\s*")


def lef_path(cell: str, root: Path = ROOT) -> Path:
    return root / "cells" / cell / f"{cell}.lef"


def verilog_ports(verilog: str | Path, cell: str) -> list[str]:
    """The port list of the Verilog model `module cell (a, b, ...);`."""
    if not Path(verilog).is_file():
        raise checks.CheckError(f"{verilog}: no such Verilog file")
    text = Path(verilog).read_text(errors="replace")
    heads = [m for m in VERILOG_HEADER.finditer(text) if m.group(1) == cell]
    if len(heads) != 1:
        raise checks.CheckError(f"{verilog}: {len(heads) or 'no'} module {cell} (one expected)")
    ports = VERILOG_PORTS.fullmatch(heads[0].group(2))
    if ports is None:
        line = text.count("\n", 0, heads[0].start()) + 1
        raise checks.CheckError(f"{verilog}:{line}: cannot read the port list of module {cell}")
    return re.split(r"\s*,\s*", ports.group(1))


def port_order(cell: str, lef: str | Path, verilog: str | Path = VERILOG) -> list[str]:
    """The cell's ports in the order of its LEF's PIN statements, refused
    where the Verilog model does not list the LEF's signal pins in that order."""
    try:
        macro = lefview.read(lef).get(cell)
    except lefview.LefError as error:
        raise checks.CheckError(str(error)) from None
    if macro is None:
        raise checks.CheckError(f"{lef}: no MACRO {cell}")
    if not macro.pins:
        raise checks.CheckError(f"{macro.where}: MACRO {cell} has no PIN")
    signals = [name for name, pin in macro.pins.items() if pin.use not in RAIL_USES]
    model = verilog_ports(verilog, cell)
    if model != signals:
        raise checks.CheckError(f"{verilog}: module {cell} lists ({', '.join(model)}), not the signal pins of "
                                f"{lef} in their order ({', '.join(signals)})")
    return list(macro.pins)


def pin_spots(layout: db.Layout, cell: db.Cell) -> dict[str, db.Point]:
    """Where each of the cell's Metal1.text labels lies on a Metal1.pin shape
    (the first such label of a name, in reading order): labels off every pin
    shape are left out."""
    tech = techmod.load()
    pin_layer = layout.find_layer(*tech.layer("Metal1.pin"))
    text_layer = layout.find_layer(*tech.layer("Metal1.text"))
    if pin_layer is None or text_layer is None:
        return {}
    pins = list(db.Region(cell.begin_shapes_rec(pin_layer)).each())
    spots: dict[str, db.Point] = {}
    shapes = cell.begin_shapes_rec(text_layer)
    while not shapes.at_end():
        if shapes.shape().is_text():
            text = shapes.shape().text.transformed(shapes.trans())
            at = text.position()
            if text.string not in spots and any(pin.inside(at) for pin in pins):
                spots[text.string] = at
        shapes.next()
    return spots


def write_layout(gds: str | Path, cell: str, ports: list[str], out: str | Path) -> str:
    """out: the cell's GDS with a top cell that places the cell unmoved and
    labels each port on its pin shape.  Returns the top cell's name."""
    layout = checks.read_layout(gds)
    child = checks.find_cell(layout, cell, gds)
    name = cell + TOP_SUFFIX
    if layout.cell(name) is not None:
        raise checks.CheckError(f"{gds}: already has a cell {name}")
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    text_layer = layout.layer(*techmod.load().layer("Metal1.text"))
    spots = pin_spots(layout, child)
    for port in ports:
        if port in spots:
            top.shapes(text_layer).insert(db.Text(port, db.Trans(spots[port])))
    layout.write(str(out))
    return name


def write_schematic(cdl: str | Path, cell: str, ports: list[str], out: str | Path) -> None:
    """out: a top .SUBCKT calling the cell by position in the given order,
    then the CDL under test as it is."""
    if not Path(cdl).is_file():
        raise checks.CheckError(f"{cdl}: no such netlist")
    nodes = " ".join(ports)
    Path(out).write_text(f"* {cell} called by position, ports in the order of its LEF\n"
                         f".SUBCKT {cell}{TOP_SUFFIX} {nodes}\nX{cell} {nodes} {cell}\n.ENDS\n\n"
                         + Path(cdl).read_text(errors="replace"))


def run_lvs(cell: str, gds: str | Path, cdl: str | Path, run_dir: str | Path,
            lef: str | Path | None = None, verilog: str | Path = VERILOG) -> checks.LvsResult:
    """The positional LVS of cell (layout in gds, reference in cdl), with
    the port order of lef (default cells/<cell>/<cell>.lef) and verilog."""
    ports = port_order(cell, lef or lef_path(cell), verilog)
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    top_gds = run_dir / f"{cell}{TOP_SUFFIX}.gds"
    top = write_layout(gds, cell, ports, top_gds)
    write_schematic(cdl, cell, ports, top_gds.with_suffix(".cdl"))
    result = checks.run_lvs(top_gds, top_gds.with_suffix(".cdl"), top, run_dir, deep=True)
    if not result.match:
        # Where the LEF and the .SUBCKT line differ in their number of ports, KLayout stops
        # reading the X line ("Pin count mismatch") before any comparison: its error comes first.
        errors = [line for line in result.log.read_text(errors="replace").splitlines() if line.startswith("ERROR: ")]
        result.reasons[:0] = [f"{result.log}: {line}" for line in errors[:1]]
    return result

"""LibreCell's lclayout as a Budl layout engine.

lclayout (PyPI `lclayout`, pinned in requirements.txt) places the devices in
two rows with one uniform gate pitch and routes them on poly, Metal1 and
Metal2.  It knows nothing of the kit, so this module
  1. writes lclayout's technology file (a Python module) from budl.tech and
     budl.template.frame: every number in it is a kit rule, a kit layer or a
     frame edge, converted to database units here;
  2. rewrites the cell's netlist for it (lclayout takes the device type from
     the first letter of the model name, and 'sg13_lv_nmos' starts with 's');
  3. runs it in a subprocess, made repeatable (see _run_lclayout), under a
     hang guard that fails the cell's build (never a time budget);
  4. puts the result into the Budl frame with klayout.db: lclayout's wells,
     implants, taps and pins are not taken over; the frame (rails, ties under
     the rails, NWell, pSD, prBoundary) is drawn by budl.template.draw, the
     width rounded up to whole sites; Metal1 pads below M1.d are grown where
     M1.b allows; the spacings its router owns are checked; the pins go on
     Metal1.pin with Metal1.text labels where the kit's LVS looks for them.
lclayout cannot fold: a finger wider than its row's band is an error, as is
any rule it cannot meet.  The build's kit DRC and LVS judge the result.
"""
from __future__ import annotations

import math
import os
import platform
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from budl import template
from budl.engines import EngineError, EngineHang, LayoutResult
from budl.netlist import SUPPLIES, Cell
from budl.tech import Tech

NAME = "lclayout"
MAX_DEVICES = 24
# A guard against a hang, not a budget: a run past it fails the cell's build
# (EngineHang) instead of losing to the other engine, so that no result
# depends on the machine's speed.  lclayout's longest run on the library's
# cells is 16 s (budl_d3lif_1, on one core shared with a 3-process build;
# qmux_1 7 s): 600 s is over 35 times that, more than a loaded 2-core machine
# needs, and short enough that a hang fails CI's hour with this error.
HANG_GUARD_S = 600
HASH_SEED = "1"
ROUTE_MAX_ITER = 400
# lclayout's SMT placer keeps facing n and p gates on the same net, so no
# gate net has to cross the narrow gap between the rows; its Euler placer
# packs tighter but leaves crossings its router cannot make in this frame.
PLACER = "smt"

# lclayout's own layer names (lclayout.layout.layers) and the kit layer each
# one is written to.  Wells, implants, tap markers, lclayout's pin shapes and
# its helper layers are left out: the frame replaces them.
OUTPUT_LAYERS = {
    "l_ndiffusion": "Activ", "l_pdiffusion": "Activ", "l_poly": "GatPoly",
    "l_ndiff_contact": "Cont", "l_pdiff_contact": "Cont", "l_poly_contact": "Cont",
    "l_metal1": "Metal1", "l_metal1_label": "Metal1.text",
    "l_via1": "Via1", "l_metal2": "Metal2", "l_abutment_box": "prBoundary.boundary",
}
# Of those, what is copied into the Budl cell as drawn (labels, boundary and
# rails are redrawn by the frame and the pin step).
COPIED_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")

# Router costs per unit length: these steer lclayout's search and are no
# design rules.  Metal2 costs as much as poly: in the gap between the rows an
# AO22 needs a crossing that Metal1 and poly alone cannot give lclayout.
WEIGHTS = {"l_poly": 2, "l_metal1": 1, "l_metal2": 2}
VIA_WEIGHT = {("l_metal1", "l_ndiffusion"): 500, ("l_metal1", "l_pdiffusion"): 500,
              ("l_metal1", "l_poly"): 500, ("l_metal1", "l_metal2"): 500}
ORIENTATION_CHANGE_PENALTY = 100


def _grid_up(value_um: float, step_um: float) -> float:
    return math.ceil(round(value_um / step_um, 6)) * step_um


class _Units:
    """Micrometres to lclayout's integer database units."""

    def __init__(self, tech: Tech):
        self.dbu = tech.dbu

    def __call__(self, um: float) -> int:
        return round(um / self.dbu)

    def area(self, um2: float) -> int:
        return round(um2 / self.dbu ** 2)


def gate_pitch(tech: Tech) -> float:
    """lclayout's one gate pitch: the contacted pitch, on twice the grid so
    that the contact between two gates is on the grid too."""
    return round(_grid_up(tech.derived["contacted_gate_pitch"], 2 * tech.rule("grid")), 4)


def row_offset(tech: Tech) -> float:
    """Distance of the nMOS Activ from the bottom edge and of the pMOS Activ
    from the top edge.  lclayout has one value for both rows; it must keep
    both rows inside the frame's device bands."""
    f = template.frame(tech)
    return round(max(f.n_bottom, f.height - f.p_top), 4)


def _band_edges(cell: Cell, tech: Tech) -> tuple[float, float]:
    """Top of the nMOS Activ and bottom of the pMOS Activ as lclayout draws
    them: rows hang from the outer edges, so the widest finger decides."""
    f = template.frame(tech)
    offset = row_offset(tech)
    widest = {k: max((d.finger_w for d in cell.devices if d.kind == k), default=0.0) for k in "np"}
    return offset + widest["n"], f.height - offset - widest["p"]


def track_ys(cell: Cell, tech: Tech) -> list[float]:
    """Horizontal routing rows of lclayout's grid.

    - the rail centres, so that supply nets are routed to the rails;
    - the first Metal1 row that keeps M1.b from a rail, and inwards from it
      rows one contact-pad pitch apart while they stay over the device rows
      (a contact's Metal1 pad, M1.c1 around Cnt.a, keeps M1.b from a wire);
    - in the gap between the rows, where gates are contacted, the lowest and
      highest poly-contact row (Cnt.e from Activ) and the one between them.
    lclayout adds rows at the contact positions in Activ itself.
    """
    f = template.frame(tech)
    r = tech.rule
    grid = r("grid")
    n_top, p_bottom = _band_edges(cell, tech)
    edge_row = f.rail_half + r("M1.b") + r("M1.a") / 2
    pad_pitch = r("Cnt.a") / 2 + r("M1.c1") + r("M1.b") + r("M1.a") / 2
    rows = {0.0, f.height}
    y = edge_row
    while y <= n_top:
        rows.add(y)
        y += pad_pitch
    y = f.height - edge_row
    while y >= p_bottom:
        rows.add(y)
        y -= pad_pitch
    gap_low = n_top + r("Cnt.e") + r("Cnt.a") / 2
    gap_high = p_bottom - r("Cnt.e") - r("Cnt.a") / 2
    if gap_high < gap_low:
        raise EngineError(cell.name, NAME, f"Cnt.e: no room to contact a gate between the rows "
                          f"({gap_low:.3f}..{gap_high:.3f} um)")
    rows |= {gap_low, (gap_low + gap_high) / 2, gap_high}
    return sorted({round(round(v / grid) * grid, 4) for v in rows})


def tech_values(cell: Cell, tech: Tech) -> dict[str, object]:
    """Every value of lclayout's technology module, keyed by its name there.
    Layer names are lclayout's (l_metal1, ...), written unquoted."""
    r, f, u = tech.rule, template.frame(tech), _Units(tech)
    contact_layers = ("l_ndiff_contact", "l_pdiff_contact", "l_poly_contact")
    diffusions = ("l_ndiffusion", "l_pdiffusion")
    min_spacing = {
        # lclayout draws source and drain of a device as two diffusion shapes
        # with the gate between them, and keeps its diffusion spacing between
        # the contacts of neighbouring ones: that space is the gate length.
        # Separate Activ strips keep Act.b through the placer's empty column
        # (unit_cell_width is the contacted pitch), checked by the kit's DRC.
        ("l_ndiffusion", "l_ndiffusion"): u(r("Gat.a")),
        ("l_pdiffusion", "l_pdiffusion"): u(r("Gat.a")),
        ("l_poly", "l_poly"): u(r("Gat.b")),
        ("l_poly", "l_ndiffusion"): u(r("Gat.d")),
        ("l_poly", "l_pdiffusion"): u(r("Gat.d")),
        ("l_metal1", "l_metal1"): u(r("M1.b")),
        ("l_metal2", "l_metal2"): u(r("M2.b")),
        ("l_via1", "l_via1"): u(r("V1.b")),
        ("l_poly", "l_ndiff_contact"): u(r("Cnt.f")),
        ("l_poly", "l_pdiff_contact"): u(r("Cnt.f")),
        ("l_poly_contact", "l_ndiffusion"): u(r("Cnt.e")),
        ("l_poly_contact", "l_pdiffusion"): u(r("Cnt.e")),
        # lclayout's own wells are discarded; it only needs the entry to exist.
        ("l_nwell", "l_pwell"): 0,
        # Keep wires off the cell edges: half the spacing on every side, as a
        # neighbour in the row or in the mirrored row keeps the other half,
        # and poly off the frame's tie Activ under the rails (Gat.d).
        # Metal1 has no such entry: its rows along the rails must stay open
        # for the supply nets, and its first column is half a gate pitch in.
        ("l_metal2", "l_border_horizontal"): u(r("M2.b") / 2),
        ("l_metal2", "l_border_vertical"): u(r("M2.b") / 2),
        ("l_poly", "l_border_horizontal"): u(r("Gat.b") / 2),
        ("l_poly", "l_border_vertical"): u(f.tie_half + r("Gat.d")),
    }
    for i, a in enumerate(contact_layers):
        for b in contact_layers[i:]:
            min_spacing[(a, b)] = u(r("Cnt.b"))
    minimum_enclosure = {
        ("l_ndiffusion", "l_ndiff_contact"): u(r("Cnt.c")),
        ("l_pdiffusion", "l_pdiff_contact"): u(r("Cnt.c")),
        ("l_poly", "l_poly_contact"): u(r("Cnt.d")),
        ("l_metal1", "l_ndiff_contact"): u(r("M1.c1")),
        ("l_metal1", "l_pdiff_contact"): u(r("M1.c1")),
        ("l_metal1", "l_poly_contact"): u(r("M1.c1")),
        ("l_metal1", "l_via1"): u(r("V1.c1")),
        ("l_metal2", "l_via1"): u(r("M2.c1")),
        ("l_nwell", "l_pdiffusion"): u(r("NW.c")),
        ("l_nplus", "l_ndiff_contact"): u(r("Cnt.c")),
        ("l_pplus", "l_pdiff_contact"): u(r("Cnt.c")),
        # An enclosure of a whole cell height leaves lclayout no place for
        # well taps: Budl's frame carries the ties under the rails.
        ("l_nwell", "l_nplus"): u(f.height),
        ("l_pwell", "l_pplus"): u(f.height),
    }
    wire_width = {
        "l_ndiffusion": u(r("Cnt.a") + 2 * r("Cnt.c")),
        "l_pdiffusion": u(r("Cnt.a") + 2 * r("Cnt.c")),
        "l_poly": u(r("Gat.a")),
        "l_metal1": u(r("M1.a")),
        "l_metal2": u(r("M2.a")),
    }
    pitch_x = u(gate_pitch(tech)) // 2
    return {
        "db_unit": tech.dbu * 1e-6,
        "unit_cell_width": u(gate_pitch(tech)),
        "unit_cell_height": u(f.height),
        "routing_grid_pitch_x": pitch_x,
        "routing_grid_pitch_y": u(tech.template["m1_pitch"]),
        "grid_offset_x": pitch_x,
        "grid_offset_y": 0,
        "grid_ys": [u(y) for y in track_ys(cell, tech)],
        "transistor_offset_y": u(row_offset(tech)),
        "gate_extension": u(r("Gat.c")),
        "power_rail_width": u(2 * f.rail_half),
        "minimum_gate_width_nfet": u(r("Act.a")),
        "minimum_gate_width_pfet": u(r("Act.a")),
        "minimum_pin_width": u(r("M1.a")),
        "transistor_channel_width_sizing": 1,
        "power_layer": ["l_metal1"],
        "pin_layer": "l_metal1",
        # Source/drain regions are terminals only, never wires: no direction.
        "routing_layers": {"l_ndiffusion": "", "l_pdiffusion": "", "l_poly": "hv",
                           "l_metal1": "hv", "l_metal2": "hv"},
        "weights_horizontal": WEIGHTS,
        "weights_vertical": WEIGHTS,
        "via_weights": VIA_WEIGHT,
        "orientation_change_penalty": ORIENTATION_CHANGE_PENALTY,
        "multi_via": {("l_metal1", d): 1 for d in diffusions} | {("l_metal1", "l_poly"): 1},
        "wire_width": wire_width,
        "wire_width_horizontal": wire_width,
        "via_size": {**{c: u(r("Cnt.a")) for c in contact_layers}, "l_via1": u(r("V1.a"))},
        "minimum_width": {"l_ndiffusion": u(r("Act.a")), "l_pdiffusion": u(r("Act.a")),
                          "l_poly": u(r("Gat.a")), "l_metal1": u(r("M1.a")), "l_metal2": u(r("M2.a"))},
        "minimum_notch": {"l_ndiffusion": u(r("Act.b")), "l_pdiffusion": u(r("Act.b")),
                          "l_poly": u(r("Gat.b")), "l_metal1": u(r("M1.b")), "l_metal2": u(r("M2.b"))},
        "min_area": {"l_ndiffusion": u.area(r("Act.d")), "l_pdiffusion": u.area(r("Act.d")),
                     "l_poly": u.area(r("Gat.e")), "l_metal1": u.area(r("M1.d")),
                     "l_metal2": u.area(r("M2.d"))},
        "min_spacing": min_spacing,
        "minimum_enclosure": minimum_enclosure,
        # Notches are filled across shapes only on these; never across nets.
        "connectable_layers": {"l_nwell", "l_pwell"},
        "output_map": {k: tech.layer(v) for k, v in OUTPUT_LAYERS.items()},
    }


def _render(value: object) -> str:
    """Python source for a value; strings starting with l_ are layer names."""
    if isinstance(value, str):
        return value if value.startswith("l_") else repr(value)
    if isinstance(value, tuple):
        return "(" + ", ".join(_render(v) for v in value) + ("," if len(value) == 1 else "") + ")"
    if isinstance(value, list):
        return "[" + ", ".join(_render(v) for v in value) + "]"
    if isinstance(value, set):
        return "{" + ", ".join(_render(v) for v in sorted(value)) + "}"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{_render(k)}: {_render(v)}" for k, v in value.items()) + "}"
    return repr(value)


def tech_module_text(cell: Cell, tech: Tech) -> str:
    lines = [f"# lclayout technology generated by budl from {tech.rule_table}",
             "from lclayout.layout.layers import *",
             "from lclayout.writer.gds_writer import GdsWriter", ""]
    for name, value in tech_values(cell, tech).items():
        lines.append(f"{name} = {_render(value)}")
    lines.append("output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]")
    return "\n".join(lines) + "\n"


def lclayout_netlist(cell: Cell) -> str:
    """The cell as lclayout reads it: model names NMOS/PMOS (it takes the
    device type from the first letter, and its own LVS names the extracted
    classes so), one card per finger because it cannot fold."""
    model = {"n": "NMOS", "p": "PMOS"}
    lines = [f".SUBCKT {cell.name} {' '.join(cell.ports)}"]
    for dev in cell.devices:
        for i in range(dev.fingers):
            name = dev.name if dev.fingers == 1 else f"{dev.name}_f{i}"
            lines.append(f"{name} {dev.d} {dev.g} {dev.s} {dev.b} {model[dev.kind]} "
                         f"w={dev.finger_w:.4f}u l={dev.l:.4f}u")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def _check_fits(cell: Cell, tech: Tech) -> None:
    """lclayout cannot fold: each finger must fit its row's band of the
    frame.  Nor does it lay out a flip-flop: its SMT placer did not finish
    one in 20 minutes, so cells of MAX_DEVICES or more are refused at once
    instead of timing out."""
    if len(cell.devices) >= MAX_DEVICES:
        raise EngineError(cell.name, NAME, f"{cell.path}: {len(cell.devices)} devices; lclayout's placer "
                                           f"does not finish {MAX_DEVICES} or more")
    f = template.frame(tech)
    offset = row_offset(tech)
    room = {"n": f.n_top - offset, "p": (f.height - offset) - f.p_bottom}
    for dev in cell.devices:
        if dev.finger_w > room[dev.kind] + 1e-9:
            raise EngineError(cell.name, NAME,
                              f"{cell.path}:{dev.line}: {dev.name} finger width {dev.finger_w}u exceeds the "
                              f"{dev.kind}MOS band ({room[dev.kind]:.3f}u, set by pSD.i/pSD.j/NW.c/NW.d); "
                              "lclayout cannot fold it")


def _run_lclayout(cell: Cell, tech: Tech, work: Path) -> Path:
    tech_file = work / "lclayout_tech.py"
    tech_file.write_text(tech_module_text(cell, tech))
    netlist = work / f"{cell.name}.sp"
    netlist.write_text(lclayout_netlist(cell))
    log = work / "lclayout.log"
    # lclayout's router keeps sets of nodes such as (None, (layer, xy)), and
    # hash(None) follows the address of None: PYTHONHASHSEED alone does not
    # make its runs repeatable, a fixed address layout (setarch -R) does.
    # Its own LVS stays on: it catches a net its router joined only through
    # the virtual pin node, which leaves the net split in the layout.
    cmd = ["setarch", platform.machine(), "-R",
           sys.executable, "-c", "import sys; from lclayout.standalone import main; sys.exit(main())",
           "--tech", str(tech_file), "--netlist", str(netlist), "--cell", cell.name,
           "--output-dir", str(work), "--log", str(log),
           "--route-max-iter", str(ROUTE_MAX_ITER), "--placer", PLACER]
    env = dict(os.environ, PYTHONHASHSEED=HASH_SEED)
    try:
        proc = subprocess.run(cmd, env=env, capture_output=True, text=True, timeout=HANG_GUARD_S)
    except subprocess.TimeoutExpired:
        raise EngineHang(cell.name, NAME, HANG_GUARD_S, "HANG_GUARD_S in budl/engines/lclayout_engine.py") from None
    gds = work / f"{cell.name}.gds"
    if proc.returncode != 0 or not gds.is_file():
        errors = [l for l in (log.read_text() if log.is_file() else "").splitlines() if "ERROR" in l]
        detail = (errors[-1] if errors else (proc.stderr.strip().splitlines() or ["no output"])[-1])
        raise EngineError(cell.name, NAME, f"lclayout failed (exit {proc.returncode}): {detail}")
    return gds


def _pin_labels(src: db.Cell, text_layer: int, cell: Cell) -> dict[str, db.Point]:
    """lclayout's pin label positions by port name.  KLayout's SPICE reader
    hands lclayout upper-case net names: map them back to the ports."""
    port_by_upper = {p.upper(): p for p in cell.ports}
    if len(port_by_upper) != len(cell.ports):
        raise EngineError(cell.name, NAME, f"{cell.path}:{cell.line}: ports differ only by case, "
                          "which lclayout cannot tell apart")
    labels = {}
    for shape in src.shapes(text_layer).each():
        if shape.is_text() and shape.text.string.upper() in port_by_upper:
            disp = shape.text.trans.disp
            labels[port_by_upper[shape.text.string.upper()]] = db.Point(disp.x, disp.y)
    return labels


def _into_frame(raw_gds: Path, cell: Cell, tech: Tech, out_gds: Path) -> int:
    """Copy lclayout's drawing into a fresh layout in the Budl frame.
    Returns the width in sites."""
    f = template.frame(tech)
    src = db.Layout()
    src.read(str(raw_gds))
    src_cell = src.cell(cell.name)
    if src_cell is None:
        raise EngineError(cell.name, NAME, f"{raw_gds}: lclayout wrote no cell {cell.name}")
    out = db.Layout()
    out.dbu = tech.dbu
    top = out.create_cell(cell.name)
    text_layer = tech.layer("Metal1.text")
    labels = _pin_labels(src_cell, src.layer(*text_layer), cell)

    boundary = db.Region(src_cell.begin_shapes_rec(src.layer(*tech.layer("prBoundary.boundary"))))
    if boundary.is_empty():
        raise EngineError(cell.name, NAME, f"{raw_gds}: lclayout drew no abutment box")
    # lclayout's cell is (columns + 1) gate pitches wide; Budl's is whole sites,
    # with lclayout's drawing centred on the grid in it.
    width_raw = boundary.bbox().width() * tech.dbu
    sites = math.ceil(round(width_raw / f.site, 6))
    width = sites * f.site
    shift = math.floor(round((width - width_raw) / 2 / tech.rule("grid"), 6)) * tech.rule("grid")
    move = db.Trans(db.Vector(round(shift / tech.dbu), -boundary.bbox().bottom))
    for name in COPIED_LAYERS:
        region = db.Region(src_cell.begin_shapes_rec(src.layer(*tech.layer(name)))).merged()
        top.shapes(out.layer(*tech.layer(name))).insert(region.transformed(move))

    template.draw(top, tech, width)
    _meet_metal1_area(top, tech, width, cell)
    _check_spacing(top, tech, cell)
    _draw_pins(top, tech, cell, {n: move * p for n, p in labels.items()}, width)
    out.write(str(out_gds))
    return sites


def _at(box: db.Box, tech: Tech) -> str:
    c = box.center()
    return f"({c.x * tech.dbu:.3f}, {c.y * tech.dbu:.3f}) um"


def _ceil_div(a: int, b: int) -> int:
    return -(-a // b)


def _ceil_to(value: int, step: int) -> int:
    return _ceil_div(value, step) * step


def _meet_metal1_area(top: db.Cell, tech: Tech, width: float, cell: Cell) -> None:
    """Grow Metal1 islands below M1.d (lclayout leaves bare contact pads)
    on one side, where the growth keeps M1.b from all other Metal1 and half
    of M1.b from the cell's sides, for the neighbour in the row."""
    layout = top.layout()
    r, u = tech.rule, _Units(tech)
    metal1_shapes = top.shapes(layout.layer(*tech.layer("Metal1")))
    metal1 = db.Region(metal1_shapes).merged()
    min_area, space, grid = u.area(r("M1.d")), u(r("M1.b")), u(r("grid"))
    half, height = _ceil_div(space, 2), u(template.frame(tech).height)
    room = db.Region(db.Box(half, -height, u(width) - half, 2 * height))
    for island in list(metal1.each()):
        if island.area() >= min_area:
            continue
        others = metal1 - db.Region(island)
        box = island.bbox()
        missing = min_area - island.area()
        dy = _ceil_to(_ceil_div(missing, box.width()), grid)
        dx = _ceil_to(_ceil_div(missing, box.height()), grid)
        candidates = [db.Box(box.left, box.top, box.right, box.top + dy),
                      db.Box(box.left, box.bottom - dy, box.right, box.bottom),
                      db.Box(box.right, box.bottom, box.right + dx, box.top),
                      db.Box(box.left - dx, box.bottom, box.left, box.top)]
        for grow in candidates:
            grown = db.Region(grow)
            if (grown - room).is_empty() and (grown & others.sized(space)).is_empty():
                metal1_shapes.insert(grow)
                metal1 = (metal1 + grown).merged()
                break
        else:
            raise EngineError(cell.name, NAME, f"M1.d: the Metal1 island at {_at(box, tech)} "
                              f"({island.area() * tech.dbu ** 2:.4f} um2) cannot grow to {r('M1.d')} um2 "
                              "without breaking M1.b")


# Spacing rules that lclayout's router is responsible for.  Its conflict
# search only looks at routing layers, so it can set a contact's Metal1 pad
# diagonally too close to a Via1 pad: such a cell is refused here by name
# (the build then keeps the other engine's layout), not patched.
ROUTED_SPACINGS = (("Metal1", "M1.b"), ("Metal2", "M2.b"), ("GatPoly", "Gat.b"), ("Cont", "Cnt.b"))


def _check_spacing(top: db.Cell, tech: Tech, cell: Cell) -> None:
    layout = top.layout()
    u = _Units(tech)
    for layer, rule in ROUTED_SPACINGS:
        region = db.Region(top.shapes(layout.layer(*tech.layer(layer)))).merged()
        errors = region.space_check(u(tech.rule(rule)), False, db.Metrics.Euclidian)
        if not errors.is_empty():
            raise EngineError(cell.name, NAME, f"{rule}: lclayout left {errors.count()} {layer} spacing "
                              f"violation(s), first near {_at(next(errors.each()).bbox(), tech)}")


def _draw_pins(top: db.Cell, tech: Tech, cell: Cell, labels: dict[str, db.Point], width: float) -> None:
    """Metal1.pin over the Metal1 of each signal pin and over the rails, with a
    Metal1.text label on each, so that the kit's LVS names the ports."""
    layout = top.layout()
    f = template.frame(tech)
    metal1 = db.Region(top.shapes(layout.layer(*tech.layer("Metal1")))).merged()
    pin_layer = top.shapes(layout.layer(*tech.layer("Metal1.pin")))
    text_layer = top.shapes(layout.layer(*tech.layer("Metal1.text")))
    for port in cell.ports:
        if port in SUPPLIES:
            y = 0.0 if SUPPLIES[port] == "GROUND" else f.height
            pin_layer.insert(db.DBox(0, y - f.rail_half, width, y + f.rail_half))
            text_layer.insert(db.DText(port, db.DTrans(db.DVector(width / 2, y))))
            continue
        if port not in labels:
            raise EngineError(cell.name, NAME, f"lclayout drew no pin for port {port}")
        at = labels[port]
        probe = db.Region(db.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1))
        shape = metal1.interacting(probe)
        if shape.is_empty():
            raise EngineError(cell.name, NAME, f"pin {port}: no Metal1 under lclayout's label")
        pin_layer.insert(shape)
        text_layer.insert(db.Text(port, db.Trans(at.to_v())))


def synthesize(cell: Cell, tech: Tech, out_gds: Path) -> LayoutResult:
    _check_fits(cell, tech)
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=f"budl_lclayout_{cell.name}_") as tmp:
        raw = _run_lclayout(cell, tech, Path(tmp))
        sites = _into_frame(raw, cell, tech, out_gds)
    return LayoutResult(cell=cell.name, engine=NAME, gds=out_gds, width_sites=sites)

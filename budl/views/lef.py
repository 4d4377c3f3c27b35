"""LEF macros written from a cell's layout, and the LEF-vs-layout check.

The layout convention (the kit's own, and the Budl engine's): the cell box is
the prBoundary shape with its lower left corner at the origin; each pin is a
Metal1.pin shape carrying a Metal1.text label with the port name; the rails
VDD and VSS run along the top and bottom edges.

A PORT holds the whole Metal1 net the pin shape sits on, as the kit's LEF
does: Metal1 of a pin's net left out of both PORT and OBS would be invisible
to the router (a short), and the same metal put into OBS would be a
pin-to-obstruction short at every access.  All other Metal1 and every Metal2
and Via1 shape go to OBS.

Directions come from the netlist.Cell: INPUT/OUTPUT for logic pins, INOUT
with USE POWER/GROUND and SHAPE ABUTMENT for the rails.  An inout logic pin
is refused.  Antenna data come from the layout (LayoutPins.antenna): every pin
gets the gate area (GatPoly over Activ) and the source/drain area its net
reaches through Cont, as ANTENNAGATEAREA and ANTENNADIFFAREA; an output
without diffusion, or an input with neither, is refused.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from budl import netlist
from budl import tech as techmod
from budl import template

HEADER = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'
OBS_LAYERS = ("Metal1", "Via1", "Metal2")
DIRECTIONS = {"input": ("INPUT", "SIGNAL"), "output": ("OUTPUT", "SIGNAL"),
              "power": ("INOUT", "POWER"), "ground": ("INOUT", "GROUND")}
RAIL_EDGE = {"VSS": "bottom", "VDD": "top"}


class LefError(Exception):
    pass


Rect = tuple[int, int, int, int]  # database units


@dataclass
class LayoutPins:
    """What the LEF is made from: one cell's geometry, read by the convention above."""
    name: str
    dbu: float
    boundary: db.Box
    metal1: db.Region                       # merged Metal1 drawing
    pin_shapes: dict[str, db.Region]        # label -> Metal1.pin shapes it sits on
    nets: dict[str, db.Region]              # label -> Metal1 polygons its pin shapes touch
    layers: dict[str, db.Region] = field(default_factory=dict)  # OBS_LAYERS, merged
    source: str = ""
    antenna: dict[str, tuple[float, float]] = field(default_factory=dict)  # label -> (gate, diff) um2

    def port_layers(self, label: str) -> dict[str, db.Region]:
        """All metal of a pin's net, per layer: its Metal1, and the Via1 and
        Metal2 (and further Metal1) it reaches through Via1.  All of it goes
        into the PORT, so that the block router may land on any of it and
        never sees the pin's own metal as an obstruction."""
        m1, via, m2 = self.nets[label], self.layers["Via1"], self.layers["Metal2"]
        while True:
            cuts = via.interacting(m1)
            upper = m2.interacting(cuts)
            grown = m1 + self.metal1.interacting(via.interacting(upper))
            if (grown.merged() - m1).is_empty():
                return {"Metal1": m1, "Via1": via.interacting(upper) if not upper.is_empty() else cuts,
                        "Metal2": upper}
            m1 = grown.merged()


def _region(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> db.Region:
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def load_cell(gds: str | Path | db.Layout, name: str) -> tuple[db.Layout, db.Cell, str]:
    if isinstance(gds, db.Layout):
        layout, source = gds, "<layout>"
    else:
        source = str(gds)
        if not Path(gds).is_file():
            raise LefError(f"{gds}: no such GDS file")
        layout = db.Layout()
        try:
            layout.read(source)
        except RuntimeError as error:   # a cut-short or garbled file
            raise LefError(f"{gds}: unreadable GDS ({error})") from None
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{source}: no cell named {name}")
    return layout, cell, source


def read_layout(gds: str | Path | db.Layout, name: str, tech: techmod.Tech | None = None) -> LayoutPins:
    tech = tech or techmod.load()
    layout, cell, source = load_cell(gds, name)
    where = f"{source}: cell {name}"
    boundary = _region(layout, cell, tech.layer("prBoundary.boundary")).flatten()
    if boundary.count() != 1 or not boundary[0].is_box():
        raise LefError(f"{where}: needs exactly one rectangular prBoundary shape, found {boundary.count()}")
    box = boundary.bbox()
    metal1 = _region(layout, cell, tech.layer("Metal1"))
    pins = _region(layout, cell, tech.layer("Metal1.pin"))
    off_metal = pins - metal1
    if not off_metal.is_empty():
        raise LefError(f"{where}: Metal1.pin shape not covered by Metal1 at {off_metal.bbox()}")
    texts = db.Texts(cell.begin_shapes_rec(layout.layer(*tech.layer("Metal1.text"))))
    labelled: dict[int, str] = {}
    pin_polys = list(pins.each())
    for text in texts.each():
        label, at = text.string, text.position()
        hits = [i for i, p in enumerate(pin_polys) if p.inside(at)]
        if not hits:
            raise LefError(f"{where}: label {label} at {at} lies on no Metal1.pin shape")
        for i in hits:
            if labelled.get(i, label) != label:
                raise LefError(f"{where}: one Metal1.pin shape carries two labels, {labelled[i]} and {label}")
            labelled[i] = label
    for i, p in enumerate(pin_polys):
        if i not in labelled:
            raise LefError(f"{where}: Metal1.pin shape {p.bbox()} has no label")
    pin_shapes: dict[str, db.Region] = {}
    for i, label in labelled.items():
        pin_shapes.setdefault(label, db.Region()).insert(pin_polys[i])
    nets = {label: metal1.interacting(shapes) for label, shapes in pin_shapes.items()}
    names = sorted(nets)
    for a_i, a in enumerate(names):
        for b in names[a_i + 1:]:
            if not (nets[a] & nets[b]).is_empty():
                raise LefError(f"{where}: pins {a} and {b} are on the same Metal1 (a short)")
    layers = {ln: _region(layout, cell, tech.layer(ln)) for ln in OBS_LAYERS}
    pins = LayoutPins(name, layout.dbu, box, metal1, pin_shapes, nets, layers, source)
    pins.antenna = _antenna_areas(layout, cell, tech, pins)
    return pins


def _antenna_areas(layout: db.Layout, cell: db.Cell, tech: techmod.Tech,
                   pins: LayoutPins) -> dict[str, tuple[float, float]]:
    """Per pin label, the gate area (GatPoly over Activ) and the source/drain
    area (Activ less GatPoly) of the pin's whole net, in um2: its metal,
    grown through Cont, GatPoly, source/drains and Via1/Metal2 until nothing
    more joins (a net may cross from one Metal1 piece to another on poly)."""
    poly = _region(layout, cell, tech.layer("GatPoly"))
    activ = _region(layout, cell, tech.layer("Activ"))
    cont = _region(layout, cell, tech.layer("Cont"))
    via, metal2 = pins.layers["Via1"], pins.layers["Metal2"]
    diffusion = activ - poly
    area = pins.dbu * pins.dbu
    out = {}
    for label in pins.nets:
        metal = pins.nets[label]
        while True:
            cuts = cont.interacting(metal)
            gates, drains = poly.interacting(cuts), diffusion.interacting(cuts)
            upper = metal2.interacting(via.interacting(metal))
            grown = (pins.metal1.interacting(cont.interacting(gates + drains))
                     + pins.metal1.interacting(via.interacting(upper)))
            if (grown - metal).is_empty():
                break
            metal = (metal + grown).merged()
        out[label] = (round((gates & activ).area() * area, 4), round(drains.area() * area, 4))
    return out


def rectangles(region: db.Region, where: str) -> list[Rect]:
    """Non-overlapping rectangles covering a Manhattan region."""
    out = []
    for poly in region.each():
        for piece in poly.decompose_trapezoids():
            if not piece.is_box():
                raise LefError(f"{where}: non-Manhattan shape {poly}: LEF RECTs cannot hold it")
            b = piece.bbox()
            out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out)


def _um(v: int, dbu: float) -> str:
    text = f"{v * dbu:.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def _rect_line(r: Rect, dbu: float, indent: str) -> str:
    return f"{indent}RECT {' '.join(_um(v, dbu) for v in r)} ;"


def _check_frame(pins: LayoutPins, cell: netlist.Cell, tech: techmod.Tech) -> None:
    where = f"{pins.source}: cell {pins.name}"
    b, dbu = pins.boundary, pins.dbu
    site = round(tech.template["site_width"] / dbu)
    height = round(tech.template["cell_height"] / dbu)
    if (b.left, b.bottom) != (0, 0):
        raise LefError(f"{where}: prBoundary starts at ({_um(b.left, dbu)}, {_um(b.bottom, dbu)}), not at the origin")
    if b.width() % site or b.height() != height:
        raise LefError(f"{where}: prBoundary {_um(b.width(), dbu)} x {_um(b.height(), dbu)} is not "
                       f"a whole number of {tech.template['site_width']} sites by {tech.template['cell_height']}")
    for port in cell.ports:
        if port not in pins.pin_shapes:
            raise LefError(f"{where}: port {port} of {cell.path}:{cell.line} has no labelled Metal1.pin shape")
        if cell.directions[port] == "inout":
            raise LefError(f"{cell.path}:{cell.line}: logic pin {port} is inout; LEF pins must be INPUT or OUTPUT")
    extra = set(pins.pin_shapes) - set(cell.ports)
    if extra:
        raise LefError(f"{where}: labels {', '.join(sorted(extra))} are no ports of {cell.path}:{cell.line}")
    for rail, edge in RAIL_EDGE.items():
        y = b.bottom if edge == "bottom" else b.top
        line = db.Region(db.Box(b.left, y - 1, b.right, y + 1))
        if not (line - pins.nets[rail]).is_empty():
            raise LefError(f"{where}: {rail} Metal1 does not run along the whole {edge} edge (y={_um(y, dbu)})")


def _antenna_lines(pins: LayoutPins, port: str, direction: str, where: str) -> list[str]:
    gate, diff = pins.antenna[port]
    if direction == "OUTPUT" and diff <= 0:
        raise LefError(f"{where}: output {port} reaches no source/drain (no ANTENNADIFFAREA)")
    if gate <= 0 and diff <= 0:
        raise LefError(f"{where}: pin {port} reaches neither a gate nor a source/drain")
    lines = [f"    ANTENNADIFFAREA {diff:g} LAYER Metal1 ;"] if diff > 0 else []
    if gate > 0:
        lines += ["    ANTENNAMODEL OXIDE1 ;", f"    ANTENNAGATEAREA {gate:g} LAYER Metal1 ;"]
    return lines


def macro(pins: LayoutPins, cell: netlist.Cell, tech: techmod.Tech | None = None) -> str:
    """The MACRO text of one cell."""
    tech = tech or techmod.load()
    _check_frame(pins, cell, tech)
    where = f"{pins.source}: cell {pins.name}"
    dbu, b = pins.dbu, pins.boundary
    lines = [f"MACRO {cell.name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {pins.name} 0 0 ;",
             f"  SIZE {_um(b.width(), dbu)} BY {_um(b.height(), dbu)} ;", "  SYMMETRY X Y ;", "  SITE CoreSite ;"]
    for port in cell.ports:
        direction, use = DIRECTIONS[cell.directions[port]]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        if use == "SIGNAL":
            lines += _antenna_lines(pins, port, direction, where)
        lines.append("    PORT")
        for layer, region in pins.port_layers(port).items():
            if not region.is_empty():
                lines.append(f"      LAYER {layer} ;")
                lines += [_rect_line(r, dbu, "        ") for r in rectangles(region, where)]
        lines += ["    END", f"  END {port}"]
    in_ports = {"Metal1": db.Region(), "Via1": db.Region(), "Metal2": db.Region()}
    for port in pins.nets:
        for layer, region in pins.port_layers(port).items():
            in_ports[layer] += region
    obs = {"Metal1": pins.metal1 - in_ports["Metal1"], "Via1": pins.layers["Via1"] - in_ports["Via1"],
           "Metal2": pins.layers["Metal2"] - in_ports["Metal2"]}
    if any(not r.is_empty() for r in obs.values()):
        lines.append("  OBS")
        for layer, region in obs.items():
            if region.is_empty():
                continue
            lines.append(f"    LAYER {layer} ;")
            lines += [_rect_line(r, dbu, "      ") for r in rectangles(region, where)]
        lines.append("  END")
    lines.append(f"END {cell.name}")
    return "\n".join(lines) + "\n"


def cell_lef(cell: netlist.Cell, gds: str | Path | db.Layout, tech: techmod.Tech | None = None) -> str:
    tech = tech or techmod.load()
    return f"{HEADER}\n{macro(read_layout(gds, cell.name, tech), cell, tech)}\nEND LIBRARY\n"


def library_lef(entries: list[tuple[netlist.Cell, str | Path | db.Layout]], tech: techmod.Tech | None = None) -> str:
    """The library LEF of (cell, gds) pairs.  CoreSite itself comes from the kit's LEF."""
    tech = tech or techmod.load()
    macros = [macro(read_layout(gds, cell.name, tech), cell, tech) for cell, gds in entries]
    return HEADER + "\n" + "\n".join(macros) + "\nEND LIBRARY\n"


# ---- reading LEF back (ours, and the kit's for cell widths) ----

@dataclass
class LefRect:
    layer: str
    box: tuple[float, float, float, float]  # um
    line: int


@dataclass
class LefPin:
    name: str
    direction: str = ""
    use: str = ""
    rects: list[LefRect] = field(default_factory=list)
    line: int = 0
    antenna_gate: float | None = None   # ANTENNAGATEAREA on Metal1, um2
    antenna_diff: float | None = None   # ANTENNADIFFAREA on Metal1, um2


@dataclass
class LefMacro:
    name: str
    size: tuple[float, float] | None = None
    origin: tuple[float, float] = (0.0, 0.0)
    pins: dict[str, LefPin] = field(default_factory=dict)
    obs: list[LefRect] = field(default_factory=list)
    line: int = 0
    source: str = ""

    @property
    def where(self) -> str:
        return f"{self.source}:{self.line}"


# Statements the reader knows and passes over: in a macro (names of LEF 5.8's
# macro, pin and port statements that carry nothing the checks read), and
# outside one (the library's header).  Any other word that starts a line is an
# unreadable line: a reader that skipped it could lose a pin's rectangle.
MACRO_SKIPPED = {"CLASS", "FOREIGN", "SYMMETRY", "SITE", "PROPERTY", "SHAPE", "NETEXPR", "ANTENNAMODEL",
                 "ANTENNAPARTIALMETALAREA", "ANTENNAPARTIALCUTAREA", "ANTENNAMAXAREACAR", "ANTENNAMAXCUTCAR",
                 "ANTENNAPARTIALMETALSIDEAREA", "ANTENNAMAXSIDEAREACAR", "ANTENNADIFFSIDEAREARATIO"}
HEADER_SKIPPED = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE", "MANUFACTURINGGRID"}
# Blocks outside a macro that the reader passes over up to their END: `SITE name` and
# `UNITS` end with END and their name, PROPERTYDEFINITIONS with END PROPERTYDEFINITIONS.
HEADER_BLOCKS = {"PROPERTYDEFINITIONS", "SITE", "UNITS"}


def parse(text: str, source: str = "<lef>") -> dict[str, LefMacro]:
    """The macros of a LEF file: size, origin, pin directions, Metal1 antenna
    areas and rectangles, OBS.  Statements the checks do not need (properties,
    antenna ratios, ...) are passed over; an unknown statement, a shape other
    than RECT, a macro, pin or port left open, a macro without SIZE and a file
    without END LIBRARY (cut short) are refused, naming the file and line."""
    macros: dict[str, LefMacro] = {}
    mac: LefMacro | None = None
    pin: LefPin | None = None
    in_obs = in_port = False
    layer = ""
    block: str | None = None      # the header block being passed over
    ended = False
    for no, raw in enumerate(text.splitlines(), 1):
        words = raw.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        key = words[0].upper()
        where = f"{source}:{no}"
        if ended:
            raise LefError(f"{where}: '{raw.strip()}' after END LIBRARY")
        try:
            if block is not None:
                if key == "END" and words[1] == block:
                    block = None
            elif mac is None:
                if key == "MACRO":
                    if words[1] in macros:
                        raise LefError(f"{where}: MACRO {words[1]} again (first at line {macros[words[1]].line})")
                    mac = macros[words[1]] = LefMacro(words[1], line=no, source=source)
                elif key in HEADER_BLOCKS:
                    block = words[1] if key == "SITE" else key
                elif key == "END" and words[1] == "LIBRARY":
                    ended = True
                elif key not in HEADER_SKIPPED:
                    raise LefError(f"{where}: cannot read '{raw.strip()}' outside a MACRO")
            elif key == "SIZE" and words[2].upper() == "BY":
                mac.size = (float(words[1]), float(words[3]))
            elif key == "ORIGIN":
                mac.origin = (float(words[1]), float(words[2]))
            elif key == "PIN" and pin is None and not in_obs:
                pin = mac.pins.setdefault(words[1], LefPin(words[1], line=no))
            elif key == "OBS" and pin is None and not in_obs:
                in_obs = True
            elif key == "PORT" and pin is not None and not in_port:
                in_port, layer = True, ""
            elif key == "DIRECTION" and pin is not None:
                pin.direction = words[1].upper()
            elif key == "USE" and pin is not None:
                pin.use = words[1].upper()
            elif key in ("ANTENNAGATEAREA", "ANTENNADIFFAREA") and pin is not None:
                if words[2].upper() == "LAYER" and words[3] == "Metal1":
                    setattr(pin, "antenna_gate" if key == "ANTENNAGATEAREA" else "antenna_diff", float(words[1]))
            elif key == "LAYER" and (in_port or in_obs):
                layer = words[1]
            elif key == "RECT" and (in_port or in_obs) and layer:
                nums = [w for w in words[1:] if w.upper() != "MASK"]
                if len(nums) not in (4, 5):   # MASK n, then four numbers
                    raise ValueError(raw)
                rect = LefRect(layer, tuple(float(v) for v in nums[-4:]), no)
                (pin.rects if in_port else mac.obs).append(rect)
            elif key == "END":
                name = words[1] if len(words) > 1 else ""
                if in_port or in_obs:
                    if name:
                        raise LefError(f"{where}: END {name} inside {'a PORT' if in_port else 'OBS'}")
                    in_port = in_obs = False
                elif pin is not None and name == pin.name:
                    pin = None
                elif pin is None and name == mac.name:
                    if mac.size is None:
                        raise LefError(f"{mac.where}: MACRO {mac.name} has no SIZE")
                    mac = None
                else:
                    open_ = f"PIN {pin.name} (line {pin.line})" if pin else f"MACRO {mac.name}"
                    raise LefError(f"{where}: END {name} where {open_} is open")
            elif key not in MACRO_SKIPPED:
                raise LefError(f"{where}: cannot read '{raw.strip()}'")
        except (IndexError, ValueError, AttributeError):
            raise LefError(f"{where}: cannot read '{raw.strip()}'") from None
    if mac is not None:
        raise LefError(f"{mac.where}: MACRO {mac.name} has no END (the file is cut short)")
    if not ended:
        raise LefError(f"{source}: no END LIBRARY (the file is cut short)")
    return macros


def read(path: str | Path) -> dict[str, LefMacro]:
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no such LEF file")
    return parse(path.read_text(), str(path))


def check(lef: str | Path, gds: str | Path | db.Layout, tech: techmod.Tech | None = None,
          cells: list[str] | None = None) -> list[str]:
    """LEF against layout: every pin rectangle lies on the Metal1 of the net
    labelled with the pin's name, every labelled pin has a LEF pin, OBS lies
    on drawn metal, SIZE is the prBoundary.  Returns the problems, each naming
    the LEF file and line; empty when the two agree."""
    tech = tech or techmod.load()
    macros = read(lef)
    if not (cells or macros):
        return [f"{lef}: holds no MACRO, so nothing was compared"]
    errors = []
    for name in cells or list(macros):
        if name not in macros:
            errors.append(f"{lef}: no MACRO {name}")
            continue
        errors += _check_macro(lef, macros[name], read_layout(gds, name, tech))
    return errors


def via_landings(tech: techmod.Tech) -> list[tuple[float, float]]:
    """(width, height) in um of the Metal1 a block router's Via1 needs, both
    ways round: the kit's Via1 (V1.a) with the Metal1 enclosure V1.c on two
    opposite sides and the endcap V1.c1 on the other two."""
    a, c, c1 = tech.rule("V1.a"), tech.rule("V1.c"), tech.rule("V1.c1")
    return [(a + 2 * c, a + 2 * c1), (a + 2 * c1, a + 2 * c)]


def pin_metal1(mac: LefMacro, pin: LefPin) -> list[LefRect]:
    """A signal pin's PORT Metal1, which a block router must reach: a pin
    without any is an error, never a pin that is clear of everything."""
    rects = [r for r in pin.rects if r.layer == "Metal1"]
    if not rects:
        raise LefError(f"{mac.source}:{pin.line}: PIN {pin.name} of MACRO {mac.name} has no Metal1 PORT rectangle")
    return rects


def pin_access(mac: LefMacro, tech: techmod.Tech, dbu: float = 0.001) -> dict[str, int]:
    """Signal pin -> how many of the platform's Metal1 x-tracks over the cell
    carry a Via1 landing (via_landings) centred on the track and lying wholly
    on the pin's PORT Metal1.  The cell's origin sits on a site, and sites and
    tracks share the grid of the placement."""
    offset, pitch = tech.template["pin_track_offset"], tech.template["pin_track_pitch"]
    width = mac.size[0]
    tracks = [offset + k * pitch for k in range(int(width / pitch) + 2) if 0 <= offset + k * pitch <= width]
    landings = [(round(w / dbu), round(h / dbu)) for w, h in via_landings(tech)]
    top = round(mac.size[1] / dbu)
    out = {}
    for pin in mac.pins.values():
        if pin.use in ("POWER", "GROUND"):
            continue
        metal = db.Region()
        for r in pin_metal1(mac, pin):
            metal.insert(_dbu_box(r, dbu))
        metal.merge()
        out[pin.name] = sum(any(_fits(metal, round(x / dbu), w, h, top) for w, h in landings) for x in tracks)
    return out


def pins_near_sides(mac: LefMacro, tech: techmod.Tech) -> dict[str, float]:
    """Signal pin -> how near (um) its PORT Metal1 comes to the left or right
    edge, for the pins nearer than template.pin_side_clearance."""
    limit = template.pin_side_clearance(tech)
    out = {}
    for pin in mac.pins.values():
        if pin.use in ("POWER", "GROUND"):
            continue
        nearest = round(min(min(r.box[0], mac.size[0] - r.box[2]) for r in pin_metal1(mac, pin)), 4)
        if nearest < limit - 1e-6:
            out[pin.name] = nearest
    return out


def _fits(metal: db.Region, x: int, w: int, h: int, top: int) -> bool:
    """Whether a w x h box centred on column x fits wholly inside metal: the
    column's strip, less metal, leaves a gap of h somewhere."""
    strip = db.Box(x - w // 2, -top, x + w - w // 2, 2 * top)
    blocked = sorted((p.bbox().bottom, p.bbox().top) for p in (db.Region(strip) - metal).each())
    y = -top
    for lo, hi in blocked:
        if lo - y >= h:
            return True
        y = max(y, hi)
    return 2 * top - y >= h


def _dbu_box(r: LefRect, dbu: float) -> db.Box:
    x1, y1, x2, y2 = (round(v / dbu) for v in r.box)
    return db.Box(x1, y1, x2, y2)


def _check_macro(lef, mac: LefMacro, pins: LayoutPins) -> list[str]:
    errors, dbu, b = [], pins.dbu, pins.boundary
    at = f"{lef}:{mac.line}"
    size = (round(mac.size[0] / dbu), round(mac.size[1] / dbu))
    if size != (b.width(), b.height()) or mac.origin != (0.0, 0.0) or (b.left, b.bottom) != (0, 0):
        errors.append(f"{at}: MACRO {mac.name} SIZE {mac.size} ORIGIN {mac.origin} differs from the prBoundary {b}")
    for label in sorted(set(pins.pin_shapes) - set(mac.pins)):
        errors.append(f"{at}: MACRO {mac.name} has no PIN for the layout's labelled pin {label}")
    for pin in mac.pins.values():
        if pin.name not in pins.nets:
            errors.append(f"{lef}:{pin.line}: PIN {pin.name} has no labelled pin in the layout of {mac.name}")
            continue
        if not pin.rects:
            errors.append(f"{lef}:{pin.line}: PIN {pin.name} has no PORT rectangle")
        if pin.use == "SIGNAL":
            gate, diff = pins.antenna[pin.name]
            for what, written, drawn in (("ANTENNAGATEAREA", pin.antenna_gate, gate),
                                         ("ANTENNADIFFAREA", pin.antenna_diff, diff)):
                if abs((written or 0.0) - drawn) > 1e-4:
                    errors.append(f"{lef}:{pin.line}: PIN {pin.name} {what} "
                                  f"{'missing' if written is None else f'{written:g}'}, the layout has {drawn:g} um2")
        drawn = pins.port_layers(pin.name)
        for r in pin.rects:
            if r.layer not in drawn:
                errors.append(f"{lef}:{r.line}: PIN {pin.name} rectangle on {r.layer}, which no pin uses")
                continue
            off = db.Region(_dbu_box(r, dbu)) - drawn[r.layer]
            if not off.is_empty():
                errors.append(f"{lef}:{r.line}: PIN {pin.name} RECT {' '.join(f'{v:g}' for v in r.box)} "
                              f"is off the layout's {pin.name} {r.layer} by {off.area() * dbu * dbu:.4f} um2")
    for r in mac.obs:
        drawn = pins.layers.get(r.layer)
        if drawn is None or not (db.Region(_dbu_box(r, dbu)) - drawn).is_empty():
            errors.append(f"{lef}:{r.line}: OBS RECT on {r.layer} {r.box} is not on drawn {r.layer}")
    return errors

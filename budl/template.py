"""The cell frame every Budl cell is drawn in.

Row height and site width come from the kit's LEF.  The edges that must line
up with the shipped cells so that both abut in a row and in mirrored rows
(the NWell bottom edge, the bottom edge of the pMOS pSD, the Metal1 rail
width) are measured at run time on the kit's sg13g2_inv_1, the smallest
shipped cell: they are where the shipped cells place them, not typed in.
Everything else (tie strips, device bands) follows from the design rules.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache

import klayout.db as db

from budl.tech import Tech, kit_path

KIT_GDS = ("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
REFERENCE_CELL = "sg13g2_inv_1"


@dataclass(frozen=True)
class Frame:
    height: float
    site: float
    rail_half: float      # Metal1 rail half width, centred on y=0 and y=height
    nwell_bottom: float   # NWell lower edge (NWell runs to the top tie and beyond)
    psd_bottom: float     # lower edge of the pSD that covers the pMOS band
    tie_half: float       # tie Activ half height under each rail
    nwell_over: float     # NWell extension past the tie (NW.e) and past the cell sides
    psd_tie_over: float   # pSD enclosure of the substrate-tie Activ (pSD.c1)
    psd_side_over: float  # pSD past the cell sides: pSD.c around Activ kept Act.b/2 inside
    psd_top: float        # upper edge of the pMOS pSD (pSD.d1 short of the NWell tie)
    n_bottom: float       # nMOS band: Activ from n_bottom to n_top
    n_top: float
    p_bottom: float       # pMOS band
    p_top: float


def _um(v: int, tech: Tech) -> float:
    return round(v * tech.dbu, 4)


@lru_cache(maxsize=4)
def _reference_cell(gds_path: str) -> tuple[db.Layout, db.Cell]:
    layout = db.Layout()
    layout.read(gds_path)
    cell = layout.cell(REFERENCE_CELL)
    if cell is None:
        raise RuntimeError(f"{gds_path}: no {REFERENCE_CELL} to measure the template on")
    return layout, cell


def _measure_frame(tech: Tech) -> Frame:
    r = tech.rule
    layout, cell = _reference_cell(str(kit_path(*KIT_GDS)))
    dbu = layout.dbu

    def region(layer: str) -> db.Region:
        return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(layer))))
    height = tech.template["cell_height"]
    nwell = region("NWell")
    psd = region("pSD")
    metal1_pin = region("Metal1.pin")
    nwell_bottom = nwell.bbox().bottom * dbu
    # The pMOS pSD is the pSD polygon above mid-height; the other one covers the substrate tie.
    psd_bottom = min(p.bbox().bottom for p in psd.each() if p.bbox().top * dbu > height / 2) * dbu
    rail = [p.bbox() for p in metal1_pin.each() if p.bbox().bottom < 0 < p.bbox().top]
    if not rail:
        raise RuntimeError(f"{REFERENCE_CELL}: no VSS rail found")
    rail_half = round(rail[0].top * dbu, 4)
    tie_half = (r("Cnt.a") + 2 * r("Cnt.c")) / 2
    psd_top = height - tie_half - r("pSD.d1")
    # Device bands: nFET gates keep pSD.j from the tie pSD, pFET gates keep
    # pSD.i inside their pSD; the NWell keeps NW.d from N+ and NW.c around P+.
    n_bottom = tie_half + r("pSD.c1") + r("pSD.j")
    n_top = min(nwell_bottom - r("NW.d"), psd_bottom - r("pSD.j"))
    p_bottom = max(nwell_bottom + r("NW.c"), psd_bottom + r("pSD.i"))
    p_top = psd_top - r("pSD.i")
    return Frame(height=height, site=tech.template["site_width"], rail_half=rail_half,
                 nwell_bottom=round(nwell_bottom, 4), psd_bottom=round(psd_bottom, 4),
                 tie_half=tie_half, nwell_over=r("NW.e"), psd_tie_over=r("pSD.c1"),
                 psd_side_over=round(r("pSD.c") - r("Act.b") / 2, 4),
                 psd_top=round(psd_top, 4), n_bottom=round(n_bottom, 4), n_top=round(n_top, 4),
                 p_bottom=round(p_bottom, 4), p_top=round(p_top, 4))


def frame(tech: Tech) -> Frame:
    """The frame of this technology, measured once per Tech object."""
    if "frame" not in tech.derived_objects:
        tech.derived_objects["frame"] = _measure_frame(tech)
    return tech.derived_objects["frame"]


def draw(cell: db.Cell, tech: Tech, width: float) -> None:
    """Draw rails, ties, wells, implants and the boundary of a cell `width` um wide."""
    f = frame(tech)
    layout = cell.layout()
    r = tech.rule

    def box(layer, x1, y1, x2, y2):
        li = layout.layer(*tech.layer(layer))
        cell.shapes(li).insert(db.DBox(x1, y1, x2, y2))

    h = f.height
    box("prBoundary.boundary", 0, 0, width, h)
    for y in (0.0, h):
        box("Metal1", 0, y - f.rail_half, width, y + f.rail_half)
        box("Activ", 0, y - f.tie_half, width, y + f.tie_half)
        # One tie contact centred on each site, as many as the width holds.
        n_sites = round(width / f.site)
        for i in range(n_sites):
            xc = (i + 0.5) * f.site
            a = r("Cnt.a") / 2
            box("Cont", xc - a, y - a, xc + a, y + a)
    side = f.psd_side_over
    box("pSD", -side, -f.tie_half - f.psd_tie_over, width + side, f.tie_half + f.psd_tie_over)
    box("pSD", -side, f.psd_bottom, width + side, f.psd_top)
    box("NWell", -f.nwell_over, f.nwell_bottom, width + f.nwell_over, h + f.tie_half + f.nwell_over)


# The frame rule at the sides.  Every shape a cell draws keeps half of its
# layer's spacing rule from the left and right prBoundary edges, so that any
# two cells side by side, in any orientation, keep the whole rule between
# them.  Only the frame's own shapes (rails, tie strips and their contacts,
# NWell, pSD) run to the edges: they are meant to merge with the neighbour's.
EDGE_RULES = {"Activ": "Act.b", "GatPoly": "Gat.b", "Cont": "Cnt.b", "Metal1": "M1.b",
              "Via1": "V1.b", "Metal2": "M2.b"}


def edge_clearance(tech: Tech) -> dict[str, float]:
    """Layer -> how far (um) a cell's own shapes keep from its left and right edges."""
    return {layer: round(tech.rule(rule) / 2, 4) for layer, rule in EDGE_RULES.items()}


def wide_metal1_clearance(tech: Tech) -> float:
    """Metal1 wider than M1.e_w keeps M1.e from any Metal1 across the edge,
    and a neighbour's Metal1 may come to M1.b/2 of it."""
    return round(tech.rule("M1.e") - tech.rule("M1.b") / 2, 4)


def pin_side_clearance(tech: Tech) -> float:
    """How far (um) a pin's Metal1 keeps from the left and right edges.  A block
    router may centre a Via1 anywhere on a pin, its endcap enclosure (V1.c1)
    towards the side: OpenROAD's detailed router puts its access vias on the
    Metal2 tracks, whose 0.42 um pitch drifts against the 0.48 um sites, and
    checks them against the cell's own shapes only.  Kept this far in, the
    landing still keeps half a spacing from the side, so a neighbour's Metal1
    at its own half spacing never crowds it."""
    return round(tech.rule("V1.a") / 2 + tech.rule("V1.c1") + tech.rule("M1.b") / 2, 4)


def edge_violations(cell: db.Cell, tech: Tech) -> list[str]:
    """Where cell's own shapes come closer to its left or right edge than
    the frame rule allows; empty when the cell keeps it."""
    layout = cell.layout()
    dbu = layout.dbu
    boundary_layer = layout.find_layer(*tech.layer("prBoundary.boundary"))
    box = cell.bbox_per_layer(boundary_layer) if boundary_layer is not None else db.Box()
    if box.empty():
        return [f"{cell.name}: no prBoundary"]
    scratch = db.Layout()
    scratch.dbu = dbu
    frame_cell = scratch.create_cell("frame")
    draw(frame_cell, tech, box.width() * dbu)
    shift = db.Trans(box.left, box.bottom)

    def region(lay: db.Layout, c: db.Cell, name: str) -> db.Region:
        index = lay.find_layer(*tech.layer(name))
        return db.Region(c.begin_shapes_rec(index)).merged() if index is not None else db.Region()

    def near_edges(reg: db.Region, clear: float) -> list[str]:
        d = round(clear / dbu)
        out = []
        for side, x1, x2 in (("left", box.left - box.width(), box.left + d),
                             ("right", box.right - d, box.right + box.width())):
            bad = reg & db.Region(db.Box(x1, box.bottom - box.height(), x2, box.top + box.height()))
            if not bad.is_empty():
                b = bad.bbox()
                out.append(f"{side} edge at x {b.left * dbu:.3f}-{b.right * dbu:.3f}, "
                           f"y {b.bottom * dbu:.3f}-{b.top * dbu:.3f}")
        return out

    found = []
    for layer, clear in edge_clearance(tech).items():
        own = region(layout, cell, layer) - region(scratch, frame_cell, layer).transformed(shift)
        found += [f"{cell.name}: {layer} within {clear} um of the {where}" for where in near_edges(own, clear)]
    metal1 = region(layout, cell, "Metal1")
    half = round(tech.rule("M1.e_w") / 2 / dbu)
    wide = metal1.sized(-half).sized(half) - region(scratch, frame_cell, "Metal1").transformed(shift)
    clear = wide_metal1_clearance(tech)
    found += [f"{cell.name}: Metal1 wider than M1.e_w within {clear} um of the {where}"
              for where in near_edges(wide, clear)]
    return found

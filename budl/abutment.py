"""All-with-all abutment: every library cell beside every other and beside
shipped cells of every edge kind, in both orientations, checked in one run
of the kit's DRC.

What two cells side by side can do to each other is decided by the shapes
near the two edges that meet.  So the array is built from the cells' sides:
a cell in R0 shows its right side to the cell on its right and its left side
to the one on its left; flipped left-right (MY) the other way round.  A
junction is an unordered pair of sides (the DRC is blind to a mirror of the
whole picture, so A's side beside B's is B's beside A's).  The array holds
every junction of two library sides (a side beside itself included: a cell
beside its own mirror image) and of a library side with a shipped side.

Sides with identical shapes within side_reach() of the edge are one side kind:
any of them stands for the others.  The reach is the largest distance
among the rules the engines use (1 um, M1.e's parallel run; latch-up
distances aside: the ties are the frame's, the same in every cell).

The junctions are chained into rows: each placed cell ends one junction
with one side and starts the next with its other side, so the array has
about one cell per junction.  Rows are cut at ROW_WIDTH (a cut cell is
repeated at the start of the next row, so no junction is lost).  Every row
is doubled by its mirror in X above, sharing VDD, as placement rows are;
row pairs are stacked sharing VSS.

Each DRC marker is attributed to the placed cells whose extent (frame and
drawn shapes) it touches: it names the pair (or group) of cells it involves.
"""
from __future__ import annotations

import json
import os
from collections import Counter
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import Sequence

import klayout.db as db

from budl import checks, template
from budl import tech as techmod

TOP = "budl_abutment"
# Shipped cells of every edge kind: the smallest, a filler, a flip-flop, and
# cells whose Metal1 or GatPoly come close to their edges.
KIT_NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_fill_1", "sg13g2_dfrbp_1", "sg13g2_and2_1", "sg13g2_xor2_1",
                  "sg13g2_o21ai_1", "sg13g2_nand2b_2", "sg13g2_tiehi")
ROW_WIDTH = 200.0   # um
SIDE_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "pSD", "NWell")
# The deck's parallel mode (one KLayout process per rule table) starts every table's
# process on the whole layout: on a one-cell array (68 placed cells) it took 67 s on two
# cores against 22 s in one process on one core; on the library's array (1820) it took
# 155 s on two cores and 70 s on four against 149 s in one process.  So only an array
# of the library's size runs in parallel.
MP_MIN_PLACED = 1000


@dataclass(frozen=True)
class Side:
    cell: str
    side: str   # "left" or "right" of the cell as drawn


@dataclass
class Placed:
    cell: str
    x: float        # um, left edge of the placed frame
    row: int        # 0, 1, ...: row r sits at y = r * height, odd rows mirrored in X
    flipped: bool   # mirrored left-right (MY)
    width: float
    extent: tuple = ()   # um: its frame and everything it draws, as placed (x1, y1, x2, y2)


def side_reach(tech: techmod.Tech) -> float:
    """The largest distance among the rules the engines use (latch-up distances aside)."""
    return max(v for k, v in tech.rules.items() if k != "grid" and not k.startswith("LU."))


def other(side: Side) -> Side:
    return Side(side.cell, "left" if side.side == "right" else "right")


def _side_key(layout: db.Layout, cell: db.Cell, side: str, reach: float, tech: techmod.Tech) -> tuple:
    """The shapes of cell within reach of one side edge, as seen from outside
    (a right side mirrored onto the left), normalised to compare."""
    box = checks.boundary(cell)
    dbu = layout.dbu
    r, h = round(reach / dbu), round(box.height() / dbu)
    left, right = round(box.left / dbu), round(box.right / dbu)
    bottom = round(box.bottom / dbu)
    key = []
    for name in SIDE_LAYERS:
        index = layout.find_layer(*tech.layer(name))
        if index is None:
            key.append(())
            continue
        shapes = db.Region(cell.begin_shapes_rec(index)).merged()
        if side == "left":
            window = db.Box(left - r, bottom - r, left + r, bottom + h + r)
            trans = db.Trans(-left, -bottom)
        else:
            window = db.Box(right - r, bottom - r, right + r, bottom + h + r)
            trans = db.Trans(db.Trans.M90, right, -bottom)   # x -> right - x
        clipped = (shapes & db.Region(window)).transformed(trans)
        key.append(tuple(sorted(str(p) for p in clipped.each())))
    return tuple(key)


def side_kinds(layout: db.Layout, names: Sequence[str], tech: techmod.Tech) -> dict[Side, Side]:
    """Each side of the named cells -> the first side (in order) with identical shapes near its edge."""
    reach = side_reach(tech)
    first: dict[tuple, Side] = {}
    kind = {}
    for name in names:
        cell = checks.find_cell(layout, name, "abutment array")
        for s in ("left", "right"):
            key = _side_key(layout, cell, s, reach, tech)
            kind[Side(name, s)] = first.setdefault(key, Side(name, s))
    return kind


def junctions(library: Sequence[Side], kit: Sequence[Side]) -> list[tuple[Side, Side]]:
    """Every unordered pair of library sides (a side with itself too), and every library side with every kit side."""
    pairs = [(a, b) for k, a in enumerate(library) for b in library[k:]]
    return pairs + [(a, b) for a in library for b in kit]


def chain(pairs: list[tuple[Side, Side]], kind: dict[Side, Side]) -> list[list[tuple[str, bool]]]:
    """Rows of (cell, flipped) in which every pair of side kinds meets once
    at least.  A cell placed to show side s to its right neighbour is flipped
    when s is its left side."""
    todo: dict[Side, list[Side]] = {}
    for a, b in pairs:
        todo.setdefault(a, []).append(b)
        if a != b:
            todo.setdefault(b, []).append(a)

    def take(a: Side) -> Side | None:
        """A pending partner of side kind a, the pair struck off."""
        partners = todo.get(a)
        if not partners:
            return None
        b = partners.pop(0)
        if b != a:
            todo[b].remove(a)
        return b

    chains = []
    for start in list(todo):
        while todo.get(start):
            facing_right = start
            row = [(start.cell, start.side == "left")]
            while True:
                b = take(kind[facing_right])
                if b is None:
                    break
                row.append((b.cell, b.side == "right"))   # b faces left: flipped if b is its right side
                facing_right = kind[other(b)]
            chains.append(row)
    return chains


def place_rows(chains: list[list[tuple[str, bool]]], widths: dict[str, float],
               row_width: float = ROW_WIDTH) -> list[Placed]:
    """The chains laid out in row pairs (a row and its mirror in X), cut at
    row_width with the cut cell repeated at the start of the next row."""
    rows: list[list[tuple[str, bool]]] = []
    for ch in chains:
        current, used = [], 0.0
        for cell, flipped in ch:
            if current and used + widths[cell] > row_width:
                rows.append(current)
                current, used = [current[-1]], widths[current[-1][0]]
            current.append((cell, flipped))
            used += widths[cell]
        rows.append(current)
    placed = []
    for k, row in enumerate(rows):
        for mirror in (0, 1):
            x = 0.0
            for cell, flipped in row:
                placed.append(Placed(cell, round(x, 4), 2 * k + mirror, flipped, widths[cell]))
                x += widths[cell]
    return placed


def _trans(p: Placed, frame: db.DBox, height: float) -> db.DCplxTrans:
    """Frame's lower left to (x, row * height); MY and the odd rows' mirror in X."""
    mirror_x = p.row % 2 == 1
    x = p.x + p.width if p.flipped else p.x
    y = (p.row + 1) * height if mirror_x else p.row * height
    rot = 180 if p.flipped else 0
    mirror = mirror_x != p.flipped   # MY = mirror in X, then 180 degrees
    return db.DCplxTrans(1, rot, mirror, x, y) * db.DCplxTrans(1, 0, False, -frame.left, -frame.bottom)


@dataclass
class Array:
    gds: Path
    placed: list[Placed]
    side_kinds: int
    junctions: int
    width: float
    height: float


def build_array(budl_gds: str | Path, names: Sequence[str], out_gds: str | Path,
                kit_cells: Sequence[str] = KIT_NEIGHBOURS) -> Array:
    """Write the all-with-all array of the named cells of budl_gds (top cell TOP)."""
    tech = techmod.load()
    layout = checks.read_layout(budl_gds)
    kit = checks.kit_layout()
    for name in kit_cells:
        if layout.cell(name) is not None:
            raise checks.CheckError(f"{budl_gds}: holds a cell named {name}, like the kit's")
        layout.create_cell(name).copy_tree(checks.find_cell(kit, name, techmod.kit_path(*checks.KIT_GDS)))
    frames = {n: checks.check_frame(checks.find_cell(layout, n, budl_gds), budl_gds) for n in [*names, *kit_cells]}
    kind = side_kinds(layout, [*names, *kit_cells], tech)
    library = list(dict.fromkeys(kind[Side(n, s)] for n in names for s in ("left", "right")))
    kit_sides = list(dict.fromkeys(kind[Side(n, s)] for n in kit_cells for s in ("left", "right")))
    kit_sides = [s for s in kit_sides if s not in library]
    pairs = junctions(library, kit_sides)
    placed = place_rows(chain(pairs, kind), {n: round(f.width(), 4) for n, f in frames.items()})
    height = tech.template["cell_height"]
    top = layout.create_cell(TOP)
    for p in placed:
        cell = layout.cell(p.cell)
        trans = _trans(p, frames[p.cell], height)
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        box = (frames[p.cell] + cell.dbbox()).transformed(trans)
        p.extent = (round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4))
    out_gds = Path(out_gds)
    tmp = out_gds.with_suffix(".tmp.gds")
    layout.write(str(tmp))
    tmp.replace(out_gds)
    return Array(out_gds, placed, len(set(kind.values())), len(pairs),
                 max(p.x + p.width for p in placed), (max(p.row for p in placed) + 1) * height)


def attribute(lyrdb: str | Path, placed: list[Placed], grid: float) -> list[dict]:
    """Each DRC marker with its rule and the placed cells whose extent (frame
    and drawn shapes) it touches: a marker between two cells spans the gap
    between their shapes, and a cell drawing past its frame is named where
    its shapes reach."""
    report = checks.read_report(lyrdb, TOP)
    frames = [(db.DBox(*p.extent).enlarged(grid, grid), p) for p in placed]
    out = []
    for item in report.each_item():
        rule = report.category_by_id(item.category_id()).name()
        where = report.cell_by_id(item.cell_id()).name()
        boxes = [b for b in map(checks.value_box, item.each_value()) if b is not None]
        if where != TOP:
            # Inside one cell's own context: the cell's fault, wherever it sits.
            out.append({"rule": rule, "cells": [where], "at": None})
            continue
        box = boxes[0] if boxes else db.DBox()
        cells = sorted({f"{p.cell}{' MY' if p.flipped else ''}" for f, p in frames if f.overlaps(box)})
        out.append({"rule": rule, "cells": cells, "at": [round(box.center().x, 3), round(box.center().y, 3)]})
    return out


@dataclass
class Result:
    cells: int
    kit_cells: int
    side_kinds: int
    junctions: int
    instances: int
    width_um: float
    height_um: float
    drc_seconds: float
    markers: int
    rules: dict
    pairs: dict
    mp: int
    side_reach_um: float


def run(budl_gds: str | Path, names: Sequence[str], run_dir: str | Path,
        kit_cells: Sequence[str] = KIT_NEIGHBOURS) -> Result:
    """Build the array and run the kit's DRC on it with the deck's parallel mode."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    tech = techmod.load()
    array = build_array(budl_gds, names, run_dir / f"{TOP}.gds", kit_cells)
    print(f"  all-with-all array: {len(names)} cells and {len(kit_cells)} shipped ones, "
          f"{array.side_kinds} side kinds, {array.junctions} junctions, {len(array.placed)} placed cells, "
          f"{array.width:.0f} x {array.height:.0f} um", flush=True)
    mp = checks.drc_workers() if len(array.placed) >= MP_MIN_PLACED else 1
    drc = checks.run_drc(array.gds, TOP, run_dir / "drc", processes=mp if mp > 1 else None)
    markers = attribute(drc.lyrdb, array.placed, tech.rule("grid"))
    pairs = Counter(" | ".join(m["cells"]) for m in markers)
    return Result(len(names), len(kit_cells), array.side_kinds, array.junctions, len(array.placed),
                  round(array.width, 2), round(array.height, 2), round(drc.seconds, 1), len(markers),
                  dict(sorted(Counter(m["rule"] for m in markers).items())), dict(pairs.most_common()), mp,
                  side_reach(tech))


def report(res: Result) -> str:
    lines = ["# All-with-all abutment", "",
             "Generated by `make drc` (budl/abutment.py): every library cell beside every other and beside "
             "shipped cells of every edge kind, in R0 and MY, each row doubled by its mirror in X sharing VDD, "
             "row pairs sharing VSS; the kit's DRC (--no_density) on the whole array.  A junction is a pair of "
             "cell sides that meet (a side beside itself too); sides with the same shapes within "
             f"{res.side_reach_um:g} um of their edge are one side kind, and every pair of library side kinds, "
             "and every library kind with every shipped kind, meets at least once.  The junctions are chained so that "
             "each placed cell serves two of them.", "",
             "| library cells | shipped cells | side kinds | junctions | placed cells | array um | "
             "DRC s | DRC processes | markers |", "|---|---|---|---|---|---|---|---|---|",
             f"| {res.cells} | {res.kit_cells} | {res.side_kinds} | {res.junctions} | {res.instances} | "
             f"{res.width_um:.0f} x {res.height_um:.0f} | {res.drc_seconds} | {res.mp} | {res.markers} |", ""]
    if res.markers:
        lines += ["| rule | markers |", "|---|---|"] + [f"| {k} | {v} |" for k, v in res.rules.items()]
        lines += ["", "| cells the markers touch | markers |", "|---|---|"]
        lines += [f"| {k} | {v} |" for k, v in list(res.pairs.items())[:40]]
    return "\n".join(lines) + "\n"


def record(res: Result, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(asdict(res), indent=1) + "\n")
    tmp.replace(path)

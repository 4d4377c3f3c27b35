"""Fast tests of the side rules of a cell: the frame rule at the sides
(budl.template), the all-with-all abutment array's geometry and pairing
(budl.abutment, no DRC here: tests/signoff/test_layout_faults.py runs it),
and pin access on the platform's tracks (budl.views.lef)."""
from pathlib import Path

import klayout.db as db
import pytest

from budl import abutment, checks, template
from budl import tech as techmod
from budl.views import lef

SITE, HEIGHT = 0.48, 3.78
TECH = techmod.load()


def _cell(tmp_path, name, width, metal1=()) -> Path:
    """A bare cell: prBoundary and the given Metal1 boxes (um)."""
    layout = db.Layout()
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*TECH.layer("prBoundary.boundary"))).insert(db.DBox(0, 0, width, HEIGHT))
    for box in metal1:
        cell.shapes(layout.layer(*TECH.layer("Metal1"))).insert(db.DBox(*box))
    out = tmp_path / f"{name}.gds"
    layout.write(str(out))
    return out


def _violations(tmp_path, box, width=2 * SITE):
    layout = checks.read_layout(_cell(tmp_path, "budl_side_1", width, [box]))
    return template.edge_violations(layout.cell("budl_side_1"), TECH)


# ---- the frame rule at the sides: half M1.b (0.09 um) for Metal1 ----

def test_metal1_half_a_spacing_from_the_side_passes(tmp_path):
    assert _violations(tmp_path, (0.09, 1.0, 0.25, 2.0)) == []
    assert _violations(tmp_path, (2 * SITE - 0.25, 1.0, 2 * SITE - 0.09, 2.0)) == []


def test_metal1_a_grid_step_nearer_fails_on_either_side(tmp_path):
    assert "left edge" in _violations(tmp_path, (0.085, 1.0, 0.25, 2.0))[0]
    assert "right edge" in _violations(tmp_path, (2 * SITE - 0.25, 1.0, 2 * SITE - 0.085, 2.0))[0]


def test_metal1_outside_the_frame_fails(tmp_path):
    assert _violations(tmp_path, (-0.2, 1.0, -0.04, 2.0))


def test_wide_metal1_keeps_the_wide_spacing_less_a_neighbours_half(tmp_path):
    clear = template.wide_metal1_clearance(TECH)   # M1.e - M1.b/2 = 0.13
    assert clear == pytest.approx(TECH.rule("M1.e") - TECH.rule("M1.b") / 2)
    assert _violations(tmp_path, (clear, 1.0, clear + 0.4, 2.5), width=4 * SITE) == []
    found = _violations(tmp_path, (clear - 0.005, 1.0, clear + 0.4, 2.5), width=4 * SITE)
    assert len(found) == 1 and "wider than M1.e_w" in found[0]


def test_the_frames_own_shapes_may_run_to_the_sides(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("budl_frame_1")
    template.draw(cell, TECH, 3 * SITE)
    assert template.edge_violations(cell, TECH) == []


# ---- the all-with-all array ----

def _library(tmp_path):
    """Two cells with different sides: a Metal1 marker near one side each."""
    gds = tmp_path / "lib.gds"
    layout = db.Layout()
    for name, width, box in (("budl_a_1", 2 * SITE, (0.1, 0.5, 0.3, 0.9)),
                             ("budl_b_1", 3 * SITE, (1.2, 2.5, 1.3, 2.9))):
        layout.read(str(_cell(tmp_path, name, width, [box])))
    layout.write(str(gds))
    return gds


def _facing(p: abutment.Placed, towards: str) -> abutment.Side:
    """The side of a placed cell that faces `towards` ("left" or "right")."""
    drawn = towards if not p.flipped else ("left" if towards == "right" else "right")
    return abutment.Side(p.cell, drawn)


def test_array_holds_every_junction_and_tiles_its_rows(tmp_path):
    kit = ("sg13g2_inv_1", "sg13g2_fill_1")
    array = abutment.build_array(_library(tmp_path), ["budl_a_1", "budl_b_1"], tmp_path / "abut.gds", kit)
    layout = checks.read_layout(array.gds)
    kind = abutment.side_kinds(layout, ["budl_a_1", "budl_b_1", *kit], TECH)
    # fill_1 looks the same from both sides: one kind; so 4 + 1 + 2 kinds.
    assert array.side_kinds == 7
    seen = set()
    rows: dict[int, list] = {}
    for p in array.placed:
        rows.setdefault(p.row, []).append(p)
        assert abs(p.x / SITE - round(p.x / SITE)) < 1e-9
    for row, cells in rows.items():
        cells.sort(key=lambda p: p.x)
        for a, b in zip(cells, cells[1:]):
            assert b.x == pytest.approx(a.x + a.width)   # abutted, no gap
            seen.add(frozenset((kind[_facing(a, "right")], kind[_facing(b, "left")])))
        if row % 2:   # the mirror row holds the same cells as the row below it
            assert [(p.cell, p.flipped) for p in cells] == [(p.cell, p.flipped) for p in rows[row - 1]]
    library = sorted({kind[abutment.Side(n, s)] for n in ("budl_a_1", "budl_b_1") for s in ("left", "right")},
                     key=str)
    kit_sides = sorted({kind[abutment.Side(n, s)] for n in kit for s in ("left", "right")}, key=str)
    wanted = {frozenset(p) for p in abutment.junctions(library, kit_sides)}
    assert len(wanted) == 10 + 4 * 3
    assert wanted <= seen
    # Frames tile: no two overlap.
    top = layout.cell(abutment.TOP)
    frames = db.Region(top.begin_shapes_rec(layout.layer(*TECH.layer("prBoundary.boundary"))))
    assert frames.area() == frames.merged().area()
    assert frames.merged().bbox().height() == round(array.height / layout.dbu)


def test_array_places_flipped_and_mirrored_cells_on_their_frames(tmp_path):
    """budl_a_1's marker sits at its lower left: flipped (MY) it is at the
    lower right, in the mirrored row under VDD at the top."""
    array = abutment.build_array(_library(tmp_path), ["budl_a_1", "budl_b_1"], tmp_path / "abut.gds",
                                 ("sg13g2_inv_1",))
    layout = checks.read_layout(array.gds)
    top = layout.cell(abutment.TOP)
    marker = db.DBox(0.1, 0.5, 0.3, 0.9)
    instances = [i for i in top.each_inst() if i.cell.name == "budl_a_1"]
    placed = [p for p in array.placed if p.cell == "budl_a_1"]
    assert len(instances) == len(placed)
    for inst in instances:
        box = inst.dcplx_trans * marker
        row = int(box.bottom // HEIGHT)
        p = next(p for p in placed if p.row == row and p.x <= box.left < p.x + p.width)
        x = (p.width - 0.3, p.width - 0.1) if p.flipped else (0.1, 0.3)
        y = (HEIGHT - 0.9, HEIGHT - 0.5) if row % 2 else (0.5, 0.9)
        assert (box.left - p.x, box.right - p.x) == pytest.approx(x)
        assert (box.bottom - row * HEIGHT, box.top - row * HEIGHT) == pytest.approx(y)
    flips = {(p.flipped, p.row % 2) for p in placed}
    assert flips == {(False, 0), (True, 0), (False, 1), (True, 1)}


def test_array_refuses_a_cell_off_the_site_grid(tmp_path):
    gds = _cell(tmp_path, "budl_odd_1", 1.0)
    with pytest.raises(checks.CheckError, match="not a multiple of the 0.48 um site"):
        abutment.build_array(gds, ["budl_odd_1"], tmp_path / "abut.gds", ("sg13g2_inv_1",))


# ---- pins on the platform's Metal1 x-tracks ----

def _macro(rect):
    return lef.LefMacro("budl_pin_1", size=(4 * SITE, HEIGHT),
                        pins={"A": lef.LefPin("A", "INPUT", "SIGNAL", [lef.LefRect("Metal1", rect, 1)])})


def test_a_landing_on_a_track_counts():
    # The Via1 landing, V1.a + 2 V1.c across by V1.a + 2 V1.c1 along (0.21 x 0.29), centred on x = 0.96.
    assert lef.pin_access(_macro((0.855, 1.0, 1.065, 1.29)), TECH) == {"A": 1}
    assert lef.pin_access(_macro((0.815, 1.0, 1.105, 1.21)), TECH) == {"A": 1}   # the other way round


def test_a_landing_a_grid_step_off_the_track_does_not():
    assert lef.pin_access(_macro((0.86, 1.0, 1.07, 1.29)), TECH) == {"A": 0}
    assert lef.pin_access(_macro((0.855, 1.0, 1.065, 1.285)), TECH) == {"A": 0}


def test_tracks_come_from_the_platform():
    assert (TECH.template["pin_track_offset"], TECH.template["pin_track_pitch"]) == \
        techmod.metal1_x_tracks()


def test_tracks_file_without_metal1_is_refused(tmp_path):
    bad = tmp_path / "make_tracks.tcl"
    bad.write_text("make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42\n")
    with pytest.raises(techmod.TechError, match="no make_tracks line for Metal1"):
        techmod.metal1_x_tracks(bad)
    bad.write_text("make_tracks Metal1 -y_offset 0.0 -y_pitch 0.48\n")
    with pytest.raises(techmod.TechError, match=r"make_tracks.tcl:1: no -x_offset"):
        techmod.metal1_x_tracks(bad)


REPO = Path(__file__).resolve().parents[2]


def test_every_library_pin_has_a_landing_on_a_track():
    """The committed library LEF (equal to the rebuilt one: tests/signoff/test_extracted.py)."""
    macros = lef.read(REPO / "lef" / "budl.lef")
    off = [f"{name}/{pin}" for name, mac in macros.items() for pin, n in lef.pin_access(mac, TECH).items() if n == 0]
    assert off == []


def test_pin_access_catches_a_pin_moved_off_its_track():
    """Deliberate test bug: a pin of budl_qmux_1 with one access track, its Metal1 moved 0.05 um along x."""
    mac = lef.read(REPO / "cells" / "budl_qmux_1" / "budl_qmux_1.lef")["budl_qmux_1"]
    counts = lef.pin_access(mac, TECH)
    name = next(p for p, n in sorted(counts.items()) if n == 1)
    pin = mac.pins[name]
    pin.rects = [lef.LefRect(r.layer, (r.box[0] + 0.05, r.box[1], r.box[2] + 0.05, r.box[3]), r.line)
                 for r in pin.rects]
    assert lef.pin_access(mac, TECH)[name] == 0


# ---- pins a landing may reach anywhere: clear of the sides ----

def test_pin_side_clearance_is_a_landing_and_half_a_spacing():
    assert template.pin_side_clearance(TECH) == pytest.approx(
        TECH.rule("V1.a") / 2 + TECH.rule("V1.c1") + TECH.rule("M1.b") / 2)
    assert template.pin_side_clearance(TECH) == pytest.approx(0.235)


@pytest.mark.parametrize("x1, x2, near", [
    (0.235, 0.5, {}),                        # at the limit from the left side
    (0.23, 0.5, {"A": 0.23}),                # one grid step past it
    (1.2, 4 * SITE - 0.235, {}),             # at the limit from the right side
    (1.2, 4 * SITE - 0.23, {"A": 0.23}),     # past it
])
def test_pins_near_sides_at_the_limit(x1, x2, near):
    assert lef.pins_near_sides(_macro((x1, 1.0, x2, 1.29)), TECH) == near


@pytest.mark.parametrize("near_first", [True, False], ids=["near rectangle first", "near rectangle last"])
@pytest.mark.parametrize("side", ["left", "right"])
def test_a_pin_is_as_near_as_its_nearest_rectangle(near_first, side):
    """A pin of two rectangles, one well clear and one a grid step past the
    limit, on either side and in either order: the nearer one decides."""
    near = (0.23, 1.0, 0.5, 1.29) if side == "left" else (1.2, 1.5, 4 * SITE - 0.23, 1.79)
    clear = (0.8, 2.0, 1.1, 2.29)
    rects = [near, clear] if near_first else [clear, near]
    mac = _macro(rects[0])
    mac.pins["A"].rects.append(lef.LefRect("Metal1", rects[1], 2))
    assert lef.pins_near_sides(mac, TECH) == {"A": 0.23}


def test_every_library_pin_keeps_clear_of_the_sides():
    """The committed library LEF: no pin where a router's landing would crowd a neighbour."""
    macros = lef.read(REPO / "lef" / "budl.lef")
    assert {name: near for name, mac in macros.items() if (near := lef.pins_near_sides(mac, TECH))} == {}


@pytest.mark.parametrize("order", ["fewest first", "fewest last"])
def test_pin_report_gives_the_fewest_tracks_of_a_pin(order):
    """reports/pins.md's 'fewest tracks of a pin': a pin with one landing
    track beside one with several, listed either way round."""
    from budl.views.__main__ import pin_report
    one = (0.855, 1.0, 1.065, 1.29)            # one landing, on the track at x = 0.96
    several = (0.855, 1.6, 2.505, 1.89)        # wide: landings on several tracks
    rects = [one, several] if order == "fewest first" else [several, one]
    mac = lef.LefMacro("budl_pin_1", size=(8 * SITE, HEIGHT), pins={
        name: lef.LefPin(name, "INPUT", "SIGNAL", [lef.LefRect("Metal1", r, 1)]) for name, r in zip("AB", rects)})
    counts = lef.pin_access(mac, TECH)
    assert sorted(counts.values())[0] == 1 and max(counts.values()) > 1
    row = next(line for line in pin_report({"budl_pin_1": mac}, TECH).splitlines() if line.startswith("| budl_pin_1"))
    assert row.split("|")[4].strip() == "1", row


def _frame_cell(tmp_path, boxes: dict[str, tuple]) -> list[str]:
    """A bare 4-site cell with one box per layer (um); its frame-rule violations."""
    layout = db.Layout()
    cell = layout.create_cell("budl_layers_1")
    cell.shapes(layout.layer(*TECH.layer("prBoundary.boundary"))).insert(db.DBox(0, 0, 4 * SITE, HEIGHT))
    for layer, box in boxes.items():
        cell.shapes(layout.layer(*TECH.layer(layer))).insert(db.DBox(*box))
    out = tmp_path / "budl_layers_1.gds"
    layout.write(str(out))
    read = checks.read_layout(out)   # kept: its cells live only as long as it does
    return template.edge_violations(read.cell("budl_layers_1"), TECH)


@pytest.mark.parametrize("layer", [l for l in template.edge_clearance(TECH) if l != "Metal1"])
@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("nearer", [True, False], ids=["a grid step nearer", "at the limit"])
def test_frame_rule_names_the_one_layer_too_near(tmp_path, layer, side, nearer):
    """A box on every layer of the frame rule at its own clearance from one
    side (clear of the frame's rails and ties), one layer a grid step nearer:
    that layer alone is named; at the limit, none is."""
    width, grid = 4 * SITE, TECH.rule("grid")
    boxes = {}
    for name, clear in template.edge_clearance(TECH).items():
        gap = clear - (grid if nearer and name == layer else 0.0)
        x1, x2 = (gap, gap + 0.16) if side == "left" else (width - gap - 0.16, width - gap)
        boxes[name] = (round(x1, 3), 1.0, round(x2, 3), 1.5)
    found = _frame_cell(tmp_path, boxes)
    if not nearer:
        assert found == []
        return
    assert len(found) == 1 and f": {layer} within" in found[0] and f"of the {side} edge" in found[0], found

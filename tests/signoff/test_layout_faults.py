"""Planted damage on copies of built cells: each fault must be caught by the
kit's DRC or LVS.  Needs `make cells` first (the sign-off tier runs it)."""
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from budl import build, checks, netlist
from budl import tech as techmod
from budl.engines import native

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "gds"
M1_SPACING_FAULT = ROOT / "tests" / "cases" / "faults" / "metal1_spacing_below_the_rule.patch"


def _built(cell):
    path = GDS / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"{path} missing: run make cells first")
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(cell)


def _layer(layout, tech, name):
    return layout.layer(*tech.layer(name))


def _lvs_matches(layout, cell, tmp_path):
    """The kit LVS of a damaged copy against the cell's hand CDL."""
    out = tmp_path / f"{cell}.gds"
    layout.write(str(out))
    return checks.run_lvs(out, build.cdl_path(cell), cell, tmp_path / "lvs").match


@pytest.mark.parametrize("cell", ["budl_qmux_1", "budl_d3lqmux_1"])
def test_undamaged_copies_match(tmp_path, cell):
    """The baseline of the LVS faults below: the cells they damage, copied
    through the same steps undamaged, match.  (Every built cell's LVS is the
    lvs stage's, `make lvs`.)"""
    layout, _ = _built(cell)
    assert _lvs_matches(layout, cell, tmp_path)


def _add_metal2_box(layout, cell, tech):
    """Deliberate test bug: a Metal2 box (0.2 by 0.5 um) added to the cell."""
    cell.shapes(_layer(layout, tech, "Metal2")).insert(db.DBox(0.5, 1.0, 0.7, 1.5))


def test_cells_leave_metal2_to_the_block_router():
    """No library cell below flip-flop size draws Via1 or Metal2 (flip-flops
    may, and their LEF says where); a copy with one Metal2 box is caught."""
    tech = techmod.load()
    for name in build.cell_names():
        if len(netlist.read(build.cdl_path(name)).devices) >= native.LARGE_CELL:
            continue
        _, cell = _built(name)
        assert checks.block_layers_used(cell) == [], name
    layout, cell = _built("budl_qmux_1")
    _add_metal2_box(layout, cell, tech)
    assert checks.block_layers_used(cell) == ["Metal2"]


def _synth(cell: str, out: Path, pdk_root: Path):
    """`budl synth` of a library cell with the kit found at pdk_root."""
    env = {**os.environ, "PDK_ROOT": str(pdk_root), "PYTHONPATH": str(ROOT)}
    run = subprocess.run([sys.executable, "-m", "budl", "synth", str(build.cdl_path(cell)), "-o", str(out)],
                         cwd=ROOT, env=env, capture_output=True, text=True)
    assert run.returncode == 0, f"budl synth {cell} with PDK_ROOT={pdk_root}: {run.stderr}"


def test_metal1_spacing_below_the_rule_is_caught(tmp_path, kit_tree):
    """budl_qmux_1 regenerated from a kit tree whose rule table carries the
    planted fault (M1.b below the kit's) fails the kit's DRC; regenerated
    from the same tree before the patch, it passes."""
    cell = "budl_qmux_1"
    root = kit_tree(techmod.RULE_TABLE)
    _synth(cell, tmp_path / "kit" / f"{cell}.gds", root)
    applied = subprocess.run(["git", "apply", str(M1_SPACING_FAULT)], cwd=root / "ihp-sg13g2",
                             capture_output=True, text=True)
    assert applied.returncode == 0, f"{M1_SPACING_FAULT}: {applied.stderr}"
    _synth(cell, tmp_path / "fault" / f"{cell}.gds", root)
    good = checks.run_drc(tmp_path / "kit" / f"{cell}.gds", cell, tmp_path / "drc_kit")
    assert good.total == 0, f"made from the kit's own rule table: {good.counts}"
    bad = checks.run_drc(tmp_path / "fault" / f"{cell}.gds", cell, tmp_path / "drc_fault")
    assert bad.total > 0, f"a layout made with {M1_SPACING_FAULT.name} passed the kit DRC"
    assert any(rule.startswith("M1.") for rule in bad.counts), bad.counts


def test_removed_gate_contacts_are_caught(tmp_path):
    """Deliberate test bug: the contacts that land on GatPoly deleted from a
    copy of budl_qmux_1 (the only contact of each of its five gate nodes)."""
    tech = techmod.load()
    layout, cell = _built("budl_qmux_1")
    cont, activ = _layer(layout, tech, "Cont"), _layer(layout, tech, "Activ")
    on_poly = db.Region(cell.shapes(cont)).outside(db.Region(cell.shapes(activ)))
    assert not on_poly.is_empty()
    remaining = db.Region(cell.shapes(cont)) - on_poly
    cell.shapes(cont).clear()
    cell.shapes(cont).insert(remaining)
    assert not _lvs_matches(layout, "budl_qmux_1", tmp_path)


def test_cut_inner_node_is_caught(tmp_path):
    """Deliberate test bug: the largest Metal1 polygon of a copy of
    budl_qmux_1 that touches no pin shape (an inner node) cut by a slit M1.b
    wide across the middle of its bounding box."""
    tech = techmod.load()
    layout, cell = _built("budl_qmux_1")
    m1, pin = _layer(layout, tech, "Metal1"), _layer(layout, tech, "Metal1.pin")
    metal = db.Region(cell.shapes(m1))
    inner = metal.not_interacting(db.Region(cell.shapes(pin)))
    victim = max(inner.each(), key=lambda p: p.area())
    box = victim.bbox()
    gap = int(round(tech.rule("M1.b") / layout.dbu))
    if box.width() >= box.height():
        slit = db.Box(box.center().x - gap // 2, box.bottom - 10, box.center().x + gap // 2, box.top + 10)
    else:
        slit = db.Box(box.left - 10, box.center().y - gap // 2, box.right + 10, box.center().y + gap // 2)
    cell.shapes(m1).clear()
    cell.shapes(m1).insert(metal - db.Region(slit))
    assert not _lvs_matches(layout, "budl_qmux_1", tmp_path)


def test_swapped_inputs_of_an_asymmetric_cell_are_caught(tmp_path):
    """Deliberate test bug: the Ci1 and In1 labels of a copy of the D3L qmux
    swapped: Ci1 drives a pMOS, In1 does not."""
    tech = techmod.load()
    layout, cell = _built("budl_d3lqmux_1")
    text = _layer(layout, tech, "Metal1.text")
    swap = {"Ci1": "In1", "In1": "Ci1"}
    for shape in list(cell.shapes(text).each()):
        if shape.is_text() and shape.text_string in swap:
            t = shape.text
            t.string = swap[t.string]
            shape.text = t
    assert not _lvs_matches(layout, "budl_d3lqmux_1", tmp_path)


def test_no_budl_cell_equals_a_kit_cell():
    for n in build.cell_names():
        assert checks.xor_against_kit(GDS / f"{n}.gds", n) == [], n


def _draw_metal1_near_the_right_side(layout, cell, tech, clearance: float) -> None:
    """Deliberate test bug: a free-standing Metal1 box (M1.a wide, 0.6 um
    high) drawn `clearance` um from the cell's right edge, where it keeps
    M1.b from the cell's own Metal1 for both clearances the test draws: at
    0.05 um the fault, at M1.b / 2 the nearest the frame rule allows."""
    width = checks.boundary(cell).width()
    w, h = tech.rule("M1.a"), 0.6
    own = db.Region(cell.begin_shapes_rec(_layer(layout, tech, "Metal1"))).merged()
    space = round(tech.rule("M1.b") / layout.dbu)
    for k in range(int((3.78 - h) / 0.005)):
        y = round(0.3 + k * 0.005, 3)
        room = db.DBox(width - tech.rule("M1.b") / 2 - w, y, width - 0.05, y + h).to_itype(layout.dbu)
        if own.interacting(db.Region(room.enlarged(space, space))).is_empty():
            cell.shapes(_layer(layout, tech, "Metal1")).insert(db.DBox(width - clearance - w, y,
                                                                       width - clearance, y + h))
            return
    raise AssertionError(f"{cell.name}: no room for a Metal1 box near its right side")


@pytest.mark.long
@pytest.mark.parametrize("clearance, caught", [(0.05, True), (0.09, False)])
def test_all_with_all_array_catches_metal1_near_the_side(tmp_path, clearance, caught):
    """A Metal1 box drawn 0.05 um from budl_qmux_1's right edge: the frame rule
    refuses it and the all-with-all array (the cell beside itself and the shipped
    neighbours) has M1.b markers on it; at 0.09 um (M1.b / 2) both pass it."""
    from budl import abutment, template
    tech = techmod.load()
    layout, cell = _built("budl_qmux_1")
    _draw_metal1_near_the_right_side(layout, cell, tech, clearance)
    assert bool(template.edge_violations(cell, tech)) == caught
    gds = tmp_path / "budl_qmux_1.gds"
    layout.write(str(gds))
    result = abutment.run(gds, ["budl_qmux_1"], tmp_path / "abut")
    print(f"all-with-all array of one cell, box at {clearance} um: {result.markers} markers, "
          f"DRC {result.drc_seconds} s")
    if not caught:
        assert result.markers == 0, result.pairs
        return
    assert result.rules.get("M1.b", 0) > 0, result.rules
    assert all("budl_qmux_1" in pair for pair in result.pairs), result.pairs

"""Fast parts of the lclayout engine: its technology file, the netlist it is
handed and the klayout.db post-processing.  lclayout itself is not run here
(tests/signoff/test_lclayout_qmux.py does that)."""
import ast
import re
from pathlib import Path

import klayout.db as db
import pytest

import budl.netlist
import budl.tech
from budl import template
from budl.engines import EngineError
from budl.engines import lclayout_engine as lc

REPO = Path(__file__).resolve().parents[2]
QMUX = REPO / "cells" / "budl_qmux_1" / "budl_qmux_1.cdl"
CASES = REPO / "tests" / "cases"


@pytest.fixture(scope="module")
def tech():
    return budl.tech.load()


@pytest.fixture(scope="module")
def qmux():
    return budl.netlist.read(QMUX)


def tech_file_values(text: str) -> dict[str, str]:
    return dict(re.findall(r"^(\w+) = (.*)$", text, re.M))


def test_tech_values_have_no_typed_numbers():
    # Every number lclayout's technology gets must come from tech.rule,
    # tech.layer, tech.template or the frame: the function that builds it
    # may only hold the factors 0, 1 and 2 (halves, doubles, "no spacing").
    source = Path(lc.__file__).read_text()
    tree = ast.parse(source)
    func = next(n for n in ast.walk(tree) if isinstance(n, ast.FunctionDef) and n.name == "tech_values")
    numbers = {n.value for n in ast.walk(func) if isinstance(n, ast.Constant)
               and isinstance(n.value, (int, float)) and not isinstance(n.value, bool)}
    assert numbers <= {0, 1, 2, 1e-6}, f"typed values in tech_values: {sorted(numbers - {0, 1, 2, 1e-6})}"


@pytest.mark.parametrize("key, value, field, expected", [
    ("M1_b", 0.25, "min_spacing", "(l_metal1, l_metal1): 250"),
    ("Cnt_f", 0.13, "unit_cell_width", "550"),
    ("Gat_c", 0.2, "gate_extension", "200"),
    ("Cnt_a", 0.17, "via_size", "l_ndiff_contact: 170"),
    ("M1_d", 0.1, "min_area", "l_metal1: 100000"),
])
def test_doctored_rule_table_changes_tech_file(tech_with_rule, tech, qmux, key, value, field, expected):
    kit = tech_file_values(lc.tech_module_text(qmux, tech))
    doctored = tech_file_values(lc.tech_module_text(qmux, tech_with_rule(key, value)))
    assert expected not in kit[field]
    assert expected in doctored[field]


def test_tech_file_is_valid_python_for_lclayout(tech, qmux):
    text = lc.tech_module_text(qmux, tech)
    ast.parse(text)
    values = tech_file_values(text)
    for name in ("db_unit", "unit_cell_width", "unit_cell_height", "routing_grid_pitch_x", "grid_ys",
                 "transistor_offset_y", "min_spacing", "minimum_enclosure", "output_map", "via_weights"):
        assert name in values, name
    # The layers written out are the kit's, by number.
    assert f"l_metal1: {tech.layer('Metal1')}" in values["output_map"]


def test_rows_fit_the_frame_bands(tech, qmux):
    f = template.frame(tech)
    offset = lc.row_offset(tech)
    n_top, p_bottom = lc._band_edges(qmux, tech)
    assert f.n_bottom <= offset and n_top <= f.n_top
    assert f.p_bottom <= p_bottom and f.height - offset <= f.p_top


def test_track_rows(tech, qmux):
    f = template.frame(tech)
    rows = lc.track_ys(qmux, tech)
    assert rows[0] == 0.0 and rows[-1] == f.height
    inner = rows[1:-1]
    assert min(inner) >= f.rail_half + tech.rule("M1.b") + tech.rule("M1.a") / 2 - 1e-9
    n_top, p_bottom = lc._band_edges(qmux, tech)
    gap = [y for y in rows if n_top < y < p_bottom]
    assert gap and min(gap) >= n_top + tech.rule("Cnt.e") + tech.rule("Cnt.a") / 2 - 1e-9


def test_netlist_rewrite_names_device_types_by_first_letter(qmux):
    text = lc.lclayout_netlist(qmux)
    cards = [l for l in text.splitlines() if l.startswith("M")]
    assert len(cards) == len(qmux.devices)
    assert "sg13_lv" not in text
    for dev, card in zip(qmux.devices, cards):
        model = card.split()[5]
        assert model[0].lower() == dev.kind
    assert text.splitlines()[0] == f".SUBCKT {qmux.name} {' '.join(qmux.ports)}"


def test_netlist_rewrite_splits_fingers():
    cell = budl.netlist.read(CASES / "lclayout_fingers.cdl")
    text = lc.lclayout_netlist(cell)
    cards = [l for l in text.splitlines() if l.startswith("MN0")]
    assert len(cards) == 2
    assert all("w=0.5000u" in c for c in cards)


def test_too_wide_finger_is_refused(tech):
    cell = budl.netlist.read(CASES / "lclayout_wide.cdl")
    with pytest.raises(EngineError, match="cannot fold"):
        lc._check_fits(cell, tech)


def test_flipflop_is_refused_at_once(tech):
    ff = budl.netlist.read(Path(__file__).resolve().parents[2] / "cells" / "budl_sdfrbn_1" / "budl_sdfrbn_1.cdl")
    with pytest.raises(EngineError, match="does not finish"):
        lc._check_fits(ff, tech)


def _cell_with_metal1(tech, boxes):
    """A cell with Metal1 boxes (um); the layout is returned too, as a
    klayout Cell dies with its Layout."""
    layout = db.Layout()
    layout.dbu = tech.dbu
    top = layout.create_cell("t")
    shapes = top.shapes(layout.layer(*tech.layer("Metal1")))
    for b in boxes:
        shapes.insert(db.DBox(*b))
    return layout, top


def test_small_metal1_pad_grows_to_min_area(tech, qmux):
    layout, top = _cell_with_metal1(tech, [(1.0, 1.5, 1.26, 1.76)])
    lc._meet_metal1_area(top, tech, 3.84, qmux)
    metal1 = db.Region(top.shapes(layout.layer(*tech.layer("Metal1")))).merged()
    assert metal1.count() == 1
    assert next(metal1.each()).area() * tech.dbu ** 2 >= tech.rule("M1.d") - 1e-9


def test_hemmed_in_pad_is_refused_by_rule_name(tech, qmux):
    # A pad with Metal1 at M1.b on all four sides has nowhere to grow.
    s = tech.rule("M1.b")
    pad = (1.0, 1.5, 1.26, 1.76)
    walls = [(pad[0] - s - 1, pad[1] - 1, pad[0] - s, pad[3] + 1), (pad[2] + s, pad[1] - 1, pad[2] + s + 1, pad[3] + 1),
             (pad[0] - 1, pad[3] + s, pad[2] + 1, pad[3] + s + 1), (pad[0] - 1, pad[1] - s - 1, pad[2] + 1, pad[1] - s)]
    layout, top = _cell_with_metal1(tech, [pad] + walls)
    with pytest.raises(EngineError, match="M1.d"):
        lc._meet_metal1_area(top, tech, 10.0, qmux)


def test_spacing_check_names_the_rule(tech, qmux):
    gap = tech.rule("M1.b") - tech.rule("grid")
    layout, top = _cell_with_metal1(tech, [(1.0, 1.0, 1.5, 1.5), (1.5 + gap, 1.0, 2.0, 1.5)])
    with pytest.raises(EngineError, match="M1.b"):
        lc._check_spacing(top, tech, qmux)


def test_pins_on_metal1_pin_with_labels(tech, qmux):
    layout, top = _cell_with_metal1(tech, [(1.0, 1.5, 1.26, 1.85)])
    labels = {p: db.Point(1130, 1600) for p in qmux.inputs + qmux.outputs}
    lc._draw_pins(top, tech, qmux, labels, 3.84)
    texts = {s.text.string for s in top.shapes(layout.layer(*tech.layer("Metal1.text"))).each()}
    assert texts == set(qmux.ports)
    assert not db.Region(top.shapes(layout.layer(*tech.layer("Metal1.pin")))).is_empty()

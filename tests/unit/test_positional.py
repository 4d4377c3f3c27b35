"""What the positional LVS (D7, budl.positional) writes for the kit's deck:
the port order read from the cell's LEF and Verilog model (never from the
CDL under test), the schematic top's X line, and the layout top's labels on
the cell's pin shapes.  A missing or garbled view fails, naming the file."""
import re
from pathlib import Path

import klayout.db as db
import pytest

from budl import checks, positional
from budl import tech as techmod

ROOT = Path(__file__).resolve().parents[2]
CELL = "budl_qmux_1"
LEF = positional.lef_path(CELL)
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
PORTS = ["F", "Ci1", "In1", "Ci2", "In2", "VDD", "VSS"]
KIT_CELL = "sg13g2_a22oi_1"
KIT_PORTS = ["Y", "A1", "A2", "B1", "B2", "VDD", "VSS"]


def _pin_block(text: str, pin: str) -> str:
    """The PIN ... END pin block of the LEF text, with its line break."""
    return re.search(rf"^  PIN {pin}\n.*?^  END {pin}\n", text, re.M | re.S).group(0)


def _views(tmp_path, lef_edit=lambda t: t, verilog_edit=lambda t: t) -> tuple[Path, Path]:
    """Deliberate test bug: copies of the cell's LEF and of the library's
    Verilog, each changed by its edit (none where not given)."""
    lef, verilog = tmp_path / LEF.name, tmp_path / "budl.v"
    lef.write_text(lef_edit(LEF.read_text()))
    verilog.write_text(verilog_edit(positional.VERILOG.read_text()))
    return lef, verilog


def test_port_order_is_the_lefs():
    assert positional.port_order(CELL, LEF) == PORTS
    assert positional.verilog_ports(positional.VERILOG, CELL) == PORTS[:5]


def test_port_order_follows_the_views_not_the_cdl(tmp_path):
    """Deliberate test bug: In1 moved before Ci1 in both views, the CDL
    untouched: the order is the views'."""
    def lef_edit(text):
        """Deliberate test bug: In1's PIN block moved before Ci1's."""
        ci1, in1 = _pin_block(text, "Ci1"), _pin_block(text, "In1")
        return text.replace(ci1 + in1, in1 + ci1)
    lef, verilog = _views(tmp_path, lef_edit,
                          lambda t: t.replace(f"module {CELL} (F, Ci1, In1,", f"module {CELL} (F, In1, Ci1,"))
    assert positional.port_order(CELL, lef, verilog) == ["F", "In1", "Ci1", "Ci2", "In2", "VDD", "VSS"]


def _cut(text):
    """Deliberate test bug: the text cut at its middle."""
    return text[:len(text) // 2]


# Deliberate test bugs: each a damage to a copy of the views (a missing file is removed by the test):
# (damage, LEF edit, Verilog edit, which file the message must name, what it must say)
DAMAGED = [
    ("LEF missing", None, None, "lef", "no such LEF file"),
    ("LEF cut short", _cut, None, "lef", "cut short"),
    ("LEF garbled", lambda t: t.replace("  PIN In1\n", "  PIN In1\n    ?garbled\n"), None, "lef", "cannot read"),
    ("LEF without the macro", lambda t: t.replace(CELL, "budl_other"), None, "lef", f"no MACRO {CELL}"),
    ("LEF pin dropped", lambda t: t.replace(_pin_block(t, "In2"), ""), None, "verilog", "In2"),
    ("Verilog missing", None, None, "verilog", "no such Verilog file"),
    ("Verilog without the module", None, lambda t: t.replace(f"module {CELL} ", "module budl_other "),
     "verilog", f"no module {CELL}"),
    ("Verilog module twice", None, lambda t: t + f"module {CELL} (F);\nendmodule\n", "verilog", f"2 module {CELL}"),
    ("Verilog port list garbled", None, lambda t: t.replace(f"module {CELL} (F, Ci1,", f"module {CELL} (F, Ci1"),
     "verilog", "cannot read the port list"),
    ("Verilog in another order", None, lambda t: t.replace(f"module {CELL} (F, Ci1, In1,", f"module {CELL} (F, In1, Ci1,"),
     "verilog", "not the signal pins of"),
]


@pytest.mark.parametrize("damage, lef_edit, verilog_edit, named, says", DAMAGED, ids=[d[0] for d in DAMAGED])
def test_a_missing_or_garbled_view_fails_naming_the_file(damage, lef_edit, verilog_edit, named, says, tmp_path):
    lef, verilog = _views(tmp_path, lef_edit or (lambda t: t), verilog_edit or (lambda t: t))
    if damage == "LEF missing":
        lef.unlink()
    if damage == "Verilog missing":
        verilog.unlink()
    with pytest.raises(checks.CheckError) as error:
        positional.port_order(CELL, lef, verilog)
    assert str({"lef": lef, "verilog": verilog}[named]) in str(error.value)
    assert says in str(error.value)


def test_the_schematic_top_calls_the_cell_by_position(tmp_path):
    out = tmp_path / "top.cdl"
    order = ["In1", "F", "Ci1", "Ci2", "In2", "VDD", "VSS"]
    positional.write_schematic(CDL, CELL, order, out)
    text = out.read_text()
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    assert lines[:3] == [f".SUBCKT {CELL}_positional {' '.join(order)}", f"X{CELL} {' '.join(order)} {CELL}", ".ENDS"]
    assert text.endswith(CDL.read_text()), "the CDL under test must follow as it is"


def test_a_missing_cdl_fails_naming_it(tmp_path):
    with pytest.raises(checks.CheckError, match=re.escape(str(tmp_path / "none.cdl"))):
        positional.write_schematic(tmp_path / "none.cdl", CELL, PORTS, tmp_path / "top.cdl")


def _top_labels(gds: Path, top: str) -> tuple[db.Layout, db.Cell, dict[str, db.Point]]:
    layout = checks.read_layout(gds)
    cell = layout.cell(top)
    layer = layout.find_layer(*techmod.load().layer("Metal1.text"))
    return layout, cell, {s.text.string: s.text.trans.disp for s in cell.shapes(layer).each() if s.is_text()}


def test_each_port_is_labelled_on_its_pin_shape(kit_copy, tmp_path):
    gds = kit_copy(KIT_CELL, KIT_CELL)
    out = tmp_path / "top.gds"
    assert positional.write_layout(gds, KIT_CELL, KIT_PORTS, out) == f"{KIT_CELL}_positional"
    layout, top, labels = _top_labels(out, f"{KIT_CELL}_positional")
    assert sorted(labels) == sorted(KIT_PORTS)
    [inst] = list(top.each_inst())
    assert inst.cell.name == KIT_CELL and inst.trans == db.Trans()
    pins = db.Region(inst.cell.begin_shapes_rec(layout.find_layer(*techmod.load().layer("Metal1.pin"))))
    spots = positional.pin_spots(layout, inst.cell)
    for port, at in labels.items():
        assert at == spots[port] and any(p.inside(at) for p in pins.each()), port


def test_a_label_off_its_pin_shape_gives_no_top_label(kit_copy, tmp_path):
    """The top then lacks the port, and the kit's LVS fails naming it."""
    def move_a1_off(layout, cell):
        """Deliberate test bug: the A1 label moved off every pin shape, to (-0.5 um, -0.5 um)."""
        layer = layout.find_layer(*techmod.load().layer("Metal1.text"))
        for shape in cell.shapes(layer).each():
            if shape.is_text() and shape.text_string == "A1":
                shape.text = db.Text("A1", db.Trans(db.Point(-500, -500)))
    gds = kit_copy(KIT_CELL, KIT_CELL, move_a1_off)
    positional.write_layout(gds, KIT_CELL, KIT_PORTS, tmp_path / "top.gds")
    assert sorted(_top_labels(tmp_path / "top.gds", f"{KIT_CELL}_positional")[2]) == sorted(set(KIT_PORTS) - {"A1"})


def test_a_missing_layout_fails_naming_it(tmp_path):
    with pytest.raises(checks.CheckError, match=re.escape(str(tmp_path / "none.gds"))):
        positional.write_layout(tmp_path / "none.gds", CELL, PORTS, tmp_path / "top.gds")

"""Fast tests of budl.views: logic, LEF (and its check, with planted faults),
Verilog (run in Icarus), library CDL, datasheet.

Layouts are built here with klayout.db in the Budl frame, or read from the
kit at run time; nothing of the kit is written into the repository.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db
import pytest

from budl import netlist
from budl import tech as techmod
from budl.views import cdl, datasheet, lef, logic, verilog

REPO = Path(__file__).resolve().parents[2]
QMUX_CDL = REPO / "cells" / "budl_qmux_1" / "budl_qmux_1.cdl"
KIT_GDS = ("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
KIT_CDL = ("libs.ref", "sg13g2_stdcell", "cdl", "sg13g2_stdcell.cdl")

TEST_CDL = """\
.SUBCKT tbuf_1 Y A VDD VSS
*.PININFO A:I Y:O
*.FUNCTION Y = !A
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
"""


@pytest.fixture(scope="module")
def tech():
    return techmod.load()


def _write_cdl(tmp: Path, text: str, name: str) -> netlist.Cell:
    path = tmp / f"{name}.cdl"
    path.write_text(text)
    return netlist.read(path)


@pytest.fixture
def tcell(tmp_path):
    return _write_cdl(tmp_path, TEST_CDL, "tbuf_1")


def frame_layout(tech, name="tbuf_1", width_sites=4, pins=None, obs=True, labels=None) -> db.Layout:
    """A Budl frame: prBoundary, Metal1 rails with pin shapes and labels, two
    logic pins A and Y, an unlabelled Metal1 piece and a Metal2 strap; a
    transistor whose gate (0.13 x 0.6 um) A drives through a poly contact and
    whose drain (0.57 x 0.6 um) Y reaches through a diffusion contact."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    w = round(width_sites * tech.template["site_width"] * 1000)
    h = round(tech.template["cell_height"] * 1000)
    L = lambda n: layout.layer(*tech.layer(n))  # noqa: E731
    cell.shapes(L("prBoundary.boundary")).insert(db.Box(0, 0, w, h))
    pins = pins or {"VSS": db.Box(0, -220, w, 220), "VDD": db.Box(0, h - 220, w, h + 220),
                    "A": db.Box(200, 1500, 500, 1900), "Y": db.Box(1300, 600, 1560, 3100)}
    for label, box in pins.items():
        cell.shapes(L("Metal1")).insert(box)
        cell.shapes(L("Metal1.pin")).insert(box)
    for label, box in (labels or pins).items():
        cell.shapes(L("Metal1.text")).insert(db.Text(label, db.Trans(box.center())))
    if obs:
        cell.shapes(L("Metal1")).insert(db.Box(700, 2500, 1000, 3000))
        cell.shapes(L("Metal2")).insert(db.Box(0, 2000, w, 2200))
    cell.shapes(L("Activ")).insert(db.Box(900, 600, 1700, 1200))
    for box in (db.Box(280, 1600, 480, 1800), db.Box(300, 1300, 400, 1800), db.Box(300, 1300, 1130, 1400),
                db.Box(1000, 500, 1130, 1400)):
        cell.shapes(L("GatPoly")).insert(box)
    cell.shapes(L("Cont")).insert(db.Box(300, 1620, 460, 1780))   # on A's poly pad
    cell.shapes(L("Cont")).insert(db.Box(1350, 800, 1510, 960))    # on the drain, under Y
    return layout


# ---- logic ----

def test_function_parse_precedence_and_verilog_text():
    e = logic.parse("(Ci1&In1)|(Ci2&In2)")
    assert logic.verilog(e) == "(Ci1 & In1) | (Ci2 & In2)"
    f = logic.parse("!A*B + A'^C")  # NOT > AND > XOR > OR
    assert logic.verilog(f) == "(~A & B) | (~A ^ C)"
    assert f.eval({"A": 0, "B": 0, "C": 0}) == 1
    assert f.eval({"A": 1, "B": 1, "C": 1}) == 1
    assert f.eval({"A": 1, "B": 0, "C": 0}) == 0
    assert logic.verilog(logic.parse("!(A|B)")) == "~(A | B)"


@pytest.mark.parametrize("bad", ["A&", "(A|B", "A|)"])
def test_function_errors_name_the_place(bad):
    with pytest.raises(logic.LogicError, match="cell.cdl:7"):
        logic.parse(bad, "cell.cdl:7")


def test_qmux_arcs_and_states():
    cell = netlist.read(QMUX_CDL)
    f = logic.cell_functions(cell)["F"]
    assert logic.sensitising_states(f, cell.inputs, "In1") == [
        {"Ci1": 1, "Ci2": 0, "In2": 0}, {"Ci1": 1, "Ci2": 0, "In2": 1}, {"Ci1": 1, "Ci2": 1, "In2": 0}]
    assert all(logic.unateness(f, cell.inputs, p) == "positive_unate" for p in cell.inputs)
    assert logic.unateness(logic.parse("A^B"), ["A", "B"], "A") == "non_unate"
    assert logic.unateness(logic.parse("!A"), ["A"], "A") == "negative_unate"


def test_function_must_name_inputs(tmp_path):
    cell = _write_cdl(tmp_path, TEST_CDL.replace("Y = !A", "Y = !B"), "tbuf_1")
    with pytest.raises(logic.LogicError, match=r"tbuf_1.cdl:1: .*uses B"):
        logic.cell_functions(cell)


# ---- LEF ----

def test_lef_from_layout(tech, tcell):
    text = lef.cell_lef(tcell, frame_layout(tech), tech)
    for want in ("MACRO tbuf_1", "CLASS CORE ;", "SITE CoreSite ;", "SYMMETRY X Y ;", "ORIGIN 0 0 ;",
                 "FOREIGN tbuf_1 0 0 ;", "SIZE 1.92 BY 3.78 ;", "END LIBRARY"):
        assert want in text
    pins = {m.group(1): m.group(2) for m in re.finditer(r"PIN (\w+)\n(.*?)END \1", text, re.S)}
    assert set(pins) == {"Y", "A", "VDD", "VSS"}
    assert "DIRECTION INPUT" in pins["A"] and "USE SIGNAL" in pins["A"]
    assert "DIRECTION OUTPUT" in pins["Y"] and "INOUT" not in pins["Y"] + pins["A"]
    assert "USE POWER" in pins["VDD"] and "USE GROUND" in pins["VSS"]
    assert "SHAPE ABUTMENT" in pins["VDD"] and "SHAPE ABUTMENT" in pins["VSS"]
    assert "ANTENNAMODEL OXIDE1 ;\n    ANTENNAGATEAREA 0.078 LAYER Metal1 ;" in pins["A"]
    assert "ANTENNADIFFAREA 0.342 LAYER Metal1 ;" in pins["Y"] and "ANTENNAGATEAREA" not in pins["Y"]
    assert "ANTENNADIFFAREA" not in pins["A"]
    assert "RECT 0.2 1.5 0.5 1.9 ;" in pins["A"]
    obs = text.split("  OBS\n")[1].split("  END\n")[0]
    assert "RECT 0.7 2.5 1 3 ;" in obs and "LAYER Metal2 ;" in obs and "RECT 0 2 1.92 2.2 ;" in obs
    macro = lef.parse(text)["tbuf_1"]
    assert macro.size == (1.92, 3.78) and macro.pins["A"].direction == "INPUT"


def test_lef_check_passes_on_own_lef(tech, tcell, tmp_path):
    layout = frame_layout(tech)
    path = tmp_path / "tbuf_1.lef"
    path.write_text(lef.cell_lef(tcell, layout, tech))
    assert lef.check(path, layout, tech) == []


@pytest.mark.parametrize("shift, what", [((0.6, 0.0), "off any metal"), ((1.1, -0.9), "onto the Y metal")])
def test_lef_check_catches_a_moved_pin(tech, tcell, tmp_path, shift, what):
    """Deliberate test bug: pin A's rectangle moved off its shape must be reported."""
    layout = frame_layout(tech)
    text = lef.cell_lef(tcell, layout, tech)
    dx, dy = shift
    moved = f"RECT {0.2 + dx:g} {1.5 + dy:g} {0.5 + dx:g} {1.9 + dy:g} ;"
    assert "RECT 0.2 1.5 0.5 1.9 ;" in text
    path = tmp_path / "damaged.lef"
    path.write_text(text.replace("RECT 0.2 1.5 0.5 1.9 ;", moved))
    errors = lef.check(path, layout, tech)
    assert len(errors) == 1, what
    assert re.match(rf"{re.escape(str(path))}:\d+: PIN A RECT .* is off the layout's A Metal1", errors[0])


def test_lef_check_catches_a_missing_antenna_area(tech, tcell, tmp_path):
    """Deliberate test bug: the output's ANTENNADIFFAREA left out, or the input's gate area halved."""
    layout = frame_layout(tech)
    text = lef.cell_lef(tcell, layout, tech)
    path = tmp_path / "damaged.lef"
    path.write_text(text.replace("    ANTENNADIFFAREA 0.342 LAYER Metal1 ;\n", ""))
    errors = lef.check(path, layout, tech)
    assert len(errors) == 1 and re.search(r"PIN Y ANTENNADIFFAREA missing, the layout has 0.342", errors[0])
    path.write_text(text.replace("ANTENNAGATEAREA 0.078", "ANTENNAGATEAREA 0.039"))
    errors = lef.check(path, layout, tech)
    assert len(errors) == 1 and re.search(r"PIN A ANTENNAGATEAREA 0.039, the layout has 0.078", errors[0])


def test_lef_refuses_an_output_without_diffusion(tech, tcell):
    layout = frame_layout(tech)
    cell = layout.top_cell()
    cell.shapes(layout.layer(*tech.layer("Cont"))).clear()
    with pytest.raises(lef.LefError, match="output Y reaches no source/drain"):
        lef.cell_lef(tcell, layout, tech)


@pytest.mark.parametrize("name", ["sg13g2_a22oi_1", "sg13g2_dfrbp_1", "sg13g2_sdfrbp_1", "sg13g2_xor2_1",
                                  "sg13g2_nand2b_2", "sg13g2_mux2_1"])
def test_antenna_areas_from_the_layout_equal_the_kit_lef(tech, name):
    """The gate and diffusion areas read from the kit's layout against the
    kit's own LEF: dfrbp_1's RESET_B reaches two of its six gates only
    beyond its pin's Metal1, so the net is followed through Cont and poly."""
    kit = lef.read(techmod.kit_path(*techmod.CELL_LEF))[name]
    drawn = lef.read_layout(techmod.kit_path(*KIT_GDS), name, tech).antenna
    for pin in kit.pins.values():
        if pin.use == "SIGNAL":
            assert drawn[pin.name] == pytest.approx((pin.antenna_gate or 0.0, pin.antenna_diff or 0.0), abs=1e-4), \
                f"{name} {pin.name}"


def test_lef_check_catches_size_and_missing_pin(tech, tcell, tmp_path):
    """Deliberate test bug: the LEF's SIZE made 2.4 wide, then its PIN A left out."""
    layout = frame_layout(tech)
    text = lef.cell_lef(tcell, layout, tech)
    path = tmp_path / "damaged.lef"
    path.write_text(text.replace("SIZE 1.92", "SIZE 2.4"))
    assert any("SIZE" in e for e in lef.check(path, layout, tech))
    path.write_text(re.sub(r"  PIN A\n.*?  END A\n", "", text, flags=re.S))
    assert any("no PIN for the layout's labelled pin A" in e for e in lef.check(path, layout, tech))


def test_lef_refuses_bad_layouts(tech, tcell):
    with pytest.raises(lef.LefError, match="not a whole number of 0.48 sites"):
        lef.cell_lef(tcell, frame_layout(tech, width_sites=4.5), tech)
    w, h = 1920, 3780
    wrong = {"VSS": db.Box(0, -220, w, 220), "VDD": db.Box(0, h - 220, w, h + 220),
             "A": db.Box(200, 1500, 500, 1900), "Y": db.Box(1300, 600, 1560, 3100)}
    with pytest.raises(lef.LefError, match="label A at .* lies on no Metal1.pin"):
        lef.cell_lef(tcell, frame_layout(tech, pins=wrong, labels={**wrong, "A": db.Box(800, 800, 900, 900)}), tech)
    short = {**wrong, "VDD": db.Box(0, h - 220, w // 2, h + 220)}
    with pytest.raises(lef.LefError, match="VDD Metal1 does not run along the whole top edge"):
        lef.cell_lef(tcell, frame_layout(tech, pins=short), tech)
    no_y = {k: v for k, v in wrong.items() if k != "Y"}
    with pytest.raises(lef.LefError, match="port Y .* has no labelled Metal1.pin"):
        lef.cell_lef(tcell, frame_layout(tech, pins=no_y), tech)


def test_lef_refuses_inout_logic_pin(tech, tmp_path):
    cell = _write_cdl(tmp_path, TEST_CDL.replace("Y:O", "Y:B"), "tbuf_1")
    with pytest.raises(lef.LefError, match="logic pin Y is inout"):
        lef.cell_lef(cell, frame_layout(tech), tech)


def _kit_cell(tmp: Path, name: str) -> netlist.Cell:
    """One kit subcircuit copied to a temporary file (never into the repo)."""
    text = techmod.kit_path(*KIT_CDL).read_text()
    m = re.search(rf"^\.SUBCKT {name} .*?^\.ENDS", text, re.S | re.M)
    return _write_cdl(tmp, m.group(0) + "\n", name)


def test_lef_of_kit_cell_matches_kit_lef(tech, tmp_path):
    """Our writer on the kit's a22oi_1 layout gives the kit LEF's pin metal and OBS."""
    cell = _kit_cell(tmp_path, "sg13g2_a22oi_1")
    gds = techmod.kit_path(*KIT_GDS)
    ours = lef.parse(lef.cell_lef(cell, gds, tech))["sg13g2_a22oi_1"]
    kit = lef.read(techmod.kit_path(*techmod.CELL_LEF))["sg13g2_a22oi_1"]

    def region(rects):
        out = db.Region()
        for r in rects:
            out.insert(db.Box(*(round(v * 1000) for v in r.box)))
        return out.merged()

    assert ours.size == kit.size
    for name, pin in kit.pins.items():
        assert (region(ours.pins[name].rects) ^ region(pin.rects)).is_empty(), name
        assert ours.pins[name].direction == pin.direction
    assert (region(ours.obs) ^ region(kit.obs)).is_empty()


def test_lef_check_accepts_kit_lef(tech):
    assert lef.check(techmod.kit_path(*techmod.CELL_LEF), techmod.kit_path(*KIT_GDS), tech,
                     cells=["sg13g2_a22oi_1", "sg13g2_inv_1"]) == []


def test_library_lef(tech, tcell):
    text = lef.library_lef([(tcell, frame_layout(tech))], tech)
    assert text.startswith("VERSION 5.8 ;") and text.count("MACRO ") == 1 and text.endswith("END LIBRARY\n")
    assert "SITE  CoreSite" not in text  # CoreSite comes from the kit's LEF


# ---- Verilog ----

def test_qmux_model_text():
    cell = netlist.read(QMUX_CDL)
    text = verilog.module(cell)
    assert "module budl_qmux_1 (F, Ci1, In1, Ci2, In2);" in text
    assert "assign F = (Ci1 & In1) | (Ci2 & In2);" in text
    for pin in cell.inputs:
        assert f"ifnone ({pin} => F) = (0.0, 0.0);" in text
        assert len(re.findall(rf"if \(.*\) \({pin} => F\)", text)) == 3
    assert "VDD" not in text


@pytest.mark.tools("iverilog", "vvp")
@pytest.mark.parametrize("function", ["(Ci1&In1)|(Ci2&In2)", "Ci1^In1^!Ci2", "!(Ci1|In1)&(Ci2+In2')", "Ci1 In1 + !Ci2"])
def test_model_matches_function_in_icarus(tmp_path, function):
    text = QMUX_CDL.read_text().replace("*.FUNCTION F = (Ci1&In1)|(Ci2&In2)", f"*.FUNCTION F = {function}")
    cell = _write_cdl(tmp_path, text, "budl_qmux_1")
    assert verilog.mismatches(cell, verilog.library([cell])) == []


@pytest.mark.tools("iverilog", "vvp")
@pytest.mark.parametrize("cdl_path", sorted((REPO / "cells").glob("*/*.cdl")), ids=lambda p: p.stem)
def test_every_repo_cell_model_in_icarus(cdl_path):
    cell = netlist.read(cdl_path)
    assert verilog.mismatches(cell, verilog.cell_file(cell)) == []


@pytest.mark.tools("iverilog", "vvp")
def test_icarus_check_catches_wrong_model():
    """Deliberate test bug: a model whose AND became OR must be reported."""
    cell = netlist.read(QMUX_CDL)
    damaged = verilog.module(cell).replace("(Ci1 & In1)", "(Ci1 | In1)")
    errors = verilog.mismatches(cell, verilog.TIMESCALE + "\n" + damaged)
    assert errors and all("budl_qmux_1: F is" in e for e in errors)


@pytest.mark.tools("iverilog", "vvp")
def test_icarus_reports_broken_model():
    """Deliberate test bug: budl_qmux_1's model without its endmodule."""
    cell = netlist.read(QMUX_CDL)
    with pytest.raises(RuntimeError, match="iverilog failed"):
        verilog.simulate(cell, verilog.module(cell).replace("endmodule", ""))


# ---- CDL ----

def test_library_cdl_gathers_cells(tmp_path):
    for name, text in (("budl_qmux_1", QMUX_CDL.read_text()), ("tbuf_1", TEST_CDL)):
        (tmp_path / name).mkdir()
        (tmp_path / name / f"{name}.cdl").write_text(text)
    text = cdl.library(tmp_path)
    assert text.index(".SUBCKT budl_qmux_1") < text.index(".SUBCKT tbuf_1")
    assert text.count(".ENDS") == 2
    out = tmp_path / "budl.cdl"
    out.write_text(text)
    assert netlist.read(out, "tbuf_1").functions == {"Y": "!A"}


def test_library_cdl_stops_at_broken_cell(tmp_path):
    """Deliberate test bug: a copy of the test cell with channels 0.05 um long."""
    (tmp_path / "bad_1").mkdir()
    (tmp_path / "bad_1" / "bad_1.cdl").write_text(TEST_CDL.replace("tbuf_1", "bad_1").replace("l=0.13u", "l=0.05u"))
    with pytest.raises(netlist.NetlistError, match=r"bad_1.cdl:\d+"):
        cdl.library(tmp_path)


def test_repo_cells_gather():
    assert ".SUBCKT budl_qmux_1" in cdl.library(REPO / "cells")


# ---- datasheet ----

def test_datasheet_page(tech, tcell, tmp_path):
    gds = tmp_path / "tbuf_1.gds"
    frame_layout(tech).write(str(gds))
    arc = datasheet.ArcPoint("A", "Y", 0.0966, 0.01, 0.030, 0.025, 0.05, 0.04, 0.0012, 0.0010)
    corners = [datasheet.CornerNumbers("typ 1.20 V 25 C", {"A": 0.0021}, [arc], leakage=0.5),
               datasheet.CornerNumbers("slow 1.08 V 125 C", {"A": 0.0020}, [arc])]
    md = datasheet.write(tcell, gds, tmp_path / "datasheet", corners, shipped=["sg13g2_inv_1"], tech=tech)
    text = md.read_text()
    png = md.with_suffix(".png")
    assert png.stat().st_size > 1000 and png.read_bytes()[:4] == b"\x89PNG"
    assert "`Y = ~A`" in text and "![tbuf_1 layout](tbuf_1.png)" in text
    assert "| A | Y |" in text and "| 0 | 1 |" in text and "| 1 | 0 |" in text
    assert "1.92 x 3.78 um = 4 sites, 7.258 um^2" in text
    assert "against sg13g2_inv_1: 1.44 um (3 sites" in text and "+33 % width" in text
    assert "| A | 2.10 | 2.00 |" in text
    assert "| typ 1.20 V 25 C | A->Y | 96.6 | 10.0 | 30.0 | 25.0 | 50.0 | 40.0 | 1.20 | 1.00 |" in text
    assert "typ 1.20 V 25 C 0.5 nW" in text
    assert "Dynamic operation" not in text


def test_datasheet_of_a_dynamic_cell_states_precharge_and_missing_arcs(tech, tcell, tmp_path):
    gds = tmp_path / "tbuf_1.gds"
    frame_layout(tech).write(str(gds))
    tcell.precharge = {"A": 0}
    nan = float("nan")
    arc = datasheet.ArcPoint("A", "Y", 0.0966, 0.01, 0.030, nan, 0.05, nan, 0.0012, nan)
    text = datasheet.page(tcell, gds, "tbuf_1.png", [datasheet.CornerNumbers("typ", {"A": 0.002}, [arc])], tech=tech)
    assert "## Dynamic operation" in text and "Precharges while A = 0" in text
    assert "| typ | A->Y | 96.6 | 10.0 | 30.0 | - | 50.0 | - | 1.20 | - |" in text
    assert "nan" not in text


TINY_LIB = """\
library (tiny) {
  leakage_power_unit : "1nW";
  lu_table_template (load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.01, 0.03");
    index_2 ("0.1, 0.3");
  }
  cell (tbuf_1) {
    leakage_power () { value : 2.0; when : "A"; }
    leakage_power () { value : 4.0; when : "!A"; }
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (load_first) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (load_first) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (load_first) { values ("0.1, 0.2", "0.3, 0.4"); }
        fall_transition (load_first) { values ("0.1, 0.2", "0.3, 0.4"); }
      }
      timing () {
        related_pin : "A";
        when : "1";
        cell_rise (load_first) { values ("9, 9", "9, 9"); }
      }
    }
  }
}
"""


def test_corner_numbers_interpolate_and_swap_axes(tmp_path):
    lib = tmp_path / "tiny.lib"
    lib.write_text(TINY_LIB)
    c = datasheet.corner_numbers(lib, "tbuf_1", [(0.2, 0.02)], "tiny")
    assert c.corner == "tiny" and c.pin_caps == {"A": 0.002} and c.leakage == pytest.approx(3.0)
    (arc,) = c.arcs
    assert (arc.related_pin, arc.pin) == ("A", "Y")
    assert arc.cell_rise == pytest.approx(0.25)  # the default arc, not the `when` one
    assert arc.rise_power != arc.rise_power  # no internal_power: NaN
    with pytest.raises(Exception, match="slew 0.5 is outside"):
        datasheet.corner_numbers(lib, "tbuf_1", [(0.5, 0.02)])


def test_corner_numbers_of_kit_cell():
    """The kit's a22oi_1 A1->Y at 96.6 ps, 10 fF (the figure in the sign-off notes)."""
    lib = techmod.kit_path("libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
    c = datasheet.corner_numbers(lib, "sg13g2_a22oi_1", [(0.0966, 0.01)])
    a1 = next(a for a in c.arcs if a.related_pin == "A1")
    assert a1.cell_rise == pytest.approx(0.137, abs=5e-4) and a1.cell_fall == pytest.approx(0.1185, abs=5e-4)
    assert set(c.pin_caps) == {"A1", "A2", "B1", "B2"}


def test_corner_numbers_of_a_kit_flipflop_carry_its_checks():
    """sg13g2_sdfrbp_1: its timing checks at the first table point, its scalar
    internal-power tables read as their one value, and the datasheet lists them."""
    lib = techmod.kit_path("libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
    c = datasheet.corner_numbers(lib, "sg13g2_sdfrbp_1", [(0.0966, 0.0234)], "kit")
    checks = {(k.pin, k.check): k for k in c.constraints}
    assert {("D", "setup_rising"), ("D", "hold_rising"), ("RESET_B", "recovery_rising"),
            ("RESET_B", "removal_rising"), ("CLK", "min_pulse_width")} <= set(checks)
    assert checks[("D", "setup_rising")].rise == pytest.approx(0.19317)
    reset = next(a for a in c.arcs if a.related_pin == "RESET_B" and a.pin == "Q")
    assert reset.rise_power == 0.0


def test_kit_widths_read_at_run_time():
    assert datasheet.kit_widths(["sg13g2_a22oi_1", "sg13g2_inv_1"]) == {"sg13g2_a22oi_1": 2.88, "sg13g2_inv_1": 1.44}


# ---- the driver ----

def test_main_writes_every_view(tech, tmp_path):
    from budl.views.__main__ import main
    (tmp_path / "cells" / "tbuf_1").mkdir(parents=True)
    (tmp_path / "cells" / "tbuf_1" / "tbuf_1.cdl").write_text(TEST_CDL)
    (tmp_path / "cells" / "library.txt").write_text("tbuf_1\n")
    frame_layout(tech).write(str(tmp_path / "tbuf_1.gds"))
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "budl_typ_1p20V_25C.lib").write_text(TINY_LIB)
    assert main(["--root", str(tmp_path), "--gds", str(tmp_path / "{cell}.gds"), "--shipped", "sg13g2_inv_1",
                 "--point", "0.2", "0.02"]) == 0
    for out in ("cells/tbuf_1/tbuf_1.lef", "lef/budl.lef", "verilog/budl.v", "cdl/budl.cdl",
                "build/datasheet/tbuf_1.md", "build/datasheet/tbuf_1.png", "reports/pins.md"):
        assert (tmp_path / out).is_file(), out
    # The frame's pin A (0.2-0.5 um) lies on no track (0.48 um apart from the origin); Y (1.3-1.56) on x = 1.44.
    assert "| tbuf_1 | 2 | 1 | 0 |" in (tmp_path / "reports" / "pins.md").read_text()
    assert lef.check(tmp_path / "lef" / "budl.lef", tmp_path / "tbuf_1.gds", tech) == []
    sheet = (tmp_path / "build" / "datasheet" / "tbuf_1.md").read_text()
    assert "| typ_1p20V_25C | A->Y | 200.0 | 20.0 | 250.0 |" in sheet  # no slow lib: typ only
    assert "| sg13g2_inv_1 typ_1p20V_25C | A->Y | 200.0 | 20.0 |" in sheet and "slow" not in sheet

"""Dynamic cells' precharge condition: the *.PRECHARGE line, the arc list
shared by Liberty and Verilog, the characteriser's plan and decks, the
Liberty writer (read back by Budl's reader and by OpenSTA) and the Verilog
model in Icarus.  No ngspice run here."""
from __future__ import annotations

import itertools
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from budl import characterize, characterize_dynamic, dynamic, liberty, liberty_dynamic, netlist
from budl.views import logic, verilog

REPO = Path(__file__).resolve().parents[2]
PRECHARGE = {"budl_d3lqmux_1": {"Ci1": 0, "Ci2": 0}, "budl_d3lqmux_2": {"Ci1": 0, "Ci2": 0},
             "budl_d3lqmuxin_1": {"In1": 0, "In2": 0}, "budl_d3lqmuxin_2": {"In1": 0, "In2": 0},
             "budl_dominoqmux_1": {"CLK": 0}, "budl_dominoqmux_2": {"CLK": 0}}
STATIC = ["budl_qmux_1", "budl_qmux_2", "budl_qmux_4", "budl_d3lif_1"]

CDL = """\
.SUBCKT t_dyn F A B VDD VSS
*.PININFO A:I B:I F:O
*.FUNCTION F = A&B
{line}
MN0 q A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 q A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN2 F q VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 F q VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
"""


def cell(name: str) -> netlist.Cell:
    return netlist.read(REPO / "cells" / name / f"{name}.cdl")


def arcs(name: str) -> list[logic.DynamicArc]:
    c = cell(name)
    return logic.dynamic_arcs(logic.cell_functions(c)["F"], c.inputs, c.precharge)


# ---- *.PRECHARGE ----

@pytest.mark.parametrize("name", sorted(PRECHARGE))
def test_repo_dynamic_cells_state_their_precharge(name):
    assert cell(name).precharge == PRECHARGE[name]
    # The benches of budl.dynamic precharge with the same inputs.
    assert tuple(cell(name).precharge) == dynamic.PRECHARGE_INPUTS[name]


@pytest.mark.parametrize("name", STATIC)
def test_static_cells_have_no_precharge(name):
    assert cell(name).precharge == {}


@pytest.mark.parametrize("line, message", [
    ("*.PRECHARGE", "names no input"),
    ("*.PRECHARGE A=2", "malformed PRECHARGE item 'A=2'"),
    ("*.PRECHARGE A", "malformed PRECHARGE item 'A'"),
    ("*.PRECHARGE C=0", "'C', which is not a port"),
    ("*.PRECHARGE A=0 A=1", "'A' twice"),
    ("*.PRECHARGE F=0", "names F, which is not an input"),
    ("*.PRECHARGE A=0\n*.PRECHARGE B=0", "second \\*.PRECHARGE line \\(the first is line 4\\)"),
])
def test_precharge_errors_name_file_and_line(tmp_path, line, message):
    path = tmp_path / "t_dyn.cdl"
    path.write_text(CDL.format(line=line))
    no = 5 if "second" in message else 4
    with pytest.raises(netlist.NetlistError, match=rf"t_dyn.cdl:{no}: .*{message}"):
        netlist.read(path)


def test_precharge_outside_subckt(tmp_path):
    path = tmp_path / "t_dyn.cdl"
    path.write_text("*.PRECHARGE A=0\n" + CDL.format(line=""))
    with pytest.raises(netlist.NetlistError, match="t_dyn.cdl:1: \\*.PRECHARGE outside a .SUBCKT"):
        netlist.read(path)


# ---- the arcs ----

def _table(arc_list):
    return {(a.pin, "".join(str(v) for _, v in a.state), a.precharges) for a in arc_list}


def test_d3l_ci_pair_arcs():
    got = arcs("budl_d3lqmux_1")
    assert all(a.rises_with_pin for a in got)
    # Evaluation: every state where the pin completes a product term; side states in input order.
    assert _table(got) == {
        ("Ci1", "100", True), ("Ci1", "101", True), ("Ci1", "110", False),   # side In1 Ci2 In2
        ("In1", "100", False), ("In1", "101", False), ("In1", "110", False),  # side Ci1 Ci2 In2
        ("Ci2", "001", True), ("Ci2", "011", True), ("Ci2", "101", False),   # side Ci1 In1 In2
        ("In2", "001", False), ("In2", "011", False), ("In2", "101", False)}  # side Ci1 In1 Ci2
    # An In falling never precharges the cell: no precharge arc from an In.
    assert not [a for a in got if a.pin.startswith("In") and a.precharges]


def test_d3l_in_pair_arcs_precharge_only_from_the_ins():
    got = arcs("budl_d3lqmuxin_1")
    assert {a.pin for a in got if a.precharges} == {"In1", "In2"}
    assert _table([a for a in got if a.precharges]) == {
        ("In1", "100", True), ("In1", "110", True),   # side Ci1 Ci2 In2: In2 low, Ci1 high
        ("In2", "001", True), ("In2", "101", True)}   # side Ci1 In1 Ci2


def test_domino_arcs_precharge_only_from_the_clock():
    c = cell("budl_dominoqmux_1")
    f = logic.cell_functions(c)["F"]
    assert str(logic.effective_function(f, c.inputs, c.precharge)) == "(CLK&((Ci1&In1)|(Ci2&In2)))"
    got = arcs("budl_dominoqmux_1")
    clk = [a for a in got if a.pin == "CLK"]
    assert len(clk) == 7 and all(a.precharges for a in clk)  # every state with F = 1
    assert all(dict(a.state)["CLK"] == 1 and not a.precharges for a in got if a.pin != "CLK")
    assert len(got) == 7 + 4 * 3


@pytest.mark.parametrize("name", sorted(PRECHARGE))
def test_output_function_agrees_with_the_benches(name):
    """logic.output_functions and budl.dynamic's expected F are one rule."""
    c = cell(name)
    bench = dynamic.load_cell(dynamic.hand_cdl(name))
    f = logic.output_functions(c)["F"]
    for bits in itertools.product((0, 1), repeat=len(c.inputs)):
        state = dict(zip(c.inputs, bits))
        assert f.eval(state) == bench.output_value(state), state


def test_d3l_function_is_unchanged_by_its_precharge():
    c = cell("budl_d3lqmux_1")
    f = logic.cell_functions(c)["F"]
    assert logic.effective_function(f, c.inputs, c.precharge) is f
    assert logic.precharge_text(c.precharge) == "!Ci1&!Ci2"


# ---- characteriser plan and decks ----

@pytest.fixture(scope="module")
def cond():
    return characterize.conditions("typ")


SHAPE = characterize.Shape((-1.0, 0.0, 1.0), (0.0, 0.5, 1.0))


def test_dynamic_spec_and_plan(cond, tmp_path):
    spec = characterize.budl_cell_spec(REPO / "cells" / "budl_d3lqmux_1" / "budl_d3lqmux_1.cdl")
    assert spec.dynamic and spec.precharge == (("Ci1", 0), ("Ci2", 0))
    jobs = characterize_dynamic.plan_dynamic(spec, cond, (SHAPE, SHAPE), tmp_path)
    assert isinstance(jobs[0], characterize_dynamic.DynamicLeakageJob)
    arc_jobs = jobs[1:]
    assert len(arc_jobs) == 12 * len(cond.slews)
    assert all(j.positive and j.precharge == spec.precharge and j.loads == cond.loads for j in arc_jobs)
    assert {(j.pin, j.state, j.edge2_arc) for j in arc_jobs} == {
        (a.pin, a.state, a.precharges) for a in arcs("budl_d3lqmux_1")}


def test_dynamic_deck_starts_precharged_and_times_only_real_arcs(cond, tmp_path):
    spec = characterize.budl_cell_spec(REPO / "cells" / "budl_d3lqmux_1" / "budl_d3lqmux_1.cdl")
    arc = next(a for a in arcs("budl_d3lqmux_1") if a.pin == "In1" and dict(a.state) == {"Ci1": 1, "Ci2": 0, "In2": 1})
    job = characterize_dynamic.arc_job(spec, cond, (SHAPE, SHAPE), "F", arc, 0.1, (0.01, 0.1), str(tmp_path))
    deck = job.deck(4.0)
    # Ci1 leaves its precharge level (0) for the arc's state (1); Ci2 stays at its precharge level.
    assert re.search(r"^v_Ci1 side_Ci1 0 pwl\(0n 0 0\.05n 0 0\.07n 1\.2\)$", deck, re.M)
    assert "v_Ci2" not in deck
    assert re.search(r"^x_0 y_0 side_Ci1 a_0 0 hi vdd_0 vss_0 budl_d3lqmux_1$", deck, re.M)
    t1, _, _ = job.edge_times(4.0)
    assert t1 == pytest.approx(characterize.START_NS + 4.0)  # the output settles before the edge
    measures = set(re.findall(r"^\.measure tran (\w+)", deck, re.M))
    for k in (0, 1):
        assert {f"v0_{k}", f"d1_{k}", f"s1_{k}", f"qin2_{k}", f"qdd2_{k}"} <= measures
        assert not {f"d2_{k}", f"s2_{k}"} & measures  # In1 falling is no arc
    assert [job.out_high(e) for e in (0, 1, 2)] == [False, True, True]


def test_static_deck_has_no_precharge(cond, tmp_path):
    spec = characterize.budl_cell_spec(REPO / "cells" / "budl_qmux_1" / "budl_qmux_1.cdl")
    assert not spec.dynamic
    job = characterize.ArcJob(spec, cond, (SHAPE, SHAPE), "In1", "F", (("Ci1", 1), ("Ci2", 0), ("In2", 0)),
                              True, 0.1, (0.01,), str(tmp_path))
    deck = job.deck(4.0)
    assert "side_" not in deck and "v0_" not in deck and "d2_0" in deck
    assert job.edge_times(4.0)[0] == characterize.START_NS


# ---- Liberty ----

SLEWS, LOADS = [0.02, 0.1, 0.5], [0.001, 0.01, 0.1]


def _header() -> liberty.Header:
    th = {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50, "output_threshold_pct_rise": 50,
          "output_threshold_pct_fall": 50, "slew_lower_threshold_pct_rise": 20,
          "slew_lower_threshold_pct_fall": 20, "slew_upper_threshold_pct_rise": 80,
          "slew_upper_threshold_pct_fall": 80, "slew_derate_from_library": 1}
    return liberty.Header("t_lib", 1.2, 25, 1, th, SLEWS, LOADS)


def _dynamic_cell() -> liberty_dynamic.DynamicCellData:
    """budl_tdyn_1: F = A&B, precharged while A is low; B falling does not precharge it."""
    base = np.outer(np.arange(1, 4), np.arange(1, 4)) * 0.01
    ev = {"cell_rise": base, "rise_transition": base * 2, "rise_power": base * 3}
    pre = {"cell_fall": base * 4, "fall_transition": base * 5, "fall_power": base * 6}
    E, P = liberty_dynamic.EVALUATION, liberty_dynamic.PRECHARGE
    arc_list = [liberty_dynamic.EdgeArc("A", E, "positive_unate", "B", "B == 1'b1", ev),
                liberty_dynamic.EdgeArc("A", E, "positive_unate", None, None, ev),
                liberty_dynamic.EdgeArc("A", P, "positive_unate", "B", "B == 1'b1", pre),
                liberty_dynamic.EdgeArc("A", P, "positive_unate", None, None, pre),
                liberty_dynamic.EdgeArc("B", E, "positive_unate", "A", "A == 1'b1", ev),
                liberty_dynamic.EdgeArc("B", E, "positive_unate", None, None, ev)]
    inputs = [liberty.InputPin(p, 0.002, 0.002, (0.002, 0.002), (0.002, 0.002)) for p in ("A", "B")]
    return liberty_dynamic.DynamicCellData("budl_tdyn_1", 5.0, "!A", [("!A&!B&!F", 10.0), ("A&B&F", 20.0)], inputs,
                                           [liberty_dynamic.DynamicOutputPin("F", "(A&B)", arc_list)])


def _static_cell() -> liberty.CellData:
    tables = {k: np.ones((3, 3)) for k in liberty.TIMING_TABLES + liberty.POWER_TABLES}
    inputs = [liberty.InputPin("A", 0.002, 0.002, (0.002, 0.002), (0.002, 0.002))]
    return liberty.CellData("budl_tinv_1", 2.0, [("A&!Y", 1.0), ("!A&Y", 2.0)], inputs,
                            [liberty.OutputPin("Y", "!A", [liberty.Arc("A", "negative_unate", None, None, tables)])])


def test_dynamic_liberty_groups(tmp_path):
    path = liberty_dynamic.write(tmp_path / "t.lib", _header(), [_dynamic_cell(), _static_cell()])
    text = path.read_text()
    assert "define (budl_precharge, cell, string);" in text and "/* dynamic cell: precharges while !A" in text
    lib = liberty.read(path)
    c = lib.get("cell", "budl_tdyn_1")
    assert c.attrs["budl_precharge"] == "!A" and c.attrs["dont_use"] == "true"
    assert [lp.attrs["when"] for lp in c.all("leakage_power")] == ["!A&!B&!F", "A&B&F"]
    f = c.get("pin", "F")
    assert f.attrs["function"] == "(A&B)"
    kinds = {(t.attrs["related_pin"], t.attrs["timing_type"], t.attrs.get("when")):
             sorted(g.kind for g in t.groups) for t in f.all("timing")}
    assert kinds == {("A", "combinational_rise", "B"): ["cell_rise", "rise_transition"],
                     ("A", "combinational_rise", None): ["cell_rise", "rise_transition"],
                     ("A", "combinational_fall", "B"): ["cell_fall", "fall_transition"],
                     ("A", "combinational_fall", None): ["cell_fall", "fall_transition"],
                     ("B", "combinational_rise", "A"): ["cell_rise", "rise_transition"],
                     ("B", "combinational_rise", None): ["cell_rise", "rise_transition"]}
    power = {(p.attrs["related_pin"], p.attrs.get("when")): sorted(g.kind for g in p.groups)
             for p in f.all("internal_power")}
    assert power == {("A", "B"): ["fall_power", "rise_power"], ("A", None): ["fall_power", "rise_power"],
                     ("B", "A"): ["rise_power"], ("B", None): ["rise_power"]}
    fall = next(g for t in f.all("timing") if t.attrs["timing_type"] == "combinational_fall" for g in t.groups
                if g.kind == "cell_fall")
    np.testing.assert_allclose(liberty.table_values(fall), _dynamic_cell().outputs[0].arcs[2].tables["cell_fall"])


def test_static_only_library_is_written_as_before():
    assert liberty_dynamic.text(_header(), [_static_cell()]) == liberty.text(_header(), [_static_cell()])


@pytest.mark.tools("sta")
def test_opensta_reads_dynamic_liberty_and_times_only_real_arcs(tmp_path):
    liberty_dynamic.write(tmp_path / "t.lib", _header(), [_dynamic_cell()])
    (tmp_path / "t.v").write_text("module top (a, b, y);\n  input a, b;\n  output y;\n"
                                  "  budl_tdyn_1 u1 (.F(y), .A(a), .B(b));\nendmodule\n")
    script = tmp_path / "t.tcl"
    script.write_text("read_liberty t.lib\nread_verilog t.v\nlink_design top\n"
                      "puts \"A_FALL [llength [find_timing_paths -unconstrained -fall_from [get_ports a]]]\"\n"
                      "puts \"B_RISE [llength [find_timing_paths -unconstrained -rise_from [get_ports b]]]\"\n"
                      "puts \"B_FALL [llength [find_timing_paths -unconstrained -fall_from [get_ports b]]]\"\n"
                      "exit\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    out = run.stdout + run.stderr
    assert run.returncode == 0 and "Error" not in out and "Warning" not in out, out
    assert "A_FALL 1" in out and "B_RISE 1" in out and "B_FALL 0" in out, out


# ---- Verilog ----

def _paths(text: str) -> set[tuple[str, str]]:
    return set(re.findall(r"\((posedge|negedge) (\w+) => \(F \+: \w+\)\)", text))


@pytest.mark.parametrize("name, precharge_pins", [("budl_d3lqmux_1", {"Ci1", "Ci2"}),
                                                  ("budl_d3lqmuxin_1", {"In1", "In2"}),
                                                  ("budl_dominoqmux_1", {"CLK"})])
def test_dynamic_model_has_paths_only_for_real_arcs(name, precharge_pins):
    c = cell(name)
    text = verilog.module(c)
    assert _paths(text) == {("posedge", p) for p in c.inputs} | {("negedge", p) for p in precharge_pins}
    assert "ifnone" not in text  # ifnone is for simple paths only
    # One conditional path per arc plus one default path per edge.
    conditional = len(re.findall(r"^\s*if \(", text, re.M))
    got = arcs(name)
    assert conditional == len(got) + len([a for a in got if a.precharges])


@pytest.mark.tools("iverilog", "vvp")
@pytest.mark.parametrize("name", sorted(PRECHARGE))
def test_dynamic_model_in_icarus(name):
    c = cell(name)
    assert verilog.mismatches(c, verilog.cell_file(c)) == []


@pytest.mark.tools("iverilog", "vvp")
def test_dynamic_model_precharges_in_a_cycle(tmp_path):
    """Domino: evaluate to 1, then CLK low forces F low although the function is still 1."""
    c = cell("budl_dominoqmux_1")
    tb = tmp_path / "tb.v"
    tb.write_text("module tb;\n  reg Ci1, In1, Ci2, In2, CLK;\n  wire F;\n"
                  "  budl_dominoqmux_1 dut (.F(F), .Ci1(Ci1), .In1(In1), .Ci2(Ci2), .In2(In2), .CLK(CLK));\n"
                  "  initial begin\n    {Ci1, In1, Ci2, In2, CLK} = 5'b11000; #1 $display(\"pre %b\", F);\n"
                  "    CLK = 1; #1 $display(\"eval %b\", F);\n    CLK = 0; #1 $display(\"pre %b\", F);\n"
                  "    $finish;\n  end\nendmodule\n")
    model = tmp_path / "m.v"
    model.write_text(verilog.cell_file(c))
    subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "s"), str(model), str(tb)], check=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "s")], capture_output=True, text=True, check=True).stdout
    assert re.findall(r"(pre|eval) (\w)", out) == [("pre", "0"), ("eval", "1"), ("pre", "0")]

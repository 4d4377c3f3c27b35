"""Flip-flop views: Verilog models in Icarus against budl.ffspec.Behaviour, the
Yosys mapping onto budl flip-flops, and the sequential Liberty writer."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from budl import characterize, ffcheck, ffspec, liberty, netlist, seqliberty, sequential
from budl.views import verilog

REPO = Path(__file__).resolve().parents[2]
FLIPFLOPS = ffcheck.repo_flipflops(REPO / "cells")


def _ff(name: str) -> ffspec.FlipFlop:
    return ffspec.from_cdl(REPO / "cells" / name / f"{name}.cdl")


# ---- Verilog

def test_model_has_timing_checks_and_paths():
    text = verilog.module(netlist.read(REPO / "cells" / "budl_sdfbbn_1" / "budl_sdfbbn_1.cdl"))
    assert "always @(negedge CLK)" in text
    for line in ("$setuphold(negedge CLK &&& async_off, posedge SCD, 0.0, 0.0, notifier);",
                 "$recrem(posedge RESET_B, negedge CLK, 0.0, 0.0, notifier);",
                 "$recrem(posedge SET_B, negedge CLK, 0.0, 0.0, notifier);",
                 "$width(negedge RESET_B, 0.0, 0, notifier);",
                 "(negedge CLK => (Q_N -: next_state)) = (0.0, 0.0);",
                 "(SET_B => Q) = (0.0, 0.0);"):
        assert line in text


@pytest.mark.tools("iverilog", "vvp")
@pytest.mark.parametrize("path", FLIPFLOPS, ids=lambda p: p.stem)
def test_model_follows_the_function_in_icarus(path):
    ff = ffspec.from_cdl(path)
    model = verilog.cell_file(netlist.read(path))
    assert verilog.sequential_mismatches(ff, model, ffspec.random_steps(ff, 200, 7)) == []


@pytest.mark.tools("iverilog", "vvp")
@pytest.mark.parametrize("damage", [
    ("always @(negedge CLK)", "always @(posedge CLK)"),                       # wrong edge
    ("wire next_state = (SCE & SCD) | (~SCE & ((DE & D) | (~DE & IQ)));",     # D and SCD swapped
     "wire next_state = (SCE & D) | (~SCE & ((DE & SCD) | (~DE & IQ)));"),
    ("else if (clear) begin IQ <= 1'b0;", "else if (clear) begin IQ <= 1'b1;"),  # clear sets
])
def test_icarus_check_catches_a_damaged_model(damage):
    ff = _ff("budl_sedfrbn_1")
    model = verilog.cell_file(netlist.read(REPO / "cells" / ff.name / f"{ff.name}.cdl"))
    old, new = damage
    if old not in model:  # the enable cell has no set: the clear line starts with "if"
        old, new = old.replace("else if", "if"), new.replace("else if", "if")
    assert old in model
    assert verilog.sequential_mismatches(ff, model.replace(old, new), ffspec.random_steps(ff, 200, 7))


@pytest.mark.tools("iverilog", "vvp")
def test_notifier_makes_the_state_unknown():
    """Icarus parses $setuphold, $recrem and $width but does not evaluate them (it warns
    "Timing checks are not supported"); simulators that do (and SDF back-annotation) toggle
    the notifier on a violation.  The model's answer to that is tested here directly."""
    ff = _ff("budl_sdfrbn_1")
    model = verilog.cell_file(netlist.read(REPO / "cells" / ff.name / f"{ff.name}.cdl"))
    bench = """module tb;
  reg CLK = 1, D = 1, RESET_B = 1, SCD = 0, SCE = 0; wire Q, Q_N;
  budl_sdfrbn_1 dut (.Q(Q), .Q_N(Q_N), .CLK(CLK), .D(D), .RESET_B(RESET_B), .SCD(SCD), .SCE(SCE));
  initial begin
    #5 CLK = 0; #5 $display("loaded %b%b", Q, Q_N);
    dut.notifier = 1'b0; #1 $display("violated %b%b", Q, Q_N); $finish;
  end
endmodule
"""
    text = verilog.run_icarus(model, verilog.TIMESCALE + "\n" + bench, ff.name)
    assert "loaded 10" in text and "violated xx" in text


# ---- Yosys

YOSYS_DESIGN = """\
module top (input clk, input rst_n, input en, input [1:0] d, output reg [1:0] q, output reg p);
  always @(negedge clk or negedge rst_n)   // enable flip-flops with reset, falling edge
    if (!rst_n) q <= 2'b00;
    else if (en) q <= d;
  always @(negedge clk or negedge rst_n)
    if (!rst_n) p <= 1'b0;
    else p <= d[0] ^ d[1];
endmodule
"""
# The script docs/flipflops.md gives to users of the library.
YOSYS_SCRIPT = """\
read_verilog {design}
synth -top top -flatten
dfflegalize -cell $_DFF_NN0_ x -cell $_DFFE_NN0P_ x -cell $_DFF_NN1_ x -cell $_DFFSR_NNN_ x t:$_DFF_N* t:$_DFFE_N* t:$_DFFSR_N* t:$_DFFSRE_N*
techmap -map {techmap}
write_verilog -noattr {out}
"""


@pytest.mark.tools("yosys", "iverilog", "vvp")
def test_yosys_maps_an_enable_flipflop_with_reset_on_the_falling_edge(tmp_path):
    design, out = tmp_path / "top.v", tmp_path / "mapped.v"
    design.write_text(YOSYS_DESIGN)
    script = tmp_path / "map.ys"
    script.write_text(YOSYS_SCRIPT.format(design=design, techmap=REPO / "lib" / "budl_ff_map.v", out=out))
    run = subprocess.run(["yosys", "-q", "-s", str(script)], capture_output=True, text=True,
                         env={"PATH": "/usr/local/bin:/usr/bin:/bin", "TMPDIR": "/tmp"}, timeout=120)
    assert run.returncode == 0, run.stderr
    mapped = out.read_text()
    assert mapped.count("budl_edfrbn_1 ") == 2 and mapped.count("budl_sdfrbn_1 ") == 1
    assert "$_DFF" not in mapped and "always" not in mapped
    # The mapped netlist, with the budl models, behaves as the RTL.
    models = "".join(verilog.module(netlist.read(REPO / "cells" / n / f"{n}.cdl"))
                     for n in ("budl_edfrbn_1", "budl_sdfrbn_1"))
    rtl = YOSYS_DESIGN.replace("module top", "module ref")
    bench = """\
module tb;
  reg clk = 1, rst_n = 0, en = 0; reg [1:0] d = 0; wire [1:0] q, qr; wire p, pr; integer i;
  top dut (.clk(clk), .rst_n(rst_n), .en(en), .d(d), .q(q), .p(p));
  ref gold (.clk(clk), .rst_n(rst_n), .en(en), .d(d), .q(qr), .p(pr));
  initial begin
    #5 rst_n = 1;
    for (i = 0; i < 400; i = i + 1) begin
      #5 d = $random; en = $random; if (i % 37 == 36) rst_n = 0; else rst_n = 1;
      #5 clk = 0; #5 clk = 1;
      if ({q, p} !== {qr, pr}) $display("MISMATCH %0d %b%b %b%b", i, q, p, qr, pr);
    end
    $display("DONE"); $finish;
  end
endmodule
"""
    text = verilog.run_icarus(verilog.TIMESCALE + "\n" + models + mapped + rtl, verilog.TIMESCALE + "\n" + bench,
                              "the mapped design")
    assert "DONE" in text and "MISMATCH" not in text


# ---- sequential Liberty

def test_constraint_templates_come_from_the_kit():
    t = sequential.templates("typ")
    assert t.constrained == t.related == t.pulse
    # the kit grid's first two points (sequential.GRID_POINTS)
    assert len(t.constrained) == len(sequential.GRID_POINTS) and t.constrained[0] == pytest.approx(0.0186)
    assert t.constrained[-1] == pytest.approx(0.51636)
    assert t.constraint_name == "budl_constraint_2x2" and t.mpw_name == "budl_mpw_2"


def _cell_data() -> seqliberty.FFCellData:
    ff = _ff("budl_sdfrbn_1")
    grid = np.arange(49.0).reshape(7, 7) / 100
    n = len(sequential.GRID_POINTS)
    con = np.arange(float(n * n)).reshape(n, n) / 100
    pin = liberty.InputPin
    inputs = [seqliberty.FFInput(pin("CLK", 0.002, 0.002, (0.002, 0.002), (0.002, 0.002)), True,
                                 [seqliberty.Constraint("CLK", "min_pulse_width",
                                                        {"rise_constraint": con[:1], "fall_constraint": con[:1]})]),
              seqliberty.FFInput(pin("D", 0.003, 0.003, (0.003, 0.003), (0.003, 0.003)), False,
                                 [seqliberty.Constraint("CLK", "setup_falling",
                                                        {"rise_constraint": con, "fall_constraint": con}),
                                  seqliberty.Constraint("CLK", "hold_falling",
                                                        {"rise_constraint": -con, "fall_constraint": -con})])]
    arc = seqliberty.OutputArc("CLK", "falling_edge", "non_unate",
                               {k: grid for k in liberty.TIMING_TABLES})
    clear = seqliberty.OutputArc("RESET_B", "clear", "positive_unate", {"cell_fall": grid, "fall_transition": grid})
    outputs = [seqliberty.FFOutput("Q", "IQ", [arc, clear], {"CLK": {"rise_power": grid, "fall_power": grid}})]
    return seqliberty.FFCellData(ff.name, 60.0, (ff.iq, ff.iqn), ff.liberty_attrs(), [("!CLK", 400.0)],
                                 inputs, outputs)


def test_liberty_writer_reads_back():
    from budl import characterize
    header = characterize.header("typ")
    text = seqliberty.library_text(header, sequential.templates("typ"), [], [_cell_data()])
    lib = liberty.parse(text, "<test>")
    cell = lib.get("cell", "budl_sdfrbn_1")
    ff = cell.all("ff")[0]
    assert ff.args == ["IQ", "IQN"] and ff.attrs["clocked_on"] == "!CLK" and ff.attrs["clear"] == "!RESET_B"
    d = cell.get("pin", "D")
    kinds = {t.attrs["timing_type"] for t in d.all("timing")}
    assert kinds == {"setup_falling", "hold_falling"}
    setup = next(t for t in d.all("timing") if t.attrs["timing_type"] == "setup_falling")
    n = len(sequential.GRID_POINTS)
    assert liberty.table_values(setup.all("rise_constraint")[0]).shape == (n, n)
    assert cell.get("pin", "CLK").attrs["clock"] == "true"
    q = cell.get("pin", "Q")
    assert {t.attrs["timing_type"] for t in q.all("timing")} == {"falling_edge", "clear"}
    assert lib.get("lu_table_template", sequential.templates("typ").constraint_name) is not None
    nums = liberty.numbers(lib)
    assert nums[("budl_sdfrbn_1", "Q", "CLK", "", "cell_rise")].shape == (7, 7)


# ---- planning logic of the characteriser

def test_test_cases_of_every_data_pin_exist():
    for path in FLIPFLOPS:
        ff = ffspec.from_cdl(path)
        for pin in ff.data_pins:
            for kind in ("setup", "hold"):
                for rising in (True, False):
                    case = sequential.data_case(ff, pin, rising, kind)
                    state = {**dict(case.side), ff.iq: case.iq0, ff.iqn: 1 - case.iq0}
                    new, old = int(rising), 1 - int(rising)
                    wanted, other = (new, old) if kind == "setup" else (old, new)
                    assert ff.next_state.eval({**state, pin: wanted}) == case.expected
                    assert ff.next_state.eval({**state, pin: other}) != case.expected
                    assert case.steady == (case.expected == case.iq0)


def test_enable_turning_off_is_tested_by_the_output_staying():
    ff = _ff("budl_edfrbn_1")
    assert not sequential.data_case(ff, "DE", True, "setup").steady     # DE rises: D must be loaded
    case = sequential.data_case(ff, "DE", False, "setup")               # DE falls: the state must stay
    assert case.steady and dict(case.side)["D"] != case.iq0
    assert sequential.load_assignment(ff, 1) == {"D": 1, "DE": 1}


@pytest.mark.parametrize("kind, pin", [("setup", "D"), ("recovery", "RESET_B"), ("pulse_clock_before", "CLK")])
def test_constraint_limit_beyond_half_a_spacing_is_found(kind, pin, tmp_path, monkeypatch):
    """A made-up budl_sedfrbn_1 (ngspice replaced): Q's delay grows as the constrained event
    nears the edge, reaching 10 % over its far value at a limit past half a spacing (the end
    of the first wide bracket).  The search must find that limit and take the far delay as
    nominal; measured half a spacing from the edge, the nominal took the push-out in and the
    limit came out short (budl_sedfrbn_1's D rising setup at ss, docs/flipflops.md)."""
    cdl = str(REPO / "cells" / "budl_sedfrbn_1" / "budl_sedfrbn_1.cdl")
    ff = sequential.flipflop(cdl)
    cond = characterize.conditions("slow")
    shape = characterize.Shape((-5 / 6, 5 / 6), (0.0, 1.0))    # linear, 20-80 % in one slew
    job = sequential.ConstraintJob(cdl, sequential.cell_spec(ff, cdl), cond, (shape, shape), kind, pin,
                                   True, 0.0186, 0.0186, str(tmp_path))
    g, _, t2, t3, _ = job.times()
    v = cond.voltage
    far, limit, capture, scale = 0.2, g / 2 + 0.03, g / 2 - 0.1, 0.05

    def delay(tau: float) -> float:
        return far * (1 + 0.1 * np.exp((limit - tau) / scale))

    taus: list[float] = []
    instance = sequential.ConstraintJob.instance

    def recording(self, tau: float):
        taus.append(tau)
        return instance(self, tau)

    def simulate(text: str, run_dir, mos, name: str = "deck") -> dict[str, float]:
        run = taus[-len(re.findall(r"^x_\d+ ", text, re.M)):]
        if name == "nominal":
            return {"dnom": delay(run[0]) * 1e-9}
        out = {}
        for k, at in re.findall(r"^\.measure tran a(\d+) find \S+ at=(\S+)n", text, re.M):
            tau = run[int(k)]
            q = v * min(max((float(at) - t3 - delay(tau)) / 0.05 + 0.5, 0.0), 1.0)
            out.update({f"a{k}": q, f"e{k}": v if tau > capture else 0.0, f"hi{k}": v, f"lo{k}": 0.0})
        return out

    monkeypatch.setattr(sequential.ConstraintJob, "instance", recording)
    monkeypatch.setattr(sequential, "simulate", simulate)
    assert job.far() >= t3 - t2 > g / 2        # the nominal's event no later than the clock's return edge
    found = job.run()
    assert found["nominal"] == pytest.approx(far, rel=1e-4)
    assert limit <= found["value"] <= limit + sequential.TOLERANCE_NS

def test_flipflops_join_a_characterised_library(tmp_path):
    """seqliberty.add_flipflops puts a flip-flop among the cells of the
    committed typ Liberty, in name order, with its templates; nothing else
    changes, and a file without the closing brace is refused."""
    from budl import characterize
    committed = REPO / "lib" / "budl_typ_1p20V_25C.lib"
    lib_file = tmp_path / "typ.lib"
    lib_file.write_text(committed.read_text())
    seqliberty.add_flipflops(lib_file, sequential.templates("typ"), characterize.header("typ"), [_cell_data()])
    lib = liberty.parse(lib_file.read_text(), str(lib_file))
    names = [c.args[0] for c in lib.all("cell")]
    assert names == sorted(names) and "budl_sdfrbn_1" in names and "budl_qmux_1" in names
    assert lib.get("lu_table_template", sequential.templates("typ").constraint_name) is not None
    before = liberty.numbers(liberty.parse(committed.read_text(), str(committed)))
    after = liberty.numbers(lib)
    assert all(np.array_equal(after[k], v) for k, v in before.items() if k[0] != "budl_sdfrbn_1")
    # Adding it again replaces it: one cell of the name, one set of templates.
    seqliberty.add_flipflops(lib_file, sequential.templates("typ"), characterize.header("typ"), [_cell_data()])
    again = liberty.parse(lib_file.read_text(), str(lib_file))
    assert [c.args[0] for c in again.all("cell")] == names
    assert len(again.all("lu_table_template")) == len(lib.all("lu_table_template"))
    broken = tmp_path / "broken.lib"
    broken.write_text(committed.read_text().rstrip().rstrip("}"))
    with pytest.raises(liberty.LibertyError):
        seqliberty.add_flipflops(broken, sequential.templates("typ"), characterize.header("typ"), [])

"""Fast tests of the SARA block flow's own logic (no tool runs): Yosys script,
Liberty areas, the choice between flat and kept hierarchy, and what an ORFS
run needs from Budl's views."""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from budl import block, block_orfs, block_synth


def _libs(tmp_path: Path, cells: list[str]) -> block_synth.Libraries:
    budl = {}
    for corner in block_synth.CORNERS:
        lib = tmp_path / f"budl_{corner}.lib"
        lib.write_text("library (x) {\n" + "".join(f"  cell ({c}) {{\n    area : 14.5;\n  }}\n" for c in cells) + "}\n")
        budl[corner] = lib
    return block_synth.Libraries({c: tmp_path / "kit.lib" for c in block_synth.CORNERS}, budl)


def test_yosys_script_keeps_qmux_and_keeps_dynamic_cells_out_of_abc(tmp_path):
    libs = _libs(tmp_path, list(block_synth.BUDL_CELLS))
    text = block_synth.yosys_script("static", libs, True, True, tmp_path / "n.v", tmp_path / "s.json")
    assert "setattr -mod -set keep_hierarchy 1 sara_qmux" in text
    assert "-dont_use budl_d3l*" in text and "-dont_use budl_domino*" in text
    assert "read_verilog -lib" not in text  # every Budl cell has Liberty


def test_yosys_script_blackboxes_cells_without_liberty(tmp_path):
    libs = _libs(tmp_path, ["budl_qmux_1"])
    text = block_synth.yosys_script("dynamic", libs, True, False, tmp_path / "n.v", tmp_path / "s.json")
    assert "read_verilog -lib" in text and "hierarchy -check -top sara_dynamic" in text
    models = (tmp_path / "budl_blackboxes.v").read_text()
    assert "module budl_d3lqmux_1" in models and "module budl_qmux_1 " not in models


def test_liberty_areas_and_leaf_cells(tmp_path):
    libs = _libs(tmp_path, ["budl_qmux_1"])
    assert block_synth.liberty_areas([libs.budl[block_synth.CORNERS[0]]]) == {"budl_qmux_1": 14.5}
    stat = tmp_path / "stat.json"
    stat.write_text(json.dumps({"modules": {"\\sara_qmux": {}, "\\sara_static": {}},
                                "design": {"num_cells_by_type": {"budl_qmux_1": 80, "sara_qmux": 80}}}))
    assert block_synth.leaf_cells(stat) == {"budl_qmux_1": 80}


def _mapping(with_budl, keep, area, slow_slack):
    m = block_synth.Mapping("m", "static", with_budl, keep, Path("n.v"), {"x": 1}, area)
    m.slack = {block_synth.CORNERS[0]: 0.0, block_synth.CORNERS[1]: slow_slack}
    return m


@pytest.mark.parametrize("reverse", [False, True], ids=["flat first", "hierarchy first"])
def test_better_mapping_is_the_smaller_then_the_faster(reverse):
    def order(pair):
        return pair[::-1] if reverse else pair
    flat, hier = _mapping(True, False, 3800.0, -1.0), _mapping(True, True, 3500.0, -1.2)
    assert block.better(order([flat, hier]), True) is hier
    tie = _mapping(True, False, 3500.0, -0.5)
    assert block.better(order([tie, hier]), True) is tie
    assert block.better(order([flat, hier]), False) is None


def test_missing_views_name_files_and_cells(tmp_path):
    libs = _libs(tmp_path, ["budl_qmux_1"])
    lef = tmp_path / "budl.lef"
    lef.write_text("MACRO budl_qmux_1\nEND budl_qmux_1\n")
    gds = {c: tmp_path / f"{c}.gds" for c in block_synth.BUDL_CELLS}
    gds["budl_qmux_1"].write_bytes(b"")
    views = block_orfs.BudlViews(lef, gds, libs.budl, [])
    assert views.missing(["budl_qmux_1"]) == []
    missing = views.missing(["budl_d3lqmux_1"])
    assert any("budl_d3lqmux_1.gds" in m for m in missing)
    assert any(m.startswith("budl_d3lqmux_1 in") and m.endswith("budl.lef") for m in missing)
    assert block_orfs.cells_of("static", "kit") == []
    assert block_orfs.cells_of("static", "budl") == ["budl_qmux_1"]
    # The dynamic design places each of its four arrays' cells, once.
    dynamic = block_orfs.cells_of("dynamic", "budl")
    assert sorted(dynamic) == sorted(set(dynamic)) == sorted({c for a in block_synth.DESIGNS["dynamic"]
                                                              for c in block_orfs.ARRAY_CELLS[a]})
    assert {"budl_d3lif_1", "budl_dominoqmux_1", "budl_qmux_4"} <= set(dynamic) and "budl_qmux_1" not in dynamic


def test_registers_choose_the_testbench_edge(tmp_path):
    """The kit's registers capture on the rising edge, Budl's on the falling one;
    a register file mixing both is refused, naming the file."""
    assert block_synth.register_defines(block_synth.REGISTERS) == ()
    assert block_synth.register_defines(block_synth.BUDL_REGISTERS) == ("SARA_FALLING_EDGE",)
    regs = block_synth.Registers(dynamic=block_synth.BUDL_REGISTERS)
    assert regs.of("static", False) == regs.of("static") == block_synth.REGISTERS
    assert regs.of("dynamic") == block_synth.BUDL_REGISTERS
    # budl_sdfrbn_1 with its clock phases exchanged: a rising-edge flip-flop.
    rising = Path(__file__).resolve().parents[1] / "cases" / "flipflops" / "dup_sdfrbp.cdl"
    mixed = tmp_path / "mixed.v"
    mixed.write_text("module sara_dff (c, d, q);\n  input c, d;\n  output q;\n"
                     "  budl_sdfrbn_1 a (.CLK(c), .D(d), .Q(q));\n  budl_dup_sdfrbp b (.CK(c), .DI(d));\nendmodule\n")
    cdl_of = lambda c: rising if c == "budl_dup_sdfrbp" else block_synth.cell_cdl(c)
    with pytest.raises(block_synth.BlockError, match=r"mixed.v:1: .*budl_dup_sdfrbp rising, budl_sdfrbn_1 falling"):
        block_synth.register_defines(mixed, cdl_of)


def test_budl_registers_are_the_flipflops_and_metal1_ones_outside_the_exerciser():
    """block/sara_regs_budl.v instantiates Budl flip-flops only, all falling-edge, every one
    of the library's among them but budl_sedfrbn_1 (row find-ff-pin-access); a branch that does
    not name the exerciser array places a flip-flop whose CDL carries its floorplan (*.COLUMNS,
    routed on GatPoly and Metal1 alone)."""
    from budl import build, ffspec, netlist
    regs = block_synth.BUDL_REGISTERS
    cells = set(block_synth.block_cells(regs)) - set(block_synth.BUDL_CELLS)
    flipflops = {c for c in build.cell_names() if ffspec.is_flipflop(build.cdl_path(c))}
    assert len(flipflops) == 7 and cells == flipflops - {"budl_sedfrbn_1"}
    branches = re.findall(r"if \((.*?)\) begin : \w+\n\s*(budl_\w+)|end else begin : \w+\n\s*(budl_\w+)",
                          regs.read_text())
    outside = {a or b for cond, a, b in branches if "EXERCISER" not in cond}
    assert outside == {"budl_sdfrbn_1", "budl_sdfrbn_2"}
    for cell in outside:
        path = block_synth.cell_cdl(cell)
        assert netlist.read(path).columns, f"{path}: no *.COLUMNS floorplan"
    assert block_synth.register_defines(regs) == ("SARA_FALLING_EDGE",)
    assert "sg13g2_" not in regs.read_text()


def test_falling_edge_registers_pass_only_with_their_testbench_timing(tmp_path):
    """RTL of the dynamic design with Budl's registers in Icarus: the testbench timed to the
    falling edge passes every array; timed to the kit's rising edge (the define left out) it
    fails every one."""
    regs = block_synth.BUDL_REGISTERS
    sources = [*block_synth.SOURCES, regs]
    good = block_synth.simulate(sources, tmp_path / "good", "dynamic", registers=regs)
    assert good.passed and set(good.verdicts) == set(block_synth.DESIGNS["dynamic"]), good.summary
    wrong = block_synth.simulate(sources, tmp_path / "wrong", "dynamic", registers=block_synth.REGISTERS)
    assert wrong.summary.startswith("SARA FAIL"), wrong.summary
    assert all(v.startswith("SARA FAIL") for v in wrong.verdicts.values()) and len(wrong.verdicts) == 4, wrong.verdicts


@pytest.mark.parametrize("out, passed, summary", [
    ("SARA PASS 384 vectors: d3l\nSARA PASS 384 vectors: d3lin\nSARA PASS 384 vectors: domino\n"
     "SARA PASS 384 vectors: exerciser\n", True, "SARA PASS 384 vectors: d3l, d3lin, domino, exerciser"),
    ("SARA PASS 384 vectors: d3l\nSARA FAIL 3 of 384: d3lin\nSARA PASS 384 vectors: domino\n"
     "SARA PASS 384 vectors: exerciser\n", False, "SARA FAIL 3 of 384: d3lin"),
    ("SARA PASS 384 vectors: d3l\nSARA PASS 384 vectors: d3lin\nSARA PASS 384 vectors: domino\n", False,
     "SARA FAIL: no verdict printed for exerciser"),
    ("SARA FAIL: v.txt:3: not a vector (control data expected, hex) or past 1024 vectors: x\n", False,
     "SARA FAIL: v.txt:3: not a vector (control data expected, hex) or past 1024 vectors: x"),
    ("", False, "SARA FAIL: no verdict printed for d3l, d3lin, domino, exerciser"),
], ids=["all pass", "one array fails", "one array silent", "garbled vectors", "nothing printed"])
def test_the_dynamic_design_passes_only_where_every_array_passes(out, passed, summary):
    """The testbench's verdict lines, one per array: the design passes only where each of its
    arrays printed a pass; the summary names what failed."""
    sim = block_synth.simulation_verdict(out, block_synth.DESIGNS["dynamic"], Path("icarus.log"))
    assert (sim.passed, sim.summary) == (passed, summary)


def placement_settings(text: str) -> list[str]:
    """Lines of an ORFS config, comments left out, that set the cell padding or the placement density."""
    return [line for line in text.splitlines()
            if re.search(r"\b(CELL_PAD_IN_SITES\w*|PLACE_DENSITY)\b", line) and not line.lstrip().startswith("#")]


def test_every_block_version_places_at_the_platforms_padding_and_density():
    """Figure blocks-unpadded: the platform's default padding (0) in every version; a cell that needs a free
    site beside it to route is a cell to fix, not a flow setting.  The platform's placement density too: every
    version signs off there.  A config that sets either is refused; a comment naming them is not a setting."""
    assert placement_settings(block_orfs.CONFIG.read_text()) == []
    planted = "# PLACE_DENSITY: the platform's\nexport PLACE_DENSITY ?= 0.6\nexport CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1\n"
    assert placement_settings(planted) == ["export PLACE_DENSITY ?= 0.6", "export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1"]


def test_a_run_is_named_by_its_design_and_other_registers():
    """A run with its design's own registers keeps the design's name; the dynamic design with
    the kit's registers (make block's comparison) is a run of its own, in its own ORFS folder."""
    names = {(d, l, r.name): block_orfs.OrfsRun(d, l, r).name for d, l, r in [
        ("static", "kit", block_synth.REGISTERS), ("static", "budl", block_synth.REGISTERS),
        ("dynamic", "budl", block_synth.BUDL_REGISTERS), ("dynamic", "budl", block_synth.REGISTERS),
        ("static", "budl", block_synth.BUDL_REGISTERS)]}
    assert list(names.values()) == ["sara_static_kit", "sara_static_budl", "sara_dynamic_budl",
                                    "sara_dynamic_budl_kit_registers", "sara_static_budl_budl_registers"]
    assert block_synth.Registers().dynamic == block_synth.BUDL_REGISTERS
    plan = block.orfs_plan(["static", "dynamic"], block_synth.Registers())
    assert plan == [("static", "kit", block_synth.REGISTERS), ("static", "budl", block_synth.REGISTERS),
                    ("dynamic", "budl", block_synth.BUDL_REGISTERS), ("dynamic", "budl", block_synth.REGISTERS)]
    kit_only = block_synth.Registers(dynamic=block_synth.REGISTERS)
    assert block.orfs_plan(["dynamic"], kit_only) == [("dynamic", "budl", block_synth.REGISTERS)]


def _routed(registers: Path, area: float, typ: float, slow: float, pin_access: float) -> block_orfs.OrfsRun:
    arrays = block_synth.DESIGNS["dynamic"]
    return block_orfs.OrfsRun("dynamic", "budl", registers, area=area, instances=1000, drc_errors=0,
                              lvs_match=True, simulations=dict.fromkeys(arrays, "SARA PASS 384 vectors"),
                              sta_slack=dict(zip(block_synth.CORNERS, (typ, slow))),
                              cpu={"pin access": pin_access, "detailed route": 100.0})


@pytest.mark.parametrize("budl_first", [True, False], ids=["budl run first", "kit run first"])
def test_registers_comparison_is_budl_against_kit_in_either_order(budl_first):
    """Budl's registers' run against the kit's: area and slack differences keep their sign
    whichever run comes first, and each CPU figure stays with its run."""
    own = _routed(block_synth.BUDL_REGISTERS, 1100.0, -0.5, -1.5, 280.0)
    kit = _routed(block_synth.REGISTERS, 1000.0, -0.2, -1.0, 150.0)
    line, = block.registers_comparison([own, kit] if budl_first else [kit, own], block_synth.Registers())
    assert "sara_dynamic_budl (block/sara_regs_budl.v) against sara_dynamic_budl_kit_registers" in line
    assert "cell area +10.0 %" in line
    assert f"{block_synth.CORNERS[0]} -0.300 ns; {block_synth.CORNERS[1]} -0.500 ns" in line
    assert "pin access 280.0 against 150.0 CPU s" in line
    kit.lvs_match = False
    line, = block.registers_comparison([own, kit], block_synth.Registers())
    assert "not both signed off" in line and "sara_dynamic_budl_kit_registers: no" in line

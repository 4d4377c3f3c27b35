"""Fast tests of the SARA block flow's own logic (no tool runs): Yosys script,
Liberty areas, the choice between flat and kept hierarchy, and what an ORFS
run needs from Budl's views."""
from __future__ import annotations

import json
from pathlib import Path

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
    text = block_synth.yosys_script("d3l", libs, True, False, tmp_path / "n.v", tmp_path / "s.json")
    assert "read_verilog -lib" in text and "-DSARA_D3L" in text
    models = (tmp_path / "budl_blackboxes.v").read_text()
    assert "module budl_d3lqmux_1" in models and "module budl_qmux_1 " not in models


def test_liberty_areas_and_leaf_cells(tmp_path):
    libs = _libs(tmp_path, ["budl_qmux_1"])
    assert block_synth.liberty_areas([libs.budl[block_synth.CORNERS[0]]]) == {"budl_qmux_1": 14.5}
    stat = tmp_path / "stat.json"
    stat.write_text(json.dumps({"modules": {"\\sara_qmux": {}, "\\sara_block": {}},
                                "design": {"num_cells_by_type": {"budl_qmux_1": 80, "sara_qmux": 80}}}))
    assert block_synth.leaf_cells(stat) == {"budl_qmux_1": 80}


def _mapping(with_budl, keep, area, slow_slack):
    m = block_synth.Mapping("m", "static", with_budl, keep, Path("n.v"), {"x": 1}, area)
    m.slack = {block_synth.CORNERS[0]: 0.0, block_synth.CORNERS[1]: slow_slack}
    return m


def test_better_mapping_is_the_smaller_then_the_faster():
    flat, hier = _mapping(True, False, 3800.0, -1.0), _mapping(True, True, 3500.0, -1.2)
    assert block.better([flat, hier], True) is hier
    tie = _mapping(True, False, 3500.0, -0.5)
    assert block.better([tie, hier], True) is tie
    assert block.better([flat, hier], False) is None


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
    assert "budl_d3lif_1" in block_orfs.cells_of("d3l", "budl")

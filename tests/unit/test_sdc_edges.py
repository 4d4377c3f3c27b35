"""block/sara.sdc counts the I/O delays from the registers' capture edge
(SARA_CAPTURE_EDGE: rise, the default, or fall) and starts each dyn_clk at the
other edge: OpenSTA's own reports on a three-path netlist (tests/cases/block/
edge_probe.v) name the edge and the delay of each path's start or end; a
value other than rise or fall stops the SDC, naming it."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from budl import block_synth

PROBE = Path(__file__).resolve().parents[1] / "cases" / "block" / "edge_probe.v"
EDGE_LINE = re.compile(r"clock core_clock \((rise|fall) edge\)")
EXTERNAL = re.compile(r"^\s*(-?[0-9.]+)\s+-?[0-9.]+\s+[v^]? ?(?:input|output) external delay$", re.M)


def _sta(tmp_path: Path, edge: str | None) -> str:
    setting = [] if edge is None else [f"set ::env({block_synth.CAPTURE_EDGE_VAR}) {{{edge}}}"]
    script = tmp_path / "edges.tcl"
    script.write_text("\n".join([
        f"read_liberty {block_synth.kit_lib(block_synth.CORNERS[0])}", f"read_verilog {PROBE}",
        "link_design edge_probe", *setting, f"read_sdc {block_synth.SDC}",
        "report_checks -from [get_ports d] -digits 3", "puts ==",
        "report_checks -from [get_ports probe_dyn_clk] -digits 3", "puts ==",
        "report_checks -to [get_ports q] -digits 3", "exit"]) + "\n")
    proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    return proc.stdout + proc.stderr


def _paths(out: str) -> dict[str, tuple[str, float]]:
    """Each path's edge and external delay: at its start (d, probe_dyn_clk: the launch) or
    at its end (q: the capture, the second clock line of its report)."""
    reports = out.split("==\n")
    assert len(reports) == 3, out
    found = {}
    for name, report, which in zip(("d", "probe_dyn_clk", "q"), reports, (0, 0, 1)):
        edges, delays = EDGE_LINE.findall(report), EXTERNAL.findall(report)
        assert len(edges) == 2 and len(delays) == 1, report
        found[name] = (edges[which], float(delays[0]))
    return found


@pytest.mark.parametrize("edge, expected", [
    (None, {"d": ("rise", 0.4), "probe_dyn_clk": ("fall", 0.0), "q": ("rise", -0.4)}),
    ("rise", {"d": ("rise", 0.4), "probe_dyn_clk": ("fall", 0.0), "q": ("rise", -0.4)}),
    ("fall", {"d": ("fall", 0.4), "probe_dyn_clk": ("rise", 0.0), "q": ("fall", -0.4)}),
], ids=["default", "rise", "fall"])
def test_io_delays_count_from_the_capture_edge(tmp_path, edge, expected):
    assert _paths(_sta(tmp_path, edge)) == expected


@pytest.mark.parametrize("edge", ["falling", "", "Fall"])
def test_an_edge_other_than_rise_or_fall_stops_the_sdc(tmp_path, edge):
    out = _sta(tmp_path, edge)
    assert f"sara.sdc: SARA_CAPTURE_EDGE is '{edge}', not rise or fall" in out
    assert "external delay" not in out


def test_the_block_passes_the_edge_of_its_registers():
    """OpenSTA's script and ORFS's make variables carry the registers' edge."""
    from budl import block_orfs
    assert block_synth.capture_edge(block_synth.REGISTERS) == "rise"
    assert block_synth.capture_edge(block_synth.BUDL_REGISTERS) == "fall"
    script = block_synth.sta_script(Path("n.v"), [Path("a.lib")], "dynamic", edge="fall")
    assert script.index("set ::env(SARA_CAPTURE_EDGE) fall") < script.index("read_sdc")
    for registers, edge in ((block_synth.BUDL_REGISTERS, "fall"), (block_synth.REGISTERS, "rise")):
        run = block_orfs.OrfsRun("dynamic", "budl", registers)
        views = block_orfs.BudlViews(Path("b.lef"), {}, dict.fromkeys(block_synth.CORNERS, Path("b.lib")), [])
        assert f"SARA_CAPTURE_EDGE={edge}" in block_orfs.make_vars(run, views, Path("c.cdl"))

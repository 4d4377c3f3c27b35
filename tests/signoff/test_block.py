"""Sign-off test of the SARA block: the static version mapped by Yosys onto
the shipped library (and onto shipped + Budl when Budl's Liberty exists)
simulates correctly in Icarus against the reference model's vectors, and
the same testbench fails a netlist of a wrong shifter.  The place-and-route
run is `make block`, not a test."""
from __future__ import annotations

import pytest

from budl import block_synth as synth
from budl import shifter_model

LIBS = synth.Libraries.find(str(synth.ROOT / "lib" / "budl_{corner}.lib"))


def test_vectors_are_the_models():
    assert shifter_model.read(synth.VECTORS) == shifter_model.vectors()


@pytest.mark.parametrize("with_budl", [False, True], ids=["kit", "kit+budl"])
@pytest.mark.parametrize("keep_qmux", [False, True], ids=["flat", "hier"])
def test_static_gate_level_matches_model(tmp_path, with_budl, keep_qmux):
    if with_budl and "budl_qmux_1" not in LIBS.budl_cells():
        pytest.skip("no Budl Liberty with budl_qmux_1 under lib/ yet")
    mapping = synth.synthesize("static", LIBS, with_budl, keep_qmux, out_dir=tmp_path / "synth")
    assert mapping.cell_count > 80
    sim = synth.simulate([mapping.netlist], tmp_path / "sim")
    assert sim.passed, f"{sim.summary} (log {sim.log})"


@pytest.mark.parametrize("style", ["d3l", "d3lin", "domino"])
def test_dynamic_gate_level_matches_model(tmp_path, style):
    mapping = synth.synthesize(style, LIBS, True, False, out_dir=tmp_path / "synth")
    sim = synth.simulate([mapping.netlist], tmp_path / "sim", synth.STYLES[style])
    assert sim.passed, f"{sim.summary} (log {sim.log})"


def test_testbench_catches_a_wrong_shifter(tmp_path):
    """The static netlist against vectors of a shifter that rotates where it should shift."""
    mapping = synth.synthesize("static", LIBS, False, True, out_dir=tmp_path / "synth")
    wrong = [shifter_model.Vector(v.control, v.data, shifter_model.shift(v.data, v.control | 32))
             for v in shifter_model.vectors()]
    vectors = tmp_path / "wrong.txt"
    shifter_model.write(vectors, wrong)
    sim = synth.simulate([mapping.netlist], tmp_path / "sim", vectors=vectors)
    assert not sim.passed and sim.summary.startswith("SARA FAIL")

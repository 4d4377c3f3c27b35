"""Sign-off test of the SARA block: the static version mapped by Yosys onto
the shipped library (and onto shipped + Budl when Budl's Liberty exists)
simulates correctly in Icarus against the reference model's vectors, and
the same testbench fails a netlist of a wrong shifter.  Then the static,
D3L and Domino versions with Budl's cells through ORFS to the final GDS,
signed off by the kit's DRC and LVS and simulated, each check shown to fail
on a planted fault."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from budl import block_orfs as orfs
from budl import block_synth as synth
from budl import checks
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


# ------------------------------------------------------------------ ORFS and the kit's sign-off

ORFS_RUNS = [("static", "budl"), ("d3l", "budl"), ("domino", "budl")]
VIEWS = orfs.BudlViews.find(str(synth.ROOT / "lef" / "budl.lef"), str(synth.ROOT / "build" / "gds" / "{cell}.gds"),
                            str(synth.ROOT / "lib" / "budl_{corner}.lib"))


def wrong_connection(netlist: Path, out: Path) -> Path:
    """The routed netlist with one wrong connection: the first qmux's In1 on its In2 net."""
    text = netlist.read_text()
    m = re.search(r"budl_\w*qmux\w*\s+\S+\s*\((.*?)\);", text, re.S)
    in1, in2 = (re.search(rf"\.{p}\(([^()]*)\)", m.group(1)).group(1) for p in ("In1", "In2"))
    pins = m.group(1).replace(f".In1({in1})", f".In1({in2})", 1)
    out.write_text(text[:m.start(1)] + pins + text[m.end(1):])
    return out


def broken_cdl(cdl: Path, out: Path) -> Path:
    """The LVS reference with one qmux's output F and input In1 swapped in the top cell."""
    lines = cdl.read_text().splitlines()
    ports = {}
    for line in lines:
        w = line.split()
        if w and w[0].upper() == ".SUBCKT" and "qmux" in w[1]:
            ports[w[1]] = w[2:]
    for k, line in enumerate(lines):
        w = line.split()
        if w and w[0][0] in "Xx" and w[-1] in ports and len(w) == len(ports[w[-1]]) + 2:
            f, i = ports[w[-1]].index("F") + 1, ports[w[-1]].index("In1") + 1
            w[f], w[i] = w[i], w[f]
            lines[k] = " ".join(w)
            break
    else:
        raise AssertionError(f"{cdl}: no one-line qmux instance to break")
    out.write_text("\n".join(lines) + "\n")
    return out


def metal1_sliver(gds: Path, out: Path) -> Path:
    """The final GDS with a Metal1 square below the minimum width, in the die's corner."""
    import klayout.db as db
    from budl import tech as techmod
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(synth.TOP)
    layer = layout.layer(*techmod.load().layer("Metal1"))
    top.shapes(layer).insert(db.Box(2000, 2000, 2100, 2100))  # 0.1 um, M1.a is 0.16 um
    layout.write(str(out))
    return out


@pytest.mark.parametrize("style,libset", ORFS_RUNS, ids=[f"{s}-{l}" for s, l in ORFS_RUNS])
def test_routed_block_signs_off(tmp_path, style, libset):
    """ORFS to the final GDS, the kit's DRC and LVS, the routed netlist in Icarus;
    then each check fails on a planted fault in a copy of this run's results."""
    missing = VIEWS.missing(orfs.cells_of(style, libset))
    assert not missing, f"Budl views missing: {missing}"
    run = orfs.run_flow(style, libset, VIEWS)
    print(f"{run.name}: {run.seconds}")
    assert not run.problem, run.problem
    assert run.drc_errors == 0, f"{run.name}: {run.drc_errors} DRC errors"
    assert run.lvs_match, f"{run.name}: {run.lvs_reasons}"
    assert run.simulation.startswith("SARA PASS"), run.simulation

    bad_v = wrong_connection(run.results / "6_final.v", tmp_path / "wrong.v")
    sim = synth.simulate([bad_v], tmp_path / "sim", synth.STYLES[style])
    assert sim.summary.startswith("SARA FAIL"), f"a wrong connection passed Icarus: {sim.summary}"

    signoff = synth.BUILD / "signoff" / run.name
    bad_cdl = broken_cdl(signoff / f"{synth.TOP}.cdl", tmp_path / "broken.cdl")
    assert not orfs.lvs(run.results / "6_final.gds", bad_cdl, tmp_path / "lvs").match, \
        "a CDL with a qmux output and input swapped passed LVS"

    if style == "d3l":  # one DRC fault is enough: the deck is the same for every run
        bad_gds = metal1_sliver(run.results / "6_final.gds", tmp_path / "sliver.gds")
        assert checks.run_drc(bad_gds, synth.TOP, tmp_path / "drc").total > 0, "a Metal1 sliver passed DRC"

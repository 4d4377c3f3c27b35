"""Sign-off test of the SARA block: the static version mapped by Yosys onto
the shipped library and onto shipped + Budl (a missing Budl Liberty fails)
simulates correctly in Icarus against the reference model's vectors, and
the same testbench fails a netlist of a wrong shifter.  Then ORFS: the
kit-only block to the final GDS, signed off by the kit's DRC and LVS and
simulated, each check shown to fail on a planted fault; every version with
Budl's cells (static, D3L, In-pair D3L, Domino, and the library exerciser with
the x2 and x4 cells) to the final GDS through the same checks, with the kit's
registers (Budl's flip-flops in the routed block: docs/flipflops.md), where the
simulation is shown a planted fault, and on the exerciser LVS a cell of the
wrong drive too."""
from __future__ import annotations

import os
import re
from pathlib import Path

import pytest

from budl import block_orfs as orfs
from budl import block_synth as synth
from budl import checks, figures
from budl import shifter_model

LIBS = synth.Libraries.find(str(synth.ROOT / "lib" / "budl_{corner}.lib"))
REGISTERS = synth.Registers()


@pytest.mark.parametrize("with_budl", [False, True], ids=["kit", "kit+budl"])
@pytest.mark.parametrize("keep_qmux", [False, True], ids=["flat", "hier"])
def test_static_gate_level_matches_model(tmp_path, with_budl, keep_qmux):
    if with_budl:
        assert "budl_qmux_1" in LIBS.budl_cells(), \
            f"no Budl Liberty with budl_qmux_1 at {synth.CORNERS[0]} under {synth.ROOT / 'lib'} (make lib writes it)"
    mapping = synth.synthesize("static", LIBS, with_budl, keep_qmux, out_dir=tmp_path / "synth")
    assert mapping.cell_count > 80
    synth.time_mapping(mapping, LIBS)   # records area and slack for the unmet list (P3)
    sim = synth.simulate([mapping.netlist], tmp_path / "sim")
    assert sim.passed, f"{sim.summary} (log {sim.log})"


@pytest.mark.parametrize("style", ["d3l", "d3lin", "domino", "exerciser"])
def test_dynamic_gate_level_matches_model(tmp_path, style):
    """The dynamic versions, the D3L one with Budl's falling-edge registers (all seven
    flip-flops among them); every register cell is mapped."""
    regs = synth.Registers(d3l=synth.BUDL_REGISTERS).of(style)
    mapping = synth.synthesize(style, LIBS, True, False, out_dir=tmp_path / "synth", registers=regs)
    assert set(synth.block_cells(regs)) - set(synth.BUDL_CELLS) <= set(mapping.cells), \
        f"{style}: not every register cell of {regs} was mapped: {sorted(mapping.cells)}"
    sim = synth.simulate([mapping.netlist], tmp_path / "sim", synth.STYLES[style], registers=regs)
    assert sim.passed, f"{sim.summary} (log {sim.log})"


def test_testbench_catches_a_wrong_shifter(tmp_path):
    """Deliberate test bug: vectors of a shifter that rotates where it should shift (each
    expected word computed with the control's rotate bit set), against the static netlist."""
    mapping = synth.synthesize("static", LIBS, False, True, out_dir=tmp_path / "synth")
    wrong = [shifter_model.Vector(v.control, v.data, shifter_model.shift(v.data, v.control | 32))
             for v in shifter_model.vectors()]
    vectors = tmp_path / "wrong.txt"
    shifter_model.write(vectors, wrong)
    sim = synth.simulate([mapping.netlist], tmp_path / "sim", vectors=vectors)
    assert not sim.passed and sim.summary.startswith("SARA FAIL")


# ------------------------------------------------------------------ ORFS and the kit's sign-off

BUDL_RUNS = [s for s in synth.STYLES if s != "exerciser"]  # the exerciser: its own test
VIEWS = orfs.BudlViews.find(str(synth.ROOT / "lef" / "budl.lef"), str(synth.ROOT / "build" / "gds" / "{cell}.gds"),
                            str(synth.ROOT / "lib" / "budl_{corner}.lib"), REGISTERS.static, REGISTERS.d3l)


def wrong_connection(netlist: Path, out: Path) -> Path:
    """Deliberate test bug: the netlist with one wrong connection, the first D pin's net
    replaced by the second D pin's (the first two registers' D, in the netlist's order)."""
    text = netlist.read_text()
    d = [m for m in re.finditer(r"\.D\(([^()]*)\)", text)]
    assert len(d) >= 2, f"{netlist}: fewer than two D pins"
    first, second = d[0], d[1]
    out.write_text(text[:first.start(1)] + second.group(1) + text[first.end(1):])
    return out


def edited_top_instance(cdl: Path, chosen, edit, what: str, out: Path) -> Path:
    """Deliberate test bug: the CDL with the first X line of the top cell for which
    chosen(words) holds replaced by edit(words)."""
    lines = re.sub(r"\n\+", " ", cdl.read_text()).splitlines()
    inside = False
    for k, line in enumerate(lines):
        w = line.split()
        if w and w[0].upper() == ".SUBCKT":
            inside = w[1] == synth.TOP
        elif inside and w and w[0][0] in "Xx" and chosen(w):
            lines[k] = " ".join(edit(w))
            break
    else:
        raise AssertionError(f"{cdl}: no {what} instance in {synth.TOP}")
    out.write_text("\n".join(lines) + "\n")
    return out


def broken_cdl(cdl: Path, out: Path) -> Path:
    """Deliberate test bug: the LVS reference with the first two nets swapped on the top
    cell's first flip-flop whose first two nets differ."""
    return edited_top_instance(cdl, lambda w: "df" in w[-1] and w[1] != w[2],
                               lambda w: [w[0], w[2], w[1], *w[3:]], "flip-flop", out)


def metal1_sliver(gds: Path, out: Path) -> Path:
    """Deliberate test bug: the final GDS with a Metal1 square below the minimum width, in
    the die's corner."""
    import klayout.db as db
    from budl import tech as techmod
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(synth.TOP)
    layer = layout.layer(*techmod.load().layer("Metal1"))
    top.shapes(layer).insert(db.Box(2000, 2000, 2100, 2100))  # 0.1 um, M1.a is 0.16 um
    layout.write(str(out))
    return out


@pytest.fixture
def orfs_cores(monkeypatch):
    """Each ORFS run on its pytest-xdist worker's share of the cores (NUM_CORES, where not set):
    with a worker per core no core is spare, and a run asking for every core only crowds the
    other workers' tests with its threads (alone on two cores, the kit block's test took 484 CPU-s
    at NUM_CORES=2 against 371 at 1, its flow 199 s either way)."""
    if not os.environ.get("NUM_CORES"):
        workers = int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1"))
        monkeypatch.setenv("NUM_CORES", str(max(1, len(os.sched_getaffinity(0)) // workers)))


@pytest.mark.long
@pytest.mark.usefixtures("orfs_cores")
def test_routed_kit_block_signs_off(tmp_path):
    """The static block on the shipped library through ORFS to the final GDS, the kit's DRC
    and LVS, the routed netlist in Icarus; then each check fails on a planted fault."""
    run = orfs.run_flow("static", "kit", VIEWS)
    print(f"{run.name}: {run.seconds}")
    assert not run.problem, run.problem
    assert run.drc_errors == 0, f"{run.name}: {run.drc_errors} DRC errors"
    assert run.lvs_match, f"{run.name}: {run.lvs_reasons}"
    assert run.simulation.startswith("SARA PASS"), run.simulation

    sim = synth.simulate([wrong_connection(run.results / "6_final.v", tmp_path / "wrong.v")], tmp_path / "sim")
    assert sim.summary.startswith("SARA FAIL"), f"a wrong connection passed Icarus: {sim.summary}"
    signoff = synth.BUILD / "signoff" / run.name
    bad_cdl = broken_cdl(signoff / f"{synth.TOP}.cdl", tmp_path / "broken.cdl")
    assert not orfs.lvs(run.results / "6_final.gds", bad_cdl, tmp_path / "lvs").match, \
        "a CDL with a flip-flop's nets swapped passed LVS"
    bad_gds = metal1_sliver(run.results / "6_final.gds", tmp_path / "sliver.gds")
    assert checks.run_drc(bad_gds, synth.TOP, tmp_path / "drc").total > 0, "a Metal1 sliver passed DRC"


def signed_off_budl_block(style: str, tmp_path: Path) -> orfs.OrfsRun:
    """A version with Budl's cells through ORFS to the final GDS: the kit's DRC with zero
    errors, LVS against the routed netlist with Budl's CDL, the routed netlist in Icarus;
    and Icarus fails it with one wrong connection."""
    regs = REGISTERS.of(style)
    missing = VIEWS.missing(orfs.cells_of(style, "budl", regs))
    assert not missing, f"Budl views missing: {missing}"
    run = orfs.run_flow(style, "budl", VIEWS, regs)
    print(f"{run.name}: {run.seconds}")
    assert not run.problem, run.problem
    assert run.drc_errors == 0, f"{run.name}: {run.drc_errors} DRC errors"
    assert run.lvs_match, f"{run.name}: {run.lvs_reasons}"
    assert run.simulation.startswith("SARA PASS"), run.simulation
    sim = synth.simulate([wrong_connection(run.results / "6_final.v", tmp_path / "wrong.v")], tmp_path / "sim",
                         synth.STYLES[style], registers=regs)
    assert sim.summary.startswith("SARA FAIL"), f"a wrong connection passed Icarus: {sim.summary}"
    return run


@pytest.mark.long
@pytest.mark.usefixtures("orfs_cores")
@pytest.mark.parametrize("style", BUDL_RUNS)
def test_budl_block_signs_off(tmp_path, style):
    """A SARA version with Budl's cells signed off (signed_off_budl_block).  No fault is
    planted in this version's layout or in its LVS reference (the CDL that Budl's cells bring
    is never damaged here): the kit-only block's test shows the same DRC call failing on a
    Metal1 sliver in its final GDS and the same LVS call failing on its CDL with one kit
    flip-flop's first two nets swapped; the library exerciser's test shows LVS failing on a
    Budl cell of the wrong drive.  Damage to a Budl cell's CDL is planted at the cell's own LVS
    instead: a device's W or L a grid step off (D6, test_lvs_damage.py) and two ports swapped
    (D7, test_positional_lvs.py)."""
    signed_off_budl_block(style, tmp_path)


def swapped_inputs(netlist: Path, cell: str, pins: tuple[str, str], out: Path) -> Path:
    """Deliberate test bug: the netlist with the nets of two input pins of the first `cell`
    instance exchanged."""
    text = netlist.read_text()
    inst = re.search(rf"^\s*{cell}\s+\S+\s*\((.*?)\);", text, re.M | re.S)
    assert inst, f"{netlist}: no {cell} instance"
    body = inst.group(1)
    nets = {p: re.search(rf"\.{p}\(([^()]*)\)", body) for p in pins}
    assert all(nets.values()), f"{netlist}: {cell} lacks {pins}"
    a, b = (nets[p] for p in pins)
    assert a.group(1) != b.group(1), f"{netlist}: {cell}'s {pins} share one net"
    first, second = sorted((a, b), key=lambda m: m.start(1))
    swapped = (body[:first.start(1)] + second.group(1) + body[first.end(1):second.start(1)] + first.group(1)
               + body[second.end(1):])
    out.write_text(text[:inst.start(1)] + swapped + text[inst.end(1):])
    return out


def wrong_drive(cdl: Path, cell: str, other: str, out: Path) -> Path:
    """Deliberate test bug: the LVS reference with the first `cell` instance of the top cell
    made an `other` (same pins and function, another drive)."""
    return edited_top_instance(cdl, lambda w: w[-1] == cell, lambda w: [*w[:-1], other], cell, out)


EXERCISER_INPUTS = {"budl_dominoqmux_2": ("In1", "In2"), "budl_d3lqmuxin_2": ("In1", "In2"),
                    "budl_d3lif_1": ("Ci1", "Ci2"), "budl_d3lqmux_2": ("In1", "In2"),
                    "budl_qmux_2": ("In1", "In2"), "budl_qmux_4": ("In1", "In2")}


@pytest.mark.long
@pytest.mark.usefixtures("orfs_cores")
def test_library_exerciser_signs_off(tmp_path):
    """The library exerciser (block/sara.v, SARA_EXERCISER: the x2 and x4 cells that the other
    versions leave out, one cell kind per stage) signed off as every version is; then its own
    faults.  LVS fails when one budl_qmux_4 of the reference is a budl_qmux_2 (same pins and
    function, only the output stage's devices differ) and when one budl_d3lqmux_2 is a
    budl_d3lqmux_1.  Icarus fails the routed netlist with two inputs of one instance exchanged,
    for each of the exerciser's Budl cell kinds: the vectors reach every stage."""
    run = signed_off_budl_block("exerciser", tmp_path)
    placed = figures.routed_cells(run.results / "6_final.v")
    assert set(placed) == set(EXERCISER_INPUTS), f"{run.name} places {placed}"
    reference = synth.BUILD / "signoff" / run.name / f"{synth.TOP}.cdl"
    for cell, other in (("budl_qmux_4", "budl_qmux_2"), ("budl_d3lqmux_2", "budl_d3lqmux_1")):
        bad = wrong_drive(reference, cell, other, tmp_path / f"{cell}_as_{other}.cdl")
        assert not orfs.lvs(run.results / "6_final.gds", bad, tmp_path / f"lvs_{cell}").match, \
            f"a reference with one {cell} as {other} passed LVS"
    for cell, pins in EXERCISER_INPUTS.items():
        wrong = swapped_inputs(run.results / "6_final.v", cell, pins, tmp_path / f"{cell}_swapped.v")
        sim = synth.simulate([wrong], tmp_path / f"sim_{cell}", synth.STYLES["exerciser"])
        assert sim.summary.startswith("SARA FAIL"), f"{cell} with {pins} exchanged passed Icarus: {sim.summary}"

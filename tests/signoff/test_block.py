"""Sign-off test of the SARA block: the static version mapped by Yosys onto
the shipped library and onto shipped + Budl (a missing Budl Liberty fails)
simulates correctly in Icarus against the reference model's vectors, and
the same testbench fails a netlist of a wrong shifter; the dynamic design (the
D3L, In-pair D3L, Domino and exerciser arrays side by side) likewise, each
array on its own.  Then ORFS, three runs: the static block on the kit alone to
the final GDS, signed off by the kit's DRC and LVS and simulated, each check
shown to fail on a planted fault; the static block with Budl's cells, and the
dynamic block, to the final GDS through the same checks, its registers Budl's
falling-edge flip-flops, six of the seven among them (block/sara_regs_budl.v),
where the simulation is shown a planted fault in each array, and on the
exerciser LVS a cell of the wrong drive too."""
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
DYNAMIC_ARRAYS = synth.DESIGNS["dynamic"]
REGISTER_CELLS = set(synth.block_cells(REGISTERS.dynamic)) - set(synth.BUDL_CELLS)   # Budl's flip-flops
# The dynamic design's registers in each array but the exerciser, which has six of the seven
# (block/sara_regs_budl.v).
METAL1_FLIPFLOPS = {"budl_sdfrbn_1", "budl_sdfrbn_2"}


@pytest.mark.parametrize("with_budl", [False, True], ids=["kit", "kit+budl"])
@pytest.mark.parametrize("keep_qmux", [False, True], ids=["flat", "hier"])
def test_static_gate_level_matches_model(tmp_path, with_budl, keep_qmux):
    if with_budl:
        assert "budl_qmux_1" in LIBS.budl_cells(), \
            f"no Budl Liberty with budl_qmux_1 at {synth.CORNERS[0]} under {synth.ROOT / 'lib'} (make lib writes it)"
    mapping = synth.synthesize("static", LIBS, with_budl, keep_qmux, out_dir=tmp_path / "synth")
    assert mapping.cell_count > 80
    synth.time_mapping(mapping, LIBS)   # records area and slack for the unmet list (P3)
    sim = synth.simulate([mapping.netlist], tmp_path / "sim", "static")
    assert sim.passed, f"{sim.summary} (log {sim.log})"


@pytest.mark.parametrize("registers", [synth.REGISTERS, synth.BUDL_REGISTERS],
                         ids=["kit_registers", "budl_registers"])
def test_dynamic_gate_level_matches_model(tmp_path, registers):
    """The dynamic design, its four arrays each with the kit's registers, and each with Budl's
    falling-edge registers (six of the seven flip-flops among them); every register cell is mapped
    and every array passes."""
    mapping = synth.synthesize("dynamic", LIBS, True, False, out_dir=tmp_path / "synth", registers=registers)
    assert set(synth.block_cells(registers)) - set(synth.BUDL_CELLS) <= set(mapping.cells), \
        f"not every register cell of {registers} was mapped: {sorted(mapping.cells)}"
    sim = synth.simulate([mapping.netlist], tmp_path / "sim", "dynamic", registers=registers)
    assert sim.passed and set(sim.verdicts) == set(DYNAMIC_ARRAYS), f"{sim.summary} (log {sim.log})"


def test_testbench_catches_a_wrong_shifter(tmp_path):
    """Deliberate test bug: vectors of a shifter that rotates where it should shift (each
    expected word computed with the control's rotate bit set), against the static netlist."""
    mapping = synth.synthesize("static", LIBS, False, True, out_dir=tmp_path / "synth")
    wrong = [shifter_model.Vector(v.control, v.data, shifter_model.shift(v.data, v.control | 32))
             for v in shifter_model.vectors()]
    vectors = tmp_path / "wrong.txt"
    shifter_model.write(vectors, wrong)
    sim = synth.simulate([mapping.netlist], tmp_path / "sim", "static", vectors=vectors)
    assert not sim.passed and sim.summary.startswith("SARA FAIL")


# ------------------------------------------------------------------ ORFS and the kit's sign-off

VIEWS = orfs.BudlViews.find(str(synth.ROOT / "lef" / "budl.lef"), str(synth.ROOT / "build" / "gds" / "{cell}.gds"),
                            str(synth.ROOT / "lib" / "budl_{corner}.lib"), REGISTERS.static, REGISTERS.dynamic)
INSTANCE = re.compile(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", re.M | re.S)  # cell, name, pins


def instances(text: str, prefix: str = "") -> list[re.Match]:
    """The cell instances of a routed netlist whose names start with prefix (an array's
    instances of the dynamic design: "<array>.")."""
    return [m for m in INSTANCE.finditer(text) if m.group(2).lstrip("\\").startswith(prefix)]


def placed_in(netlist: Path, prefix: str) -> set[str]:
    """The Budl cells among a routed netlist's instances whose names start with prefix."""
    return {m.group(1) for m in instances(netlist.read_text(), prefix) if m.group(1).startswith("budl_")}


def wrong_connection(netlist: Path, out: Path, prefix: str = "") -> Path:
    """Deliberate test bug: the netlist with one wrong connection, the first D pin's net
    replaced by the second D pin's (the first two registers' D, in the netlist's order), among
    the instances whose names start with prefix."""
    text = netlist.read_text()
    d_pin = re.compile(r"\.D\(([^()]*)\)")
    d = [m for inst in instances(text, prefix) for m in d_pin.finditer(text, inst.start(3), inst.end(3))]
    assert len(d) >= 2, f"{netlist}: fewer than two D pins on instances named {prefix}*"
    first, second = d[0], d[1]
    out.write_text(text[:first.start(1)] + second.group(1) + text[first.end(1):])
    return out


def edited_top_instance(cdl: Path, top: str, chosen, edit, what: str, out: Path) -> Path:
    """Deliberate test bug: the CDL with the first X line of the top cell for which
    chosen(words) holds replaced by edit(words)."""
    lines = re.sub(r"\n\+", " ", cdl.read_text()).splitlines()
    inside = False
    for k, line in enumerate(lines):
        w = line.split()
        if w and w[0].upper() == ".SUBCKT":
            inside = w[1] == top
        elif inside and w and w[0][0] in "Xx" and chosen(w):
            lines[k] = " ".join(edit(w))
            break
    else:
        raise AssertionError(f"{cdl}: no {what} instance in {top}")
    out.write_text("\n".join(lines) + "\n")
    return out


def broken_cdl(cdl: Path, top: str, out: Path) -> Path:
    """Deliberate test bug: the LVS reference with the first two nets swapped on the top
    cell's first flip-flop whose first two nets differ."""
    return edited_top_instance(cdl, top, lambda w: "df" in w[-1] and w[1] != w[2],
                               lambda w: [w[0], w[2], w[1], *w[3:]], "flip-flop", out)


def metal1_sliver(gds: Path, top: str, out: Path) -> Path:
    """Deliberate test bug: the final GDS with a Metal1 square below the minimum width, in
    the die's corner."""
    import klayout.db as db
    from budl import tech as techmod
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(top)
    layer = layout.layer(*techmod.load().layer("Metal1"))
    cell.shapes(layer).insert(db.Box(2000, 2000, 2100, 2100))  # 0.1 um, M1.a is 0.16 um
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


def assert_signed_off(run: orfs.OrfsRun) -> None:
    """The run reached the final GDS: the kit's DRC with zero errors, LVS against the routed
    netlist, each array's vectors in Icarus on the routed netlist, slack with SPEF at every corner."""
    print(f"{run.name}: {run.seconds}")
    assert not run.problem, run.problem
    assert run.drc_errors == 0, f"{run.name}: {run.drc_errors} DRC errors"
    assert run.lvs_match, f"{run.name}: {run.lvs_reasons}"
    assert run.simulation.startswith("SARA PASS") and run.ok, run.simulation
    assert set(run.sta_slack) == set(synth.CORNERS), f"{run.name}: slack with SPEF at {sorted(run.sta_slack)}"
    arrays = synth.DESIGNS[run.design]
    if len(arrays) > 1:   # each array's own slack, as each had from its own run
        assert {c: set(s) for c, s in run.array_slack.items()} == {c: set(arrays) for c in synth.CORNERS}, run.array_slack


def signed_off_budl_block(design: str) -> orfs.OrfsRun:
    """A design with Budl's cells through ORFS to the final GDS, signed off (assert_signed_off),
    LVS against the routed netlist with Budl's CDL."""
    regs = REGISTERS.of(design)
    missing = VIEWS.missing(orfs.cells_of(design, "budl", regs))
    assert not missing, f"Budl views missing: {missing}"
    run = orfs.run_flow(design, "budl", VIEWS, regs)
    assert_signed_off(run)
    return run


def swapped_inputs(netlist: Path, cell: str, pins: tuple[str, str], out: Path, prefix: str = "") -> Path:
    """Deliberate test bug: the netlist with the nets of two input pins of the first `cell`
    instance whose name starts with prefix exchanged."""
    text = netlist.read_text()
    inst = next((m for m in instances(text, prefix) if m.group(1) == cell), None)
    assert inst, f"{netlist}: no {cell} instance named {prefix}*"
    body = inst.group(3)
    nets = {p: re.search(rf"\.{p}\(([^()]*)\)", body) for p in pins}
    assert all(nets.values()), f"{netlist}: {cell} lacks {pins}"
    a, b = (nets[p] for p in pins)
    assert a.group(1) != b.group(1), f"{netlist}: {cell}'s {pins} share one net"
    first, second = sorted((a, b), key=lambda m: m.start(1))
    swapped = (body[:first.start(1)] + second.group(1) + body[first.end(1):second.start(1)] + first.group(1)
               + body[second.end(1):])
    out.write_text(text[:inst.start(3)] + swapped + text[inst.end(3):])
    return out


def wrong_drive(cdl: Path, top: str, cell: str, other: str, out: Path) -> Path:
    """Deliberate test bug: the LVS reference with the first `cell` instance of the top cell
    made an `other` (same pins and function, another drive)."""
    return edited_top_instance(cdl, top, lambda w: w[-1] == cell, lambda w: [*w[:-1], other], cell, out)


def caught_by_its_own_vectors(sim: synth.Simulation, array: str) -> bool:
    """The array's vectors fail, every other array's pass: the fault is seen where it was planted."""
    others = [a for a in DYNAMIC_ARRAYS if a != array]
    return (sim.verdicts.get(array, "").startswith("SARA FAIL")
            and all(sim.verdicts.get(a, "").startswith("SARA PASS") for a in others))


EXERCISER_INPUTS = {"budl_dominoqmux_2": ("In1", "In2"), "budl_d3lqmuxin_2": ("In1", "In2"),
                    "budl_d3lif_1": ("Ci1", "Ci2"), "budl_d3lqmux_2": ("In1", "In2"),
                    "budl_qmux_2": ("In1", "In2"), "budl_qmux_4": ("In1", "In2")}


# The dynamic block's test first: the longest of the three block runs, it is handed out first
# (tests/conftest.py keeps each file's long tests in their order).
@pytest.mark.long
@pytest.mark.usefixtures("orfs_cores")
def test_dynamic_block_signs_off(tmp_path):
    """The dynamic design (block/sara.v's sara_dynamic: the D3L, In-pair D3L, Domino and
    exerciser arrays side by side, each with its own registers, control and dyn_clk) signed
    off as one block (signed_off_budl_block), each array placing its own cells and Budl's
    flip-flops (its registers), the exerciser the x2 and x4 cells and four of the five
    flip-flops that the others leave out.  Each flip-flop's Q_N is open; LVS's cross-reference
    check accepts a schematic pin without a layout partner only where every instance leaves it
    open (checks.open_everywhere).  Then the faults, each caught where it was planted.  Icarus,
    for each array: one wrong connection among its registers' D pins fails that array's
    vectors and no other's; in the exerciser, two inputs of one instance
    exchanged, for each of its Budl cell kinds in turn (the vectors reach every stage).  LVS
    fails when one budl_qmux_4 of the reference is a budl_qmux_2 (same pins and function, only
    the output stage's devices differ) and when one budl_d3lqmux_2 is a budl_d3lqmux_1."""
    run = signed_off_budl_block("dynamic")
    netlist, regs = run.results / "6_final.v", REGISTERS.of("dynamic")
    for array in DYNAMIC_ARRAYS:
        placed = placed_in(netlist, f"{array}.")
        registers = REGISTER_CELLS if array == "exerciser" else METAL1_FLIPFLOPS
        assert placed == set(orfs.ARRAY_CELLS[array]) | registers, f"{run.name}: array {array} places {placed}"
        wrong = wrong_connection(netlist, tmp_path / f"{array}_wrong.v", f"{array}.")
        sim = synth.simulate([wrong], tmp_path / f"sim_{array}", "dynamic", registers=regs)
        assert caught_by_its_own_vectors(sim, array), f"a wrong connection in {array}: {sim.summary}"
    assert set(EXERCISER_INPUTS) == set(orfs.ARRAY_CELLS["exerciser"])
    for cell, pins in EXERCISER_INPUTS.items():
        wrong = swapped_inputs(netlist, cell, pins, tmp_path / f"{cell}_swapped.v", "exerciser.")
        sim = synth.simulate([wrong], tmp_path / f"sim_{cell}", "dynamic", registers=regs)
        assert caught_by_its_own_vectors(sim, "exerciser"), f"{cell} with {pins} exchanged: {sim.summary}"
    reference = synth.BUILD / "signoff" / run.name / f"{run.top}.cdl"
    for cell, other in (("budl_qmux_4", "budl_qmux_2"), ("budl_d3lqmux_2", "budl_d3lqmux_1")):
        bad = wrong_drive(reference, run.top, cell, other, tmp_path / f"{cell}_as_{other}.cdl")
        assert not orfs.lvs(run.results / "6_final.gds", bad, run.top, tmp_path / f"lvs_{cell}").match, \
            f"a reference with one {cell} as {other} passed LVS"


@pytest.mark.long
@pytest.mark.usefixtures("orfs_cores")
def test_routed_kit_block_signs_off(tmp_path):
    """The static block on the shipped library through ORFS to the final GDS, the kit's DRC
    and LVS, the routed netlist in Icarus; then each check fails on a planted fault."""
    run = orfs.run_flow("static", "kit", VIEWS)
    assert_signed_off(run)
    sim = synth.simulate([wrong_connection(run.results / "6_final.v", tmp_path / "wrong.v")], tmp_path / "sim", "static")
    assert sim.summary.startswith("SARA FAIL"), f"a wrong connection passed Icarus: {sim.summary}"
    signoff = synth.BUILD / "signoff" / run.name
    bad_cdl = broken_cdl(signoff / f"{run.top}.cdl", run.top, tmp_path / "broken.cdl")
    assert not orfs.lvs(run.results / "6_final.gds", bad_cdl, run.top, tmp_path / "lvs").match, \
        "a CDL with a flip-flop's nets swapped passed LVS"
    bad_gds = metal1_sliver(run.results / "6_final.gds", run.top, tmp_path / "sliver.gds")
    assert checks.run_drc(bad_gds, run.top, tmp_path / "drc").total > 0, "a Metal1 sliver passed DRC"


@pytest.mark.long
@pytest.mark.usefixtures("orfs_cores")
def test_static_budl_block_signs_off(tmp_path):
    """The static block with Budl's cells signed off (signed_off_budl_block), and Icarus fails it
    with one wrong connection.  No fault is planted in its layout or in its LVS reference (the
    CDL that Budl's cells bring is never damaged here): the kit-only block's test shows the same
    DRC call failing on a Metal1 sliver in its final GDS and the same LVS call failing on its CDL
    with one kit flip-flop's first two nets swapped; the dynamic block's test shows LVS failing
    on a Budl cell of the wrong drive.  Damage to a Budl cell's CDL is planted at the cell's own
    LVS instead: a device's W or L a grid step off (D6, test_lvs_damage.py) and two ports
    swapped (D7, test_positional_lvs.py)."""
    run = signed_off_budl_block("static")
    sim = synth.simulate([wrong_connection(run.results / "6_final.v", tmp_path / "wrong.v")], tmp_path / "sim",
                         "static", registers=REGISTERS.of("static"))
    assert sim.summary.startswith("SARA FAIL"), f"a wrong connection passed Icarus: {sim.summary}"

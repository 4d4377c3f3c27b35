"""Sign-off of the flip-flops at schematic level (hand CDL, ngspice, tt):

- every mode against budl.ffspec.Behaviour: capture on the falling edge, scan
  shift, enable hold, asynchronous set/reset asserted and released in both clock
  phases and held across clock edges (and, for the set-reset cell, both at once);
  outputs at the rails at every sample and without glitches between samples
  that expect the same level;
- planted fault: D and SCD swapped in the scan-enable flip-flop and in each scan
  flip-flop laid out by its floorplan record must fail, in ngspice and in the
  kit's LVS of the built layout;
- the characteriser's criterion on one setup and one hold point, and the
  clock-to-Q target against the kit's sg13g2_sdfrbp_1 at the same load.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from budl import characterize as ch
from budl import build, ffcheck, ffspec, ffsim, liberty, netlist, sequential

REPO = Path(__file__).resolve().parents[2]
FLIPFLOPS = ffcheck.repo_flipflops(REPO / "cells")
CYCLES, SEED = 40, 1
STEP_NS, SLEW_NS = 0.5, 0.1


@pytest.fixture(scope="module")
def typ(tmp_path_factory):
    root = tmp_path_factory.mktemp("ff")
    return ch.conditions("typ"), ch.predriver_shapes("typ", str(root)), root


def coverage(ff: ffspec.FlipFlop, steps: list[dict[str, int]]) -> set[str]:
    """What a step sequence exercises, in words."""
    model, seen, prev = ffspec.Behaviour(ff), set(), None
    for state in steps:
        before = model.iq
        model.apply(state)
        if prev is not None:
            clear, preset = ff.async_active(state)
            if ff.clocked_on.eval(prev) == 0 and ff.clocked_on.eval(state) == 1:
                if clear or preset:
                    seen.add("active edge while set or reset holds")
                elif before is not None:
                    seen.add("capture that changes the state" if model.iq != before else "capture")
                    for p in ff.data_pins:
                        flipped = {**prev, p: 1 - prev[p], ff.iq: before, ff.iqn: 1 - before}
                        if ff.next_state.eval(flipped) != model.iq:
                            seen.add(f"{p} decides a capture")
            for p in ff.async_pins:
                if state[p] != prev[p]:
                    action = "release" if state[p] == ff.async_inactive()[p] else "assert"
                    seen.add(f"{action} {p} with {ff.clock}={state[ff.clock]}")
            if clear and preset:
                seen.add("set and reset together")
        prev = state
    return seen


def required(ff: ffspec.FlipFlop) -> set[str]:
    need = {"capture that changes the state", "active edge while set or reset holds"}
    need |= {f"{p} decides a capture" for p in ff.data_pins}
    need |= {f"{a} {p} with {ff.clock}={level}" for p in ff.async_pins for a in ("assert", "release") for level in (0, 1)}
    if ff.clear is not None and ff.preset is not None:
        need.add("set and reset together")
    return need


@pytest.mark.parametrize("path", FLIPFLOPS, ids=lambda p: p.stem)
def test_the_sequence_covers_every_mode(path):
    """The random sequence that this test and the extracted sign-off
    (tests/signoff/test_extracted.py) simulate exercises every mode of each cell."""
    ff = ffspec.from_cdl(path)
    steps = ffspec.random_steps(ff, CYCLES, SEED)
    assert required(ff) <= coverage(ff, steps), f"the sequence misses {required(ff) - coverage(ff, steps)}"


# In ngspice from the hand CDL: the two cells that hold every function between them (set
# with reset; scan with enable).  Every cell runs the same sequence after extraction, which
# is the sign-off; the schematic runs of all seven cost CI's two cores about 3 minutes more.
@pytest.mark.parametrize("path", [p for p in FLIPFLOPS if p.stem in ("budl_sdfbbn_1", "budl_sedfrbn_1")],
                         ids=lambda p: p.stem)
def test_every_mode_in_ngspice(path, typ):
    cond, shapes, root = typ
    ff = ffspec.from_cdl(path)
    steps = ffspec.random_steps(ff, CYCLES, SEED)
    run = ffsim.functional_steps(ff, steps, STEP_NS, SLEW_NS)
    assert ffsim.run_functional(ff, ffsim.cell_spec(ff, path), cond, shapes, run, root / ff.name) == []


def _scan_with_floorplan(path: Path) -> bool:
    cell = netlist.read(path)
    return "SCD" in cell.ports and bool(cell.columns)


# The scan-enable flip-flop, and each scan flip-flop whose floorplan its CDL carries (*.COLUMNS):
# a swap of D and SCD on the devices must fail in ngspice and in the kit's LVS of its layout.
SWAP_CELLS = ["budl_sedfrbn_1"] + [p.stem for p in FLIPFLOPS
                                    if p.stem != "budl_sedfrbn_1" and _scan_with_floorplan(p)]


def _swap_d_and_scd(cdl: Path, out_dir: Path) -> Path:
    """Deliberate test bug: a copy of cdl with the nets D and SCD swapped on
    every device card (lines starting with M) and in the floorplan record that
    names those devices' diffusion nets (*.COLUMNS, so that the copy still
    reads); the .SUBCKT line and the function lines are left as they are."""
    out = []
    for line in cdl.read_text().splitlines():
        if line.startswith(("M", "*.COLUMNS")):
            line = re.sub(r"\b(D|SCD)\b", lambda m: {"D": "SCD", "SCD": "D"}[m.group(1)], line)
        out.append(line)
    bad = out_dir / cdl.name
    bad.write_text("\n".join(out) + "\n")
    assert bad.read_text() != cdl.read_text(), f"{cdl}: no device on D or SCD"
    return bad


@pytest.mark.parametrize("name", SWAP_CELLS)
def test_d_and_scd_swapped_in_a_scan_flipflop_fail(name, tmp_path, typ):
    cond, shapes, root = typ
    bad = _swap_d_and_scd(build.cdl_path(name), tmp_path)
    ff = ffspec.from_cdl(bad)   # the function lines are untouched: the devices are wrong
    run = ffsim.functional_steps(ff, ffspec.random_steps(ff, CYCLES, SEED), STEP_NS, SLEW_NS)
    errors = ffsim.run_functional(ff, ffsim.cell_spec(ff, bad), cond, shapes, run, root / f"swapped_{name}")
    assert errors and all(f"{name}: Q" in e or f"{name}: Q_N" in e for e in errors)


@pytest.mark.parametrize("name", SWAP_CELLS)
def test_d_and_scd_swapped_in_a_scan_flipflop_fail_lvs(name, tmp_path):
    """The built layout against its hand CDL with D and SCD swapped on the
    devices: the kit's LVS must refuse it (and accept the CDL)."""
    from budl import checks
    gds = REPO / "build" / "gds" / f"{name}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} missing: run make cells first")
    cdl = build.cdl_path(name)
    bad = _swap_d_and_scd(cdl, tmp_path)
    assert checks.run_lvs(gds, cdl, name, tmp_path / "good").match
    assert not checks.run_lvs(gds, bad, name, tmp_path / "swapped").match


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_constraint_point_meets_its_criterion(kind, typ):
    """At the value found the criterion holds; 20 ps inside the limit it does not."""
    cond, shapes, root = typ
    cdl = str(REPO / "cells" / "budl_sdfrbn_1" / "budl_sdfrbn_1.cdl")
    ff = sequential.flipflop(cdl)
    job = sequential.ConstraintJob(cdl, ffsim.cell_spec(ff, cdl), cond, shapes, kind, "D", True,
                                   cond.slews[0], cond.slews[0], str(root / f"point_{kind}"))
    found = job.run()
    assert -0.3 < found["value"] < 0.5
    at, inside = job.margins([found["value"], found["value"] - 0.02], found["nominal"], 99)
    assert at >= 0 > inside


def test_clock_to_q_no_slower_than_the_kit(typ):
    """budl_sdfrbn_1 against sg13g2_sdfrbp_1 (the nearest shipped cell with as many
    functions), Q rise and fall at the kit's 0.0966 ns clock slew, every kit load."""
    cond, shapes, root = typ
    cdl = str(REPO / "cells" / "budl_sdfrbn_1" / "budl_sdfrbn_1.cdl")
    ff = sequential.flipflop(cdl)
    slew = cond.slews[1]
    job = sequential.OutputJob(cdl, ffsim.cell_spec(ff, cdl), cond, shapes, "CLK", slew, cond.loads,
                               str(root / "clock_to_q"))
    m = job.run()
    _, edges, _, _ = job.plan()
    kit = ch.kit_library(cond.kit_lib).get("cell", "sg13g2_sdfrbp_1").get("pin", "Q")
    arc = next(t for t in kit.all("timing") if t.attrs.get("timing_type") == "rising_edge" and "when" not in t.attrs)
    for e, (_, _, state) in enumerate(edges, 1):
        table = "cell_rise" if state else "cell_fall"
        ref = liberty.table_values(next(g for g in arc.groups if g.kind == table))[1]
        ours = [m[f"d{e}_{k}"] * 1e9 for k in range(len(cond.loads))]   # Q's instances come first
        assert all(o <= r for o, r in zip(ours, ref)), f"{table}: {ours} against the kit's {list(ref)}"

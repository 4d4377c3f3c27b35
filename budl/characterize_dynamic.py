"""NLDM characterisation of dynamic (precharged) cells: the planner, the
leakage runs and the collector that budl.characterize uses for a CellSpec
with a precharge condition.

Arcs come from budl.views.logic.dynamic_arcs, so that Liberty, Verilog and
the datasheet list the same ones.  Each (pin, side state) is one ArcJob per
slew that starts precharged, moves the inputs to the state, then lets the
pin rise (the evaluation: F rises) and fall again (a precharge arc when the
fall puts the cell into its precharge condition; otherwise F must stay high,
which the run checks, and only the input's charge is kept).  The cell only
supports evaluations on a rising input, as every precharge condition of the
form "inputs low" gives.

Leakage: a dynamic cell's state depends on its history (an evaluating state
holds q high through the keeper only if q was precharged first), so every
state is reached from the precharge state, as in use, and the supply
currents are averaged once they are static (budl.dynamic measured how long
that takes).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from budl import dynamic, liberty_dynamic
from budl.characterize import (GROUND, LeakageJob, START_EDGE_NS, START_NS, SUPPLY, ArcJob, CellSpec, CharacterizeError,
                               Conditions, Shape, _pwl, _run_dir, _sdf_cond, _when, add_input_charges,
                               drive_loads, input_pins, internal_energy, job_loads, table_arrays)
from budl.spice import simulate
from budl.views import logic

STATIC_NS = dynamic.STATIC_PHASE * 1e9    # dwell before the currents count as leakage
WINDOW_NS = dynamic.STATIC_WINDOW * 1e9   # and the window they are averaged over
STATIC_TMAX_NS = 10.0


def cell_arcs(spec: CellSpec, output: str) -> list[logic.DynamicArc]:
    arcs = logic.dynamic_arcs(spec.function(output), list(spec.inputs), dict(spec.precharge))
    falling = [a.pin for a in arcs if not a.rises_with_pin]
    if falling:
        raise CharacterizeError(f"{spec.name}: {output} evaluates on a falling {falling[0]}; only "
                                f"rising evaluations are supported (precharge conditions of low inputs)")
    return arcs


def arc_job(spec: CellSpec, cond: Conditions, shapes: tuple[Shape, Shape], output: str,
            arc: logic.DynamicArc, slew: float, loads: tuple[float, ...], run_dir: str) -> ArcJob:
    return ArcJob(spec, cond, shapes, arc.pin, output, arc.state, True, slew, loads, run_dir,
                  precharge=spec.precharge, edge2_arc=arc.precharges)


def plan_dynamic(spec: CellSpec, cond: Conditions, shapes: tuple[Shape, Shape], root: Path,
                 slews=None, loads=None) -> list:
    slews = cond.slews if slews is None else tuple(slews)
    loads = drive_loads(cond, spec.name) if loads is None else tuple(loads)
    jobs: list = [DynamicLeakageJob(spec, cond, _run_dir(root, cond, spec, "leakage"))]
    for out in spec.outputs:
        for arc in cell_arcs(spec, out):
            tag = "".join(f"{p}{v}" for p, v in arc.state)
            jobs += [arc_job(spec, cond, shapes, out, arc, slew, loads, _run_dir(root, cond, spec, arc.pin, out, tag,
                                                                                  f"s{i}"))
                     for i, slew in enumerate(slews)]
    return jobs


@dataclass(frozen=True)
class DynamicLeakageJob(LeakageJob):
    """Static power of every input state, each reached from the precharge
    state (one instance per state).  VDD and the sources holding inputs high
    both count, as for static cells."""

    def run(self) -> dict[str, float]:
        c, spec = self.cond, self.spec
        v, end = c.voltage, START_NS + STATIC_NS
        precharge = dict(spec.precharge)
        lines = [f".temp {c.temperature}", ".option abstol=1e-16 gmin=1e-18", spec.subckt.rstrip()]
        for k, state in enumerate(self.states()):
            # One source per kind of input wave: held low (ground), held high,
            # rising out of precharge, falling out of precharge.
            waves = {(0, 1): f"rise_{k}", (1, 1): f"hi_{k}", (1, 0): f"fall_{k}"}
            nets = {SUPPLY: f"vdd_{k}", GROUND: "0"}
            nets.update({p: waves.get((precharge.get(p, lv), lv), "0") for p, lv in state.items()})
            nodes = [nets.get(p, f"{p.lower()}_open_{k}") for p in spec.ports]
            for (first, last), net in waves.items():
                points = [(0.0, first * v), (START_NS, first * v), (START_NS + START_EDGE_NS, last * v)]
                lines.append(f"v{net} {net} 0 {_pwl(points)}")
            lines += [f"vdd_{k} vdd_{k} 0 {v}", f"x_{k} {' '.join(nodes)} {spec.name}"]
            lines += [f".measure tran {name}_{k} avg i(v{name}_{k}) from={end - WINDOW_NS:.6g}n to={end:.6g}n"
                      for name in ("dd", "hi", "rise")]
        lines.append(f".tran 1n {end:.6g}n 0 {STATIC_TMAX_NS:g}n")
        return simulate("\n".join(lines), self.run_dir, c.mos, name="leakage")


def collect_dynamic(spec: CellSpec, cond: Conditions, jobs: list, results: dict) -> liberty_dynamic.DynamicCellData:
    v = cond.voltage
    derate = cond.pct("slew_derate_from_library")
    precharge = dict(spec.precharge)
    effective = {o: logic.effective_function(spec.function(o), list(spec.inputs), precharge) for o in spec.outputs}
    arcs: dict[tuple, dict] = {}
    caps: dict[str, dict[str, list[float]]] = {p: {"rise": [], "fall": []} for p in spec.inputs}
    leakage: list[tuple[str, float]] = []
    for job in jobs:
        m = results[job]
        if isinstance(job, DynamicLeakageJob):
            for k, state in enumerate(job.states()):
                outs = {o: f.eval(state) for o, f in effective.items()}
                supplies = sum(m[f"{name}_{k}"] for name in ("dd", "hi", "rise"))
                leakage.append((_when(list(state.items()) + list(outs.items())), -supplies * v * 1e12))
            continue
        add_input_charges(caps, job, m)
        kinds = [(liberty_dynamic.EVALUATION, 1)] + ([(liberty_dynamic.PRECHARGE, 2)] if job.edge2_arc else [])
        for kind, e in kinds:
            tabs = arcs.setdefault((job.output, job.pin, kind, job.state), {})
            delay, slew = liberty_dynamic.EDGE_TABLES[kind]
            tabs.setdefault(delay, {})[job.slew] = [m[f"d{e}_{k}"] * 1e9 for k in range(len(job.loads))]
            tabs.setdefault(slew, {})[job.slew] = [m[f"s{e}_{k}"] * 1e9 / derate for k in range(len(job.loads))]
            tabs.setdefault(liberty_dynamic.EDGE_POWER[kind], {})[job.slew] = [
                internal_energy(m, e, k, c, v) for k, c in enumerate(job.loads)]
    outputs = []
    for out in spec.outputs:
        out_arcs = []
        for pin in spec.inputs:
            for kind in (liberty_dynamic.EVALUATION, liberty_dynamic.PRECHARGE):
                mine = [(key[3], table_arrays(tabs)) for key, tabs in arcs.items() if key[:3] == (out, pin, kind)]
                if not mine:
                    continue
                out_arcs += [liberty_dynamic.EdgeArc(pin, kind, "positive_unate", _when(state), _sdf_cond(state), t)
                             for state, t in mine]
                # The default arc (no `when`) bounds every state: worst value point by point.
                worst = {name: np.max([t[name] for _, t in mine], axis=0) for name in mine[0][1]}
                out_arcs.append(liberty_dynamic.EdgeArc(pin, kind, "positive_unate", None, None, worst))
        outputs.append(liberty_dynamic.DynamicOutputPin(out, str(effective[out]), out_arcs))
    return liberty_dynamic.DynamicCellData(spec.name, spec.area, logic.precharge_text(precharge), leakage,
                                           input_pins(spec, caps), outputs,
                                           job_loads([j for j in jobs if isinstance(j, ArcJob)]))

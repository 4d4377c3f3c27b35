"""ngspice decks for flip-flops: several instances, each with its own input waveforms.

    inst = Instance(waves={"CLK": Wave(1, [Edge(1.0, False, 0.1)]), ...}, loads={"Q": 0.01})
    text = deck(spec, cond, shapes, [inst, ...], stop_ns, measures)
    node("Q", 0) -> "q_0"  (what a .measure names)

Every edge has the shape of budl.characterize's pre-driver stretched to
its Liberty slew, with its 50 % point at the given time, so that constraint
and delay times are measured between 50 % points as in the kit's Liberty.
Each instance has its own supplies (vdd_k, vss_k), so supply charge can be
measured per instance, and the pins it does not drive are left open.

Functional runs: `functional_steps()` turns a list of input states into
waveforms, sample times and the outputs budl.ffspec.Behaviour expects, and
`run_functional()` compares ngspice with them.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from budl import ffspec
from budl.characterize import MIN_PWL_STEP_NS, SUPPLY, GROUND, CellSpec, Conditions, Shape
from budl.spice import cdl_to_ngspice, simulate, subckt_ports

TMAX_NS = 0.005           # .tran maximum step of functional runs
SAMPLE_BEFORE_NS = 0.02   # outputs are sampled this long before the next change
LOGIC_MARGIN = 0.2        # a level within 20 % of a rail counts as that rail


@dataclass(frozen=True)
class Edge:
    t50: float     # ns, time of the 50 % crossing
    rising: bool
    slew: float    # ns, Liberty slew (threshold to threshold, before derating)


@dataclass
class Wave:
    initial: int
    edges: list[Edge] = field(default_factory=list)

    def level_at(self, t: float) -> int:
        level = self.initial
        for e in self.edges:
            if e.t50 <= t:
                level = int(e.rising)
        return level


@dataclass
class Instance:
    waves: dict[str, Wave]
    loads: dict[str, float] = field(default_factory=dict)  # output -> pF


def cell_spec(ff: ffspec.FlipFlop, cdl: str | Path, spice: str | Path | None = None,
              area: float | None = None) -> CellSpec:
    """The characteriser's CellSpec of a flip-flop: pins from its CDL, devices from
    `spice` (an extracted netlist) or the CDL.  The output functions name the
    state, so they are kept as text and never evaluated as combinational logic."""
    source = Path(spice) if spice else Path(cdl)
    text = source.read_text()
    ports = tuple(subckt_ports(text, ff.name, str(source)))
    for pin in ff.inputs + list(ff.outputs) + [SUPPLY, GROUND]:
        if pin not in ports:
            raise ffspec.FFError(f"{source}: pin {pin} of {ff.name} is not a port of its .subckt")
    return CellSpec(name=ff.name, subckt=cdl_to_ngspice(text, ff.name, str(source)), ports=ports,
                    inputs=tuple(ff.inputs), functions=tuple((o, str(f)) for o, f in ff.outputs.items()), area=area)


def node(pin: str, k: int) -> str:
    return f"{pin.lower()}_{k}"


def edge_points(e: Edge, shapes: tuple[Shape, Shape], cond: Conditions) -> tuple[np.ndarray, np.ndarray]:
    """(times in ns, progress 0..1) of one edge."""
    shape = shapes[0] if e.rising else shapes[1]
    unit = e.slew * cond.pct("slew_derate_from_library")
    return e.t50 + np.array(shape.u) * unit, np.array(shape.v)


def pwl(wave: Wave, shapes: tuple[Shape, Shape], cond: Conditions) -> str:
    """The wave as a PWL source.  Edges are superposed (each adds its progress,
    rising +1, falling -1), so a pulse narrower than its edges' tails is a
    truncated pulse rather than an error; edges must alternate in direction."""
    edges = sorted(wave.edges, key=lambda e: e.t50)
    level = wave.initial
    for e in edges:
        if int(e.rising) == level:
            raise ValueError(f"edge at {e.t50:g} ns does not change the level {level}")
        level = int(e.rising)
    curves = [edge_points(e, shapes, cond) for e in edges]
    times = np.unique(np.concatenate([[0.0]] + [t for t, _ in curves]))
    times = times[times >= 0]
    value = np.full(times.shape, float(wave.initial))
    for e, (t, p) in zip(edges, curves):
        value += (1 if e.rising else -1) * np.interp(times, t, p, left=0.0, right=1.0)
    points = []
    for t, x in zip(times, np.clip(value, 0.0, 1.0)):
        # A near-vertical PWL segment makes ngspice's time step collapse.
        if not points or t - points[-1][0] >= MIN_PWL_STEP_NS:
            points.append((t, x))
    v = cond.voltage
    return "pwl(" + " ".join(f"{t:.9g}n {x * v:.6g}" for t, x in points) + ")"


def deck(spec: CellSpec, cond: Conditions, shapes: tuple[Shape, Shape], instances: list[Instance],
         stop_ns: float, measures: list[str], tmax_ns: float = TMAX_NS, options: str = "") -> str:
    lines = [f".temp {cond.temperature}", spec.subckt.rstrip()]
    if options:
        lines.append(options)
    for k, inst in enumerate(instances):
        nets = {SUPPLY: f"vdd_{k}", GROUND: f"vss_{k}"}
        nets.update({p: node(p, k) for p in spec.inputs + spec.outputs})
        lines += [f"vdd_{k} vdd_{k} 0 {cond.voltage}", f"vss_{k} vss_{k} 0 0",
                  f"x_{k} {' '.join(nets.get(p, f'{p.lower()}_open_{k}') for p in spec.ports)} {spec.name}"]
        missing = [p for p in spec.inputs if p not in inst.waves]
        if missing:
            raise ValueError(f"{spec.name} instance {k}: no waveform for {', '.join(missing)}")
        for pin, wave in inst.waves.items():
            lines.append(f"v{node(pin, k)} {node(pin, k)} 0 {pwl(wave, shapes, cond)}")
        for out, load in inst.loads.items():
            lines.append(f"cl_{node(out, k)} {node(out, k)} 0 {load:.6g}p")
    # Print step = maximum step: a 1 ps print step made a 50 ns clock-to-output run of an
    # extracted flip-flop 7.6 times slower, with every measure the same to the last digit.
    lines.append(f".tran {tmax_ns:.3g}n {stop_ns:.6g}n 0 {tmax_ns:.3g}n")
    return "\n".join(lines + measures) + "\n"


# ----------------------------------------------------------------- functional

@dataclass
class Functional:
    instance: Instance
    samples: list[float]                         # ns
    expected: list[dict[str, int | None]]        # outputs at each sample
    states: list[dict[str, int]]                 # inputs at each sample


def functional_steps(ff: ffspec.FlipFlop, steps: list[dict[str, int]], step_ns: float, slew: float,
                     load: float = 0.005) -> Functional:
    """Input state i applies at (i + 1) * step_ns; outputs are sampled just before each next step."""
    waves = {p: Wave(steps[0][p]) for p in ff.inputs}
    model = ffspec.Behaviour(ff)
    samples, expected = [], []
    prev = steps[0]
    for i, state in enumerate(steps):
        t = (i + 1) * step_ns
        for p in ff.inputs:
            if i and state[p] != prev[p]:
                waves[p].edges.append(Edge(t, bool(state[p]), slew))
        expected.append(model.apply(state))
        samples.append(t + step_ns - SAMPLE_BEFORE_NS)
        prev = state
    return Functional(Instance(waves, {o: load for o in ff.outputs}), samples, expected, steps)


def run_functional(ff: ffspec.FlipFlop, spec: CellSpec, cond: Conditions, shapes: tuple[Shape, Shape],
                   run: Functional, run_dir: str | Path, name: str = "functional") -> list[str]:
    """Simulate one functional program; return the mismatches (empty when all agree).

    Each output must be at the expected rail at every sample and, between two
    samples that expect the same level, must not leave that rail on the way
    (a glitch, e.g. at a clock edge while a set or reset holds the state)."""
    measures = []
    for j, t in enumerate(run.samples):
        for o, out in enumerate(spec.outputs):
            y = f"v({node(out, 0)})"
            measures.append(f".measure tran s{j}_{o} find {y} at={t:.6g}n")
            if j:
                span = f"from={run.samples[j - 1]:.6g}n to={t:.6g}n"
                measures += [f".measure tran hi{j}_{o} max {y} {span}", f".measure tran lo{j}_{o} min {y} {span}"]
    text = deck(spec, cond, shapes, [run.instance], run.samples[-1] + SAMPLE_BEFORE_NS, measures)
    m = simulate(text, run_dir, cond.mos, name=name)
    v = cond.voltage
    errors = []
    for j, (t, want) in enumerate(zip(run.samples, run.expected)):
        state = " ".join(f"{p}={run.states[j][p]}" for p in ff.inputs)
        for o, out in enumerate(spec.outputs):
            got = m[f"s{j}_{o}"]
            level = 1 if got > (1 - LOGIC_MARGIN) * v else 0 if got < LOGIC_MARGIN * v else None
            if want[out] is not None and level != want[out]:
                errors.append(f"{spec.name}: {out} = {got:.3f} V at {t:.3f} ns, expected {want[out]} "
                              f"(step {j}: {state})")
            elif j and want[out] is not None and run.expected[j - 1][out] == want[out]:
                worst = m[f"lo{j}_{o}"] if want[out] else m[f"hi{j}_{o}"]
                if abs(worst - want[out] * v) > LOGIC_MARGIN * v:
                    errors.append(f"{spec.name}: {out} glitches to {worst:.3f} V between {run.samples[j - 1]:.3f} "
                                  f"and {t:.3f} ns while it should stay {want[out]} (step {j}: {state})")
    return errors


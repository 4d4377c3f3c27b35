"""Pass marks of the dynamic qmux cells (specification rows M1-M3), run with ngspice.

    result = full_rail_mark(subckt_file, "tt", run_dir)
    result.passed, result.numbers

Every bench takes any subcircuit file, schematic CDL or extracted netlist:
the instance line follows that file's .subckt port order.  What the cell is
meant to do (its function, which inputs precharge it, its port directions)
comes from the hand CDL of the same name under cells/, because extracted
netlists carry no *.PININFO or *.FUNCTION.

The dynamic node q is found by structure, not by name (extractors rename
internal nets): it is the gate net of the output inverter, i.e. of the nMOS
that joins the output to VSS.

Marks (thresholds as fractions of the corner's VDD; rows M1-M3 of the
specification set no band (M2 sets the 1 us), so the bands below are the project's):
- full rail (M1): q >= 98 % at the end of every precharge; F within 2 % of its
  expected rail at the end of every precharge and every evaluation, for every
  combination of the held inputs and the precharging inputs.
- keeper hold (M2): in every evaluating state whose output is 0, for 1 us:
  q never below 95 % (the droop band), F never above 2 %, and from
  10 ns after the edge on |q - VDD| <= 1 %.  The 1 % restore band is the one
  that catches a missing keeper: the edge that starts evaluation kicks q
  some 55-85 mV above VDD through the precharge pMOS's gate overlap, and only
  a working keeper pulls q back to VDD (to within 0.1 mV in a few ns); a
  floating q stays off VDD by tens of mV for the whole microsecond, often
  above VDD where a droop-only band cannot see it.
- no crowbar (M3): in every settled static state of the same cycles, the VDD
  current is at most twice the leakage of the reference netlist (default: the
  cell's hand CDL; never the measured file itself) in that state.  A D3L cell has no state where pull-up and
  pull-down both conduct (the precharging inputs are literals of the
  pull-down's product terms), so any excess over leakage is a fault.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from budl import netlist, spice

CELLS_DIR = Path(__file__).resolve().parent.parent / "cells"


def _precharge_inputs() -> dict[str, tuple[str, ...]]:
    """Inputs that are all low while a cell precharges (Rafati et al. Figs. 6-8),
    from the *.PRECHARGE line of every hand CDL under cells/ that has one."""
    cells = (netlist.read(path) for path in sorted(CELLS_DIR.glob("*/*.cdl")))
    return {c.name: tuple(c.precharge) for c in cells if c.precharge}


PRECHARGE_INPUTS = _precharge_inputs()

FULL_RAIL = 0.02
HOLD_DROOP = 0.05
HOLD_RESTORE = 0.01
HOLD_SETTLE = 10e-9
HOLD_TIME = 1e-6
CROWBAR_FACTOR = 2.0

EDGE = 50e-12          # input transition time (0-100 %)
HELD_DELAY = 1e-9      # held inputs change this long after a precharge begins
PHASE = 10e-9          # length of each precharge and evaluation phase (full-rail mark)
# Static currents settle slowly: a node left charging through a device that
# slides into subthreshold carries ~C*n*kT/q / t (a few nA after 10 ns for
# 1 fF), far above leakage (~0.1 nA at tt).  After 10 us it is within 5 % of
# the 100 us value, so the crowbar mark dwells 10 us and averages the last 2.
STATIC_PHASE = 10e-6
STATIC_WINDOW = 2e-6
LOAD = 10e-15


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    temp: float
    vdd: float


CORNERS = {"tt": Corner("tt", "tt", 25.0, 1.2), "ss": Corner("ss", "ss", 125.0, 1.08)}


@dataclass
class MarkResult:
    mark: str
    cell: str
    corner: str
    passed: bool
    numbers: dict[str, float]
    failures: list[str] = field(default_factory=list)
    per_state: dict[str, dict[str, float]] = field(default_factory=dict)

    def __str__(self) -> str:
        head = f"{self.mark} {self.cell} {self.corner}: {'pass' if self.passed else 'FAIL'}"
        nums = ", ".join(f"{k}={v:.4g}" for k, v in self.numbers.items())
        return "\n  ".join([f"{head} ({nums})"] + self.failures[:8])


@dataclass
class DynamicCell:
    """What the hand CDL says the cell is, plus the netlist under test."""
    name: str
    inputs: list[str]
    output: str
    function: str
    precharge_inputs: tuple[str, ...]
    subckt_text: str      # ngspice-ready .subckt of the netlist under test
    ports: list[str]      # its port order
    q_net: str

    @property
    def held_inputs(self) -> list[str]:
        return [p for p in self.inputs if p not in self.precharge_inputs]

    def output_value(self, levels: dict[str, int]) -> int:
        """Expected F: precharged (0) unless some precharging input is high."""
        if not any(levels[p] for p in self.precharge_inputs):
            return 0
        return int(eval_function(self.function, levels))


def eval_function(expr: str, levels: dict[str, int]) -> bool:
    """Evaluate a *.FUNCTION expression (&, |, !, parentheses, port names)."""
    if not re.fullmatch(r"[\w\s&|!()]+", expr):
        raise ValueError(f"function '{expr}' uses operators other than & | ! ( )")
    py = expr.replace("&", " and ").replace("|", " or ").replace("!", " not ")
    return bool(eval(py, {"__builtins__": {}}, {k: bool(v) for k, v in levels.items()}))


def hand_cdl(cell: str) -> Path:
    return CELLS_DIR / cell / f"{cell}.cdl"


def mos_devices(subckt_text: str) -> list[tuple[str, str, str, str, str]]:
    """(name, drain, gate, source, model) of every kit MOS card."""
    out = []
    for _, line in spice.logical_lines(subckt_text):
        words = line.split()
        if words and words[0][0] in "XxMm" and len(words) >= 6 and words[5] in spice.KIT_MOS_MODELS:
            out.append((words[0], words[1], words[2], words[3], words[5]))
    return out


def keeper_device(cell: netlist.Cell) -> netlist.Device:
    """The keeper of a hand CDL: the pMOS gated by the output between VDD and q."""
    output = cell.outputs[0]
    inverter = [d for d in cell.devices if d.kind == "n" and d.g != output and {d.d, d.s} == {output, "VSS"}]
    q = inverter[0].g if len(inverter) == 1 else None
    keepers = [d for d in cell.devices if d.kind == "p" and d.g == output and {d.d, d.s} == {q, "VDD"}]
    if len(keepers) != 1:
        raise spice.SimulationError(f"{cell.path}:{cell.line}: expected one keeper pMOS (gate {output}, "
                                    f"between VDD and q), found {len(keepers)}")
    return keepers[0]


def find_q(subckt_text: str, output: str, where: str) -> str:
    """Gate net of the nMOS joining the output to VSS (the output inverter)."""
    gates = {g for _, d, g, s, model in mos_devices(subckt_text)
             if model == "sg13_lv_nmos" and {d, s} == {output, "VSS"}}
    if len(gates) != 1:
        raise spice.SimulationError(f"{where}: cannot find the output inverter on {output} "
                                    f"(nMOS gates between {output} and VSS: {sorted(gates) or 'none'})")
    return gates.pop()


def load_cell(subckt_file: str | Path, cell: str | None = None) -> DynamicCell:
    """The netlist under test (any subcircuit file) with its cell's intent."""
    subckt_file = Path(subckt_file)
    text = subckt_file.read_text()
    if cell is None:
        names = re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)
        known = [n for n in names if n in PRECHARGE_INPUTS]
        if len(known) != 1:
            raise spice.SimulationError(f"{subckt_file}: expected one dynamic qmux subckt, found {names}")
        cell = known[0]
    if cell not in PRECHARGE_INPUTS:
        raise spice.SimulationError(f"{subckt_file}: {cell} is not a dynamic qmux cell")
    intent = netlist.read(hand_cdl(cell))
    if len(intent.outputs) != 1 or intent.outputs[0] not in intent.functions:
        raise spice.SimulationError(f"{intent.path}:{intent.line}: needs one output with a *.FUNCTION")
    output = intent.outputs[0]
    ports = spice.subckt_ports(text, cell, str(subckt_file))
    if sorted(ports) != sorted(intent.ports):
        raise spice.SimulationError(f"{subckt_file}: ports {ports} differ from {intent.path}'s {intent.ports}")
    body = spice.cdl_to_ngspice(text, cell, str(subckt_file))
    return DynamicCell(cell, intent.inputs, output, intent.functions[output], PRECHARGE_INPUTS[cell],
                       body, ports, find_q(body, output, str(subckt_file)))


class Schedule:
    """Input waveforms built from level changes, written as PWL sources."""

    def __init__(self, inputs: list[str], start: dict[str, int]):
        self.points = {p: [(0.0, start[p])] for p in inputs}

    def set(self, t: float, levels: dict[str, int]) -> None:
        for port, level in levels.items():
            pts = self.points[port]
            if pts[-1][1] != level:
                pts.append((t, pts[-1][1]))
                pts.append((t + EDGE, level))

    def sources(self, vdd: float) -> str:
        lines = []
        for port, pts in self.points.items():
            pairs = " ".join(f"{t:.12g} {v * vdd:.4g}" for t, v in pts)
            lines.append(f"V{port} {port} 0 PWL({pairs})")
        return "\n".join(lines)


def instance_line(name: str, cell: str, ports: list[str], nets: dict[str, str]) -> str:
    """An X card in the subcircuit's own port order; VSS is ground."""
    missing = [p for p in ports if p not in nets]
    if missing:
        raise spice.SimulationError(f"instance {name} of {cell}: no net for port(s) {', '.join(missing)}")
    return " ".join([name] + ["0" if nets[p] == "VSS" else nets[p] for p in ports] + [cell])


def deck(cell: DynamicCell, corner: Corner, schedule: Schedule, tstop: float, measures: list[str],
         tmax: float = 50e-12) -> str:
    """Cell instance (port order from its .subckt), supplies, load, stimulus."""
    instance = instance_line("X1", cell.name, cell.ports, {p: p for p in cell.ports})
    return "\n".join([
        f".temp {corner.temp}",
        ".option abstol=1e-15",  # leakage currents are pA: the default 1 pA would blur them
        cell.subckt_text.rstrip(),
        instance,
        f"VVDD VDD 0 {corner.vdd}",
        f"CL {cell.output} 0 {LOAD}",
        schedule.sources(corner.vdd),
        f".tran 10p {tstop:.12g} 0 {tmax:.3g}",
        *measures,
    ]) + "\n"


def _levels(names, values) -> dict[str, int]:
    return dict(zip(names, values))


@dataclass
class Phase:
    label: str
    levels: dict[str, int]
    precharge: bool
    end: float


def cycles(cell: DynamicCell, phase: float) -> tuple[Schedule, list[Phase]]:
    """Every held-input state, each followed by every precharging-input state.

    A cycle: the precharging inputs fall (precharge), the held inputs take
    their new values 1 ns later, then the precharging inputs take theirs
    (evaluation).  Together the phases visit every input state of both.
    """
    held, pre = cell.held_inputs, list(cell.precharge_inputs)
    first = {**_levels(pre, [0] * len(pre)), **_levels(held, [0] * len(held))}
    schedule, phases, t = Schedule(cell.inputs, first), [], 0.0
    for h in itertools.product((0, 1), repeat=len(held)):
        for p in itertools.product((0, 1), repeat=len(pre)):
            hl, pl = _levels(held, h), _levels(pre, p)
            schedule.set(t, _levels(pre, [0] * len(pre)))
            schedule.set(t + HELD_DELAY, hl)
            tag = "".join(f"{k}={v}" for k, v in hl.items())
            phases.append(Phase(f"pre {tag}", {**hl, **_levels(pre, [0] * len(pre))}, True, t + phase))
            schedule.set(t + phase, pl)
            phases.append(Phase(f"eval {tag} {''.join(f'{k}={v}' for k, v in pl.items())}",
                                {**hl, **pl}, False, t + 2 * phase))
            t += 2 * phase
    return schedule, phases


def _run_cycles(cell: DynamicCell, corner: Corner, run_dir: Path, name: str,
                static: bool = False) -> tuple[list[Phase], dict]:
    """Run the cycles; static=True dwells long enough for currents to be leakage."""
    phase, window, tmax = (STATIC_PHASE, STATIC_WINDOW, 10e-9) if static else (PHASE, PHASE / 5, 50e-12)
    schedule, phases = cycles(cell, phase)
    q = f"v(x1.{cell.q_net})"
    meas = []
    for i, ph in enumerate(phases):
        at = ph.end - 10e-12
        meas += [f".meas tran q{i} find {q} at={at:.12g}",
                 f".meas tran f{i} find v({cell.output}) at={at:.12g}",
                 f".meas tran i{i} avg i(VVDD) from={ph.end - window:.12g} to={ph.end:.12g}"]
    text = deck(cell, corner, schedule, phases[-1].end, meas, tmax)
    return phases, spice.simulate(text, run_dir, corner.mos, name=name)


def _corner(corner: str) -> Corner:
    if corner not in CORNERS:
        raise ValueError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    return CORNERS[corner]


def full_rail_mark(subckt_file, corner: str, run_dir, cell: str | None = None) -> MarkResult:
    c, dut = _corner(corner), load_cell(subckt_file, cell)
    phases, m = _run_cycles(dut, c, Path(run_dir), f"{dut.name}_rail_{corner}")
    worst_q, worst_f, failures = c.vdd, 0.0, []
    for i, ph in enumerate(phases):
        f_target = dut.output_value(ph.levels) * c.vdd
        f_err = abs(m[f"f{i}"] - f_target)
        worst_f = max(worst_f, f_err)
        if f_err > FULL_RAIL * c.vdd:
            failures.append(f"{ph.label}: F = {m[f'f{i}']:.4f} V, expected {f_target:.2f} V")
        if ph.precharge:
            worst_q = min(worst_q, m[f"q{i}"])
            if m[f"q{i}"] < (1 - FULL_RAIL) * c.vdd:
                failures.append(f"{ph.label}: q = {m[f'q{i}']:.4f} V at the end of precharge")
    return MarkResult("full rail", dut.name, corner, not failures,
                      {"vdd": c.vdd, "q_min_precharged_V": worst_q, "F_worst_error_V": worst_f,
                       "phases": len(phases)}, failures)


def hold_states(cell: DynamicCell) -> list[dict[str, int]]:
    """Evaluating states whose output stays precharged: q is held by the keeper alone."""
    out = []
    for values in itertools.product((0, 1), repeat=len(cell.inputs)):
        levels = _levels(cell.inputs, values)
        if any(levels[p] for p in cell.precharge_inputs) and cell.output_value(levels) == 0:
            out.append(levels)
    return out


def keeper_hold_mark(subckt_file, corner: str, run_dir, cell: str | None = None) -> MarkResult:
    c, dut = _corner(corner), load_cell(subckt_file, cell)
    states = hold_states(dut)
    pre = {p: 0 for p in dut.precharge_inputs}
    schedule = Schedule(dut.inputs, {**states[0], **pre})
    q, f, t, meas, starts = f"v(x1.{dut.q_net})", f"v({dut.output})", 0.0, [], []
    for i, levels in enumerate(states):
        schedule.set(t, pre)
        schedule.set(t + HELD_DELAY, {k: v for k, v in levels.items() if k not in pre})
        start = t + PHASE
        schedule.set(start, {p: levels[p] for p in pre})
        end = start + HOLD_TIME
        meas += [f".meas tran qmin{i} min {q} from={start:.12g} to={end:.12g}",
                 f".meas tran qlo{i} min {q} from={start + HOLD_SETTLE:.12g} to={end:.12g}",
                 f".meas tran qhi{i} max {q} from={start + HOLD_SETTLE:.12g} to={end:.12g}",
                 f".meas tran qend{i} find {q} at={end - 1e-9:.12g}",
                 f".meas tran fmax{i} max {f} from={start:.12g} to={end:.12g}"]
        starts.append(start)
        t = end
    m = spice.simulate(deck(dut, c, schedule, t, meas, tmax=1e-9), Path(run_dir),
                       c.mos, name=f"{dut.name}_hold_{corner}")
    failures, droop, offset, fmax, per_state = [], 0.0, 0.0, 0.0, {}
    for i, levels in enumerate(states):
        tag = " ".join(f"{k}={v}" for k, v in levels.items())
        d = c.vdd - m[f"qmin{i}"]
        o = max(m[f"qhi{i}"] - c.vdd, c.vdd - m[f"qlo{i}"])
        per_state[tag] = {"q_droop_mV": d * 1e3, "q_offset_after_settle_mV": o * 1e3,
                          "q_end_minus_vdd_mV": (m[f"qend{i}"] - c.vdd) * 1e3, "F_max_mV": m[f"fmax{i}"] * 1e3}
        droop, offset, fmax = max(droop, d), max(offset, o), max(fmax, m[f"fmax{i}"])
        if d > HOLD_DROOP * c.vdd:
            failures.append(f"{tag}: q droops {d * 1e3:.1f} mV (limit {HOLD_DROOP * c.vdd * 1e3:.0f} mV)")
        if o > HOLD_RESTORE * c.vdd:
            failures.append(f"{tag}: q is {o * 1e3:.1f} mV off VDD after {HOLD_SETTLE * 1e9:.0f} ns "
                            f"(limit {HOLD_RESTORE * c.vdd * 1e3:.1f} mV): not held by a keeper")
        if m[f"fmax{i}"] > FULL_RAIL * c.vdd:
            failures.append(f"{tag}: F rises to {m[f'fmax{i}']:.4f} V")
    return MarkResult("keeper hold", dut.name, corner, not failures,
                      {"vdd": c.vdd, "q_droop_mV": droop * 1e3, "q_offset_after_settle_mV": offset * 1e3,
                       "F_max_mV": fmax * 1e3, "states": len(states)}, failures, per_state)


def crowbar_mark(subckt_file, corner: str, run_dir, reference=None, cell: str | None = None) -> MarkResult:
    """Settled VDD current of every phase against the reference netlist's leakage.

    The reference (default: the cell's hand CDL) must be another file than the
    one measured: against itself the ratio is 1 whatever the netlist does."""
    return crowbar_marks([subckt_file], corner, run_dir, reference, cell)[0]


def crowbar_marks(subckt_files: list, corner: str, run_dir, reference=None,
                  cell: str | None = None) -> list[MarkResult]:
    """crowbar_mark of each file (netlists of one cell) against one run of the reference."""
    c, duts = _corner(corner), [load_cell(f, cell) for f in subckt_files]
    name, run_dir = duts[0].name, Path(run_dir)
    reference = Path(reference or hand_cdl(name))
    for f, dut in zip(subckt_files, duts):
        if dut.name != name:
            raise ValueError(f"{f}: cell {dut.name}, not {name} as the other netlists of the crowbar mark")
        if reference.resolve() == Path(f).resolve():
            raise ValueError(f"{f}: the crowbar mark needs a reference netlist other than the one it measures")
    _, r = _run_cycles(load_cell(reference, name), c, run_dir, f"{name}_leakage_{corner}", static=True)
    results = []
    for k, dut in enumerate(duts):
        phases, m = _run_cycles(dut, c, run_dir, f"{name}_crowbar_{corner}_{k}", static=True)
        failures, worst, worst_label = [], 0.0, ""
        for i, ph in enumerate(phases):
            idd, leak = -m[f"i{i}"], abs(r[f"i{i}"])
            ratio = idd / leak if leak > 0 else float("inf")
            if ratio > worst:
                worst, worst_label = ratio, ph.label
            if idd > CROWBAR_FACTOR * leak:
                failures.append(f"{ph.label}: IDD {idd * 1e9:.3f} nA > {CROWBAR_FACTOR:g} x leakage {leak * 1e9:.3f} nA")
        leaks = [abs(r[f"i{i}"]) for i in range(len(phases))]
        results.append(MarkResult("no crowbar", name, corner, not failures,
                                  {"worst_ratio": worst, "leak_min_nA": min(leaks) * 1e9,
                                   "leak_max_nA": max(leaks) * 1e9},
                                  failures + ([f"worst state: {worst_label}"] if failures else [])))
    return results

"""Characterisation of flip-flops with ngspice: constraints by bisection, clock-to-output NLDM.

    python -m budl.sequential cells/budl_sdfrbn_1/budl_sdfrbn_1.cdl ... [--corner typ] [--netlist CELL=PATH]

What is measured, per cell and corner (typ: tt 1.20 V 25 C, slow: ss 1.08 V 125 C):
- clock-to-output tables (cell_rise/fall, rise/fall_transition, internal
  power) and the asynchronous clear/preset arcs, on the kit's 7 x 7 slew x
  load grid, in one representative sensitising state (the first data
  assignment, in port order, that loads the state);
- setup and hold of every data pin (both edges), recovery and removal of
  every asynchronous pin, on the GRID_POINTS of the kit's 4 x 4 constraint
  grid (constrained pin slew x clock slew);
- minimum pulse width of both clock levels and of each asynchronous pin's
  active level, on the same points of the kit's pulse-width grid;
- input capacitance, leakage in four states (clock level x stored value).

Criteria (one each, stated in docs/flipflops.md):
- setup, hold, recovery, clock pulse widths: the output reaches its new
  value no later than 10 % after its nominal delay (the delay with the
  constrained event far from the edge), and holds it to the end;
- removal, and setup or hold of a pin whose level to be loaded is the
  state itself (an enable turning off before the edge or on after it): the
  output stays within 10 % of the supply of its level through and after
  the edge (the other timing would have moved it);
- asynchronous pulse width: the output reaches the forced level within
  10 % of its nominal delay and keeps it after the release.

Search: bisection sharpened by regula falsi (Illinois) on a continuous
margin (the output's distance from 50 % at the nominal delay plus 10 %;
plain bisection where passing means the output stays put),
one single-instance ngspice run per step, until the bracket [fail, pass] is
narrower than TOLERANCE_NS; the table holds the passing end.  One instance
per run is the cheapest in CPU (the PSP models' cost grows with the
instances; start-up is 0.3 s), and the pool of all jobs keeps every core
busy (budl.characterize's pool, with progress).
"""
from __future__ import annotations

import argparse
import itertools
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from budl import characterize as ch
from budl import ffspec, liberty, seqliberty
from budl.characterize import CharacterizeError, Conditions, Shape
from budl.ffsim import Edge, Instance, Wave, cell_spec, deck, node
from budl.spice import SimulationError, simulate

KIT_CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"
KIT_MPW_TEMPLATE = "mpw_CONSTRAINT_4x4"
# Constraint and pulse-width tables are measured at the kit grid's first two
# index values (0.0186 and 0.516 ns: 2 x 2, 2), not on its whole 4 x 4 grid.
# A point is a bisection of 9 to 14 ngspice runs on an extracted flip-flop:
# about 15 s at these slews, 85 s at the kit's 2.5 ns, whose runs span 67 ns.
# The whole grid for seven flip-flops at two corners is about 30 CPU-hours on
# this machine, these points about 6.  Clock and data slews beyond 0.516 ns
# are extrapolated by STA (docs/flipflops.md).
GRID_POINTS = (0, 1)
DELAY_FACTOR = 1.10        # pass: delay within 10 % of nominal
DEVIATION = 0.10           # `holds_output` pass: output within 10 % of the supply of its level
TOLERANCE_NS = 0.003
MAX_RUNS = 40
SECANT_GUARD = 0.1  # a regula falsi step lands at least this fraction of the bracket from either end
FIRST_BRACKET_NS, FIRST_BRACKET_PER_SLEW = 0.4, 0.8  # first search bracket: +-(a + b * (sum of the two slews))
SETTLE_NS = 1.0            # quiet time after the slowest edge's tail
ENERGY_WINDOW = (0.25, 0.6)  # energy of an edge: from this fraction of a spacing before it to this after
# Added to the spacing of delay runs: the largest load's output edge.  6 ns left
# budl_sdfrbn_1's Q at 97.9 % of the supply with 0.3 pF at ss (settled means 98 %).
OUTPUT_SETTLE_NS = 8.0
TMAX_MIN_NS, TMAX_MAX_NS = 0.002, 0.02
# Clock-to-output runs span 5 edges of 9 ns or more: at the smallest slew (18.6 ps,
# a 2 ps step) one took 471 s.  Measured on budl_sdfrbn_1 (typ, 14 outputs x loads),
# a 10 ps step gives every delay within 0.05 %, every slew within 1.7 ps and every
# edge's charge within 0.16 % of the 2 ps run, in a fifth of the time: the input's
# PWL breakpoints and the truncation error still set the steps along the edges.
OUTPUT_TMAX_MIN_NS = 0.01
# Constraint runs: measured on budl_sdfrbn_1 (setup, hold, pulse width at the smallest slews,
# setup at 1.263 ns clock slew), a 10 ps maximum step moves the limits by at most 1 ps against
# 2 ps steps and runs 2-4x faster; the PWL breakpoints still resolve the fast edges.
CONSTRAINT_TMAX_NS = 0.01
SAMPLE_BEFORE_END_NS = 0.01  # a `find ... at=` exactly at the stop time finds nothing
CAP_SLEW_INDEX = 1         # input capacitance at the grid's second slew (0.0966 ns in the kit's grid)


# -------------------------------------------------------------- conditions

def templates(corner: str) -> seqliberty.Templates:
    """The kit's constraint grids at this corner, read from its Liberty."""
    cond = ch.conditions(corner)
    lib = ch.kit_library(cond.kit_lib)
    where = ch.kit_path(*ch.KIT_LIB_DIR, cond.kit_lib)
    grid = lib.get("lu_table_template", KIT_CONSTRAINT_TEMPLATE)
    mpw = lib.get("lu_table_template", KIT_MPW_TEMPLATE)
    if grid is None or mpw is None:
        raise CharacterizeError(f"{where}: no {KIT_CONSTRAINT_TEMPLATE} or {KIT_MPW_TEMPLATE} template")
    def pick(values: list[float]) -> tuple[float, ...]:
        return tuple(values[k] for k in GRID_POINTS)
    return seqliberty.Templates(pick(liberty.index(grid, 1)), pick(liberty.index(grid, 2)),
                                pick(liberty.index(mpw, 1)))


@lru_cache(maxsize=None)
def flipflop(cdl: str) -> ffspec.FlipFlop:
    return ffspec.from_cdl(cdl)


def spacing(cond: Conditions, shapes: tuple[Shape, Shape], *slews: float) -> float:
    """Time between successive events of a stimulus: both tails of the slowest edge and a quiet margin."""
    span = max(s.span for s in shapes) * max(slews) * cond.pct("slew_derate_from_library")
    return 2 * span + SETTLE_NS


def tmax(cond: Conditions, *slews: float) -> float:
    """.tran maximum step of delay runs: as budl.characterize's (a tenth of the fastest slew)."""
    return min(max(min(slews) * cond.pct("slew_derate_from_library") / 10, TMAX_MIN_NS), TMAX_MAX_NS)


# ------------------------------------------------------------ logic of a test

def load_assignment(ff: ffspec.FlipFlop, value: int) -> dict[str, int]:
    """Data pin levels that load `value` whatever the state (first in port order)."""
    for levels in itertools.product((0, 1), repeat=len(ff.data_pins)):
        a = dict(zip(ff.data_pins, levels))
        if all(ff.next_state.eval({**a, ff.iq: q, ff.iqn: 1 - q}) == value for q in (0, 1)):
            return a
    raise CharacterizeError(f"{ff.where}: no data assignment loads {value} into {ff.name}")


def observed_output(ff: ffspec.FlipFlop) -> str:
    """The first output that shows the state."""
    for out, f in ff.outputs.items():
        if ff.iq in f.inputs or ff.iqn in f.inputs:
            return out
    raise CharacterizeError(f"{ff.where}: no output of {ff.name} shows its state")


def output_level(ff: ffspec.FlipFlop, out: str, iq: int) -> int:
    return ff.output_values(iq, 1 - iq, {p: 0 for p in ff.inputs})[out]


@dataclass(frozen=True)
class DataCase:
    """How a data pin is tested: the other data pins, the state before the edge and the
    state the edge must load.  `steady`: the level to be loaded is the state itself (an
    enable falling before the edge, or rising after it): the output must then stay put,
    where the other level would have moved it."""
    side: tuple[tuple[str, int], ...]
    iq0: int
    expected: int
    steady: bool = False


def data_case(ff: ffspec.FlipFlop, pin: str, rising: bool, kind: str) -> DataCase:
    """Setup: the pin's new level must be loaded; hold: its old level.  Preferred is a state
    where the level to be loaded changes the state and the other does not (the output
    moves when the constraint is met); else one where the other level would move it."""
    new, old = int(rising), 1 - int(rising)
    others = [p for p in ff.data_pins if p != pin]
    cases = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        for iq0 in (0, 1):
            state = {**side, ff.iq: iq0, ff.iqn: 1 - iq0}
            after_new = ff.next_state.eval({**state, pin: new})
            after_old = ff.next_state.eval({**state, pin: old})
            wanted, other = (after_new, after_old) if kind == "setup" else (after_old, after_new)
            if wanted != other:
                cases.append(DataCase(tuple(side.items()), iq0, wanted, steady=wanted == iq0))
    for case in sorted(cases, key=lambda c: c.steady):
        return case
    raise CharacterizeError(f"{ff.where}: no state of {ff.name} in which {pin} {kind} can be seen")


def forced_value(ff: ffspec.FlipFlop, pin: str) -> tuple[int, int]:
    """(active level of an asynchronous pin, the state it forces)."""
    inactive = ff.async_inactive()
    active = {**inactive, pin: 1 - inactive[pin]}
    clear, preset = ff.async_active(active)
    return active[pin], (0 if clear else 1)


# --------------------------------------------------------------------- jobs

KINDS = ("setup", "hold", "recovery", "removal", "pulse_clock_before", "pulse_clock_active", "pulse_async")
BEFORE_EDGE = ("setup", "recovery")   # kinds whose constrained event precedes the measured edge by tau


@dataclass(frozen=True)
class ConstraintJob:
    """One constraint table point, searched for in one job (see run()).

    kind: setup | hold (pin a data pin, `rising` its edge), recovery | removal
    (pin asynchronous, its release), pulse_clock_before (the clock level that
    precedes the active edge), pulse_clock_active (the level after it),
    pulse_async (pin's active level; `clock_active` the clock level meanwhile).
    """
    cdl: str
    spec: ch.CellSpec
    cond: Conditions
    shapes: tuple[Shape, Shape]
    kind: str
    pin: str
    rising: bool
    pin_slew: float
    clock_slew: float
    run_dir: str
    clock_active: bool = True

    @property
    def label(self) -> str:
        edge = "rise" if self.rising else "fall"
        return (f"{self.spec.name} {self.kind} {self.pin} {edge} slew {self.pin_slew:g}"
                f" clock {self.clock_slew:g}")

    # The stimulus: the clock makes an active edge at T1 (loads the first state),
    # returns at T2 and makes the measured active edge at T3; the run stops at `stop`.
    def times(self) -> tuple[float, float, float, float, float]:
        """(spacing, T1, T2, T3, stop) in ns."""
        g = spacing(self.cond, self.shapes, self.pin_slew, self.clock_slew)
        return g, g / 2, 1.5 * g, 2.5 * g, 3.5 * g

    def bracket(self, wide: bool = False) -> tuple[float, float]:
        """Where the limit is searched: a first guess that grows with the slews (measured
        limits lie well inside it), or, `wide`, all the room the stimulus leaves: for an
        event before the edge (setup, recovery, the clock level before it) up to far(), where
        the nominal delay is run."""
        g = self.times()[0]
        half = g / 2
        if not wide:
            derate = self.cond.pct("slew_derate_from_library")
            half = min(half, FIRST_BRACKET_NS + FIRST_BRACKET_PER_SLEW * (self.pin_slew + self.clock_slew) * derate)
        elif self.kind in BEFORE_EDGE:
            return -half, self.far()
        elif self.kind == "pulse_clock_before":
            return 0.0, self.far()
        return (0.0, half) if self.kind.startswith("pulse") else (-half, half)

    def far(self) -> float:
        """The constraint value of the nominal delay's run: the constrained event far from the
        measured edge T3.  Setup, recovery: a quarter spacing before the clock's return edge T2,
        so before the latch that loads at T3 opens; the clock level before T3: from T2, as in
        every other run; any other: the end of the wide bracket (half a spacing after T3, or
        a pulse of half a spacing).  Half a spacing before T3 is not far: there budl_sedfrbn_1's
        Q was 12.7 % late (D rising, ss, 18.6 ps slews), and a nominal delay measured there gave
        a setup 58 ps short (docs/flipflops.md)."""
        g, _, t2, t3, _ = self.times()
        if self.kind in BEFORE_EDGE:
            return t3 - (t2 - g / 4)
        if self.kind == "pulse_clock_before":
            return t3 - t2
        return self.bracket(wide=True)[1]

    def instance(self, tau: float) -> tuple[Instance, str, int]:
        """The stimulus at constraint value tau; (instance, observed output, its level when passing)."""
        ff = flipflop(self.cdl)
        g, t1, t2, t3, _ = self.times()
        clk, before = ff.clock, int(ff.falling_edge)
        cs, ps = self.clock_slew, self.pin_slew
        waves = {p: Wave(v) for p, v in ff.async_inactive().items()}
        clock = Wave(before, [Edge(t1, not before, cs), Edge(t2, bool(before), cs), Edge(t3, not before, cs)])

        def data(first: dict[str, int], second: dict[str, int], at: float) -> None:
            for p in ff.data_pins:
                waves[p] = Wave(first[p], [Edge(at, bool(second[p]), ps if p == self.pin else cs)]
                                if second[p] != first[p] else [])

        if self.kind in ("setup", "hold"):
            case = data_case(ff, self.pin, self.rising, self.kind)
            side = dict(case.side)
            data(load_assignment(ff, case.iq0), {**side, self.pin: 1 - int(self.rising)}, t1 + g / 2)
            t_pin = t3 - tau if self.kind == "setup" else t3 + tau
            waves[self.pin].edges.append(Edge(t_pin, self.rising, ps))
            expected = case.expected
        elif self.kind in ("recovery", "removal"):
            active, forced = forced_value(ff, self.pin)
            waves[self.pin] = Wave(active, [Edge(t3 - tau if self.kind == "recovery" else t3 + tau,
                                                 not active, ps)])
            data(load_assignment(ff, 1 - forced), load_assignment(ff, 1 - forced), t1)
            expected = 1 - forced if self.kind == "recovery" else forced
        elif self.kind == "pulse_clock_before":
            data(load_assignment(ff, 0), load_assignment(ff, 1), t1 + g / 2)
            clock = Wave(before, [Edge(t1, not before, cs), Edge(t3 - tau, bool(before), ps), Edge(t3, not before, ps)])
            expected = 1
        elif self.kind == "pulse_clock_active":
            data(load_assignment(ff, 0), load_assignment(ff, 1), t1 + g / 2)
            clock = Wave(before, [Edge(t1, not before, cs), Edge(t2, bool(before), cs), Edge(t3, not before, ps),
                                  Edge(t3 + tau, bool(before), ps)])
            expected = 1
        elif self.kind == "pulse_async":
            active, forced = forced_value(ff, self.pin)
            data(load_assignment(ff, 1 - forced), load_assignment(ff, 1 - forced), t1)
            edges = [Edge(t1, not before, cs)] + ([] if self.clock_active else [Edge(t2, bool(before), cs)])
            clock = Wave(before, edges)
            waves[self.pin] = Wave(1 - active, [Edge(t3, bool(active), ps), Edge(t3 + tau, not active, ps)])
            expected = forced
        else:
            raise CharacterizeError(f"unknown constraint kind {self.kind} (known: {', '.join(KINDS)})")
        waves[clk] = clock
        out = observed_output(ff)
        return Instance(waves, {}), out, output_level(ff, out, expected)

    def holds_output(self) -> bool:
        """Whether passing means the output stays put (else: it moves in time)."""
        if self.kind in ("setup", "hold"):
            return data_case(flipflop(self.cdl), self.pin, self.rising, self.kind).steady
        return self.kind == "removal"

    def trigger(self) -> tuple[str, bool]:
        """The pin and edge direction that start the measured output change."""
        ff = flipflop(self.cdl)
        if self.kind == "pulse_async":
            return self.pin, bool(forced_value(ff, self.pin)[0])
        return ff.clock, not ff.falling_edge

    def nominal_delay(self) -> float:
        """Delay (ns) from the trigger's 50 % point to the output's, the constrained event far away."""
        if self.holds_output():
            return 0.0
        inst, out, level = self.instance(self.far())
        t3 = self.times()[3]
        g = self.times()[0]
        pin, rising = self.trigger()
        v = self.cond.voltage
        measure = (f".measure tran dnom trig v({node(pin, 0)}) val={v / 2:.6g} td={t3 - g / 4:.6g}n "
                   f"{'rise' if rising else 'fall'}=1 targ v({node(out, 0)}) val={v / 2:.6g} td={t3 - g / 4:.6g}n "
                   f"{'rise' if level else 'fall'}=1")
        text = deck(self.spec, self.cond, self.shapes, [inst], self.times()[4], [measure], CONSTRAINT_TMAX_NS)
        return simulate(text, self.run_dir, self.cond.mos, name="nominal")["dnom"] * 1e9

    def margins(self, taus: list[float], nominal: float, run_no: int) -> list[float]:
        """Per tau, how well the test passes (V): >= 0 passes.  For a switching output the
        distance of its level from the 50 % point, towards the expected side, at the nominal
        delay plus 10 % (continuous in tau near the limit, which the search uses), or minus
        half the supply when its final level is wrong; when passing means holding
        (holds_output), the allowed deviation minus the largest one."""
        g, _, _, t3, stop = self.times()
        end = stop - SAMPLE_BEFORE_END_NS
        v = self.cond.voltage
        instances, measures, levels = [], [], []
        for k, tau in enumerate(taus):
            inst, out, level = self.instance(tau)
            instances.append(inst)
            levels.append(level)
            y = f"v({node(out, k)})"
            measures += [f".measure tran a{k} find {y} at={t3 + DELAY_FACTOR * nominal:.6g}n",
                         f".measure tran e{k} find {y} at={end:.6g}n",
                         f".measure tran hi{k} max {y} from={t3 - g / 4:.6g}n to={end:.6g}n",
                         f".measure tran lo{k} min {y} from={t3 - g / 4:.6g}n to={end:.6g}n"]
        text = deck(self.spec, self.cond, self.shapes, instances, stop, measures, CONSTRAINT_TMAX_NS)
        m = simulate(text, self.run_dir, self.cond.mos, name=f"run{run_no}")
        result = []
        for k, level in enumerate(levels):
            rail = level * v
            if self.holds_output():
                result.append(DEVIATION * v - max(abs(m[f"hi{k}"] - rail), abs(m[f"lo{k}"] - rail)))
            elif abs(m[f"e{k}"] - rail) > DEVIATION * v:
                result.append(-v / 2)
            else:
                result.append((m[f"a{k}"] - v / 2) * (1 if level else -1))
        return result

    def run(self) -> dict[str, float]:
        """Regula falsi (Illinois) on the margin, bracketed: the limit is where it crosses zero."""
        nominal = self.nominal_delay()
        lo, hi = self.bracket()
        f_lo, f_hi = self.margins([lo, hi], nominal, 0)
        if (f_lo >= 0 or f_hi < 0) and self.bracket(wide=True) != (lo, hi):
            lo, hi = self.bracket(wide=True)
            f_lo, f_hi = self.margins([lo, hi], nominal, 0)
        if f_lo >= 0 or f_hi < 0:
            raise CharacterizeError(f"{self.run_dir}: the search bracket [{lo:g}, {hi:g}] ns does not hold the "
                                    f"limit (margins at the ends {f_lo:.3g}, {f_hi:.3g} V)")
        side, runs = 0, 1
        steady = self.holds_output()
        while hi - lo > TOLERANCE_NS:
            if steady:
                # The margin is flat on the passing side (the output does not move at all):
                # a secant would creep in from that end, so bisect.
                tau = (lo + hi) / 2
            else:
                tau = hi - f_hi * (hi - lo) / (f_hi - f_lo)
                # keep every step well inside the bracket, so that it always shrinks
                tau = min(max(tau, lo + SECANT_GUARD * (hi - lo)), hi - SECANT_GUARD * (hi - lo))
            (f,) = self.margins([tau], nominal, runs)
            runs += 1
            if f >= 0:
                hi, f_hi = tau, f
                f_lo = f_lo / 2 if side == 1 else f_lo
                side = 1
            else:
                lo, f_lo = tau, f
                f_hi = f_hi / 2 if side == -1 else f_hi
                side = -1
            if runs > MAX_RUNS:
                raise CharacterizeError(f"{self.run_dir}: no convergence in {MAX_RUNS} runs "
                                        f"(bracket [{lo:g}, {hi:g}] ns)")
        return {"value": hi, "nominal": nominal, "runs": runs}


@dataclass(frozen=True)
class OutputJob:
    """Clock-to-output (trigger = clock) or clear/preset (trigger = an asynchronous pin) arcs
    of every output, at one trigger slew, for all loads: one instance per output and load.

    Clock: the state is loaded with 0, then edge 1 loads 1, edge 2 loads 0.
    Asynchronous pin: edge 1 asserts it (the state was loaded with the other value).
    Measures per instance k and edge e: d{e}_{k}, s{e}_{k}, qdd/qss{e}_{k}, v{e}_{k}."""
    cdl: str
    spec: ch.CellSpec
    cond: Conditions
    shapes: tuple[Shape, Shape]
    trigger: str
    slew: float
    loads: tuple[float, ...]
    run_dir: str

    @property
    def label(self) -> str:
        return f"{self.spec.name} {self.trigger}->outputs slew {self.slew:g}"

    def plan(self) -> tuple[dict[str, Wave], list[tuple[float, bool, int]], float, float]:
        """(input waves, measured edges as (time, trigger rising, state after), spacing, end)."""
        ff = flipflop(self.cdl)
        g = spacing(self.cond, self.shapes, self.slew, self.cond.slews[1]) + OUTPUT_SETTLE_NS
        clk, before = ff.clock, int(ff.falling_edge)
        waves = {p: Wave(v) for p, v in ff.async_inactive().items()}
        data_slew = self.cond.slews[1]
        zero, one = load_assignment(ff, 0), load_assignment(ff, 1)
        if self.trigger == clk:
            t = [g * (i + 1) for i in range(5)]   # active, back, active (edge 1), back, active (edge 2)
            waves[clk] = Wave(before, [Edge(x, bool(before) if i % 2 else not before, self.slew)
                                       for i, x in enumerate(t)])
            for p in ff.data_pins:
                edges = []
                if one[p] != zero[p]:
                    edges = [Edge(t[0] + 0.75 * g, bool(one[p]), data_slew), Edge(t[2] + 0.75 * g, bool(zero[p]), data_slew)]
                waves[p] = Wave(zero[p], edges)
            edges = [(t[2], not before, 1), (t[4], not before, 0)]
            return waves, edges, g, t[4] + g
        active, forced = forced_value(ff, self.trigger)
        waves[clk] = Wave(before, [Edge(g, not before, data_slew)])
        for p in ff.data_pins:
            waves[p] = Wave((one if forced == 0 else zero)[p])
        waves[self.trigger] = Wave(1 - active, [Edge(2 * g, bool(active), self.slew)])
        return waves, [(2 * g, bool(active), forced)], g, 3 * g

    def deck(self) -> str:
        ff = flipflop(self.cdl)
        waves, edges, g, end = self.plan()
        instances = [Instance(waves, {out: load}) for out in ff.outputs for load in self.loads]
        c, v = self.cond, self.cond.voltage
        lines = []
        for k, (out, _) in enumerate((o, l) for o in ff.outputs for l in self.loads):
            y = node(out, k)
            for e, (t, rising, state) in enumerate(edges, 1):
                orise = bool(output_level(ff, out, state))
                odir, idir = ("rise" if orise else "fall"), ("rise" if rising else "fall")
                lo = c.pct(f"slew_lower_threshold_pct_{odir}") * v
                hi = c.pct(f"slew_upper_threshold_pct_{odir}") * v
                first, last = (lo, hi) if orise else (hi, lo)
                start, stop = t - ENERGY_WINDOW[0] * g, t + ENERGY_WINDOW[1] * g
                lines += [f".measure tran d{e}_{k} trig v({node(self.trigger, k)}) val={v / 2:.6g} td={start:.6g}n "
                          f"{idir}=1 targ v({y}) val={v / 2:.6g} td={start:.6g}n {odir}=1",
                          f".measure tran s{e}_{k} trig v({y}) val={first:.6g} td={start:.6g}n {odir}=1 "
                          f"targ v({y}) val={last:.6g} td={start:.6g}n {odir}=1",
                          f".measure tran qdd{e}_{k} integ i(vdd_{k}) from={start:.6g}n to={stop:.6g}n",
                          f".measure tran qss{e}_{k} integ i(vss_{k}) from={start:.6g}n to={stop:.6g}n",
                          f".measure tran v{e}_{k} find v({y}) at={stop:.6g}n"]
        return deck(self.spec, c, self.shapes, instances, end, lines, max(tmax(c, self.slew), OUTPUT_TMAX_MIN_NS))

    def run(self) -> dict[str, float]:
        m = simulate(self.deck(), self.run_dir, self.cond.mos, name="outputs")
        ff = flipflop(self.cdl)
        _, edges, _, _ = self.plan()
        v = self.cond.voltage
        for k, out in enumerate(o for o in ff.outputs for _ in self.loads):
            for e, (_, _, state) in enumerate(edges, 1):
                if abs(m[f"v{e}_{k}"] - output_level(ff, out, state) * v) > ch.SETTLED_FRACTION * v:
                    raise CharacterizeError(f"{self.run_dir}/outputs.sp: {out} not settled after edge {e}")
        return m


def quiet_inputs(ff: ffspec.FlipFlop, clock: int) -> dict[str, int]:
    """Asynchronous pins off, data loading 0, the clock at `clock`."""
    return {**ff.async_inactive(), **load_assignment(ff, 0), ff.clock: clock}


@dataclass(frozen=True)
class CapacitanceJob:
    """Input capacitance: each input rises then falls at one slew while the others are
    still, in both clock levels (the clock pin itself once): one instance each.
    The charge the pin's source delivers up to the input threshold, over that step
    (as budl.characterize does for combinational cells)."""
    cdl: str
    spec: ch.CellSpec
    cond: Conditions
    shapes: tuple[Shape, Shape]
    run_dir: str

    @property
    def label(self) -> str:
        return f"{self.spec.name} input capacitance"

    def cases(self) -> list[tuple[str, int]]:
        """(pin, clock level) of each instance."""
        ff = flipflop(self.cdl)
        return [(p, clock) for p in ff.inputs for clock in ((0,) if p == ff.clock else (0, 1))]

    def run(self) -> dict[str, float]:
        ff, c = flipflop(self.cdl), self.cond
        slew = c.slews[CAP_SLEW_INDEX]
        g = spacing(c, self.shapes, slew)
        instances, lines = [], []
        for k, (pin, clock) in enumerate(self.cases()):
            waves = {p: Wave(level) for p, level in quiet_inputs(ff, clock).items()}
            first = waves[pin].initial
            waves[pin] = Wave(first, [Edge(g, not first, slew), Edge(2 * g, bool(first), slew)])
            instances.append(Instance(waves))
            for t in (g, 2 * g):
                rising = waves[pin].level_at(t) == 1
                shape = self.shapes[0] if rising else self.shapes[1]
                start = t + shape.u[0] * slew * c.pct("slew_derate_from_library")
                edge = "rise" if rising else "fall"
                lines.append(f".measure tran q{edge}_{k} integ i(v{node(pin, k)}) from={start:.6g}n to={t:.6g}n")
        text = deck(self.spec, c, self.shapes, instances, 3 * g, lines, tmax(c, slew))
        return simulate(text, self.run_dir, c.mos, name="capacitance")

    def pins(self, m: dict[str, float]) -> list[liberty.InputPin]:
        c, v = self.cond, self.cond.voltage
        step = {"rise": c.pct("input_threshold_pct_rise") * v, "fall": (1 - c.pct("input_threshold_pct_fall")) * v}
        caps: dict[str, dict[str, list[float]]] = {}
        for k, (pin, _) in enumerate(self.cases()):
            # ngspice's source current is positive into its + node: a charging pin draws negative current.
            for edge, sign in (("rise", -1), ("fall", 1)):
                caps.setdefault(pin, {}).setdefault(edge, []).append(sign * m[f"q{edge}_{k}"] / step[edge] * 1e12)
        return [liberty.InputPin(p, float(np.mean(e["rise"])), float(np.mean(e["fall"])),
                                 (min(e["rise"]), max(e["rise"])), (min(e["fall"]), max(e["fall"])))
                for p, e in caps.items()]


def internal_nets(subckt: str, ports: tuple[str, ...]) -> list[str]:
    """Every net of an ngspice .subckt text that is no port (device terminals only)."""
    nets: list[str] = []
    for line in subckt.splitlines():
        words = [w for w in line.split() if "=" not in w]
        if not words or words[0][0].lower() not in "xcrm":
            continue
        ends = {"c": 3, "r": 3}.get(words[0][0].lower(), len(words) - 1)
        nets += [w for w in words[1:ends] if w not in nets and w not in ports and w != "0"]
    return nets


@dataclass(frozen=True)
class LeakageJob:
    """Static power in four states (clock level x stored value), one instance each.

    Some internal nodes of a flip-flop settle over microseconds after the
    edges that set the state (measured: the supply current still falls from
    5 nA to 0.34 nA between 7 ns and 1 us).  So a first run sets the states
    and records every net; a second starts from the DC solution found near
    those levels (.nodeset) with the inputs still, and reads the currents.
    VDD and the sources holding inputs high count (gate leakage flows from them)."""
    cdl: str
    spec: ch.CellSpec
    cond: Conditions
    shapes: tuple[Shape, Shape]
    run_dir: str

    @property
    def label(self) -> str:
        return f"{self.spec.name} leakage"

    def states(self) -> list[tuple[int, int]]:
        return [(clock, iq) for clock in (0, 1) for iq in (0, 1)]

    def inputs(self, clock: int, iq: int) -> dict[str, int]:
        ff = flipflop(self.cdl)
        levels = {**quiet_inputs(ff, clock), **load_assignment(ff, iq)}
        return {p: levels[p] for p in ff.inputs}

    def run(self) -> dict[str, float]:
        ff, c = flipflop(self.cdl), self.cond
        slew = c.slews[CAP_SLEW_INDEX]
        g = spacing(c, self.shapes, slew)
        before, after = int(ff.falling_edge), 1 - int(ff.falling_edge)
        nets = internal_nets(self.spec.subckt, self.spec.ports)
        setting, still, probes = [], [], []
        for k, (clock, iq) in enumerate(self.states()):
            levels = self.inputs(clock, iq)
            waves = {p: Wave(v) for p, v in levels.items()}
            edges = [Edge(g, bool(after), slew)] + ([Edge(2 * g, bool(clock), slew)] if clock != after else [])
            waves[ff.clock] = Wave(before, edges)   # one active edge loads iq, then the clock parks
            setting.append(Instance(waves))
            still.append(Instance({p: Wave(v) for p, v in levels.items()}))
            probes += [(k, n) for n in nets]
        measures = [f".measure tran n{i} find v(x_{k}.{n}) at={3.9 * g:.6g}n" for i, (k, n) in enumerate(probes)]
        m = simulate(deck(self.spec, c, self.shapes, setting, 4 * g, measures, tmax(c, slew)),
                     self.run_dir, c.mos, name="leakage_set")
        # Leakage is tens of pA: tighten the absolute current tolerance and gmin well below it.
        options = [".option abstol=1e-16 gmin=1e-18"]
        options += [f".nodeset v(x_{k}.{n})={m[f'n{i}']:.6g}" for i, (k, n) in enumerate(probes)]
        lines = []
        for k, (clock, iq) in enumerate(self.states()):
            lines.append(f".measure tran i_{k} find i(vdd_{k}) at=1n")
            lines += [f".measure tran i{p.lower()}_{k} find i(v{node(p, k)}) at=1n"
                      for p, v in self.inputs(clock, iq).items() if v]
        text = deck(self.spec, c, self.shapes, still, 1.0, lines, 0.1, options="\n".join(options))
        return simulate(text, self.run_dir, c.mos, name="leakage")

    def values(self, m: dict[str, float]) -> list[tuple[str, float]]:
        ff, v = flipflop(self.cdl), self.cond.voltage
        out = []
        for k, (clock, iq) in enumerate(self.states()):
            levels = self.inputs(clock, iq)
            current = m[f"i_{k}"] + sum(m[f"i{p.lower()}_{k}"] for p, x in levels.items() if x)
            out.append((_when(ff, levels, iq), -current * v * 1e12))
        return out


# ------------------------------------------------------------------ planning

def _dir(root: Path, cond: Conditions, name: str, *parts) -> str:
    return str(root / cond.corner / name / "_".join(str(p) for p in parts))


def plan(cdl: str, spec: ch.CellSpec, cond: Conditions, shapes, root: Path, grid: seqliberty.Templates) -> list:
    ff = flipflop(cdl)
    args = (cdl, spec, cond, shapes)
    jobs: list = [CapacitanceJob(*args, _dir(root, cond, spec.name, "capacitance")),
                  LeakageJob(*args, _dir(root, cond, spec.name, "leakage"))]
    for trigger in [ff.clock] + ff.async_pins:
        jobs += [OutputJob(*args, trigger, s, ch.drive_loads(cond, spec.name), _dir(root, cond, spec.name, trigger, f"s{i}"))
                 for i, s in enumerate(cond.slews)]
    for i, ps in enumerate(grid.constrained):
        for j, cs in enumerate(grid.related):
            for pin in ff.data_pins:
                for kind in ("setup", "hold"):
                    for rising in (True, False):
                        jobs.append(ConstraintJob(*args, kind, pin, rising, ps, cs,
                                                  _dir(root, cond, spec.name, kind, pin, int(rising), i, j)))
            for pin in ff.async_pins:
                release = not forced_value(ff, pin)[0]
                for kind in ("recovery", "removal"):
                    jobs.append(ConstraintJob(*args, kind, pin, release, ps, cs,
                                              _dir(root, cond, spec.name, kind, pin, i, j)))
    for i, s in enumerate(grid.pulse):
        for kind in ("pulse_clock_before", "pulse_clock_active"):
            jobs.append(ConstraintJob(*args, kind, ff.clock, True, s, s, _dir(root, cond, spec.name, kind, i)))
        for pin in ff.async_pins:
            for clock_active in (True, False):
                jobs.append(ConstraintJob(*args, "pulse_async", pin, True, s, s,
                                          _dir(root, cond, spec.name, "pulse", pin, int(clock_active), i),
                                          clock_active))
    return jobs


# ---------------------------------------------------------------- collecting

def edge_word(ff: ffspec.FlipFlop) -> str:
    return "falling" if ff.falling_edge else "rising"


def _when(ff: ffspec.FlipFlop, inputs: dict[str, int], iq: int) -> str:
    outs = ff.output_values(iq, 1 - iq, inputs)
    return "&".join(p if v else f"!{p}" for p, v in list(inputs.items()) + list(outs.items()))


def collect(cdl: str, spec: ch.CellSpec, cond: Conditions, grid: seqliberty.Templates, jobs: list,
            results: dict) -> seqliberty.FFCellData:
    ff = flipflop(cdl)
    v = cond.voltage
    derate = cond.pct("slew_derate_from_library")
    edge = edge_word(ff)
    leakage, pins = [], []
    arcs: dict[tuple[str, str], dict[str, dict[float, list[float]]]] = {}
    constraints: dict[tuple, dict[tuple[float, float], float]] = {}
    for job in jobs:
        m = results[job]
        if isinstance(job, CapacitanceJob):
            pins = job.pins(m)
        elif isinstance(job, LeakageJob):
            leakage = job.values(m)
        elif isinstance(job, OutputJob):
            _, edges, _, _ = job.plan()
            for k, (out, load) in enumerate((o, l) for o in ff.outputs for l in job.loads):
                tabs = arcs.setdefault((job.trigger, out), {})
                for e, (_, _, state) in enumerate(edges, 1):
                    word = "rise" if output_level(ff, out, state) else "fall"
                    for kind, value in ((f"cell_{word}", m[f"d{e}_{k}"] * 1e9),
                                        (f"{word}_transition", m[f"s{e}_{k}"] * 1e9 / derate),
                                        (f"{word}_power", ch.internal_energy(m, e, k, load, v))):
                        tabs.setdefault(kind, {}).setdefault(job.slew, []).append(value)
        else:
            key = (job.kind, job.pin, job.rising)
            point = (job.pin_slew, job.clock_slew)
            table = constraints.setdefault(key, {})
            table[point] = max(table.get(point, -np.inf), m["value"])  # worst clock level (pulse_async)
    outputs = []
    for out, f in ff.outputs.items():
        out_arcs, power = [], {}
        for trigger in [ff.clock] + ff.async_pins:
            tabs = {kind: np.array([rows[s] for s in cond.slews]) for kind, rows in arcs[(trigger, out)].items()}
            timing = {k: t for k, t in tabs.items() if k in liberty.TIMING_TABLES}
            if trigger == ff.clock:
                out_arcs.append(seqliberty.OutputArc(trigger, f"{edge}_edge", "non_unate", timing))
                power[trigger] = {k: t for k, t in tabs.items() if k in liberty.POWER_TABLES}
            else:
                active, forced = forced_value(ff, trigger)
                level = output_level(ff, out, forced)
                sense = "positive_unate" if level == active else "negative_unate"
                out_arcs.append(seqliberty.OutputArc(trigger, "clear" if level == 0 else "preset", sense, timing))
        outputs.append(seqliberty.FFOutput(out, str(f), out_arcs, power))

    def table(kind, pin, rising, pulse=False) -> np.ndarray:
        t = constraints[(kind, pin, rising)]
        if pulse:
            return np.array([[t[(s, s)] for s in grid.pulse]])
        return np.array([[t[(ps, cs)] for cs in grid.related] for ps in grid.constrained])

    inputs = []
    for pin in pins:
        cons = []
        name = pin.name
        if name == ff.clock:
            high, low = ("pulse_clock_before", "pulse_clock_active") if ff.falling_edge else \
                        ("pulse_clock_active", "pulse_clock_before")
            cons.append(seqliberty.Constraint(name, "min_pulse_width", {
                "rise_constraint": table(high, name, True, True), "fall_constraint": table(low, name, True, True)}))
        elif name in ff.data_pins:
            for kind in ("setup", "hold"):
                cons.append(seqliberty.Constraint(ff.clock, f"{kind}_{edge}", {
                    "rise_constraint": table(kind, name, True), "fall_constraint": table(kind, name, False)}))
        elif name in ff.async_pins:
            active = forced_value(ff, name)[0]
            release = "rise_constraint" if active == 0 else "fall_constraint"
            pulse = "fall_constraint" if active == 0 else "rise_constraint"
            for kind in ("recovery", "removal"):
                cons.append(seqliberty.Constraint(ff.clock, f"{kind}_{edge}",
                                                  {release: table(kind, name, not active)}))
            cons.append(seqliberty.Constraint(name, "min_pulse_width", {pulse: table("pulse_async", name, True, True)}))
        inputs.append(seqliberty.FFInput(pin, name == ff.clock, cons))
    return seqliberty.FFCellData(spec.name, spec.area, (ff.iq, ff.iqn), ff.liberty_attrs(), leakage, inputs, outputs,
                                 ch.job_loads([j for j in jobs if isinstance(j, OutputJob)]))


# -------------------------------------------------------------------- running

def characterize(cdls: list[str], corner: str, workers: int | None = None, run_root: str | Path | None = None,
                 netlists: dict[str, str] | None = None, areas: dict[str, float] | None = None,
                 quiet: bool = False) -> list[seqliberty.FFCellData]:
    """All flip-flops at one corner, every job of every cell in one pool."""
    root = Path(run_root) if run_root else ch.REPO / "build" / "sequential"
    cond = ch.conditions(corner)
    shapes = ch.predriver_shapes(corner, str(root))
    grid = templates(corner)
    netlists, areas = netlists or {}, areas or {}
    plans = []
    for cdl in map(str, cdls):
        ff = flipflop(cdl)
        spec = cell_spec(ff, cdl, netlists.get(ff.name), areas.get(ff.name))
        plans.append((cdl, spec, plan(cdl, spec, cond, shapes, root, grid)))
    if not quiet:
        print(f"characterise flip-flops {', '.join(s.name for _, s, _ in plans)} at {corner} ({cond.mos}, "
              f"{cond.voltage:g} V, {cond.temperature:g} C): {sum(len(j) for *_, j in plans)} jobs on "
              f"{workers or ch.default_workers()} workers", flush=True)
    results = ch.run_jobs([j for *_, jobs in plans for j in jobs], workers, quiet)
    return [collect(cdl, spec, cond, grid, jobs, results) for cdl, spec, jobs in plans]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m budl.sequential", description=__doc__.split("\n\n")[0])
    ap.add_argument("cdl", nargs="+", help="hand CDL of each flip-flop (with its *.FF line)")
    ap.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                    help="simulate CELL from this (extracted) netlist instead of its CDL")
    ap.add_argument("--area", action="append", default=[], metavar="CELL=UM2")
    ap.add_argument("--corner", action="append", choices=sorted(ch.CORNERS), help="default: every corner")
    ap.add_argument("--out", default=str(ch.REPO / "build" / "sequential"),
                    help="folder for budl_ff_<corner>.lib")
    ap.add_argument("--workers", type=int, default=None)
    ap.add_argument("--run-root", default=None)
    args = ap.parse_args(argv)
    try:
        netlists = dict(item.split("=", 1) for item in args.netlist)
        areas = {k: float(v) for k, v in (item.split("=", 1) for item in args.area)}
        for corner in args.corner or list(ch.CORNERS):
            cells = characterize(args.cdl, corner, args.workers, args.run_root, netlists, areas)
            cond = ch.conditions(corner)
            out = Path(args.out) / f"{cond.library.replace('budl_', 'budl_ff_')}.lib"
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(seqliberty.library_text(ch.header(corner), templates(corner), [], cells))
            print(f"wrote {out}")
    except (CharacterizeError, SimulationError, ffspec.FFError, liberty.LibertyError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

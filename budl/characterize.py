"""NLDM characterisation of standard cells with ngspice and the kit's models.

    spec = budl_cell_spec("cells/budl_qmux_1/budl_qmux_1.cdl")      # or kit_cell_spec("sg13g2_inv_1")
    cells = characterize([spec], "typ")                              # -> [liberty.CellData]
    write_library(path, "typ", cells)

Everything the tables are measured against comes from the kit's Liberty at
the same corner, read at run time: the index grids (7 slews x 7 loads, the
loads of the cell's drive: `drive_loads`), the
delay and slew thresholds, slew_derate_from_library, voltage and
temperature.

Input waveform.  A table's input slew s means: the input crosses the slew
thresholds (20 % and 80 %) s * slew_derate apart.  The input is not a linear
ramp but the shape a CMOS inverter's output has (a "pre-driver" waveform):
the shape is simulated once per corner,
normalised so its 20-80 % time is one unit, and stretched to each slew.  Its
slow tails matter: with a linear 0-100 % ramp of s / 0.6 the kit's inv_1
tables are missed by up to 14 % at mid slews; with the pre-driver shape
they agree within a few percent (reports/characterizer_validation.md).

One ngspice run measures one arc in one side-input state at one slew, for
all loads at once (one instance per load, each with its own supplies) and
both input edges.  Runs go to a process pool on all cores.

Input capacitance: the charge the input source delivers from the start of
the edge until the input crosses its delay threshold, over that voltage
step (rise and fall, averaged over every state, slew and load; the range is
their spread).  Internal power: see `internal_energy`.  Leakage counts the
sources that hold inputs high as well as VDD (gate leakage flows from them).

Dynamic cells (a *.PRECHARGE line in the CDL, CellSpec.precharge) go
through the same path: budl.characterize_dynamic plans their evaluation and
precharge arcs (ArcJobs that start precharged) and leakage, and collects
them into liberty_dynamic.DynamicCellData; `write_library` writes static
and dynamic cells into one file.

Extension point: a cell's measurements are `Job`s (anything with .label and
.run() -> dict, picklable) planned by `plan_combinational`; a sequential
cell will add its own planner and jobs (constraint bisection runs inside
.run()) and its own collector, and reuse `simulate`, the conditions and the
stimulus.
"""
from __future__ import annotations

import argparse
import itertools
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from budl import boolexpr, figures, liberty, liberty_dynamic, netlist
from budl.spice import SimulationError, cdl_to_ngspice, simulate, subckt_ports
from budl.tech import kit_path

REPO = Path(__file__).resolve().parent.parent
KIT_LIB_DIR = ("libs.ref", "sg13g2_stdcell", "lib")
KIT_CDL = ("libs.ref", "sg13g2_stdcell", "cdl", "sg13g2_stdcell.cdl")
SUPPLY, GROUND = "VDD", "VSS"

# Corner name -> (MOS model section, the kit Liberty read for grids, thresholds, V and T).
CORNERS = {
    "typ": ("tt", "sg13g2_stdcell_typ_1p20V_25C.lib"),
    "slow": ("ss", "sg13g2_stdcell_slow_1p08V_125C.lib"),
}
THRESHOLD_KEYS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
                  "output_threshold_pct_rise", "output_threshold_pct_fall",
                  "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                  "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                  "slew_derate_from_library")

# The pre-driver: an inverter of minimum-drive sizes with a step input and a
# load that gives it a mid-grid output slew.  Only its normalised shape is used.
PREDRIVER_NMOS_W, PREDRIVER_PMOS_W, PREDRIVER_L = "0.74u", "1.12u", "0.13u"
PREDRIVER_LOAD_PF = 0.1
SHAPE_LEVELS = 61
MIN_PWL_STEP_NS = 1e-4
START_NS = 0.05        # the first input edge starts here (for a dynamic cell: its inputs leave precharge)
START_EDGE_NS = 0.02   # how fast a dynamic cell's inputs leave precharge (not a table input: only settled after)

SETTLE_NS = 4.0          # first guess of the time an output needs to settle after an edge
SETTLE_TRIES = 4         # the settle time doubles on each retry
SETTLED_FRACTION = 0.02  # "settled": within 2 % of the rail at the end of the edge window
# .tran maximum step: a tenth of the input's slew unit, within these bounds.
# Measured: the step grows to the maximum once the input's PWL breakpoints end
# (trtol and reltol do not hold it back with the kit's PSP devices), and a
# 20 ps step after a 19 ps input edge misplaces 10-ps output slews by 2-5 %.
TMAX_MIN_NS, TMAX_MAX_NS = 0.002, 0.02


class CharacterizeError(Exception):
    pass


# ----------------------------------------------------------------- conditions

@dataclass(frozen=True)
class Conditions:
    corner: str
    mos: str
    library: str  # e.g. budl_typ_1p20V_25C
    kit_lib: str
    voltage: float
    temperature: float
    process: float
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    thresholds: tuple[tuple[str, float], ...]

    def pct(self, key: str) -> float:
        """A threshold as a fraction of the supply (or the slew derate)."""
        value = dict(self.thresholds)[key]
        return value if key == "slew_derate_from_library" else value / 100.0


@lru_cache(maxsize=None)
def kit_library(file_name: str) -> liberty.Group:
    return liberty.read(kit_path(*KIT_LIB_DIR, file_name))


@lru_cache(maxsize=None)
def conditions(corner: str) -> Conditions:
    if corner not in CORNERS:
        raise CharacterizeError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    mos, file_name = CORNERS[corner]
    lib = kit_library(file_name)
    where = kit_path(*KIT_LIB_DIR, file_name)
    # The delay grid is the template indexed by input slew and output load.
    delay = [g for g in lib.groups if g.kind == "lu_table_template"
             and g.attrs.get("variable_1") == "input_net_transition"
             and g.attrs.get("variable_2") == "total_output_net_capacitance"]
    if len(delay) != 1:
        raise CharacterizeError(f"{where}: expected one slew x load delay template, found {len(delay)}")
    missing = [k for k in THRESHOLD_KEYS if k not in lib.attrs]
    if missing:
        raise CharacterizeError(f"{where}: no {', '.join(missing)}")
    stem = Path(file_name).stem
    return Conditions(
        corner=corner, mos=mos, library=stem.replace("sg13g2_stdcell", "budl"), kit_lib=file_name,
        voltage=float(lib.attrs["nom_voltage"]), temperature=float(lib.attrs["nom_temperature"]),
        process=float(lib.attrs.get("nom_process", 1)),
        slews=tuple(liberty.index(delay[0], 1)), loads=tuple(liberty.index(delay[0], 2)),
        thresholds=tuple((k, float(lib.attrs[k])) for k in THRESHOLD_KEYS))


# The kit characterises each drive over its own load grid (sg13g2_inv_2 and
# sg13g2_sdfrbp_2 to 0.6 pF where the x1 cells stop at 0.3 pF), read from the
# kit's inverter of that drive: 67 of the kit's 74 cells with delay tables are
# on their inverter's grid at typ and at slow; the tristate sg13g2_ebufn_* and
# sg13g2_einvn_* add their own output capacitance to it, and sg13g2_nor2_2
# keeps the x1 grid.
DRIVE_GRID_CELL = "sg13g2_inv_{drive}"


def drive_loads(cond: Conditions, cell: str) -> tuple[float, ...]:
    """The load grid (pF) of a cell named budl_<function>_<drive>: the kit's own
    grid for that drive, as its inverter of the drive is characterised."""
    drive = liberty.drive(cell)
    kit_cell = DRIVE_GRID_CELL.format(drive=drive)
    group = kit_library(cond.kit_lib).get("cell", kit_cell)
    where = kit_path(*KIT_LIB_DIR, cond.kit_lib)
    if group is None:
        raise CharacterizeError(f"{where}: no {kit_cell}, whose load grid a drive-{drive} cell such as {cell} takes")
    tables = [t for pin in group.all("pin") for arc in pin.all("timing") for t in arc.groups if t.kind == "cell_rise"]
    if not tables:
        raise CharacterizeError(f"{where}: {kit_cell} has no cell_rise table to take a load grid from")
    return tuple(liberty.index(tables[0], 2))


def header(corner: str) -> liberty.Header:
    c = conditions(corner)
    return liberty.Header(name=c.library, voltage=c.voltage, temperature=c.temperature, process=c.process,
                          thresholds=dict(c.thresholds), slews=list(c.slews), loads=list(c.loads),
                          comment=f"Budl, characterised with ngspice, kit models mos_{c.mos}")


# ------------------------------------------------------------------ the cells

@dataclass(frozen=True)
class CellSpec:
    name: str
    subckt: str  # ngspice-ready .subckt text
    ports: tuple[str, ...]  # .subckt port order
    inputs: tuple[str, ...]
    functions: tuple[tuple[str, str], ...]  # (output, function text)
    area: float | None = None
    precharge: tuple[tuple[str, int], ...] = ()  # a dynamic cell's precharge condition (input, level)

    @property
    def dynamic(self) -> bool:
        return bool(self.precharge)

    def function(self, output: str) -> boolexpr.Expr:
        return boolexpr.parse(dict(self.functions)[output])

    @property
    def outputs(self) -> tuple[str, ...]:
        return tuple(o for o, _ in self.functions)


def _check_spec(spec: CellSpec, where: str) -> CellSpec:
    for pin in spec.inputs + spec.outputs + (SUPPLY, GROUND):
        if pin not in spec.ports:
            raise CharacterizeError(f"{where}: pin {pin} of {spec.name} is not a port of its .subckt")
    for out, text in spec.functions:
        extra = [n for n in boolexpr.parse(text).inputs if n not in spec.inputs]
        if extra:
            raise CharacterizeError(f"{where}: function of {out} uses {', '.join(extra)}, which are not inputs")
    for pin, _ in spec.precharge:
        if pin not in spec.inputs:
            raise CharacterizeError(f"{where}: precharge condition of {spec.name} names {pin}, which is no input")
    return spec


def budl_cell_spec(cdl: str | Path, spice: str | Path | None = None, area: float | None = None) -> CellSpec:
    """Logic (pins, *.FUNCTION, *.PRECHARGE) from the hand CDL; devices from
    `spice` (an extracted netlist) or, without it, from the CDL itself."""
    cell = netlist.read(cdl)
    if not cell.functions:
        raise CharacterizeError(f"{cell.path}:{cell.line}: {cell.name} has no *.FUNCTION line")
    source = Path(spice) if spice else Path(cdl)
    text = source.read_text()
    return _check_spec(CellSpec(
        name=cell.name, subckt=cdl_to_ngspice(text, cell.name, str(source)),
        ports=tuple(subckt_ports(text, cell.name, str(source))), inputs=tuple(cell.inputs),
        functions=tuple((o, cell.functions[o]) for o in cell.outputs), area=area,
        precharge=tuple(cell.precharge.items())), str(source))


def kit_cell_spec(name: str) -> CellSpec:
    """A shipped cell: devices from the kit's CDL (schematic), function and area from its typ Liberty."""
    cdl = kit_path(*KIT_CDL)
    text = cdl.read_text()
    lib_cell = kit_library(CORNERS["typ"][1]).get("cell", name)
    if lib_cell is None:
        raise CharacterizeError(f"{kit_path(*KIT_LIB_DIR, CORNERS['typ'][1])}: no cell {name}")
    pins = lib_cell.all("pin")
    return _check_spec(CellSpec(
        name=name, subckt=cdl_to_ngspice(text, name, str(cdl)), ports=tuple(subckt_ports(text, name, str(cdl))),
        inputs=tuple(p.name for p in pins if p.attrs.get("direction") == "input"),
        functions=tuple((p.name, p.attrs["function"]) for p in pins if p.attrs.get("direction") == "output"),
        area=float(lib_cell.attrs["area"]) if "area" in lib_cell.attrs else None), str(cdl))


# ------------------------------------------------------------------- stimulus

@dataclass(frozen=True)
class Shape:
    """Normalised edge: time in slew units (0 at the 50 % point), level 0..1."""
    u: tuple[float, ...]
    v: tuple[float, ...]

    @property
    def span(self) -> float:
        return self.u[-1] - self.u[0]


def _levels() -> np.ndarray:
    # Denser near both rails, where the tails are.
    s = np.linspace(0.0, 1.0, SHAPE_LEVELS)
    return 0.001 + 0.998 * (0.5 - 0.5 * np.cos(np.pi * s))


@lru_cache(maxsize=None)
def predriver_shapes(corner: str, run_root: str) -> tuple[Shape, Shape]:
    """(rising, falling) input shapes from the pre-driver at this corner."""
    c = conditions(corner)
    levels = _levels()
    shapes = []
    for rising in (True, False):
        start, end = (c.voltage, 0.0) if rising else (0.0, c.voltage)
        lines = [f".temp {c.temperature}",
                 f"vdd vdd 0 {c.voltage}",
                 f"vin in 0 pwl(0 {start} 1n {start} 1.001n {end})",
                 f"xn out in 0 0 sg13_lv_nmos w={PREDRIVER_NMOS_W} l={PREDRIVER_L} ng=1 m=1",
                 f"xp out in vdd vdd sg13_lv_pmos w={PREDRIVER_PMOS_W} l={PREDRIVER_L} ng=1 m=1",
                 f"cl out 0 {PREDRIVER_LOAD_PF}p",
                 ".tran 1p 10n 0 2p"]
        direction = "rise" if rising else "fall"
        for i, lv in enumerate(levels):
            level = lv if rising else 1 - lv
            lines.append(f".measure tran t{i} when v(out)={level * c.voltage:.6g} td=1n {direction}=1")
        m = simulate("\n".join(lines), Path(run_root) / corner / "predriver", c.mos, name=direction)
        t = np.array([m[f"t{i}"] for i in range(len(levels))])
        kind = "rise" if rising else "fall"
        lo, hi = c.pct(f"slew_lower_threshold_pct_{kind}"), c.pct(f"slew_upper_threshold_pct_{kind}")
        t_lo, t_hi, t_50 = np.interp([lo, hi, 0.5], levels, t)
        shapes.append(Shape(tuple((t - t_50) / (t_hi - t_lo)), tuple(levels)))
    return shapes[0], shapes[1]


def _pwl(points: list[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{t:.9g}n {v:.6g}" for t, v in points) + ")"


def _pwl_points(shape: Shape, t0: float, unit: float, rising: bool, vdd: float) -> list[tuple[float, float]]:
    """The edge starting at t0 (ns), one slew unit = unit ns.

    Points closer than MIN_PWL_STEP_NS to the previous one are dropped: a
    near-vertical PWL segment makes ngspice's time step collapse."""
    points: list[tuple[float, float]] = []
    for u, v in zip(shape.u, shape.v):
        t = t0 + (u - shape.u[0]) * unit
        if not points or t - points[-1][0] >= MIN_PWL_STEP_NS:
            points.append((t, (v if rising else 1 - v) * vdd))
    return points


# ----------------------------------------------------------------------- jobs

@dataclass(frozen=True)
class ArcJob:
    """One input -> output arc in one side-input state at one input slew, all loads, both input edges.

    Edge 1: the input rises; edge 2: it falls.  Measures per load k and edge e:
    d{e}_{k} delay, s{e}_{k} output slew (thresholds to thresholds), qdd / qss
    charge from VDD / into VSS over the edge window, qin input charge up to the
    input's delay threshold, v end level.

    A dynamic cell's arc (`precharge` set: the cell's precharge condition)
    starts precharged: the run begins in the precharge state, the inputs
    move to the arc's state at START_NS and the output settles before edge 1
    (its level then is v0_{k}).  Edge 1 is the evaluation (the output rises);
    edge 2 is a precharge arc only if `edge2_arc`, otherwise the output must
    stay high and only the input charge and the supply charges are measured.
    """
    spec: CellSpec
    cond: Conditions
    shapes: tuple[Shape, Shape]
    pin: str
    output: str
    state: tuple[tuple[str, int], ...]  # side inputs
    positive: bool  # the output follows the input
    slew: float
    loads: tuple[float, ...]
    run_dir: str
    precharge: tuple[tuple[str, int], ...] = ()
    edge2_arc: bool = True

    @property
    def label(self) -> str:
        st = "".join(f"{p}={v}" for p, v in self.state) or "-"
        return f"{self.spec.name} {self.pin}->{self.output} [{st}] slew {self.slew:g}"

    def edge_times(self, settle: float) -> tuple[float, float, float]:
        unit = self.slew * self.cond.pct("slew_derate_from_library")
        window = max(s.span for s in self.shapes) * unit + settle
        t1 = START_NS + (settle if self.precharge else 0.0)
        return t1, t1 + window, t1 + 2 * window

    def input_waves(self) -> dict[str, list[tuple[float, float]]]:
        """Dynamic cells: the inputs that leave their precharge level at START_NS
        (to the arc's state, the pin at 0), as PWL points in ns and volts."""
        start = {**dict(self.state), self.pin: 0}
        v = self.cond.voltage
        return {p: [(0.0, level * v), (START_NS, level * v), (START_NS + START_EDGE_NS, start[p] * v)]
                for p, level in self.precharge if start[p] != level}

    def out_high(self, edge: int) -> bool:
        """The output's level after edge 1 or 2 (edge 0: before edge 1)."""
        if edge == 0:
            return not self.positive
        if edge == 2 and not self.edge2_arc:
            return self.out_high(1)
        return (edge == 1) == self.positive

    def deck(self, settle: float) -> str:
        c, spec = self.cond, self.spec
        unit = self.slew * c.pct("slew_derate_from_library")
        t1, t2, t3 = self.edge_times(settle)
        wave = [(0.0, 0.0)] + _pwl_points(self.shapes[0], t1, unit, True, c.voltage) \
            + _pwl_points(self.shapes[1], t2, unit, False, c.voltage)
        side = dict(self.state)
        moving = self.input_waves()
        if self.pin in moving:
            wave = moving.pop(self.pin) + wave[1:]
        lines = [f".temp {c.temperature}", spec.subckt.rstrip(), f"vhi hi 0 {c.voltage}",
                 "vin in 0 " + _pwl(wave)]
        lines += [f"v_{p} side_{p} 0 {_pwl(points)}" for p, points in moving.items()]
        for k, load in enumerate(self.loads):
            nets = {SUPPLY: f"vdd_{k}", GROUND: f"vss_{k}", self.pin: f"a_{k}", self.output: f"y_{k}"}
            nets.update({p: (f"side_{p}" if p in moving else "hi" if v else "0") for p, v in side.items()})
            nodes = [nets.get(p, f"{p.lower()}_open_{k}") for p in spec.ports]
            lines += [f"vdd_{k} vdd_{k} 0 {c.voltage}", f"vss_{k} vss_{k} 0 0", f"vam_{k} in a_{k} 0",
                      f"x_{k} {' '.join(nodes)} {spec.name}", f"cl_{k} y_{k} 0 {load:.6g}p"]
        tmax = min(max(unit / 10, TMAX_MIN_NS), TMAX_MAX_NS)
        lines.append(f".tran 1p {t3:.6g}n 0 {tmax:.3g}n")
        v = c.voltage
        if self.precharge:
            lines += [f".measure tran v0_{k} find v(y_{k}) at={t1 * 0.999:.6g}n" for k in range(len(self.loads))]
        for e, (start, end) in enumerate(((t1, t2), (t2, t3)), 1):
            in_rise = e == 1
            out_rise = in_rise == self.positive
            timed = e == 1 or self.edge2_arc
            idir, odir = ("rise" if in_rise else "fall"), ("rise" if out_rise else "fall")
            vin = c.pct(f"input_threshold_pct_{idir}") * v
            vout = c.pct(f"output_threshold_pct_{odir}") * v
            lo, hi = c.pct(f"slew_lower_threshold_pct_{odir}") * v, c.pct(f"slew_upper_threshold_pct_{odir}") * v
            first, last = (lo, hi) if out_rise else (hi, lo)
            # Input capacitance: the charge that brings the input from its rail to
            # the delay threshold, over that voltage step.
            shape = self.shapes[e - 1]
            at_threshold = start + (np.interp(vin / v if in_rise else 1 - vin / v, shape.v, shape.u)
                                    - shape.u[0]) * unit
            for k in range(len(self.loads)):
                if timed:
                    lines += [
                        f".measure tran d{e}_{k} trig v(in) val={vin:.6g} td={start:.6g}n {idir}=1"
                        f" targ v(y_{k}) val={vout:.6g} td={start:.6g}n {odir}=1",
                        f".measure tran s{e}_{k} trig v(y_{k}) val={first:.6g} td={start:.6g}n {odir}=1"
                        f" targ v(y_{k}) val={last:.6g} td={start:.6g}n {odir}=1"]
                lines += [
                    f".measure tran qdd{e}_{k} integ i(vdd_{k}) from={start:.6g}n to={end:.6g}n",
                    f".measure tran qss{e}_{k} integ i(vss_{k}) from={start:.6g}n to={end:.6g}n",
                    f".measure tran qin{e}_{k} integ i(vam_{k}) from={start:.6g}n to={at_threshold:.6g}n",
                    f".measure tran v{e}_{k} find v(y_{k}) at={end * 0.999:.6g}n"]
        return "\n".join(lines) + "\n"

    def settled(self, m: dict[str, float]) -> bool:
        v = self.cond.voltage
        for e in ((0, 1, 2) if self.precharge else (1, 2)):
            for k in range(len(self.loads)):
                end = m[f"v{e}_{k}"]
                if abs(end - (v if self.out_high(e) else 0.0)) > SETTLED_FRACTION * v:
                    return False
        return True

    def run(self) -> dict[str, float]:
        settle = SETTLE_NS
        for _ in range(SETTLE_TRIES):
            m = simulate(self.deck(settle), self.run_dir, self.cond.mos, name="arc")
            if self.settled(m):
                return m
            settle *= 2
        raise CharacterizeError(f"{self.run_dir}/arc.sp: output not settled after {settle / 2:g} ns per edge")


@dataclass(frozen=True)
class LeakageJob:
    """Static power of every input state (one instance per state): VDD and the
    sources holding inputs high both count, since gate leakage flows from the
    inputs (the kit's Liberty counts it too)."""
    spec: CellSpec
    cond: Conditions
    run_dir: str

    @property
    def label(self) -> str:
        return f"{self.spec.name} leakage"

    def states(self) -> list[dict[str, int]]:
        return [dict(zip(self.spec.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(self.spec.inputs))]

    def run(self) -> dict[str, float]:
        c, spec = self.cond, self.spec
        # Leakage is tens of pA: tighten the absolute current tolerance and gmin well below it.
        lines = [f".temp {c.temperature}", ".option abstol=1e-16 gmin=1e-18", spec.subckt.rstrip()]
        for k, state in enumerate(self.states()):
            nets = {SUPPLY: f"vdd_{k}", GROUND: "0"}
            nets.update({p: (f"hi_{k}" if v else "0") for p, v in state.items()})
            nodes = [nets.get(p, f"{p.lower()}_open_{k}") for p in spec.ports]
            lines += [f"vdd_{k} vdd_{k} 0 {c.voltage}", f"vhi_{k} hi_{k} 0 {c.voltage}",
                      f"x_{k} {' '.join(nodes)} {spec.name}",
                      f".measure tran i_{k} find i(vdd_{k}) at=1n",
                      f".measure tran ihi_{k} find i(vhi_{k}) at=1n"]
        lines.append(".tran 10p 1n 0 0.1n")
        return simulate("\n".join(lines), self.run_dir, c.mos, name="leakage")


# ------------------------------------------------------------------- planning

def sensitizing_states(f: boolexpr.Expr, inputs: tuple[str, ...], pin: str) -> list[tuple[tuple[str, int], ...]]:
    """Side-input states in which `pin` controls the output, in counting order."""
    others = [p for p in inputs if p != pin]
    states = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        if f.eval({**side, pin: 0}) != f.eval({**side, pin: 1}):
            states.append(tuple(side.items()))
    return states


def _run_dir(root: Path, cond: Conditions, spec: CellSpec, *parts: str) -> str:
    return str(root / cond.corner / spec.name / "_".join(parts).replace("=", ""))


def plan_combinational(spec: CellSpec, cond: Conditions, shapes: tuple[Shape, Shape], root: Path,
                       slews=None, loads=None) -> list:
    slews = cond.slews if slews is None else tuple(slews)
    loads = drive_loads(cond, spec.name) if loads is None else tuple(loads)
    jobs: list = [LeakageJob(spec, cond, _run_dir(root, cond, spec, "leakage"))]
    for out in spec.outputs:
        f = spec.function(out)
        for pin in spec.inputs:
            for state in sensitizing_states(f, spec.inputs, pin):
                positive = f.eval({**dict(state), pin: 1}) == 1
                tag = "".join(f"{p}{v}" for p, v in state)
                for i, slew in enumerate(slews):
                    jobs.append(ArcJob(spec, cond, shapes, pin, out, state, positive, slew, loads,
                                       _run_dir(root, cond, spec, pin, out, tag, f"s{i}")))
    return jobs


# ----------------------------------------------------------------- collecting

def _when(state, sep: str = "&") -> str:
    return sep.join(p if v else f"!{p}" for p, v in state)


def _sdf_cond(state) -> str:
    return " && ".join(f"{p} == 1'b{v}" for p, v in state)


def internal_energy(m: dict[str, float], e: int, k: int, load_pf: float, vdd: float) -> float:
    """Internal energy (pJ) of edge e at load k: the supply energy not stored in or
    taken from the load.  VDD delivers C*V^2 more when the output rises; VSS
    carries C*V^2/V more charge when it falls; averaging the two rails' energies
    and removing C*V^2/2 makes rise and fall comparable (short-circuit and
    internal-node energy)."""
    e_vdd = -m[f"qdd{e}_{k}"] * vdd  # ngspice: current into a source's + node is positive
    e_vss = m[f"qss{e}_{k}"] * vdd
    return ((e_vdd + e_vss) / 2 - 0.5 * load_pf * 1e-12 * vdd * vdd) * 1e12


def collect_combinational(spec: CellSpec, cond: Conditions, jobs: list, results: dict) -> liberty.CellData:
    v = cond.voltage
    arcs: dict[tuple, dict] = {}
    caps: dict[str, dict[str, list[float]]] = {p: {"rise": [], "fall": []} for p in spec.inputs}
    leakage: list[tuple[str, float]] = []
    for job in jobs:
        m = results[job]
        if isinstance(job, LeakageJob):
            for k, state in enumerate(job.states()):
                outs = {o: spec.function(o).eval(state) for o in spec.outputs}
                when = _when(list(state.items()) + list(outs.items()))
                leakage.append((when, -(m[f"i_{k}"] + m[f"ihi_{k}"]) * v * 1e12))
            continue
        key = (job.output, job.pin, job.state, job.positive)
        tabs = arcs.setdefault(key, {t: {} for t in liberty.TIMING_TABLES + liberty.POWER_TABLES})
        # Edge 1 is the input rising: the output rises there when the arc is positive.
        e_rise, e_fall = (1, 2) if job.positive else (2, 1)
        derate = cond.pct("slew_derate_from_library")
        for t, e, q in (("cell_rise", e_rise, "d"), ("cell_fall", e_fall, "d"),
                        ("rise_transition", e_rise, "s"), ("fall_transition", e_fall, "s")):
            scale = 1e9 / (derate if q == "s" else 1.0)
            tabs[t][job.slew] = [m[f"{q}{e}_{k}"] * scale for k in range(len(job.loads))]
        tabs["rise_power"][job.slew] = [internal_energy(m, e_rise, k, c, v) for k, c in enumerate(job.loads)]
        tabs["fall_power"][job.slew] = [internal_energy(m, e_fall, k, c, v) for k, c in enumerate(job.loads)]
        add_input_charges(caps, job, m)
    outputs = []
    for out, text in spec.functions:
        out_arcs = []
        for pin in spec.inputs:
            mine = [(key, tabs) for key, tabs in arcs.items() if key[0] == out and key[1] == pin]
            if not mine:
                continue
            tables = []
            for (_, _, state, positive), tabs in mine:
                t = table_arrays(tabs)
                tables.append(t)
                if state:
                    out_arcs.append(liberty.Arc(pin, "positive_unate" if positive else "negative_unate",
                                                _when(state), _sdf_cond(state), t))
            senses = {key[3] for key, _ in mine}
            sense = ("positive_unate" if senses == {True} else
                     "negative_unate" if senses == {False} else "non_unate")
            # The default arc (no `when`) bounds every state: worst value point by point.
            worst = {name: np.max([t[name] for t in tables], axis=0) for name in tables[0]}
            out_arcs.append(liberty.Arc(pin, sense, None, None, worst))
        outputs.append(liberty.OutputPin(out, str(boolexpr.parse(text)), out_arcs))
    return liberty.CellData(spec.name, spec.area, leakage, input_pins(spec, caps), outputs,
                            job_loads([j for j in jobs if isinstance(j, ArcJob)]))


def job_loads(jobs: list) -> list[float]:
    """The load axis the cell's delay runs (jobs with `loads`) were made on: one grid per cell."""
    grids = {tuple(j.loads) for j in jobs}
    if len(grids) != 1:
        raise CharacterizeError(f"{len(grids)} load grids among one cell's runs, where its tables need one")
    return list(grids.pop())


def table_arrays(tabs: dict[str, dict[float, list[float]]]) -> dict[str, np.ndarray]:
    """{table: {slew: row over loads}} -> {table: array (slews, loads)}, slews ascending."""
    return {name: np.array([rows[s] for s in sorted(rows)]) for name, rows in tabs.items()}


def add_input_charges(caps: dict[str, dict[str, list[float]]], job: ArcJob, m: dict[str, float]) -> None:
    """The pin's input capacitance (pF) on both edges of one arc run, every load."""
    v = job.cond.voltage
    step_rise = job.cond.pct("input_threshold_pct_rise") * v
    step_fall = (1 - job.cond.pct("input_threshold_pct_fall")) * v
    caps[job.pin]["rise"] += [m[f"qin1_{k}"] / step_rise * 1e12 for k in range(len(job.loads))]
    caps[job.pin]["fall"] += [-m[f"qin2_{k}"] / step_fall * 1e12 for k in range(len(job.loads))]


def input_pins(spec: CellSpec, caps: dict[str, dict[str, list[float]]]) -> list[liberty.InputPin]:
    """Mean and range of each pin's capacitance over every state, slew and load."""
    return [liberty.InputPin(p, float(np.mean(caps[p]["rise"])), float(np.mean(caps[p]["fall"])),
                             (min(caps[p]["rise"]), max(caps[p]["rise"])),
                             (min(caps[p]["fall"]), max(caps[p]["fall"])))
            for p in spec.inputs if caps[p]["rise"]]


# -------------------------------------------------------------------- running

def default_workers() -> int:
    return len(os.sched_getaffinity(0))


def _run_job(job) -> dict[str, float]:
    return job.run()


def run_jobs(jobs: list, workers: int | None = None, quiet: bool = False) -> dict:
    """Run jobs on a process pool; print progress; return {job: measures}."""
    workers = workers or default_workers()
    results: dict = {}
    t0 = time.time()
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(_run_job, job): job for job in jobs}
        for n, fut in enumerate(as_completed(futures), 1):
            job = futures[fut]
            try:
                results[job] = fut.result()
            except (SimulationError, CharacterizeError) as err:
                pool.shutdown(cancel_futures=True)
                raise CharacterizeError(f"{job.label}: {err}") from None
            if not quiet:
                print(f"  [{n}/{len(jobs)}] {job.label}  ({time.time() - t0:.0f} s)", flush=True)
    return results


def default_run_root() -> Path:
    return REPO / "build" / "characterize"


def _dynamic():
    # Imported when used: budl.characterize_dynamic builds on this module.
    from budl import characterize_dynamic
    return characterize_dynamic


def characterize(specs: list[CellSpec], corner: str, workers: int | None = None,
                 run_root: str | Path | None = None, quiet: bool = False, slews=None, loads=None) -> list:
    """Full NLDM characterisation at one corner, all cells' runs in one pool.

    Returns a liberty.CellData per combinational cell and a
    liberty_dynamic.DynamicCellData per dynamic one (write them with
    `write_library`).  slews and loads default to the kit's grids."""
    root = Path(run_root) if run_root else default_run_root()
    cond = conditions(corner)
    shapes = predriver_shapes(corner, str(root))
    plans = [(spec, (_dynamic().plan_dynamic if spec.dynamic else plan_combinational)(
        spec, cond, shapes, root, slews, loads)) for spec in specs]
    if not quiet:
        print(f"characterise {', '.join(s.name for s in specs)} at {corner} "
              f"({cond.mos}, {cond.voltage:g} V, {cond.temperature:g} C): "
              f"{sum(len(j) for _, j in plans)} ngspice runs on {workers or default_workers()} workers", flush=True)
    results = run_jobs([j for _, jobs in plans for j in jobs], workers, quiet)
    return [(_dynamic().collect_dynamic if spec.dynamic else collect_combinational)(spec, cond, jobs, results)
            for spec, jobs in plans]


def write_library(path: str | Path, corner: str, cells: list, slews=None, loads=None) -> Path:
    """The Liberty file of characterised cells, static and dynamic (grids: as characterised)."""
    head = header(corner)
    if slews is not None:
        head.slews = list(slews)
    if loads is not None:
        head.loads = list(loads)
    return liberty_dynamic.write(path, head, cells)


def simulate_point(spec: CellSpec, corner: str, pin: str, output: str, state: dict[str, int],
                   slew: float, load: float, run_root: str | Path | None = None) -> dict[str, float]:
    """Re-simulate one table point: {cell_rise, cell_fall, rise_transition, fall_transition} in ns.

    A dynamic cell's point has cell_rise and rise_transition (evaluation)
    and, where the pin's fall precharges the cell, cell_fall and
    fall_transition."""
    root = Path(run_root) if run_root else default_run_root()
    cond = conditions(corner)
    shapes = predriver_shapes(corner, str(root))
    side = tuple((p, state[p]) for p in spec.inputs if p != pin)
    run_dir = _run_dir(root, cond, spec, "point", pin, output)
    if spec.dynamic:
        dyn = _dynamic()
        arc = next((a for a in dyn.cell_arcs(spec, output) if a.pin == pin and a.state == side), None)
        if arc is None:
            raise CharacterizeError(f"{spec.name}: no arc {pin} -> {output} in state {_when(side)}")
        job = dyn.arc_job(spec, cond, shapes, output, arc, slew, (load,), run_dir)
    else:
        f = spec.function(output)
        positive = f.eval({**dict(side), pin: 1}) == 1
        if f.eval({**dict(side), pin: 0}) == positive:
            raise CharacterizeError(f"{spec.name}: {pin} does not control {output} in state {_when(side)}")
        job = ArcJob(spec, cond, shapes, pin, output, side, positive, slew, (load,), run_dir)
    m = job.run()
    e_rise, e_fall = (1, 2) if job.positive else (2, 1)
    derate = cond.pct("slew_derate_from_library")
    out = {"cell_rise": m[f"d{e_rise}_0"] * 1e9, "rise_transition": m[f"s{e_rise}_0"] * 1e9 / derate}
    if job.edge2_arc:
        out.update(cell_fall=m[f"d{e_fall}_0"] * 1e9, fall_transition=m[f"s{e_fall}_0"] * 1e9 / derate)
    return out


# ----------------------------------------------------------------- validation

VALIDATION_CELLS = ("sg13g2_inv_1", "sg13g2_a22oi_1")
DELAY_TABLES = ("cell_rise", "cell_fall")
SLEW_TABLES = ("rise_transition", "fall_transition")


def _kit_when_holds(kit_when: str, state: tuple) -> bool:
    return boolexpr.parse(kit_when).eval(dict(state)) == 1


def _kit_number(group: liberty.Group, attr: str, source: Path) -> float:
    try:
        return float(group.attrs[attr])
    except (KeyError, ValueError):
        raise CharacterizeError(f"{source}:{group.line}: {group.kind} {group.name} has no number "
                                f"{attr} ({group.attrs.get(attr)!r})") from None


def _ratio(ours: np.ndarray | None, tab: liberty.Group, source: Path, what: str) -> np.ndarray:
    """ours / kit - 1 for one table; a table of either side that cannot be read
    (missing, not numbers, another shape, not finite) fails the validation."""
    try:
        kit = liberty.table_values(tab, str(source))
    except (ValueError, liberty.LibertyError) as exc:
        raise CharacterizeError(f"{source}:{tab.line}: {tab.kind} table is not numbers: {exc}") from None
    if ours is None:
        raise CharacterizeError(f"{what}: no table of ours for the kit's {tab.kind} ({source}:{tab.line})")
    ours = np.asarray(ours, dtype=float)
    if ours.shape != kit.shape:
        raise CharacterizeError(f"{what}: {tab.kind} {ours.shape} of ours against {kit.shape} at {source}:{tab.line}")
    if not np.isfinite(ours).all():
        raise CharacterizeError(f"{what}: {tab.kind} of ours holds a value that is not finite")
    if not (np.isfinite(kit).all() and kit.all()):
        raise CharacterizeError(f"{source}:{tab.line}: {tab.kind} holds a zero or a value that is not finite")
    return ours / kit - 1


def compare_with_kit(cells: list[liberty.CellData], corner: str = "typ") -> dict[str, list[tuple[float, str]]]:
    """Relative errors (ours/kit - 1) with where each was found, point by point, grouped by quantity.

    Each of the kit's conditional arcs is matched with our arc whose
    side-input state satisfies the kit's `when`; a kit default arc is
    compared only where the kit has no conditional arc for that pin (our
    default is the worst state, the kit's is one state).  Every kit pin,
    table and leakage state must have its counterpart of ours, and the other
    way round: one that is missing fails, so that no error figure is taken
    over fewer points than the kit has."""
    kit = kit_library(CORNERS[corner][1])
    source = kit_path(*KIT_LIB_DIR, CORNERS[corner][1])
    c = conditions(corner)
    errors: dict[str, list[tuple[float, str]]] = {k: [] for k in ("delay", "transition", "power", "capacitance", "leakage")}
    for cell in cells:
        kc = kit.get("cell", cell.name)
        if kc is None:
            raise CharacterizeError(f"the kit's {corner} Liberty has no cell {cell.name}")
        ours_in = {p.name: p for p in cell.inputs}
        ours_out = {o.name: o for o in cell.outputs}
        kit_pins = {kp.name for kp in kc.all("pin")}
        if kit_pins != set(ours_in) | set(ours_out):
            raise CharacterizeError(f"{cell.name}: pins {sorted(set(ours_in) | set(ours_out))} of ours, "
                                    f"{sorted(kit_pins)} at {source}:{kc.line}")
        for kp in kc.all("pin"):
            if kp.name in ours_in:
                mine = ours_in[kp.name]
                for attr, val in (("rise_capacitance", mine.rise_capacitance), ("fall_capacitance", mine.fall_capacitance)):
                    errors["capacitance"].append((val / _kit_number(kp, attr, source) - 1, f"{cell.name} {kp.name} {attr}"))
                continue
            out = ours_out[kp.name]
            groups = kp.all("timing") + kp.all("internal_power")
            conditional = {g.attrs["related_pin"] for g in groups if "when" in g.attrs}
            for g in groups:
                rel = g.attrs["related_pin"]
                if "when" in g.attrs:
                    arc = next((a for a in out.arcs if a.related_pin == rel and a.when is not None
                                and _kit_when_holds(g.attrs["when"], _state_of(a.when))), None)
                elif rel not in conditional:
                    arc = next((a for a in out.arcs if a.related_pin == rel and a.when is None), None)
                else:
                    continue   # our default arc is the worst state, the kit's one state: not comparable
                if arc is None:
                    raise CharacterizeError(f"{cell.name}: no arc of ours matches the kit's {rel} when "
                                            f"{g.attrs.get('when')}")
                for tab in g.groups:
                    where = f"{cell.name} {rel}->{kp.name} [{arc.when or '-'}]"
                    rel_err = _ratio(arc.tables.get(tab.kind), tab, source, where)
                    kind = ("delay" if tab.kind in DELAY_TABLES else
                            "transition" if tab.kind in SLEW_TABLES else "power")
                    errors[kind] += [(float(rel_err[i, j]), f"{where} {tab.kind} slew {c.slews[i]:g} load {c.loads[j]:g}")
                                     for i in range(rel_err.shape[0]) for j in range(rel_err.shape[1])]
        kit_leak = {lp.attrs.get("when"): _kit_number(lp, "value", source) for lp in kc.all("leakage_power")}
        ours_leak = dict(cell.leakage)
        if set(kit_leak) != set(ours_leak):
            raise CharacterizeError(f"{cell.name}: leakage states {sorted(ours_leak)} of ours, "
                                    f"{sorted(map(str, kit_leak))} at {source}:{kc.line}")
        errors["leakage"] += [(ours_leak[w] / kit_leak[w] - 1, f"{cell.name} {w}") for w in kit_leak]
    return errors


def _state_of(when: str) -> tuple:
    return tuple((t.lstrip("!"), 0 if t.startswith("!") else 1) for t in when.split("&"))


def validate(workers: int | None = None, report: str | Path | None = None,
             run_root: str | Path | None = None) -> dict[str, list[tuple[float, str]]]:
    """Characterise the kit's inv_1 and a22oi_1 from its CDL and compare with its typ Liberty."""
    t0, load = time.time(), os.getloadavg()[0]
    specs = [kit_cell_spec(n) for n in VALIDATION_CELLS]
    cells = characterize(specs, "typ", workers, run_root)
    elapsed = time.time() - t0
    errors = compare_with_kit(cells, "typ")
    text = validation_report(errors, elapsed, workers or default_workers(), load)
    path = Path(report) if report else REPO / "reports" / "characterizer_validation.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(text)
    median, worst, _, points, _ = _stats(errors["delay"])
    figures.record("validation", "characterizer", {"cells": list(VALIDATION_CELLS), "points": points,
                                                   "delay_median_pct": median, "delay_worst_pct": worst})
    return errors


def _stats(errs: list[tuple[float, str]]) -> tuple[float, float, float, int, str]:
    e = np.array([x for x, _ in errs]) * 100
    worst = int(np.argmax(np.abs(e)))
    return float(np.median(np.abs(e))), float(abs(e[worst])), float(np.mean(e)), len(e), errs[worst][1]


def validation_report(errors: dict[str, list[tuple[float, str]]], seconds: float, workers: int,
                      load_average: float) -> str:
    c = conditions("typ")
    lines = ["# Characteriser validation against the kit's Liberty", "",
             f"Generated by `python -m budl.characterize --validate`: the kit's {', '.join(VALIDATION_CELLS)} "
             f"characterised by budl.characterize from the kit's schematic CDL and compared point by point "
             f"with `{c.kit_lib}` (every table point of every arc the kit lists; "
             f"{len(c.slews)} slews x {len(c.loads)} loads).", "",
             "| quantity | points | median abs error | worst abs error | mean signed error | worst at |",
             "|---|---|---|---|---|---|"]
    names = {"delay": "delay (cell_rise, cell_fall)", "transition": "transition (rise, fall)",
             "capacitance": "input capacitance (rise, fall)", "power": "internal power (rise, fall)",
             "leakage": "leakage per state"}
    for key in ("delay", "transition", "capacitance", "power", "leakage"):
        med, worst, mean, n, where = _stats(errors[key])
        lines.append(f"| {names[key]} | {n} | {med:.2f} % | {worst:.2f} % | {mean:+.2f} % | {where} |")
    med, worst, _, _, _ = _stats(errors["delay"])
    verdict = "met" if med <= 3 and worst <= 10 else "NOT met"
    lines += ["", f"Target (median delay error within 3 %, worst within 10 %): **{verdict}**.", "",
              "By output load (delay and transition together), median / worst abs error:", ""]
    for load in c.loads:
        tag = f" load {load:g}"
        pts = [e for e in errors["delay"] + errors["transition"] if e[1].endswith(tag)]
        med, worst, _, n, _ = _stats(pts)
        lines.append(f"- {load:g} pF: {med:.2f} % / {worst:.2f} % ({n} points)")
    lines += ["",
              f"Run time: {seconds:.0f} s on {workers} workers (typ corner, both cells, including the pre-driver; "
              f"machine load average {load_average:.1f} at the start).", "",
              "Conditions: input waveform is the normalised output edge of a CMOS inverter (pre-driver) "
              "stretched so that its slew-threshold crossings are the table slew apart; delay at the kit's "
              "50 % thresholds, transition between its 20 % and 80 % thresholds divided by its "
              "slew_derate_from_library.",
              "",
              "Caveat: the kit's CDL is a schematic netlist: it has no wiring capacitance or resistance "
              "(junction areas are the model's defaults, computed when as = ad = 0). The largest timing "
              "errors sit at the smallest load, where missing output wiring would weigh most, and the "
              "input capacitance comes out low; both are consistent with (not proven to be) the wiring "
              "the schematic lacks. Budl's own cells are characterised on their extracted netlists.",
              "",
              "Internal power is reported for information: it depends on how the energy of internal "
              "nodes is split between the rising and the falling edge. Budl takes half the sum of the "
              "VDD and VSS energies minus C*V^2/2 for both edges; the kit's convention is not "
              "documented. Per cell (median / worst abs error): "
              + "; ".join(f"{name}: {_stats(pts)[0]:.1f} % / {_stats(pts)[1]:.1f} %"
                          for name in VALIDATION_CELLS
                          if (pts := [e for e in errors["power"] if e[1].startswith(name + " ")]))
              + ". The kit's power tables are themselves not smooth (neighbouring points differ by "
              "tens of percent at large loads), and a point there is a small difference of large energies."]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------ CLI

def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m budl.characterize", description=__doc__.split("\n\n")[0])
    ap.add_argument("cdl", nargs="*", help="hand CDL of each budl cell (logic and, without --netlist, devices)")
    ap.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                    help="simulate CELL from this (extracted) netlist instead of its CDL")
    ap.add_argument("--area", action="append", default=[], metavar="CELL=UM2", help="cell area for the Liberty")
    ap.add_argument("--corner", action="append", choices=sorted(CORNERS), help="default: every corner")
    ap.add_argument("--out", default=str(REPO / "lib"), help="folder for the Liberty files")
    ap.add_argument("--workers", type=int, default=None)
    ap.add_argument("--run-root", default=None, help=f"simulation folders (default {default_run_root()})")
    ap.add_argument("--validate", action="store_true", help="compare with the kit's inv_1 and a22oi_1")
    args = ap.parse_args(argv)
    try:
        if args.validate:
            validate(args.workers, run_root=args.run_root)
            return 0
        if not args.cdl:
            ap.error("give CDL files or --validate")
        extracted = dict(item.split("=", 1) for item in args.netlist)
        areas = {k: float(v) for k, v in (item.split("=", 1) for item in args.area)}
        specs = []
        for path in args.cdl:
            name = netlist.read(path).name
            specs.append(budl_cell_spec(path, extracted.get(name), areas.get(name)))
        for corner in args.corner or list(CORNERS):
            cells = characterize(specs, corner, args.workers, args.run_root)
            out = write_library(Path(args.out) / f"{conditions(corner).library}.lib", corner, cells)
            print(f"wrote {out}")
    except (CharacterizeError, SimulationError, netlist.NetlistError, liberty.LibertyError,
            boolexpr.ExprError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

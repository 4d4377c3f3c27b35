"""D3L against Domino: the measurements of specification row P4 (not pass marks).

Each style is a chain of qmux stages (1 or 5) whose clocked inputs are driven
by the interface cell budl_d3lif_1, clocked through the kit's sg13g2_buf_1
(read from the kit at run time), with 10 fF on the last output:
- d3l:    budl_d3lqmux_1, the interface gates Ci1/Ci2 of every stage (Fig. 7);
- d3lin:  budl_d3lqmuxin_1, the interface gates In1/In2 of the first stage,
          later stages are precharged by the previous outputs (Fig. 8);
- domino: budl_dominoqmux_1, the interface gates Ci1/Ci2 of every stage and
          the buffered clock drives every CLK (Fig. 6).
Stage k > 1 takes both In1 and In2 from stage k-1's F.  Cell, interface and
clock buffer have separate supplies so the power splits as in Table I.

Precharge time: buffered clock falling (50 %) to the last F falling (50 %);
evaluation time: buffered clock rising to the last F rising, all-1 word.
The right-shift case (Ci1=1, Ci2=0: node s stays joined to q and discharges
with it) is timed against the reverse (Ci1=0, Ci2=1).
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from budl import dynamic, spice
from budl.tech import kit_path

KIT_SPICE = ("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
CLOCK_BUFFER = "sg13g2_buf_1"
# ngspice .option settings, tried in turn while the time step collapses ("Timestep too
# small"): Gear is faster on these long runs; trapezoidal got through where Gear stalled on
# an extracted Domino chain at 5 MHz; and at one clock edge of the Metal1-only D3L chain
# (kit buffer, 1 MHz) both stalled until the relative tolerance was tightened tenfold.
INTEGRATIONS = ("method=gear", "method=trap", "method=gear reltol=1e-4")
INTERFACE = "budl_d3lif_1"
STYLES = {"d3l": "budl_d3lqmux_1", "d3lin": "budl_d3lqmuxin_1", "domino": "budl_dominoqmux_1"}
FREQUENCIES = (1e6, 5e6, 10e6, 15e6)
TIMING_FREQUENCY = 10e6
CLOCK_EDGE = 100e-12
# .tran's largest time step: a STEPS_PER_PERIOD-th of the clock period, and never more than
# MAX_STEP (s) however slow the clock.  The measures (each supply's integrated current, the
# crossing times) are read from the points ngspice computes, so a coarser step coarsens them.
STEPS_PER_PERIOD, MAX_STEP = 200, 1e-9
SUPPLIES = ("cell", "interface", "clock")
RIGHT, REVERSE = {"Ci1": 1, "Ci2": 0}, {"Ci1": 0, "Ci2": 1}


@dataclass(frozen=True)
class Run:
    style: str
    stages: int
    corner: str
    word: int           # In1 = In2 = word
    select: tuple       # (Ci1, Ci2)
    frequency: float

    @property
    def tag(self) -> str:
        return (f"{self.style}_{self.stages}st_{self.corner}_w{self.word}_ci{self.select[0]}{self.select[1]}"
                f"_{self.frequency / 1e6:g}MHz")


@dataclass
class Subckt:
    name: str
    ports: list[str]
    text: str

    @classmethod
    def load(cls, path: Path, name: str) -> "Subckt":
        text = path.read_text()
        return cls(name, spice.subckt_ports(text, name, str(path)), spice.cdl_to_ngspice(text, name, str(path)))

    def instance(self, inst: str, nets: dict[str, str]) -> str:
        return dynamic.instance_line(inst, self.name, self.ports, nets)


def chain_netlist(style: str, qmux: Subckt, interface: Subckt, stages: int) -> list[str]:
    """Instances of the chain; nets In1 In2 Ci1 Ci2 clk, outputs f1..fN."""
    lines = [f"XCLK clkb clk vdd_clock 0 {CLOCK_BUFFER}"]
    for k in range(1, stages + 1):
        ins = ("In1", "In2") if k == 1 else (f"f{k - 1}", f"f{k - 1}")
        nets = {"F": f"f{k}", "VDD": "vdd_cell", "VSS": "VSS", "In1": ins[0], "In2": ins[1],
                "Ci1": "Ci1", "Ci2": "Ci2", "CLK": "clkb"}
        if style in ("d3l", "domino"):
            lines.append(interface.instance(f"XIF{k}", {"Ci1": "Ci1", "Ci2": "Ci2", "CLK": "clkb",
                                                          "Ci1o": f"c1_{k}", "Ci2o": f"c2_{k}",
                                                          "VDD": "vdd_interface", "VSS": "VSS"}))
            nets.update(Ci1=f"c1_{k}", Ci2=f"c2_{k}")
        elif k == 1:  # d3lin: only the first stage's data inputs are clocked
            lines.append(interface.instance("XIF1", {"Ci1": "In1", "Ci2": "In2", "CLK": "clkb",
                                                       "Ci1o": "i1_1", "Ci2o": "i2_1",
                                                       "VDD": "vdd_interface", "VSS": "VSS"}))
            nets.update(In1="i1_1", In2="i2_1")
        lines.append(qmux.instance(f"XQ{k}", {p: nets[p] for p in qmux.ports}))
    lines.append(f"CL f{stages} 0 {dynamic.LOAD}")
    return lines


def clocked_deck(corner: str, frequency: float, clock: str, body: list[str], supplies: tuple[str, ...],
                 measures: list[str] = (), control: list[str] = (), integration: str = INTEGRATIONS[0]) -> str:
    """A deck of three clock cycles: 0 (precharge) in the first half of each, 1
    (evaluate) in the second; cycle 1 warms up, cycles 2 and 3 are measured.
    One source per supply (vdd_<name>) and a charge measure on each."""
    c = dynamic.CORNERS[corner]
    period = 1 / frequency
    half, v = period / 2, c.vdd
    return "\n".join([
        f".temp {c.temp}",
        f".option {integration}",  # one of INTEGRATIONS
        f".include {kit_path(*KIT_SPICE)}",
        *body,
        *(f"VVDD_{s} vdd_{s} 0 {v}" for s in supplies),
        f"VCLK {clock} 0 PULSE(0 {v} {half:.12g} {CLOCK_EDGE} {CLOCK_EDGE} {half - CLOCK_EDGE:.12g} {period:.12g})",
        f".tran 10p {3 * period:.12g} 0 {min(MAX_STEP, period / STEPS_PER_PERIOD):.3g}",
        *(f".meas tran q_{s} integ i(VVDD_{s}) from={period:.12g} to={3 * period:.12g}" for s in supplies),
        *measures, *control]) + "\n"


def powers(measured: dict[str, float], corner: str, frequency: float, supplies: tuple[str, ...]) -> dict[str, float]:
    """Average power (W) per supply over the two measured cycles, and P_total."""
    window, v = 2 / frequency, dynamic.CORNERS[corner].vdd
    out = {f"P_{s}": -measured[f"q_{s}"] * v / window for s in supplies}
    out["P_total"] = sum(out[f"P_{s}"] for s in supplies)
    return out


def simulate_either(deck_of, run_dir: Path, corner: str, name: str, timeout: float = 600.0) -> dict[str, float]:
    """spice.simulate of deck_of(integration) for each of INTEGRATIONS until one finishes; its
    measures, and under "integration" the index in INTEGRATIONS of the one that finished."""
    for k, integration in enumerate(INTEGRATIONS):
        try:
            return {**spice.simulate(deck_of(integration), run_dir, corner, name=name, timeout=timeout),
                    "integration": k}
        except spice.SimulationError as exc:
            if "Timestep too small" not in str(exc) or k + 1 == len(INTEGRATIONS):
                raise
            print(f"{name}: time step collapsed with {integration}; {INTEGRATIONS[k + 1]} instead", flush=True)


def run_deck(run: Run, qmux: Subckt, interface: Subckt, wave_file: Path | None = None,
             integration: str = INTEGRATIONS[0]) -> str:
    v, last = dynamic.CORNERS[run.corner].vdd, f"f{run.stages}"
    body = [qmux.text.rstrip(), interface.text.rstrip(), *chain_netlist(run.style, qmux, interface, run.stages),
            f"VIn1 In1 0 {run.word * v}", f"VIn2 In2 0 {run.word * v}",
            f"VCi1 Ci1 0 {run.select[0] * v}", f"VCi2 Ci2 0 {run.select[1] * v}"]
    measures = []
    if run.word:
        measures = [f".meas tran t_eval trig v(clkb) val={v / 2} rise=2 targ v({last}) val={v / 2} rise=2",
                    f".meas tran t_pre trig v(clkb) val={v / 2} fall=2 targ v({last}) val={v / 2} fall=2"]
    control = []
    if wave_file:
        q = dynamic.find_q(qmux.text, "F", qmux.name)
        control = [".control", "run", f"wrdata {wave_file} v(clkb) v(xq1.{q}) v(f1) v({last})", ".endc"]
    return clocked_deck(run.corner, run.frequency, "clk", body, SUPPLIES, measures, control, integration)


def simulate(run: Run, run_dir: Path, netlists: dict[str, Path] | None = None,
             wave_file: Path | None = None) -> dict[str, float]:
    """Power per supply (W), total, and the times (s) of one run.  netlists maps a
    cell name to the subcircuit file to simulate (extracted, say); a cell not
    in it is taken from its hand CDL."""
    netlists = netlists or {}
    cell = STYLES[run.style]
    qmux = Subckt.load(Path(netlists.get(cell, dynamic.hand_cdl(cell))), cell)
    interface = Subckt.load(Path(netlists.get(INTERFACE, dynamic.hand_cdl(INTERFACE))), INTERFACE)
    m = simulate_either(lambda integration: run_deck(run, qmux, interface, wave_file, integration), run_dir, run.corner, run.tag)
    out = powers(m, run.corner, run.frequency, SUPPLIES)
    out.update({k: m[k] for k in ("t_eval", "t_pre", "integration") if k in m})
    return out


def plan(stages_list=(1, 5)) -> list[Run]:
    runs = []
    for stages in stages_list:
        for style in STYLES:
            sel = (RIGHT["Ci1"], RIGHT["Ci2"])
            runs += [Run(style, stages, "tt", word, sel, f) for word in (0, 1) for f in FREQUENCIES]
            runs.append(Run(style, stages, "tt", 1, (REVERSE["Ci1"], REVERSE["Ci2"]), TIMING_FREQUENCY))
            runs += [Run(style, stages, "ss", 1, s, TIMING_FREQUENCY)
                     for s in ((RIGHT["Ci1"], RIGHT["Ci2"]), (REVERSE["Ci1"], REVERSE["Ci2"]))]
    return runs


def measure_all(run_dir: Path, runs: list[Run], jobs: int,
                netlists: dict[str, Path] | None = None) -> dict[Run, dict[str, float]]:
    """Run every simulation, printing progress (one ngspice per job); netlists as for simulate."""
    results: dict[Run, dict[str, float]] = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, r, run_dir / r.tag, netlists): r for r in runs}
        for n, (fut, r) in enumerate(futures.items(), 1):
            results[r] = fut.result()
            print(f"[{n}/{len(runs)}] {r.tag}", flush=True)
    return results

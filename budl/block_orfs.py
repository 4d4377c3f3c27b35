"""The SARA block through OpenROAD-flow-scripts (block/orfs/config.mk) and
the kit's sign-off on the merged final GDS.

One run is a design (static: the static version; dynamic: the D3L, In-pair
D3L, Domino and exerciser arrays side by side, block/sara.v) with a library
set (kit or kit+budl; the dynamic design always has Budl's): ORFS to the
final GDS, the routed netlist's CDL (OpenROAD's write_cdl with the kit's CDL
and Budl's), the kit's run_drc.py --no_density
and run_lvs.py --run_mode=deep (its exit code says nothing: the verdict
comes from its log and .lvsdb), and the routed netlist in Icarus against the
reference model, each array on its own.  Every output is under build/block/;
each step is timed.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

from budl import block_synth as synth
from budl import checks, figures
from budl import tech as techmod

CONFIG = synth.BLOCK / "orfs" / "config.mk"
WORK = synth.BUILD / "orfs"
PLATFORM, FLOW_HOME, PLATFORM_DIR = techmod.PLATFORM, techmod.FLOW_HOME, techmod.PLATFORM_DIR


@dataclass
class BudlViews:
    """Budl's files the flow adds to the kit's; any may be missing."""
    lef: Path
    gds: dict[str, Path]
    liberty: dict[str, Path]   # corner -> file
    cdl: list[Path]

    @classmethod
    def find(cls, lef: str, gds: str, liberty: str, *registers: Path) -> "BudlViews":
        """registers: the register files of the runs (their Budl cells are looked up too)."""
        root = synth.ROOT
        cells = list(dict.fromkeys(c for r in registers or (synth.REGISTERS,) for c in synth.block_cells(r)))
        library_cdl = root / "cdl" / "budl.cdl"
        cdl = [library_cdl] if library_cdl.is_file() else [root / "cells" / c / f"{c}.cdl" for c in cells]
        return cls(Path(lef), {c: Path(gds.format(cell=c)) for c in cells},
                   {corner: Path(liberty.format(corner=corner)) for corner in synth.CORNERS}, cdl)

    def missing(self, cells: list[str]) -> list[str]:
        """What a run placing these cells lacks: files, or cells absent from the LEF or a Liberty."""
        out = [str(p) for p in [self.lef, *self.liberty.values()] if not p.is_file()]
        out += [str(self.gds[c]) for c in cells if not self.gds[c].is_file()]
        for path, pattern in [(self.lef, r"^MACRO {}\s*$")] + [(p, r"cell\s*\(\s*\"?{}\b") for p in self.liberty.values()]:
            if path.is_file():
                text = path.read_text()
                absent = [c for c in cells if not re.search(pattern.format(c), text, re.M)]
                out += [f"{', '.join(absent)} in {path}"] if absent else []
        return out


# The Budl cells of each array (block/sara.v) where the library set is Budl's.
ARRAY_CELLS = {"static": ["budl_qmux_1"],
               "d3l": ["budl_d3lqmux_1", "budl_d3lif_1"],
               "d3lin": ["budl_d3lqmux_1", "budl_d3lqmuxin_1", "budl_d3lif_1"],
               "domino": ["budl_dominoqmux_1"],
               "exerciser": ["budl_dominoqmux_2", "budl_d3lqmuxin_2", "budl_d3lqmux_2", "budl_d3lif_1",
                             "budl_qmux_2", "budl_qmux_4"]}


def cells_of(design: str, libset: str, registers: Path = synth.REGISTERS) -> list[str]:
    """The Budl cells a run places: its arrays', and the registers' if they are Budl's."""
    in_registers = [c for c in synth.block_cells(registers) if c not in synth.BUDL_CELLS]
    arrays = [] if libset == "kit" else [c for a in synth.DESIGNS[design] for c in ARRAY_CELLS[a]]
    return in_registers + list(dict.fromkeys(arrays))


@dataclass
class OrfsRun:
    design: str
    libset: str
    registers: Path = synth.REGISTERS   # the file defining module sara_dff
    seconds: dict[str, float] = field(default_factory=dict)   # step -> wall time
    cpu: dict[str, float] = field(default_factory=dict)       # "pin access", "detailed route" -> CPU s
    area: float | None = None          # um2, OpenROAD's design area (standard cells)
    utilization: float | None = None
    instances: int | None = None
    slack: float | None = None         # ns, worst setup slack at the finish (typ, the flow's report)
    sta_slack: dict[str, float] = field(default_factory=dict)  # corner -> OpenSTA on the routed netlist and SPEF
    array_slack: dict[str, dict[str, float]] = field(default_factory=dict)  # corner -> array -> the same, its paths
    drc_errors: int | None = None
    lvs_match: bool | None = None
    lvs_reasons: list[str] = field(default_factory=list)
    simulation: str = ""               # the routed netlist in Icarus: budl.block_synth.Simulation's summary
    simulations: dict[str, str] = field(default_factory=dict)   # array -> its verdict
    problem: str = ""

    @property
    def name(self) -> str:
        """sara_<design>_<libset>, and the register file's name where it is not the design's
        own (synth.Registers()): the dynamic design with the kit's registers is
        sara_dynamic_budl_kit_registers."""
        own = synth.Registers().of(self.design, self.libset == "budl")
        other = "" if self.registers.resolve() == own.resolve() else \
            "_" + self.registers.stem.removeprefix("sara_regs_") + "_registers"
        return f"sara_{self.design}_{self.libset}{other}"

    @property
    def top(self) -> str:
        return synth.top(self.design)

    @property
    def results(self) -> Path:
        return WORK / "results" / PLATFORM / self.name / "base"

    @property
    def ok(self) -> bool:
        signed_off = self.drc_errors == 0 and bool(self.lvs_match)
        simulated = [self.simulations.get(a, "") for a in synth.DESIGNS[self.design]]
        return not self.problem and signed_off and all(v.startswith("SARA PASS") for v in simulated)


PROBE_PLACEMENTS = 14  # 7 site offsets cover the 0.48 um site against the 0.42 um Metal2 pitch; x2 flips
# OpenROAD's pin access: DRT-0166 once every instance has its access points; DRT-0073, an error
# that ends the run, for each instance pin with none (the probe names instances <cell>_<k>).
PIN_ACCESS_DONE = "[INFO DRT-0166] Complete pin access."
NO_ACCESS_LINE = "[ERROR DRT-0073] "
NO_ACCESS = re.compile(r"No access point for (\w+)_\d+/(\w+) ")


def pin_access_problems(lef: Path, cells: list[str], work: Path) -> list[str]:
    """OpenROAD's pin access (the router's first step) on each cell at every
    site offset against the routing tracks, flipped and not: 'cell/pin' for each
    pin it finds no access point on.  A minute of ORFS fails the same way later."""
    work.mkdir(parents=True, exist_ok=True)
    verilog, insts = ["module probe ();"], []
    for c in cells:
        pins = [p for p in synth.read_cdl(synth.ROOT / "cells" / c / f"{c}.cdl", c).ports if p not in ("VDD", "VSS")]
        for k in range(PROBE_PLACEMENTS):
            nets = [f"n_{c}_{k}_{p}" for p in pins]
            verilog += [f"  wire {', '.join(nets)};",
                        f"  {c} {c}_{k} ({', '.join(f'.{p}({n})' for p, n in zip(pins, nets))});"]
            insts.append((f"{c}_{k}", k, len(insts) // PROBE_PLACEMENTS))
    (work / "probe.v").write_text("\n".join(verilog + ["endmodule"]) + "\n")
    rows = len(cells)
    tcl = [f"read_lef {PLATFORM_DIR / 'lef' / 'sg13g2_tech.lef'}", f"read_lef {PLATFORM_DIR / 'lef' / 'sg13g2_stdcell.lef'}",
           f"read_lef {lef.resolve()}", f"read_verilog {work / 'probe.v'}", "link_design probe",
           f"initialize_floorplan -die_area {{0 0 {PROBE_PLACEMENTS * 8} {rows * 3.78}}} "
           f"-core_area {{0 0 {PROBE_PLACEMENTS * 8} {rows * 3.78}}} -site CoreSite",
           f"source {PLATFORM_DIR / 'make_tracks.tcl'}"]
    for name, k, row in insts:
        flips = ("R0", "MY") if row % 2 == 0 else ("MX", "R180")
        tcl.append(f"place_inst -name {name} -location {{{(k * 16 + k % 7) * 0.48:.2f} {row * 3.78:.2f}}} "
                   f"-orientation {flips[k * 2 // PROBE_PLACEMENTS]} -status FIRM")
    # Pin access on the flip-flops that keep Metal2 takes minutes per cell: on every core given.
    tcl += [f"set_thread_count {cores()}", "pin_access"]
    (work / "probe.tcl").write_text("\n".join(tcl) + "\n")
    proc = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(work / "probe.tcl")],
                          capture_output=True, text=True, cwd=work)
    log = work / "probe.log"
    log.write_text(proc.stdout + proc.stderr)
    return read_pin_access(log, proc.returncode)


def read_pin_access(log: Path, returncode: int) -> list[str]:
    """'cell/pin' for each pin the probe's log names without an access point.
    A log that names none passes only where pin access completed and
    OpenROAD exited 0; a no-access line whose instance and pin cannot be
    read fails, as a pin it would leave out."""
    if not log.is_file():
        raise synth.BlockError(f"{log}: no such log of the pin access probe")
    text = log.read_text(errors="replace")
    lines = [line for line in text.splitlines() if line.startswith(NO_ACCESS_LINE)]
    unread = [line for line in lines if not NO_ACCESS.search(line)]
    if unread:
        raise synth.BlockError(f"{log}: no instance and pin in {unread[0]!r}")
    if not lines and returncode != 0:
        raise synth.BlockError(f"{log}: the pin access probe exited with {returncode} and names no pin")
    if not lines and PIN_ACCESS_DONE not in text:
        raise synth.BlockError(f"{log}: no '{PIN_ACCESS_DONE}' line: pin access did not finish")
    return sorted({"/".join(NO_ACCESS.search(line).groups()) for line in lines})


def cores() -> int:
    """NUM_CORES from the environment (a shared machine), else every core this process may use."""
    return int(os.environ.get("NUM_CORES") or len(os.sched_getaffinity(0)))


def make_vars(run: OrfsRun, views: BudlViews, cdl: Path) -> list[str]:
    out = [f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", f"SARA_DESIGN={run.design}",
           f"SARA_LIBSET={run.libset}", f"DESIGN_NICKNAME={run.name}", f"NUM_CORES={cores()}", f"CDL_FILE={cdl}",
           f"SARA_REGISTERS={run.registers}", f"{synth.CAPTURE_EDGE_VAR}={synth.capture_edge(run.registers)}"]
    if run.libset == "budl":
        out += [f"BUDL_LEF={views.lef.resolve()}",
                f"BUDL_GDS={' '.join(str(p.resolve()) for p in views.gds.values() if p.is_file())}",
                f"BUDL_TYP_LIB={views.liberty[synth.CORNERS[0]].resolve()}",
                f"BUDL_SLOW_LIB={views.liberty[synth.CORNERS[1]].resolve()}"]
    return out


def cell_cdl(budl_cdl: list[Path], out: Path) -> Path:
    """The kit's CDL and Budl's in one file: write_cdl's masters and LVS's subcircuits."""
    kit = techmod.kit_path(*checks.KIT_CDL)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(p.read_text() for p in [kit, *budl_cdl]) + "\n")
    return out


def clean(run: OrfsRun) -> None:
    """A run starts from nothing, so that its time is the whole flow's."""
    for kind in ("results", "logs", "reports", "objects"):
        shutil.rmtree(WORK / kind / PLATFORM / run.name, ignore_errors=True)


def _timed(run: OrfsRun, step: str, action):
    print(f"[block] {run.name}: {step} ...", flush=True)
    start = time.monotonic()
    try:
        return action()
    finally:
        run.seconds[step] = time.monotonic() - start
        print(f"[block] {run.name}: {step} done in {run.seconds[step]:.0f} s", flush=True)


def _found(pattern: str, path: Path, what: str) -> re.Match:
    """pattern's first match in one of the flow's reports: a report that is
    missing or lacks the line fails the run, never leaves a figure blank."""
    if not path.is_file():
        raise synth.BlockError(f"{path}: no such report (the flow did not write its {what})")
    m = re.search(pattern, path.read_text(errors="replace"))
    if m is None:
        raise synth.BlockError(f"{path}: no {what} line matching {pattern!r}")
    return m


def read_finish(run: OrfsRun) -> None:
    """Area, utilisation and worst slack from the flow's own reports."""
    log = WORK / "logs" / PLATFORM / run.name / "base" / "6_report.log"
    report = WORK / "reports" / PLATFORM / run.name / "base" / "6_finish.rpt"
    m = _found(r"Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization", log, "design area")
    run.area, run.utilization = float(m.group(1)), float(m.group(2))
    run.slack = float(_found(synth.WORST_SLACK, report, "worst slack").group(1))
    run.instances = count_instances(run.results / "6_final.v")
    read_router_cpu(run)


def read_router_cpu(run: OrfsRun) -> None:
    """CPU seconds of the router's pin access (done once, in the global-route
    step: detailed routing reads the access points it stored, block/orfs/config.mk)
    and of the whole detailed-route step, from the flow's logs."""
    logs = WORK / "logs" / PLATFORM / run.name / "base"
    m = _found(r"Complete pin access\.\s*\n\[INFO DRT-0267\] cpu time = (\d+):(\d+):(\d+)",
               logs / "5_1_grt.log", "pin access CPU time")
    run.cpu["pin access"] = int(m.group(1)) * 3600 + int(m.group(2)) * 60 + int(m.group(3))
    m = _found(r"CPU time: user ([0-9.]+) sys ([0-9.]+)", logs / "5_2_route.log", "step CPU time")
    run.cpu["detailed route"] = round(float(m.group(1)) + float(m.group(2)), 1)


def count_instances(verilog: Path) -> int:
    """Cell instances (kit and Budl) in a netlist written by OpenROAD."""
    pattern = r"(?m)^\s*(?:sg13g2|budl)_\w+\s+\S+\s*\("
    return len(re.findall(pattern, _found(pattern, verilog, "cell instance").string))


def routed_slack(run: OrfsRun, views: BudlViews, work: Path) -> None:
    """Worst setup slack of the routed netlist with its OpenRCX SPEF, typ and slow, in OpenSTA
    (block/sara.sdc, ideal clock), Budl's Liberty beside the kit's for a run with Budl's cells;
    in a design of several arrays, each array's too (the paths that end in it)."""
    arrays = synth.DESIGNS[run.design]
    for corner in synth.CORNERS:
        liberty = [synth.kit_lib(corner)] + ([views.liberty[corner]] if run.libset == "budl" else [])
        run.sta_slack[corner], by_array = synth.sta_slacks(
            run.results / "6_final.v", liberty, run.design, work, f"routed_{corner}",
            spef=run.results / "6_final.spef", groups=arrays if len(arrays) > 1 else (), registers=run.registers)
        if by_array:
            run.array_slack[corner] = by_array


def lvs(gds: Path, cdl: Path, topcell: str, run_dir: Path) -> checks.LvsResult:
    """The kit's LVS in deep mode (flat mode merges the cells' pin labels into top nets)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [checks.kit_python(), str(techmod.kit_path(*checks.RUN_LVS)), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={topcell}", "--run_mode=deep", f"--run_dir={run_dir}"]
    log = run_dir / "lvs.log"
    _, seconds = checks.run_tool(cmd, log, f"LVS of {topcell}")
    lvsdb = run_dir / f"{gds.stem}.lvsdb"
    reasons = checks.xref_reasons(lvsdb) if lvsdb.is_file() else [f"{log}: LVS wrote no {lvsdb.name}"]
    match, reasons = checks.judge_lvs(log.read_text(errors="replace"), reasons, str(log))
    return checks.LvsResult(match=match, reasons=reasons, log=log, lvsdb=lvsdb, seconds=seconds)


ELAPSED = r"Elapsed time: (?:(\d+):)?(\d+):([0-9.]+)"   # ORFS's TIME_CMD, at the end of each step's log


def flow_seconds(run: OrfsRun) -> float:
    """Wall time of the flow's steps, from their own logs ('Elapsed time: [h:]m:s'):
    a run without step logs, or a step log without that line, fails rather than
    counting as no time."""
    folder = WORK / "logs" / PLATFORM / run.name / "base"
    logs = sorted(folder.glob("*.log"))
    if not logs:
        raise synth.BlockError(f"{folder}: no step log of the flow")
    total = 0.0
    for log in logs:
        for m in re.finditer(ELAPSED, _found(ELAPSED, log, "step wall time").string):
            total += int(m.group(1) or 0) * 3600 + int(m.group(2)) * 60 + float(m.group(3))
    return total


def run_flow(design: str, libset: str, views: BudlViews, registers: Path = synth.REGISTERS,
             reuse: bool = False) -> OrfsRun:
    """One run from nothing to the kit's sign-off of the final GDS; with reuse, the
    sign-off of a finished run's results (the ORFS time then comes from the flow's
    logs)."""
    run = OrfsRun(design, libset, registers)
    signoff = synth.BUILD / "signoff" / run.name
    reuse = reuse and (run.results / "6_final.gds").is_file()
    if not reuse:
        clean(run)
    cdl = cell_cdl(views.cdl if libset == "budl" else [], signoff / "cells.cdl")
    make = ["make", "-f", str(FLOW_HOME / "Makefile"),
            *make_vars(run, views, cdl)]
    try:
        if reuse:
            print(f"[block] {run.name}: reusing {run.results}", flush=True)
        else:
            _timed(run, "orfs", lambda: synth.run(make + ["finish"], signoff / "orfs.log", f"ORFS {run.name}"))
        final_cdl = run.results / "6_final.cdl"
        _timed(run, "cdl", lambda: synth.run(make + [str(final_cdl)], signoff / "cdl.log", "write_cdl"))
        if reuse:
            # Read only now: ORFS's make reruns the flow for the CDL when an input has changed since.
            run.seconds["orfs"] = flow_seconds(run)
            print(f"[block] {run.name}: ORFS {run.seconds['orfs']:.0f} s by its logs", flush=True)
        read_finish(run)
        _timed(run, "sta", lambda: routed_slack(run, views, signoff))
        gds = run.results / "6_final.gds"
        drc = _timed(run, "drc", lambda: checks.run_drc(gds, run.top, signoff / "drc"))
        run.drc_errors = drc.total
        reference = signoff / f"{run.top}.cdl"
        reference.write_text(final_cdl.read_text() + "\n" + cdl.read_text())
        result = _timed(run, "lvs", lambda: lvs(gds, reference, run.top, signoff / "lvs"))
        run.lvs_match, run.lvs_reasons = result.match, result.reasons[:10]
        sim = _timed(run, "simulation", lambda: synth.simulate([run.results / "6_final.v"], signoff / "sim",
                                                             design, registers=run.registers))
        run.simulation, run.simulations = sim.summary, sim.verdicts
    except (synth.BlockError, checks.CheckError) as exc:
        run.problem = str(exc)
        print(f"error: {run.name}: {exc}", flush=True)
    routed = run.results / "6_final.v"
    figures.record("routed", run.name, {**asdict(run), "registers": run.registers.name, "ok": run.ok,
                                        "slow_slack": run.sta_slack.get(synth.CORNERS[1]),
                                        "cells": figures.routed_cells(routed) if routed.is_file() else {}})
    return run

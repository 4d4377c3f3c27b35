"""The SARA block before place and route: Yosys mapping, OpenSTA and the
Icarus check against the reference model (budl.shifter_model).

Sources are block/sara.v (two designs: sara_static, the static version,
and sara_dynamic, the four dynamic arrays side by side; each version's body
is block/sara_version.vh, which it includes), block/sara_regs_kit.v
or block/sara_regs_budl.v (the registers) and block/sara.sdc (the
constraints, shared with ORFS).  Kit files are read where they lie; every output goes
under build/block/.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from budl import ffspec, figures
from budl.netlist import read as read_cdl
from budl import tech as techmod
from budl.views import verilog

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "block"
BUILD = ROOT / "build" / "block"
SOURCES = (BLOCK / "sara.v",)
REGISTERS = BLOCK / "sara_regs_kit.v"
BUDL_REGISTERS = BLOCK / "sara_regs_budl.v"   # falling-edge registers, every one a Budl flip-flop
SDC = BLOCK / "sara.sdc"
TESTBENCH = BLOCK / "sara_tb.v"
CAPTURE_EDGE_VAR = "SARA_CAPTURE_EDGE"   # block/sara.sdc's I/O delays count from this edge of clk
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
BUDL_CELLS = ("budl_qmux_1", "budl_qmux_2", "budl_qmux_4", "budl_d3lqmux_1", "budl_d3lqmux_2",
              "budl_d3lqmuxin_1", "budl_d3lqmuxin_2", "budl_dominoqmux_1", "budl_dominoqmux_2", "budl_d3lif_1")
# Liberty gives the dynamic cells only their Boolean function: mapping static
# logic onto them would leave nodes that nothing precharges.
DYNAMIC_CELLS = ("budl_d3l*", "budl_domino*")
# The designs (block/sara.v's tops) and their arrays, in the order the testbench reports them.
DESIGNS = {"static": ("static",), "dynamic": ("d3l", "d3lin", "domino", "exerciser")}
TESTBENCH_DEFINES = {"static": (), "dynamic": ("SARA_DYNAMIC",)}
KIT_STDCELL = ("libs.ref", "sg13g2_stdcell")
TIEHI, TIELO = "sg13g2_tiehi L_HI", "sg13g2_tielo L_LO"


class BlockError(Exception):
    pass


def top(design: str) -> str:
    """The design's top module in block/sara.v, which is also the routed GDS's top cell."""
    return f"sara_{design}"


def kit_lib(corner: str) -> Path:
    return techmod.kit_path(*KIT_STDCELL, "lib", f"sg13g2_stdcell_{corner}.lib")


def kit_models() -> list[Path]:
    return [techmod.kit_path(*KIT_STDCELL, "verilog", name) for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]


def clock_period_ns(sdc: Path = SDC) -> float:
    for line in sdc.read_text().splitlines():
        m = re.match(r"\s*set\s+clk_period\s+([0-9.]+)", line)
        if m:
            return float(m.group(1))
    raise BlockError(f"{sdc}:1: no 'set clk_period' line")


@dataclass
class Libraries:
    """Liberty files per corner; budl may be empty (not characterised yet)."""
    kit: dict[str, Path]
    budl: dict[str, Path] = field(default_factory=dict)

    @classmethod
    def find(cls, budl_lib: str | None) -> "Libraries":
        """budl_lib: a path with {corner}, e.g. lib/budl_{corner}.lib."""
        kit = {c: kit_lib(c) for c in CORNERS}
        budl = {}
        if budl_lib:
            budl = {c: Path(budl_lib.format(corner=c)) for c in CORNERS}
            budl = {c: p for c, p in budl.items() if p.is_file()}
        return cls(kit, budl)

    def files(self, corner: str, with_budl: bool) -> list[Path]:
        return [self.kit[corner]] + ([self.budl[corner]] if with_budl and corner in self.budl else [])

    def budl_cells(self, corner: str = CORNERS[0]) -> set[str]:
        if corner not in self.budl:
            return set()
        return set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)", self.budl[corner].read_text(), re.M))


def block_cells(registers: Path = REGISTERS) -> list[str]:
    """Budl cells the block may hold: the arrays' and those the register file instantiates."""
    in_registers = re.findall(r"^\s*(budl_\w+)\s", registers.read_text(), re.M)
    return list(BUDL_CELLS) + sorted(set(in_registers) - set(BUDL_CELLS))


@dataclass(frozen=True)
class Registers:
    """The register files: the static design's with Budl's cells (the kit-only
    mapping always has the kit's flip-flops) and the dynamic design's (one file
    for its four arrays, which share clk).  The dynamic design's registers are
    Budl's falling-edge flip-flops, six of the seven among them (BUDL_REGISTERS); the
    kit's (REGISTERS) are the ones they are compared with in `make block`
    (docs/flipflops.md, In the routed block)."""
    static: Path = REGISTERS
    dynamic: Path = BUDL_REGISTERS

    def of(self, design: str, with_budl: bool = True) -> Path:
        if design == "dynamic":
            return self.dynamic
        return self.static if with_budl else REGISTERS


def cell_cdl(cell: str) -> Path:
    return ROOT / "cells" / cell / f"{cell}.cdl"


def capture_edge(registers: Path = REGISTERS, cdl_of=cell_cdl) -> str:
    """The registers' capture edge, "rise" or "fall", read from the *.FF lines of
    the Budl flip-flops the register file instantiates (the kit's are rising-edge);
    block/sara.sdc takes it as CAPTURE_EDGE_VAR."""
    cells = [c for c in block_cells(registers) if c not in BUDL_CELLS]
    falling = {c: ffspec.from_cdl(cdl_of(c)).falling_edge for c in cells}
    if len(set(falling.values())) > 1:
        raise BlockError(f"{registers}:1: registers capture on both clock edges: "
                         + ", ".join(f"{c} {'falling' if f else 'rising'}" for c, f in sorted(falling.items())))
    return "fall" if any(falling.values()) else "rise"


def register_defines(registers: Path = REGISTERS, cdl_of=cell_cdl) -> tuple[str, ...]:
    """The testbench's define for the registers' capture edge (capture_edge)."""
    return ("SARA_FALLING_EDGE",) if capture_edge(registers, cdl_of) == "fall" else ()


def budl_models(registers: Path = REGISTERS, out_dir: Path = BUILD) -> Path:
    """verilog/budl.v if the views were written, else models of the block's
    Budl cells generated from their CDLs into build/."""
    shipped = ROOT / "verilog" / "budl.v"
    if shipped.is_file():
        return shipped
    return cell_models(block_cells(registers), out_dir / "budl.v")


def cell_models(cells: list[str], out: Path) -> Path:
    """Verilog models of the named Budl cells alone (Yosys reads them as black boxes)."""
    chosen = [read_cdl(cell_cdl(c), c) for c in cells]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(verilog.library(chosen))
    return out


def run(cmd: list[str], log: Path, what: str, env: dict | None = None, cwd: Path | None = None) -> str:
    """Run a tool, its output into log; a failure names the log."""
    log.parent.mkdir(parents=True, exist_ok=True)
    full_env = {**os.environ, "TMPDIR": "/tmp", **(env or {})}  # abc hangs with a long TMPDIR
    proc = subprocess.run(cmd, capture_output=True, text=True, env=full_env, cwd=cwd)
    log.write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        tail = "\n".join((proc.stdout + proc.stderr).splitlines()[-15:])
        raise BlockError(f"{what} failed (exit {proc.returncode}), log {log}:\n{tail}")
    return proc.stdout


# ------------------------------------------------------------------ Yosys

@dataclass
class Mapping:
    """One Yosys mapping of one design of the block."""
    name: str
    design: str
    with_budl: bool
    keep_qmux: bool
    netlist: Path
    cells: dict[str, int]          # leaf cell type -> count
    area: float = 0.0              # um2, from the Liberty areas
    slack: dict[str, float] = field(default_factory=dict)  # corner -> worst setup slack (ns)
    notes: list[str] = field(default_factory=list)
    registers: Path = REGISTERS    # the file defining module sara_dff

    @property
    def cell_count(self) -> int:
        return sum(self.cells.values())

    @property
    def qmux_cells(self) -> dict[str, int]:
        return {c: n for c, n in self.cells.items() if c.startswith("budl_")}


def yosys_script(design: str, libs: Libraries, with_budl: bool, keep_qmux: bool,
                 netlist: Path, stat: Path, registers: Path = REGISTERS) -> str:
    typ = CORNERS[0]
    liberty = libs.files(typ, with_budl)
    lines = [f"read_liberty -lib {lib}" for lib in liberty]
    needed = block_cells(registers) if design != "static" or with_budl else \
        [c for c in block_cells(registers) if c not in BUDL_CELLS]
    missing = sorted(set(needed) - libs.budl_cells(typ))
    if missing:
        # Cells without Liberty: black boxes from their Verilog models.
        lines.append(f"read_verilog -lib {cell_models(missing, netlist.parent / 'budl_blackboxes.v')}")
    lines.append(f"read_verilog {' '.join(str(s) for s in SOURCES)} {registers}")
    lines.append(f"hierarchy -check -top {top(design)}")
    if keep_qmux:
        lines.append("setattr -mod -set keep_hierarchy 1 sara_qmux")
    lines.append(f"synth -top {top(design)} -flatten")
    abc = ["abc", "-D", f"{clock_period_ns() * 1000:.0f}"] + [f"-liberty {lib}" for lib in liberty]
    abc += [f"-dont_use {pattern}" for pattern in DYNAMIC_CELLS] if with_budl else []
    lines += [" ".join(abc), "opt_clean -purge",
              f"hilomap -singleton -hicell {TIEHI} -locell {TIELO}", "opt_clean -purge",
              f"tee -q -o {stat} stat -json -top {top(design)} " + " ".join(f"-liberty {lib}" for lib in liberty),
              f"write_verilog -noattr -noexpr -nohex -nodec {netlist}"]
    return "\n".join(l for l in lines if l) + "\n"


def leaf_cells(stat: Path) -> dict[str, int]:
    data = json.loads(stat.read_text())
    design = data.get("design") or next(iter(data["modules"].values()))
    modules = {m.lstrip("\\") for m in data["modules"]}
    return {c: n for c, n in design["num_cells_by_type"].items() if c not in modules and not c.startswith("$")}


def liberty_areas(files: list[Path]) -> dict[str, float]:
    """Cell -> area from Liberty text (first file that gives a cell an area wins)."""
    areas: dict[str, float] = {}
    for path in files:
        cell = None
        for line in path.read_text().splitlines():
            m = re.match(r"\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", line)
            if m:
                cell = m.group(1)
                continue
            m = re.match(r"\s*area\s*:\s*([0-9.eE+-]+)\s*;", line)
            if m and cell and cell not in areas:
                areas[cell] = float(m.group(1))
    return areas


def layout_area(cell: str) -> float | None:
    """Area of a built Budl cell's prBoundary (um2), for a Liberty without areas."""
    import klayout.db as db
    from budl import checks
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        return None
    layout = db.Layout()
    layout.read(str(gds))
    return checks.boundary(layout.cell(cell), gds).area()


def total_area(cells: dict[str, int], liberty: list[Path], notes: list[str]) -> float:
    areas = liberty_areas(liberty)
    total = 0.0
    for cell, n in cells.items():
        area = areas.get(cell)
        if area is None:
            area = layout_area(cell)
            if area is None:
                raise BlockError(f"no area for {cell}: not in {', '.join(map(str, liberty))} nor built")
            notes.append(f"{cell}: area {area:.2f} um2 from its layout boundary (its Liberty has none)")
        total += n * area
    return total


def synthesize(design: str, libs: Libraries, with_budl: bool, keep_qmux: bool,
               out_dir: Path = BUILD / "synth", registers: Path = REGISTERS) -> Mapping:
    name = f"{design}_{'kit+budl' if with_budl else 'kit'}_{'hier' if keep_qmux else 'flat'}"
    work = out_dir / name
    work.mkdir(parents=True, exist_ok=True)
    netlist, stat = work / f"{top(design)}.v", work / "stat.json"
    script = work / "synth.ys"
    script.write_text(yosys_script(design, libs, with_budl, keep_qmux, netlist, stat, registers))
    run(["yosys", "-q", "-l", str(work / "yosys.log"), str(script)], work / "yosys.out", f"Yosys {name}")
    cells = leaf_cells(stat)
    mapping = Mapping(name, design, with_budl, keep_qmux, netlist, cells, registers=registers)
    mapping.area = total_area(cells, libs.files(CORNERS[0], with_budl), mapping.notes)
    return mapping


# ------------------------------------------------------------------ OpenSTA

def sta_script(netlist: Path, liberty: list[Path], design: str, sdc: Path = SDC, spef: Path | None = None,
               groups: tuple[str, ...] = (), edge: str = "rise") -> str:
    """OpenSTA on one netlist: the worst setup path and the worst slack; with groups, one
    path group per array of the dynamic design (its registers' data and asynchronous
    pins, named <array>.*, and its output ports, <array>_*) and the worst path of each.
    edge: the registers' capture edge, which the SDC's I/O delays count from."""
    lines = [f"read_liberty {lib}" for lib in liberty]
    lines += [f"read_verilog {netlist}", f"link_design {top(design)}", f"set ::env({CAPTURE_EDGE_VAR}) {edge}",
              f"read_sdc {sdc}"]
    if spef:
        lines.append(f"read_spef {spef}")
    if groups:
        lines += ["set endpoints [concat [all_registers -data_pins] [all_registers -async_pins] [all_outputs]]",
                  f"foreach array {{{' '.join(groups)}}} {{",
                  "  set ends {}",
                  "  foreach p $endpoints {",
                  '    if {[string match "$array.*" [get_full_name $p]] || [string match "${array}_*" [get_full_name $p]]} '
                  "{ lappend ends $p }",
                  "  }",
                  "  group_path -name $array -to $ends",
                  "}",
                  "report_checks -path_delay max -digits 4 -format end -group_path_count 1"]
    lines += ["report_checks -path_delay max -digits 3",
              "report_worst_slack -max -digits 4", "exit"]
    return "\n".join(lines) + "\n"


# OpenSTA's report_worst_slack line (ORFS's finish report prints the same).
WORST_SLACK = r"worst slack max (-?[0-9.]+)"
GROUP_SLACK = re.compile(r"^max_delay/setup group (\S+)\n(?:.*\n)*?.*\s(-?[0-9.]+) \((?:MET|VIOLATED)\)$", re.M)


def group_slacks(out: str, groups: tuple[str, ...], log: Path) -> dict[str, float]:
    """The worst slack of each path group in OpenSTA's end-format report (sta_script).
    Refused: a group with no path, a path group that is none of groups (an endpoint
    outside every array), and a worst slack of the design that is not the least of
    the groups' (the report read is not the whole design's)."""
    found: dict[str, float] = {}
    for name, slack in GROUP_SLACK.findall(out):
        found.setdefault(name, float(slack))   # the end-format table comes before the full path
    missing, outside = [g for g in groups if g not in found], sorted(set(found) - set(groups))
    if missing or outside:
        raise BlockError(f"{log}: OpenSTA's path groups {sorted(found)}, not the arrays {list(groups)}"
                         + (f" (no path ends in {', '.join(missing)})" if missing else "")
                         + (f" (paths end outside every array: {', '.join(outside)})" if outside else ""))
    worst = re.search(WORST_SLACK, out)
    if worst is None or float(worst.group(1)) != min(found[g] for g in groups):
        raise BlockError(f"{log}: the worst slack ({worst.group(1) if worst else 'none'}) is not the least of "
                         f"the arrays' ({', '.join(f'{g} {found[g]}' for g in groups)})")
    return {g: found[g] for g in groups}


def sta_slacks(netlist: Path, liberty: list[Path], design: str, work: Path, tag: str,
               spef: Path | None = None, groups: tuple[str, ...] = (),
               registers: Path = REGISTERS) -> tuple[float, dict[str, float]]:
    """Worst setup slack (ns) of the design and of each group (sta_script), the I/O
    delays counted from the registers' capture edge."""
    script, log = work / f"sta_{tag}.tcl", work / f"sta_{tag}.log"
    script.write_text(sta_script(netlist, liberty, design, spef=spef, groups=groups, edge=capture_edge(registers)))
    out = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], log, f"OpenSTA {tag}")
    m = re.search(WORST_SLACK, out)
    if not m:
        raise BlockError(f"OpenSTA printed no worst slack, log {log}")
    return float(m.group(1)), group_slacks(out, groups, log) if groups else {}


def worst_slack(netlist: Path, liberty: list[Path], design: str, work: Path, tag: str,
                spef: Path | None = None, registers: Path = REGISTERS) -> float:
    return sta_slacks(netlist, liberty, design, work, tag, spef, registers=registers)[0]


def preference(area: float, slow_slack: float) -> tuple:
    """Sort key of the mappings of one library set: the smaller first, the
    faster at the slow corner on a tie."""
    return round(area, 1), -slow_slack


def time_mapping(mapping: Mapping, libs: Libraries) -> None:
    """Worst setup slack at every corner, recorded with the area for the unmet list (budl.figures)."""
    for corner in CORNERS:
        liberty = libs.files(corner, mapping.with_budl or mapping.design != "static")
        mapping.slack[corner] = worst_slack(mapping.netlist, liberty, mapping.design, mapping.netlist.parent, corner,
                                            registers=mapping.registers)
    figures.record("synth", mapping.name, {"name": mapping.name, "design": mapping.design, "with_budl": mapping.with_budl,
                                           "keep_qmux": mapping.keep_qmux, "area": mapping.area,
                                           "cells": mapping.cell_count, "slow_slack": mapping.slack[CORNERS[1]]})


# ------------------------------------------------------------------ Icarus

VECTORS = ROOT / "tests" / "cases" / "sara_vectors.txt"


# One verdict line of the testbench per array: "SARA PASS <n> vectors: <array>" or "SARA FAIL <m> of <n>: <array>".
VERDICT = re.compile(r"^(SARA (?:PASS \d+ vectors|FAIL \d+ of \d+)): (\w+)$", re.M)


@dataclass
class Simulation:
    passed: bool
    summary: str       # "SARA PASS <n> vectors: <arrays>", or "SARA FAIL..." naming what failed
    log: Path
    verdicts: dict[str, str] = field(default_factory=dict)   # array -> its verdict line, without the name


def simulation_verdict(out: str, arrays: tuple[str, ...], log: Path) -> Simulation:
    """The testbench's output judged for a design's arrays: it passes only where
    each array printed a pass, and a failure before the vectors ran (a "SARA
    FAIL: ..." line), or an array without a verdict, fails it."""
    verdicts = {m.group(2): m.group(1) for m in VERDICT.finditer(out) if m.group(2) in arrays}
    early = next((line for line in out.splitlines() if line.startswith("SARA FAIL:")), None)
    missing = [a for a in arrays if a not in verdicts]
    failing = [a for a in arrays if a in verdicts and not verdicts[a].startswith("SARA PASS")]
    if early or missing:
        summary = early or f"SARA FAIL: no verdict printed for {', '.join(missing)}"
    elif failing:
        summary = "; ".join(f"{verdicts[a]}: {a}" for a in failing)
    else:
        summary = f"{verdicts[arrays[0]]}: {', '.join(arrays)}"
    return Simulation(not (early or missing or failing), summary, log, verdicts)


def simulate(netlist_or_rtl: list[Path], work: Path, design: str = "static",
             vectors: Path = VECTORS, registers: Path = REGISTERS) -> Simulation:
    """Icarus on a design of the block (gate level: the netlist; RTL: sources) with the kit's
    and Budl's cell models; the testbench compares each array with the model's vectors."""
    work.mkdir(parents=True, exist_ok=True)
    exe, log = work / "sara_tb.vvp", work / "icarus.log"
    sources = [TESTBENCH, *netlist_or_rtl, *kit_models(), budl_models(registers)]
    defines = (*TESTBENCH_DEFINES[design], *register_defines(registers))
    run(["iverilog", "-gspecify", "-o", str(exe), "-s", "sara_tb", f"-I{BLOCK}", *[f"-D{d}" for d in defines],
         *map(str, sources)], work / "iverilog.log", "iverilog")
    out = run(["vvp", "-n", str(exe), f"+vectors={vectors}"], log, "vvp")
    return simulation_verdict(out, DESIGNS[design], log)

"""D3L against Domino in the routed SARA block (specification row P1's block,
measured as row P4 measures the cells): the whole array as placed and routed,
in ngspice.

The D3L and Domino arrays are two of the four of the routed dynamic design
(sara_dynamic, block/sara.v).  Each is cut out of the routed netlist
(6_final.v) on its own (array_instances): its flip-flops by name (under the
instance named as the array), and every other instance connected to them or
to the array's ports without passing a flip-flop; clk and rst_n, which the
arrays share, drive only flip-flops, so no array reaches another's (an array
that would is refused).  That becomes a deck: Budl's cells as Magic
extracted them (build/extract), the kit's cells from its schematic netlist,
and on every routed net its OpenRCX capacitance from 6_final.spef, lumped
to ground (wire resistance left out).  The flip-flops are cut out: their Q
nets are held by sources (the data word and the control word, as the
registers would hold them), their D nets load the array by the flip-flop's
Liberty input capacitance.  Ports: the array's dyn_clk gets the clock of
budl.d3l_measure.clocked_deck through one kit buffer (CLOCK_DRIVER, on the
clock supply), its other inputs are held.  The buffer is what
the paper's Table I counts as Domino's clock power: an ideal source on the
port would hide the charge of Domino's 80 clock pins and leave D3L paying
for its interface cells alone.

Every instance sits on one of four supplies, so the power splits as in the
paper's Table I: the qmux cells, the D3L interface cells, the clock network
(the driver and any buffers that ORFS put on dyn_clk) and the static logic (the
control decode, ties, buffers).  Times: the driver's input rising (50 %) to the last of
the 16 results rising (evaluation, all-1 word), dyn_clk falling to the last
result falling (precharge): the 5-stage path through the block, including
the block's own clock network and interface cells.

    python -m budl.block_dynamic [--run build/block/orfs/results/ihp-sg13g2/sara_dynamic_budl/base] [--jobs 3]
"""
from __future__ import annotations

import argparse
import random
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from budl import block_synth as synth
from budl import d3l_measure as dm
from budl import dynamic, spice
from budl import shifter_model
from budl.tech import kit_path

SUPPLIES = ("cell", "interface", "clock", "logic")
STYLES = ("d3l", "domino")   # arrays of the dynamic design
CLOCK_PORT = "dyn_clk"       # each array's own, <array>_dyn_clk on the dynamic design
CLOCK_DRIVER = "sg13g2_buf_16"   # the kit's largest buffer, for Domino's 80 clock pins
# Control words (budl.shifter_model): every qmux selects In1 (Ci1=1, Ci2=0: the right-shift
# case of the cells, node s discharging with q), or every qmux selects In2 (the reverse).
CONTROLS = {"right shift Ci=10": 0b100000, "reverse Ci=01": 0b110010}
RANDOM_WORD = random.Random(6).getrandbits(16)
WORDS = {"0000": 0x0000, "FFFF": 0xFFFF, f"{RANDOM_WORD:04X} (random)": RANDOM_WORD}
TIMING_WORD = "FFFF"
BUDL_TYP_LIB = synth.ROOT / "lib" / f"budl_{synth.CORNERS[0]}.lib"  # Budl's flip-flops, when the registers are Budl's


class BlockSpiceError(Exception):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict[str, str]


def _net(name: str) -> str:
    """A routed net's name as the netlist and the SPEF both spell it, without escapes."""
    return name.strip().lstrip("\\").replace("\\", "").strip()


def read_routed(verilog: Path) -> tuple[list[Instance], dict[str, str]]:
    """Instances of the routed netlist, and its assigns (net -> net it equals)."""
    text = re.sub(r"//.*", "", verilog.read_text())
    module = re.search(r"^\s*module\s+(\w+)", text, re.M)
    if module is None:
        raise BlockSpiceError(f"{verilog}: no module")
    body = text[module.start():]
    insts = []
    for m in re.finditer(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", body, re.M | re.S):
        if m.group(1) in ("module", "input", "output", "wire", "inout", "assign"):
            continue
        pins = {p: _net(n) for p, n in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", m.group(3))}
        insts.append(Instance(_net(m.group(2)), m.group(1), {p: n for p, n in pins.items() if n}))
    assigns = {_net(a): _net(b) for a, b in re.findall(r"^\s*assign\s+(\S+)\s*=\s*(\S+)\s*;", body, re.M)}
    if not insts:
        raise BlockSpiceError(f"{verilog}: no instances in module {module.group(1)}")
    return insts, assigns


C_UNITS = {"PF": 1e-12, "FF": 1e-15}


def _farads(unit: re.Match | None, where: Path, line: str) -> float:
    """One capacitance unit in farads, from a match of (number, unit name);
    a file without the line, or with a unit not known here, is refused: no
    unit is assumed."""
    if unit is None or unit.group(2).upper() not in C_UNITS:
        found = f"'{unit.group(0).strip()}'" if unit else "none"
        raise BlockSpiceError(f"{where}: no {line} line in {' or '.join(C_UNITS)} (found: {found})")
    return float(unit.group(1)) * C_UNITS[unit.group(2).upper()]


def read_spef_caps(spef: Path) -> dict[str, float]:
    """Net -> total capacitance (F) from a SPEF's *D_NET lines, in the unit of its *C_UNIT line."""
    if not spef.is_file():
        raise BlockSpiceError(f"{spef}: no such SPEF file")
    text = spef.read_text()
    scale = _farads(re.search(r"^\*C_UNIT\s+([0-9.eE+-]+)\s+(\w+)\s*$", text, re.M), spef, "*C_UNIT")
    names = {k: _net(v) for k, v in re.findall(r"^(\*\d+)\s+(\S+)\s*$", text, re.M)}
    caps = {_net(names.get(n, n)): float(c) * scale
            for n, c in re.findall(r"^\*D_NET\s+(\S+)\s+([0-9.eE+-]+)", text, re.M)}
    if not caps:
        raise BlockSpiceError(f"{spef}: no *D_NET line")
    return caps


def wire_caps(nodes: dict[str, str], spef: Path) -> list[str]:
    """A capacitor to ground on each routed net (netlist name -> deck node),
    its OpenRCX capacitance from spef.  A net the netlist uses that the SPEF
    has no capacitance for is refused: left bare, it would make its stage
    look faster and cheaper than routed."""
    caps = read_spef_caps(spef)
    missing = [name for name in nodes if name not in caps]
    if missing:
        raise BlockSpiceError(f"{spef}: no *D_NET for {len(missing)} net(s) of the routed netlist: "
                              + ", ".join(missing[:10]) + (" ..." if len(missing) > 10 else ""))
    return [f"CW_{node} {node} 0 {caps[name]:.4g}" for name, node in nodes.items()]


def liberty_pin_cap(liberty: list[Path], cell: str, pin: str) -> float:
    """A pin's capacitance (F) from the first Liberty file that has the cell, in
    the unit of its capacitive_load_unit."""
    for path in liberty:
        if not path.is_file():
            raise BlockSpiceError(f"{path}: no such Liberty file")
        text = path.read_text()
        start = re.search(rf"cell\s*\(\s*\"?{cell}\"?\s*\)", text)
        if start is None:
            continue
        scale = _farads(re.search(r"capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*(\w+)\s*\)", text), path,
                        "capacitive_load_unit")
        m = re.search(rf"pin\s*\(\s*\"?{pin}\"?\s*\)\s*\{{[^}}]*?\bcapacitance\s*:\s*([0-9.eE+-]+)", text[start.end():])
        if m:
            return float(m.group(1)) * scale
    raise BlockSpiceError(f"no capacitance of {cell}/{pin} in {', '.join(map(str, liberty))}")


@dataclass
class Block:
    """The routed block ready for ngspice: instance lines and the nets to measure."""
    style: str
    lines: list[str]
    held: dict[str, tuple[str, int]]   # net -> ("data"|"ctrl"|"port", bit) held by a source
    results: list[str]                 # the 16 result nets (output registers' D)
    notes: list[str]


def subckts(cells: set[str], extract_dir: Path) -> tuple[list[str], dict[str, list[str]]]:
    """Subcircuit text (Budl's extracted cells; the kit's come from its include) and port orders."""
    kit_text = kit_path(*dm.KIT_SPICE).read_text()
    text, ports = [], {}
    for cell in sorted(cells):
        if cell.startswith("budl_"):
            path = extract_dir / cell / f"{cell}.spice"
            if not path.is_file():
                raise BlockSpiceError(f"{path}: missing; run python -m budl extract")
            sub = dm.Subckt.load(path, cell)
            text.append(sub.text.rstrip())
            ports[cell] = sub.ports
        elif re.search(rf"^\.subckt\s+{cell}\s", kit_text, re.M | re.I):
            ports[cell] = spice.subckt_ports(kit_text, cell, str(kit_path(*dm.KIT_SPICE)))
    return text, ports


def supply_of(inst: Instance, clock_insts: set[str]) -> str:
    if "qmux" in inst.cell:
        return "cell"
    if inst.cell == dm.INTERFACE:
        return "interface"
    return "clock" if inst.name in clock_insts else "logic"


def clock_network(insts: list[Instance], net_of, port: str) -> set[str]:
    """Buffers and inverters driven, through each other, from the clock port."""
    nets, found = {net_of(port)}, set()
    grew = True
    while grew:
        grew = False
        for i in insts:
            if i.name in found or not re.match(r"sg13g2_(buf|inv|clkbuf|clkinv)", i.cell):
                continue
            if net_of(i.pins.get("A", "")) in nets:
                found.add(i.name)
                nets.update(net_of(n) for p, n in i.pins.items() if p in ("X", "Y"))
                grew = True
    return found


CONSTANTS = {"1'b0": "0", "1'h0": "0", "1'b1": "vdd_logic", "1'h1": "vdd_logic"}
SHARED_PORTS = ("clk", "rst_n")   # the dynamic design's ports that every array has


def is_flop(inst: Instance) -> bool:
    return "df" in inst.cell


def array_instances(insts: list[Instance], resolve, array: str) -> tuple[list[Instance], list[Instance]]:
    """One array of the dynamic design: its flip-flops (named <array>.*) and the other
    instances connected to their D or Q, or to the array's ports (<array>_*), through
    anything but a flip-flop.  A tie cell's net leads no further (one tie cell may serve
    every array).  Refused: an array whose logic reaches another array's flip-flop or a
    shared port, as it would carry the other array into the deck."""
    flops = [i for i in insts if is_flop(i) and i.name.startswith(f"{array}.")]
    owned = {resolve(n) for i in insts for n in i.pins.values() if n.startswith(f"{array}_")}
    owned |= {resolve(n) for f in flops for p, n in f.pins.items() if p in ("D", "Q")}
    on_net: dict[str, list[Instance]] = {}
    for i in insts:
        for n in i.pins.values():
            on_net.setdefault(resolve(n), []).append(i)
    ties = {resolve(n): i for i in insts if i.cell.startswith("sg13g2_tie") for n in i.pins.values()}
    shared = {resolve(p) for p in SHARED_PORTS}
    members = {ties[n].name: ties[n] for n in owned if n in ties}
    queue = [n for n in owned if n not in CONSTANTS and n not in ties]
    while queue:
        net = queue.pop()
        for i in on_net.get(net, []):
            if is_flop(i):
                if not i.name.startswith(f"{array}."):
                    raise BlockSpiceError(f"array {array}: net {net} reaches {i.name}, a flip-flop of another array")
                continue
            if i.name in members:
                continue
            members[i.name] = i
            for n in map(resolve, i.pins.values()):
                if n in owned or n in CONSTANTS:
                    continue
                if n in shared:
                    raise BlockSpiceError(f"array {array}: {i.name} reaches the shared port net {n}")
                owned.add(n)
                if n in ties:
                    members[ties[n].name] = ties[n]
                else:
                    queue.append(n)
    return flops, [i for i in insts if i.name in members]   # in the netlist's order, so that the deck is too


def build(array: str, results: Path, extract_dir: Path = synth.ROOT / "build" / "extract") -> Block:
    """The deck of one array of the routed dynamic design (results: its ORFS results folder)."""
    insts, assigns = read_routed(results / "6_final.v")
    ids: dict[str, str] = {}

    def resolve(name: str) -> str:
        return assigns.get(name, name)

    def net_of(name: str) -> str:
        name = resolve(name)
        return CONSTANTS.get(name) or ids.setdefault(name, f"n{len(ids)}")

    flops, others = array_instances(insts, resolve, array)
    text, ports = subckts({i.cell for i in others} | {CLOCK_DRIVER}, extract_dir)
    skipped = sorted({i.cell for i in others if i.cell not in ports and set(i.pins) - {"VDD", "VSS"}})
    if skipped:
        raise BlockSpiceError(f"no netlist of {', '.join(skipped)} (kit spice or build/extract)")
    held, result_nets, lines = {}, [], list(text)
    d_cap = {}
    for f in flops:
        m = re.search(r"(data|ctrl|out)_reg\[(\d+)\]", f.name)
        if not m:
            raise BlockSpiceError(f"flip-flop {f.name} is none of data_reg, ctrl_reg, out_reg")
        q, d = f.pins.get("Q"), f.pins.get("D")
        if m.group(1) == "out":
            result_nets.append((int(m.group(2)), net_of(d)))
            if q:  # the output buffers' inputs: held, not floating
                held[net_of(q)] = ("port", 0)
        else:
            held[net_of(q)] = (m.group(1), int(m.group(2)))
        if f.cell not in d_cap:
            d_cap[f.cell] = liberty_pin_cap([synth.kit_lib(synth.CORNERS[0]), BUDL_TYP_LIB], f.cell, "D")
        lines.append(f"CD_{len(lines)} {net_of(d)} 0 {d_cap[f.cell]:.4g}")
    inputs = sum(1 for kind, _ in held.values() if kind != "port")
    if len(result_nets) != 16 or inputs != 22:
        raise BlockSpiceError(f"{results}: found {len(result_nets)} output and {inputs} input registers "
                              f"of array {array}, not 16 and 22")
    clock_port = f"{array}_{CLOCK_PORT}"
    clock_insts = clock_network(others, net_of, clock_port)
    count = {s: 0 for s in SUPPLIES}
    for i in others:
        if i.cell not in ports:
            continue  # fill and tap cells: no devices on a signal
        supply = supply_of(i, clock_insts)
        count[supply] += 1
        nets = {p: net_of(n) for p, n in i.pins.items()}
        nets.update(VDD=f"vdd_{supply}", VSS="VSS")
        nets.update({p: f"nc_{len(lines)}_{p}" for p in ports[i.cell] if p not in nets})  # unconnected outputs
        if "VPWR" in ports[i.cell] or "VGND" in ports[i.cell]:
            nets.update(VPWR=f"vdd_{supply}", VGND="VSS")
        lines.append(dynamic.instance_line(f"X{len(lines)}", i.cell, ports[i.cell], nets))
    wires = wire_caps(ids, results / "6_final.spef")
    lines += wires
    for port in (*(f"{array}_data_in[{b}]" for b in range(16)), *(f"{array}_ctrl_in[{b}]" for b in range(6))):
        if port in ids:
            held[net_of(port)] = ("port", 0)
    lines.append(dynamic.instance_line("XDYN", CLOCK_DRIVER, ports[CLOCK_DRIVER],
                                       {"A": "clock_src", "X": net_of(clock_port), "VDD": "vdd_clock", "VSS": "VSS"}))
    count["clock"] += 1
    notes = [f"{n} {s}" for s, n in count.items()] + [f"{len(ids)} nets, {len(wires)} with SPEF capacitance"]
    return Block(array, lines, held, [n for _, n in sorted(result_nets)], notes)


@dataclass(frozen=True)
class Case:
    style: str
    word: str
    control: str
    frequency: float

    @property
    def tag(self) -> str:
        return f"{self.style}_w{WORDS[self.word]:04x}_c{CONTROLS[self.control]:02x}_{self.frequency / 1e6:g}MHz"

    @property
    def timed(self) -> bool:
        return self.word == TIMING_WORD and self.frequency == dm.TIMING_FREQUENCY


def deck(block: Block, case: Case, corner: str = "tt", integration: str = dm.INTEGRATIONS[0]) -> str:
    v = dynamic.CORNERS[corner].vdd
    word, control = WORDS[case.word], CONTROLS[case.control]
    sources = []
    for k, (net, (kind, bit)) in enumerate(sorted(block.held.items())):
        value = {"data": word >> bit & 1, "ctrl": control >> bit & 1, "port": bit}[kind]
        sources.append(f"VH{k} {net} 0 {value * v}")
    measures = []
    if case.timed:
        for b, net in enumerate(block.results):
            measures += [f".meas tran t_eval_{b} trig v(clock_src) val={v / 2} rise=2 targ v({net}) val={v / 2} rise=2",
                         f".meas tran t_pre_{b} trig v(clock_src) val={v / 2} fall=2 targ v({net}) val={v / 2} fall=2"]
    return dm.clocked_deck(corner, case.frequency, "clock_src", block.lines + sources, SUPPLIES, measures, integration=integration)


def simulate(block: Block, case: Case, run_dir: Path) -> dict[str, float]:
    m = dm.simulate_either(lambda integration: deck(block, case, integration=integration), run_dir, "tt", case.tag, timeout=3600)
    out = dm.powers(m, "tt", case.frequency, SUPPLIES)
    if case.timed:
        out["t_eval"] = max(m[f"t_eval_{b}"] for b in range(16))
        out["t_pre"] = max(m[f"t_pre_{b}"] for b in range(16))
    return out


def plan(styles=STYLES, frequencies=dm.FREQUENCIES) -> list[Case]:
    right, reverse = CONTROLS
    cases = [Case(s, w, right, f) for s in styles for w in WORDS for f in frequencies]
    return cases + [Case(s, TIMING_WORD, reverse, dm.TIMING_FREQUENCY) for s in styles]


def check_words() -> None:
    """Both control words give an all-1 result from the all-1 word (every result rises)."""
    for control in CONTROLS.values():
        if shifter_model.shift(0xFFFF, control) != 0xFFFF:
            raise BlockSpiceError(f"control {control:#x} does not pass the all-1 word")


def measure(blocks: dict[str, Block], cases: list[Case], run_dir: Path, jobs: int) -> dict[Case, dict[str, float]]:
    check_words()
    out = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, blocks[c.style], c, run_dir / c.tag): c for c in cases}
        for n, (fut, c) in enumerate(futures.items(), 1):
            out[c] = fut.result()
            print(f"[block-spice {n}/{len(cases)}] {c.tag}: {out[c]['P_total'] * 1e6:.2f} uW", flush=True)
    return out


def report(res: dict[Case, dict[str, float]], blocks: dict[str, Block]) -> list[str]:
    from budl.d3l_report import PAPER, PAPER_POWER, PAPER_TIMES, _ratio
    right, reverse = CONTROLS
    lines = ["## D3L against Domino in the routed block (ngspice, tt 25 C, 1.2 V)", "",
             "Whole routed array (" + "; ".join(f"{s}: {', '.join(b.notes)}" for s, b in blocks.items())
             + "), Magic-extracted Budl cells, kit cells from its schematic netlist, OpenRCX net capacitance. "
             f"dyn_clk driven by one {CLOCK_DRIVER} (counted as clock). "
             "Times from the driver's input to the last of the 16 results (5 qmux stages), all-1 word, 10 MHz. "
             f"Paper: {PAPER}, Table III (Section V-C: 5-stage SARA, ps) and Table IV (Section VI: whole SARA, "
             "mW), 0.6 um, 5 V.", "",
             "| case | D3L pre / eval (ps) | Domino pre / eval (ps) | D3L/Domino pre | eval | paper pre | paper eval |",
             "|---|---|---|---|---|---|---|"]
    paper = [PAPER_TIMES["d3l"][k] / PAPER_TIMES["domino"][k] for k in (0, 1)]
    for control in CONTROLS:
        d, o = (res[Case(s, TIMING_WORD, control, dm.TIMING_FREQUENCY)] for s in STYLES)
        lines.append(f"| {control} | {d['t_pre'] * 1e12:.0f} / {d['t_eval'] * 1e12:.0f} | "
                     f"{o['t_pre'] * 1e12:.0f} / {o['t_eval'] * 1e12:.0f} | {_ratio(d['t_pre'], o['t_pre'])} | "
                     f"{_ratio(d['t_eval'], o['t_eval'])} | {paper[0]:.2f} | {paper[1]:.2f} |")
    lines += ["", "Average power, right-shift control word; total and split cells / interface / clock / logic (uW).", "",
              "| word | f MHz | D3L total | Domino total | D3L/Domino | paper D3L/Domino | D3L split | Domino split |",
              "|---|---|---|---|---|---|---|---|"]
    for word in WORDS:
        for i, f in enumerate(dm.FREQUENCIES):
            d, o = (res[Case(s, word, right, f)] for s in STYLES)
            p = PAPER_POWER.get({"0000": 0, "FFFF": 1}.get(word, -1))
            split = [" / ".join(f"{r[f'P_{s}'] * 1e6:.2f}" for s in SUPPLIES) for r in (d, o)]
            lines.append(f"| {word} | {f / 1e6:g} | {d['P_total'] * 1e6:.2f} | {o['P_total'] * 1e6:.2f} | "
                         f"{_ratio(d['P_total'], o['P_total'])} | {_ratio(p['d3l'][i], p['domino'][i]) if p else '-'} | "
                         f"{split[0]} | {split[1]} |")
    rev = [res[Case(s, TIMING_WORD, reverse, dm.TIMING_FREQUENCY)]["P_total"] for s in STYLES]
    lines += ["", f"Reverse control (Ci=01), FFFF, 10 MHz: D3L {rev[0] * 1e6:.2f} uW, Domino {rev[1] * 1e6:.2f} uW "
              f"(D3L/Domino {_ratio(*rev)}).", ""]
    return lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", type=Path, default=synth.BUILD / "orfs" / "results" / "ihp-sg13g2" / "sara_dynamic_budl" / "base",
                    help="the routed dynamic design's ORFS results")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--frequencies", type=float, nargs="+", default=list(dm.FREQUENCIES))
    ap.add_argument("--run-dir", type=Path, default=synth.BUILD / "spice")
    ap.add_argument("--out", type=Path, default=synth.BUILD / "block_dynamic.md")
    args = ap.parse_args(argv)
    blocks = {s: build(s, args.run) for s in STYLES}
    res = measure(blocks, plan(STYLES, tuple(args.frequencies)), args.run_dir, args.jobs)
    text = report(res, blocks)
    args.out.write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

"""The SARA block flow (specification rows P1-P3, V6): reference model, Yosys with and without
Budl's cells, OpenSTA, Icarus at every level, ORFS and the kit's sign-off.

  python -m budl.block [--no-orfs] [--orfs-designs static dynamic]
                       [--budl-lib 'lib/budl_{corner}.lib'] [--budl-lef lef/budl.lef]
                       [--budl-gds 'build/gds/{cell}.gds'] [--registers FILE]
                       [--dynamic-registers FILE]

Two designs (block/sara.v): static, the static version, routed on the kit's
cells alone and with Budl's; dynamic, the D3L, In-pair D3L, Domino and
exerciser arrays side by side in one routed block, each array checked on its
own by the testbench, its registers Budl's falling-edge flip-flops
(--dynamic-registers) and, routed again for comparison, the kit's.

Budl's views are paths, not assumptions: a step that needs a Budl file that
is missing is skipped with a message naming it.  Writes reports/block.md
(or --report) and ends with a short table; exit 1 if a check failed or a
part of the flow was not run (skipped, --no-orfs, --no-spice, a design left
out of --orfs-designs): the report then says which and why.
"""
from __future__ import annotations

import argparse
import os
import time
from pathlib import Path

from budl import block_dynamic
from budl import block_orfs as orfs
from budl import block_synth as synth
from budl import shifter_model

KEEP = {True: "qmux hierarchy kept", False: "flattened"}
TITLE = "# SARA block: Yosys, OpenSTA, ORFS and sign-off"


def check_vectors() -> None:
    if shifter_model.read(synth.VECTORS) != shifter_model.vectors():
        raise synth.BlockError(f"{synth.VECTORS}:1: differs from budl.shifter_model; "
                               "rerun python -m budl.shifter_model")


def rtl_simulations(registers: synth.Registers) -> dict[str, str]:
    out = {}
    for design in synth.DESIGNS:
        regs = registers.of(design)
        sim = synth.simulate([*synth.SOURCES, regs], synth.BUILD / "sim" / f"rtl_{design}", design,
                             registers=regs)
        out[design] = sim.summary
        print(f"[block] RTL {design}: {sim.summary}", flush=True)
    return out


def static_mappings(libs: synth.Libraries, registers: synth.Registers) -> tuple[list[synth.Mapping], list[str]]:
    """The static version's mappings, and why those with Budl's cells were skipped."""
    libsets = [False] + ([True] if "budl_qmux_1" in libs.budl_cells() else [])
    skipped = [] if len(libsets) == 2 else [f"Yosys with Budl's cells: no Liberty with budl_qmux_1 "
                                            f"({', '.join(map(str, libs.budl.values())) or 'none found'})"]
    for why in skipped:
        print(f"[block] skipping {why}", flush=True)
    mappings = []
    for with_budl in libsets:
        for keep in (False, True):
            regs = registers.of("static", with_budl)
            m = synth.synthesize("static", libs, with_budl, keep, registers=regs)
            synth.time_mapping(m, libs)
            sim = synth.simulate([m.netlist], synth.BUILD / "sim" / m.name, registers=regs)
            m.notes.append(sim.summary)
            print(f"[block] Yosys {m.name}: {m.cell_count} cells, {m.area:.0f} um2, worst slack "
                  + ", ".join(f"{c} {s:+.3f} ns" for c, s in m.slack.items()) + f"; {sim.summary}", flush=True)
            mappings.append(m)
    return mappings, skipped


def dynamic_mappings(libs: synth.Libraries, registers: synth.Registers) -> dict[str, str]:
    """The dynamic design after Yosys (Budl cells as instantiated; control logic mapped)."""
    out = {}
    for design in [d for d in synth.DESIGNS if d != "static"]:
        regs = registers.of(design)
        m = synth.synthesize(design, libs, True, False, registers=regs)
        sim = synth.simulate([m.netlist], synth.BUILD / "sim" / m.name, design, registers=regs)
        out[design] = f"{sim.summary} ({', '.join(f'{n} {c}' for c, n in sorted(m.qmux_cells.items()))})"
        print(f"[block] Yosys {design}: {out[design]}", flush=True)
    return out


def better(mappings: list[synth.Mapping], with_budl: bool) -> synth.Mapping | None:
    """Of the flat and kept-hierarchy mappings, the smaller; slack breaks a tie."""
    own = [m for m in mappings if m.with_budl == with_budl]
    return min(own, key=lambda m: synth.preference(m.area, m.slack[synth.CORNERS[1]])) if own else None


def orfs_plan(designs: list[str], registers: synth.Registers) -> list[tuple[str, str, Path]]:
    """(design, library set, register file) of each ORFS run: the static design on the kit
    alone too, and the dynamic design with the kit's registers too where its own are not
    (the same block with either register set)."""
    plan = [(d, "kit", synth.REGISTERS) for d in designs if d == "static"]
    for d in designs:
        plan.append((d, "budl", registers.of(d)))
        if d == "dynamic" and registers.of(d) != synth.REGISTERS:
            plan.append((d, "budl", synth.REGISTERS))
    return plan


def not_run(args: argparse.Namespace, registers: synth.Registers, skipped: list[str]) -> list[str]:
    """The parts of a whole block run that this one left out, each with why."""
    chosen = orfs_plan(args.orfs_designs, registers)
    out = [f"ORFS {design} with {libset}, registers {_relative(regs)}: "
           + ("--no-orfs" if args.no_orfs else f"not in --orfs-designs ({' '.join(args.orfs_designs)})")
           for design, libset, regs in orfs_plan(list(synth.DESIGNS), registers)
           if args.no_orfs or (design, libset, regs) not in chosen]
    out += skipped
    return out + (["D3L against Domino on the routed blocks (SPICE): --no-spice"] if args.no_spice else [])


def orfs_runs(designs: list[str], views: orfs.BudlViews, registers: synth.Registers,
              reuse: bool = False) -> tuple[list[orfs.OrfsRun], list[str]]:
    """The runs made, and why the others were skipped."""
    runs, skipped = [], []
    for design, libset, regs in orfs_plan(designs, registers):
        cells = orfs.cells_of(design, libset, regs)
        what = f"ORFS {design} with {libset}, registers {_relative(regs)}"
        missing = views.missing(cells)
        if missing:
            print(f"[block] skipping {what}: missing {'; '.join(missing)}", flush=True)
            skipped.append(f"{what}: missing {'; '.join(missing)}")
            continue
        blocked = orfs.pin_access_problems(views.lef, cells, synth.BUILD / "pin_access" / design) if cells else []
        if blocked:
            print(f"[block] skipping {what}: the router finds no access point on "
                  f"{', '.join(blocked)} ({views.lef})", flush=True)
            skipped.append(f"{what}: no pin access on {', '.join(blocked)}")
            continue
        runs.append(orfs.run_flow(design, libset, views, regs, reuse))
    return runs, skipped


# ------------------------------------------------------------------ report

def _relative(path: Path) -> str:
    path = Path(path).resolve()
    return str(path.relative_to(synth.ROOT)) if path.is_relative_to(synth.ROOT) else str(path)


def _slack(value: float | None) -> str:
    return "-" if value is None else f"{value:+.3f}"


def synthesis_table(mappings: list[synth.Mapping]) -> list[str]:
    lines = ["| mapping | cells | area um2 | slack typ ns | slack slow ns | Budl cells | Icarus |",
             "|---|---|---|---|---|---|---|"]
    for m in mappings:
        budl = ", ".join(f"{n} {c}" for c, n in sorted(m.qmux_cells.items())) or "-"
        lines.append(f"| {'kit+budl' if m.with_budl else 'kit'}, {KEEP[m.keep_qmux]} | {m.cell_count} | "
                     f"{m.area:.1f} | {_slack(m.slack.get(synth.CORNERS[0]))} | "
                     f"{_slack(m.slack.get(synth.CORNERS[1]))} | {budl} | {m.notes[-1]} |")
    return lines


def orfs_table(runs: list[orfs.OrfsRun]) -> list[str]:
    lines = ["| run | registers | instances | cell area um2 | util % | slack typ ns (ORFS) | STA+SPEF typ / slow ns | "
             "DRC | LVS | routed Icarus | ORFS s | pin access CPU s | detailed route CPU s | DRC s | LVS s | sim s |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in runs:
        secs = " | ".join([f"{r.seconds['orfs']:.0f}" if "orfs" in r.seconds else "-",
                           *(f"{r.cpu[k]:.0f}" if k in r.cpu else "-" for k in ("pin access", "detailed route")),
                           *(f"{r.seconds[k]:.0f}" if k in r.seconds else "-" for k in ("drc", "lvs", "simulation"))])
        lvs = "-" if r.lvs_match is None else ("match" if r.lvs_match else "MISMATCH")
        lines.append(f"| {r.name} | {r.registers.name} | {r.instances or '-'} | {r.area or '-'} | {r.utilization or '-'} | "
                     f"{_slack(r.slack)} | {' / '.join(_slack(r.sta_slack.get(c)) for c in synth.CORNERS)} | "
                     f"{'-' if r.drc_errors is None else r.drc_errors} | {lvs} | "
                     f"{r.simulation or r.problem.splitlines()[0][:60]} | {secs} |")
    return lines


def verdict(mappings: list[synth.Mapping]) -> list[str]:
    kit, both = better(mappings, False), better(mappings, True)
    if not kit or not both:
        return ["Budl's Liberty was not available: the combined library was not mapped."]
    slow = synth.CORNERS[1]
    area = (both.area - kit.area) / kit.area * 100
    return [f"Best of each: kit alone {KEEP[kit.keep_qmux]} ({kit.area:.1f} um2, slow slack "
            f"{_slack(kit.slack[slow])} ns); kit+budl {KEEP[both.keep_qmux]} ({both.area:.1f} um2, slow slack "
            f"{_slack(both.slack[slow])} ns): area {area:+.1f} %, slow slack "
            f"{both.slack[slow] - kit.slack[slow]:+.3f} ns. "
            + ("The combined library wins on area or slack." if both.area < kit.area or both.slack[slow] > kit.slack[slow]
               else "The combined library wins on neither area nor slack.")]


def registers_comparison(runs: list[orfs.OrfsRun], registers: synth.Registers) -> list[str]:
    """The dynamic design with its own registers against the same design with the kit's:
    area, slack with SPEF at each corner, and the router's CPU time."""
    own = next((r for r in runs if r.design == "dynamic" and r.registers == registers.dynamic), None)
    kit = next((r for r in runs if r.design == "dynamic" and r.registers == synth.REGISTERS), None)
    if own is None or kit is None or own is kit:
        return []
    if not (own.ok and kit.ok):
        return [f"- Registers compared: not both signed off ({own.name}: {'yes' if own.ok else 'no'}; "
                f"{kit.name}: {'yes' if kit.ok else 'no'})."]
    gained = lambda a, b: "-" if a is None or b is None else f"{a - b:+.3f}"
    slack = "; ".join(f"{c} {gained(own.sta_slack.get(c), kit.sta_slack.get(c))} ns" for c in synth.CORNERS)
    cpu = "; ".join(f"{k} {own.cpu.get(k, '-')} against {kit.cpu.get(k, '-')} CPU s" for k in ("pin access", "detailed route"))
    area = f"{(own.area - kit.area) / kit.area * 100:+.1f} %" if own.area and kit.area else "-"
    return [f"- Registers compared, the same dynamic design: {own.name} ({_relative(own.registers)}) against "
            f"{kit.name} ({_relative(kit.registers)}): {own.instances} against {kit.instances} instances, cell area "
            f"{area}, slack with SPEF gained {slack}; {cpu}."]


def dynamic_comparison(runs: list[orfs.OrfsRun], registers: synth.Registers, jobs: int) -> list[str]:
    """D3L against Domino on their arrays in the routed dynamic block (budl.block_dynamic) if it
    signed off; else on 5-stage chains of the Magic-extracted cells (build/extract, budl.d3l_measure)."""
    done = {r.design: r for r in runs if r.ok and r.registers == registers.of(r.design, r.libset == "budl")}
    start = time.monotonic()
    if "dynamic" in done:
        blocks = {a: block_dynamic.build(a, done["dynamic"].results) for a in block_dynamic.STYLES}
        res = block_dynamic.measure(blocks, block_dynamic.plan(), synth.BUILD / "spice", jobs)
        lines = block_dynamic.report(res, blocks)
    else:
        from budl import d3l_measure as dm, d3l_report
        chains = synth.BUILD / "chain_extracted"
        res = dm.measure_all(chains, dm.plan((5,)), jobs, d3l_report.netlists_of("extracted", chains))
        lines = [f"## D3L against Domino: 5-stage chains of the Magic-extracted cells", "",
                 f"Not on the routed block: that needs the dynamic design's run signed off "
                 f"(signed off: {', '.join(sorted(done)) or 'none'}).  Instead the chains of budl.d3l_measure "
                 "(one interface cell per stage, kit clock buffer, 10 fF) on Magic extractions of build/gds; "
                 "no random word there (In1 = In2 = the word).", "",
                 *d3l_report.timing_section(res, [5]), "", *d3l_report.power_section(res, [5])]
    return lines + [f"ngspice: {len(res)} runs in {(time.monotonic() - start) / 60:.1f} min on {jobs} job(s).", ""]


def write_report(path: Path, libs: synth.Libraries, mappings, dynamic, rtl, runs, missing: list[str], total: float,
                 comparison: list[str], registers: synth.Registers) -> None:
    lines = [TITLE, "",
             "Generated by `python -m budl.block` (`make block`). Block: 16-bit shift/rotate array "
             "(budl/shifter_model.py, block/sara.v), 80 qmux, static control logic, 38 registers "
             f"(module sara_dff: the dynamic design's from {_relative(registers.dynamic)} (`--dynamic-registers`), "
             f"the static version with Budl's cells from {_relative(registers.static)} (`--registers`), the "
             f"kit-only one from {_relative(synth.REGISTERS)}). Two routed designs: sara_static, the static "
             "version; sara_dynamic, the arrays " + ", ".join(synth.DESIGNS["dynamic"]) + " side by side, each "
             "with its own registers, control logic, ports and dyn_clk, routed and signed off as one block, the "
             "testbench checking each array on its own. The library exerciser (array exerciser) is the array of "
             "the cells the others leave out, one kind per stage in the order their precharge needs: "
             + ", ".join(orfs.ARRAY_CELLS["exerciser"])
             + f". Constraints block/sara.sdc: {synth.clock_period_ns():.1f} ns clock, "
             "20 % input/output delay counted from the registers' capture edge (rising for the kit's, "
             "falling for Budl's), each dyn_clk rising at the other edge, 10 fF load, sg13g2_buf_1 driving; "
             "kit Liberty "
             + ", ".join(synth.CORNERS) + "; Budl Liberty: "
             + (", ".join(_relative(p) for p in libs.budl.values()) or "none") + ".",
             "",
             *([f"**Not a whole run** (exit 1): {len(missing)} part(s) of the flow were not run:", "",
                *[f"- not run: {m}" for m in missing], ""] if missing else []),
             "## Yosys + OpenSTA (static version, no placement)",
             "", *synthesis_table(mappings), "", *verdict(mappings),
             *sorted({n for m in mappings for n in m.notes if not n.startswith("SARA")}), "",
             f"RTL in Icarus: " + "; ".join(f"{s} {v}" for s, v in rtl.items()) + ".",
             "Dynamic design after Yosys: " + "; ".join(f"{s} {v}" for s, v in dynamic.items()) + ".",
             ""]
    if runs:
        lines += ["## ORFS (ihp-sg13g2) and the kit's sign-off of the final GDS", "",
                  *orfs_table(runs), "",
                  "ORFS maps the static version with the qmux hierarchy kept (SYNTH_KEEP_MODULES). "
                  "The dynamic block's instances and area are those of its four arrays together, its slack the "
                  "worst of them (each array's below); its routed Icarus run judges each array on its own. "
                  f"DRC: run_drc.py --no_density; LVS: run_lvs.py --run_mode=deep against write_cdl's netlist "
                  f"with the kit's and Budl's CDL (judged by log and .lvsdb). Times on {orfs.cores()} core(s).", ""]
        for r in runs:
            if r.array_slack:
                lines.append(f"- {r.name} STA+SPEF slack by array (paths ending in its registers and outputs), "
                             + " / ".join(synth.CORNERS) + " ns: "
                             + "; ".join(f"{a} " + " / ".join(_slack(r.array_slack.get(c, {}).get(a)) for c in synth.CORNERS)
                                         for a in synth.DESIGNS[r.design]))
            if r.lvs_reasons:
                lines.append(f"- {r.name} LVS: " + "; ".join(r.lvs_reasons[:5]))
            if r.problem:
                lines.append(f"- {r.name}: " + r.problem.splitlines()[0])
        lines += [*registers_comparison(runs, registers), ""]
    lines += comparison + [f"Whole flow: {total / 60:.1f} min.", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m budl.block", description=__doc__.splitlines()[0])
    ap.add_argument("--budl-lib", default=str(synth.ROOT / "lib" / "budl_{corner}.lib"))
    ap.add_argument("--budl-lef", default=str(synth.ROOT / "lef" / "budl.lef"))
    ap.add_argument("--budl-gds", default=str(synth.ROOT / "build" / "gds" / "{cell}.gds"))
    ap.add_argument("--registers", type=Path, default=synth.REGISTERS,
                    help="file defining module sara_dff for the static version with Budl's cells")
    ap.add_argument("--dynamic-registers", type=Path, default=synth.Registers().dynamic,
                    help="file defining module sara_dff for the dynamic design's four arrays (the "
                         "dynamic design is routed with the kit's registers too, for comparison)")
    ap.add_argument("--no-orfs", action="store_true")
    ap.add_argument("--reuse-orfs", action="store_true",
                    help="sign off the final GDS of earlier ORFS runs where there is one instead of rerunning ORFS")
    ap.add_argument("--orfs-designs", nargs="*", default=list(synth.DESIGNS), choices=list(synth.DESIGNS))
    ap.add_argument("--no-spice", action="store_true", help="skip D3L against Domino on the routed blocks")
    ap.add_argument("--spice-jobs", type=int, default=orfs.cores())
    ap.add_argument("--report", type=Path, default=synth.ROOT / "reports" / "block.md")
    args = ap.parse_args(argv)
    start = time.monotonic()
    libs = synth.Libraries.find(args.budl_lib)
    registers = synth.Registers(args.registers, args.dynamic_registers)
    try:
        check_vectors()
        print(f"[block] vectors: {synth.VECTORS} matches the reference model", flush=True)
        rtl = rtl_simulations(registers)
        mappings, skipped_mappings = static_mappings(libs, registers)
        dynamic = dynamic_mappings(libs, registers)
    except synth.BlockError as exc:
        print(f"error: {exc}")
        return 1
    views = orfs.BudlViews.find(args.budl_lef, args.budl_gds, args.budl_lib, registers.static, registers.dynamic)
    runs, skipped = ([], []) if args.no_orfs else orfs_runs(args.orfs_designs, views, registers, args.reuse_orfs)
    comparison = []
    if not args.no_spice:
        try:
            comparison = dynamic_comparison(runs, registers, args.spice_jobs)
        except block_dynamic.BlockSpiceError as exc:
            print(f"error: D3L against Domino: {exc}", flush=True)
            skipped.append(f"D3L against Domino on the routed blocks (SPICE): {exc}")
    missing = not_run(args, registers, skipped_mappings + skipped)
    total = time.monotonic() - start
    write_report(args.report, libs, mappings, dynamic, rtl, runs, missing, total, comparison, registers)
    print("\n".join(synthesis_table(mappings)))
    print("\n".join(verdict(mappings)))
    if runs:
        print("\n".join(orfs_table(runs)))
    for m in missing:
        print(f"error: not run: {m}")
    print(f"[block] report {args.report}; {total / 60:.1f} min")
    sims = list(rtl.values()) + [m.notes[-1] for m in mappings] + list(dynamic.values())
    failed = [s for s in sims if not s.startswith("SARA PASS")] + [r.name for r in runs if not r.ok]
    return 1 if failed or missing else 0


if __name__ == "__main__":
    raise SystemExit(main())

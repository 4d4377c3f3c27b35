"""Write reports/d3l_vs_domino.md and build/d3l_waveforms.png (issue 4).

    python -m budl.d3l_report [--jobs N] [--stages 1 5] [--netlists extracted|schematic]

Runs the pass marks and the measurements of budl.d3l_measure, by default on
the cells extracted by Magic from build/gds (make cells first), then sets the
numbers beside the paper's Tables I, III and IV (Rafati et al., 0.6 um, 5 V).
"""
from __future__ import annotations

import argparse
import os
from pathlib import Path

from budl import d3l_measure as dm
from budl import dynamic, extract

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
CELLS = sorted({*dm.STYLES.values(), dm.INTERFACE, *dynamic.PRECHARGE_INPUTS})
SOURCE = {"extracted": "the cells extracted by Magic (with coupling capacitance) from their layouts in build/gds",
          "schematic": "the hand CDL netlists (schematic: no wiring parasitics)"}
HOLD_CELL, HOLD_WORST = "budl_d3lqmux_1", "Ci1=1 In1=0 Ci2=0 In2=1"   # the worst hold case of the Ci-pair cell

# Rafati et al., IEEE TCAS-I 2006: Table III (ps, post-layout, 5-stage SARA),
# Table IV (mW, post-layout simulation, whole 16-bit SARA).  The paper says its clock-buffer
# row "has been added to the Domino power", and Table IV's Domino 0000 value at 10 MHz (1.11)
# matches Table I's Domino total with buffers (1.08), so the Domino rows already include it.
PAPER_TIMES = {"d3l": (418, 1843), "domino": (302, 2380)}
PAPER_POWER = {  # word -> style -> mW at 1, 5, 10, 15 MHz
    0: {"d3l": (0.07, 0.36, 0.72, 1.08), "domino": (0.11, 0.55, 1.11, 1.65)},
    1: {"d3l": (0.26, 1.33, 2.66, 3.99), "domino": (0.32, 1.62, 3.23, 4.84)},
}
PAPER_TABLE_I = {0: (0.67, 1.08), 1: (3.37, 3.65)}  # (D3L, Domino total) mW


def other_kind(kind: str) -> str:
    """The crowbar mark's reference kind: the other one of SOURCE."""
    return next(k for k in SOURCE if k != kind)


def netlists_of(kind: str, run_dir: Path) -> dict[str, Path]:
    """Subcircuit file per cell: the hand CDL, or a fresh Magic extraction of the built layout."""
    if kind == "schematic":
        return {c: dynamic.hand_cdl(c) for c in CELLS}
    missing = [str(GDS / f"{c}.gds") for c in CELLS if not (GDS / f"{c}.gds").is_file()]
    if missing:
        raise SystemExit(f"d3l_report: no layout {', '.join(missing)}: run make cells first")
    return {c: extract.extract(GDS / f"{c}.gds", c, run_dir / "extract" / c).spice for c in CELLS}


def marks_section(run_dir: Path, netlists: dict[str, Path], kind: str, references: dict[str, Path]) -> list[str]:
    """The pass marks on `netlists`; the crowbar mark's leakage comes from `references`,
    the other kind of netlist of each cell (a netlist against itself gives 1)."""
    out = [f"## Pass marks on the {kind} netlists", "",
           "| cell | corner | full rail: min q precharged (V) / worst F error (mV) | keeper hold: q droop / off VDD after 10 ns / F max (mV) | "
           f"crowbar: worst IDD / leakage of the {other_kind(kind)} netlist |",
           "|---|---|---|---|---|"]
    worst_holds = {}
    for cell in sorted(dynamic.PRECHARGE_INPUTS):
        for corner in dynamic.CORNERS:
            path, rd = netlists[cell], run_dir / "marks" / cell
            rail = dynamic.full_rail_mark(path, corner, rd)
            hold = dynamic.keeper_hold_mark(path, corner, rd)
            bar = dynamic.crowbar_mark(path, corner, rd, reference=references[cell])
            if cell == HOLD_CELL:
                worst_holds[corner] = hold
            ok = all(r.passed for r in (rail, hold, bar))
            print(f"marks {cell} {corner}: {'pass' if ok else 'FAIL'}", flush=True)
            out.append(f"| {cell} | {corner} | {rail.numbers['q_min_precharged_V']:.4f} / "
                       f"{rail.numbers['F_worst_error_V'] * 1e3:.2f} {'pass' if rail.passed else 'FAIL'} | "
                       f"{hold.numbers['q_droop_mV']:.2f} / {hold.numbers['q_offset_after_settle_mV']:.2f} / "
                       f"{hold.numbers['F_max_mV']:.2f} {'pass' if hold.passed else 'FAIL'} | "
                       f"{bar.numbers['worst_ratio']:.2f} {'pass' if bar.passed else 'FAIL'} |")
    out += ["", f"### Keeper hold in the worst state ({HOLD_CELL}, state {HOLD_WORST})", "",
            "q is watched for 1 us after Ci1 rises.  Droop is measured over the whole microsecond; abs(q - VDD) "
            "from 10 ns on, when the keeper has long pulled back the kick that the Ci1 edge couples into q "
            "(through the Ci1 pMOS's gate overlap into s, which stays joined to q).",
            "", "This report shows the marks on good netlists only.  The planted faults that the marks must reject "
            "(keeper gate tied to VDD, keeper diffusion slit in the layout, a precharge pMOS shorted) are run by "
            "the sign-off tests (tests/signoff/test_dynamic_marks.py, tests/signoff/test_extracted.py), not here: "
            "their numbers are in those tests' output, no longer in this table.",
            "", "| netlist | corner | max droop below VDD (mV) | max abs(q - VDD) after 10 ns (mV) | q - VDD at 1 us (mV) | mark |",
            "|---|---|---|---|---|---|"]
    for corner in dynamic.CORNERS:
        other = dynamic.keeper_hold_mark(references[HOLD_CELL], corner, run_dir / "hold" / corner)
        for label, r in sorted([(kind, worst_holds[corner]), (other_kind(kind), other)], reverse=True):
            s = r.per_state[HOLD_WORST]
            out.append(f"| {label} | {corner} | {s['q_droop_mV']:.2f} | {s['q_offset_after_settle_mV']:.1f} | "
                       f"{s['q_end_minus_vdd_mV']:+.1f} | {'pass' if r.passed else 'FAIL'} |")
    return out


def _ratio(a: float, b: float) -> str:
    return f"{a / b:.2f}" if b else "-"


def timing_section(res: dict, stages_list) -> list[str]:
    out = ["## Speed (Table III)", "",
           "Buffered clock to the last output, all-1 word, 10 fF on the last output.  Paper: 5-stage SARA, 0.6 um, 5 V, "
           "worst case.", "",
           "| chain | corner | case | D3L pre / eval (ps) | D3L-In pre / eval (ps) | Domino pre / eval (ps) | D3L/Domino pre | D3L/Domino eval | paper D3L/Domino pre | paper eval |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    paper = (f"{PAPER_TIMES['d3l'][0] / PAPER_TIMES['domino'][0]:.2f}",
             f"{PAPER_TIMES['d3l'][1] / PAPER_TIMES['domino'][1]:.2f}")
    for stages in stages_list:
        for corner in ("tt", "ss"):
            for case, sel in (("right shift Ci=10", (1, 0)), ("reverse Ci=01", (0, 1))):
                row = {s: res[dm.Run(s, stages, corner, 1, sel, dm.TIMING_FREQUENCY)] for s in dm.STYLES}
                cells = " | ".join(f"{row[s]['t_pre'] * 1e12:.0f} / {row[s]['t_eval'] * 1e12:.0f}" for s in dm.STYLES)
                out.append(f"| {stages} | {corner} | {case} | {cells} | "
                           f"{_ratio(row['d3l']['t_pre'], row['domino']['t_pre'])} | "
                           f"{_ratio(row['d3l']['t_eval'], row['domino']['t_eval'])} | {paper[0]} | {paper[1]} |")
    return out


def power_section(res: dict, stages_list) -> list[str]:
    out = ["## Power (Tables I and IV)", "",
           "Average power at tt 25 C, 1.2 V over two clock cycles, right-shift select (Ci1=1, Ci2=0).  "
           "Total = qmux cells + interface cells + clock buffer (the paper adds its clock buffers to Domino).  "
           "Paper: post-layout simulation of the whole 16-bit SARA (80 qmux), mW; ours: one chain, uW.", ""]
    for stages in stages_list:
        out += [f"### {stages}-stage chain", "",
                "| word | f (MHz) | D3L total (uW) | D3L-In total | Domino total | D3L cells / if / clk | Domino cells / if / clk | D3L/Domino | D3L-In/Domino | paper D3L/Domino |",
                "|---|---|---|---|---|---|---|---|---|---|"]
        for word in (0, 1):
            for i, f in enumerate(dm.FREQUENCIES):
                row = {s: res[dm.Run(s, stages, "tt", word, (1, 0), f)] for s in dm.STYLES}
                split = {s: " / ".join(f"{row[s][f'P_{k}'] * 1e6:.3f}" for k in dm.SUPPLIES) for s in dm.STYLES}
                paper = PAPER_POWER[word]
                out.append(f"| {'1' * 4 if word else '0' * 4} | {f / 1e6:g} | "
                           + " | ".join(f"{row[s]['P_total'] * 1e6:.3f}" for s in dm.STYLES)
                           + f" | {split['d3l']} | {split['domino']} | "
                           f"{_ratio(row['d3l']['P_total'], row['domino']['P_total'])} | "
                           f"{_ratio(row['d3lin']['P_total'], row['domino']['P_total'])} | "
                           f"{_ratio(paper['d3l'][i], paper['domino'][i])} |")
        out.append("")
    out += ["Paper Table I (10 MHz, mW, total with clock buffers): D3L/Domino = "
            f"{PAPER_TABLE_I[0][0] / PAPER_TABLE_I[0][1]:.2f} for input 0000, "
            f"{PAPER_TABLE_I[1][0] / PAPER_TABLE_I[1][1]:.2f} for FFFF.", ""]
    return out


def plot(run_dir: Path, png: Path, netlists: dict[str, Path]) -> None:
    """Evaluation and precharge edges of cycle 2, one row per style."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    period = 1 / dm.TIMING_FREQUENCY
    windows = (("evaluation", 1.5 * period), ("precharge", 2 * period))
    fig, axes = plt.subplots(len(dm.STYLES), 2, figsize=(11, 8), sharey=True)
    for row, style in zip(axes, dm.STYLES):
        run = dm.Run(style, 5, "tt", 1, (1, 0), dm.TIMING_FREQUENCY)
        wave = run_dir / "waves" / f"{style}.txt"
        dm.simulate(run, run_dir / "waves" / style, netlists, wave_file=wave)
        data = np.loadtxt(wave)
        t = data[:, 0] * 1e9
        for ax, (phase, edge) in zip(row, windows):
            for col, label in zip((1, 3, 5, 7), ("buffered clock", "q stage 1", "F stage 1", "F stage 5")):
                ax.plot(t, data[:, col], label=label)
            ax.set_xlim(edge * 1e9 - 0.2, edge * 1e9 + 1.8)
            ax.set_title(f"{dm.STYLES[style]}: {phase}", fontsize=9)
            ax.set_ylabel("V")
        row[1].legend(loc="center right", fontsize=7)
    for ax in axes[-1]:
        ax.set_xlabel("time (ns); 5-stage chain, tt, all-1 word, right shift, 10 MHz")
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=110)


def main(argv=None) -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--stages", type=int, nargs="+", default=[1, 5])
    ap.add_argument("--report", type=Path, default=ROOT / "reports" / "d3l_vs_domino.md")
    ap.add_argument("--run-dir", type=Path, default=ROOT / "build" / "d3l")
    ap.add_argument("--netlists", choices=sorted(SOURCE), default="extracted")
    args = ap.parse_args(argv)
    netlists = netlists_of(args.netlists, args.run_dir)
    res = dm.measure_all(args.run_dir / "runs", dm.plan(args.stages), args.jobs, netlists)
    lines = [line for line in args.report.read_text().split("<!-- generated -->")[0].splitlines()] \
        if args.report.exists() else ["# D3L against Domino in SG13G2", ""]
    lines += ["<!-- generated -->", "",
              f"Generated by `python -m budl.d3l_report --netlists {args.netlists}` on {SOURCE[args.netlists]}.", ""]
    lines += timing_section(res, args.stages) + [""] + power_section(res, args.stages)
    lines += marks_section(args.run_dir, netlists, args.netlists, netlists_of(other_kind(args.netlists), args.run_dir))
    args.report.write_text("\n".join(lines) + "\n")
    plot(args.run_dir, ROOT / "build" / "d3l_waveforms.png", netlists)
    print(f"wrote {args.report} and build/d3l_waveforms.png")


if __name__ == "__main__":
    main()

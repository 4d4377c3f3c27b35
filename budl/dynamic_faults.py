"""Planted faults for the dynamic qmux pass marks (issue 4).

Each function writes a faulty copy of a subcircuit file into out_dir and
returns its path; the devices are found by structure, so schematic and
extracted netlists both work (M or X cards, any device names).
"""
from __future__ import annotations

import re
from pathlib import Path

from budl import dynamic, spice


def _mos_cards(lines: list[str]) -> list[tuple[int, list[str]]]:
    """(line index, words) of the kit MOS cards; terminals and model sit on the first line."""
    return [(i, ln.split()) for i, ln in enumerate(lines)
            if ln[:1] in "MmXx" and len(ln.split()) >= 6 and ln.split()[5] in spice.KIT_MOS_MODELS]


def _write(out_dir: Path, name: str, lines: list[str]) -> Path:
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / name
    path.write_text("\n".join(lines) + "\n")
    return path


def keeper_cut(subckt_file: Path, out_dir: Path) -> Path:
    """Copy with the keeper's gate taken off the output and tied to VDD."""
    cell = dynamic.load_cell(subckt_file)
    lines = Path(subckt_file).read_text().splitlines()
    keepers = [i for i, w in _mos_cards(lines) if w[5] == "sg13_lv_pmos" and w[2] == cell.output
               and cell.q_net in (w[1], w[3]) and "VDD" in (w[1], w[3])]
    if len(keepers) != 1:
        raise spice.SimulationError(f"{subckt_file}: expected one keeper pMOS, found {len(keepers)}")
    words = lines[keepers[0]].split()
    words[2] = "VDD"
    lines[keepers[0]] = " ".join(words)
    return _write(Path(out_dir), Path(subckt_file).name, lines)


def precharge_pmos_shorted(subckt_file: Path, out_dir: Path, gate: str) -> Path:
    """Copy with the series precharge pMOS gated by `gate` shorted (1 ohm) source to drain."""
    lines = Path(subckt_file).read_text().splitlines()
    hits = [w for _, w in _mos_cards(lines) if w[5] == "sg13_lv_pmos" and w[2] == gate]
    if len(hits) != 1:
        raise spice.SimulationError(f"{subckt_file}: expected one pMOS gated by {gate}, found {len(hits)}")
    ends = next(i for i, ln in enumerate(lines) if re.match(r"\s*\.ends", ln, re.I))
    lines.insert(ends, f"RSHORT {hits[0][1]} {hits[0][3]} 1")
    return _write(Path(out_dir), Path(subckt_file).name, lines)

"""Planted faults for the dynamic qmux pass marks (issue 4).

Each function writes a faulty copy of a subcircuit file into out_dir and
returns its path; the devices are found by structure, so schematic and
extracted netlists both work (M or X cards, any device names).
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

from budl import dynamic, netlist, spice
from budl import tech as techmod

# Width of the Activ slit that opens the keeper: narrower than the gate-to-contact
# spacing, so that it cuts only the keeper's own finger.
KEEPER_SLIT = 0.05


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


def keeper_open_in_layout(gds: Path, cell_name: str, out_gds: Path) -> Path:
    """Copy of a built dynamic cell with its keeper loop cut in the layout.

    The cut is made in the keeper's own diffusion: a slit of Activ
    (KEEPER_SLIT) right beside its gate, across the whole finger, so that the
    keeper's channel no longer reaches the diffusion (and contact) it shares
    with its neighbour.  A cut in the gate wiring would leave a floating
    gate, whose voltage no simulator can tell (ngspice's gmin pulls it to
    0 V and turns the keeper fully on, the opposite of the fault); an open
    diffusion leaves a junction-tied node, so the re-extracted keeper can no
    longer feed q.
    """
    hand = netlist.read(dynamic.hand_cdl(cell_name), cell_name)
    keeper = dynamic.keeper_device(hand)
    tech = techmod.load()
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise spice.SimulationError(f"{gds}: no cell {cell_name}")

    def region(name: str) -> db.Region:
        return db.Region(cell.shapes(layout.layer(*tech.layer(name))))

    activ, poly, nwell = region("Activ"), region("GatPoly"), region("NWell")
    channels = (activ & poly & nwell).merged()
    dbu = layout.dbu
    # The engine draws vertical gates: a channel's height is the device width.
    mine = [ch for ch in channels.each()
            if abs(ch.bbox().height() * dbu - keeper.w) < 1e-3 and abs(ch.bbox().width() * dbu - keeper.l) < 1e-3]
    if len(mine) != 1:
        raise spice.SimulationError(f"{gds}: expected one {keeper.w}u/{keeper.l}u keeper channel in {cell_name}, "
                                    f"found {len(mine)}")
    gate = mine[0].bbox()
    right = db.Region(db.Box(gate.right, gate.bottom, gate.right + 1, gate.top))
    piece = [db.Region(p) for p in (activ - poly).merged().each() if not db.Region(p).interacting(right).is_empty()]
    if len(piece) != 1:
        raise spice.SimulationError(f"{gds}: no diffusion to the right of the keeper's gate in {cell_name}")
    slit = piece[0] & db.Region(db.Box(gate.right, 0, gate.right + int(round(KEEPER_SLIT / dbu)), cell.bbox().top))
    activ_layer = layout.layer(*tech.layer("Activ"))
    kept = db.Region(cell.shapes(activ_layer)) - slit
    cell.shapes(activ_layer).clear()
    cell.shapes(activ_layer).insert(kept)
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_gds))
    return out_gds

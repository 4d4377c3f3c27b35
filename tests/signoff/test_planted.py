"""Deliberate test bugs: planted faults for the sign-off tests to catch.

Each function here writes a doctored copy of a real input (a Liberty file, a
cell's subcircuit file, a cell's layout) into a folder the test names and
returns its path; the input itself is left as it is.  A test hands the copy
to the same check that passes the real input, and fails unless the check
rejects the copy.  Nothing in budl/ imports this module.  The tests at the
end check that each patch changes what it says and nothing else.

The netlist faults find their devices by structure, so schematic and
extracted netlists both work (M or X cards, any device names).
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

from budl import dynamic, liberty, netlist, spice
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


_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
_VALUES = re.compile(r"\bvalues\s*\(([^)]*)\)")


def _table_at(group: liberty.Group, kind: str, line: int) -> liberty.Group | None:
    if group.kind == kind and group.line == line:
        return group
    return next((t for g in group.groups if (t := _table_at(g, kind, line)) is not None), None)


def liberty_table_changed(lib_path: Path, table: liberty.Group, change, out: Path) -> Path:
    """Deliberate test bug: a copy of the Liberty file lib_path in which every value
    of one table (`table`, as read from that file) is replaced by change(value).

    The copy is edited as text, so that everything else in it stays byte for
    byte as in the file; it is read back to make sure that exactly this table
    took the new values before it is handed to a check."""
    lib_path, out = Path(lib_path), Path(out)
    text = lib_path.read_text()
    start = sum(len(ln) for ln in text.splitlines(keepends=True)[:table.line - 1])
    found = _VALUES.search(text, start)
    if found is None:
        raise liberty.LibertyError(f"{lib_path}:{table.line}: no values after the {table.kind} group")
    doctored = _NUMBER.sub(lambda m: repr(change(float(m.group(0)))), found.group(1))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text[:found.start(1)] + doctored + text[found.end(1):])
    copy = _table_at(liberty.read(out), table.kind, table.line)
    want = [[change(v) for v in row] for row in liberty.table_values(table, str(lib_path))]
    if copy is None or liberty.table_values(copy, str(out)).tolist() != want:
        raise liberty.LibertyError(f"{out}: the {table.kind} table of line {table.line} did not take the change")
    return out


def keeper_cut(subckt_file: Path, out_dir: Path) -> Path:
    """Deliberate test bug: a copy with the keeper's gate taken off the output and
    tied to VDD, so that nothing holds the dynamic node q once it is precharged."""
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
    """Deliberate test bug: a copy with the precharge pMOS gated by `gate` shorted
    (1 ohm) source to drain, so that q's pull-up conducts in states where that
    pMOS is meant to be off, some of them with the pull-down conducting too."""
    lines = Path(subckt_file).read_text().splitlines()
    hits = [w for _, w in _mos_cards(lines) if w[5] == "sg13_lv_pmos" and w[2] == gate]
    if len(hits) != 1:
        raise spice.SimulationError(f"{subckt_file}: expected one pMOS gated by {gate}, found {len(hits)}")
    ends = next(i for i, ln in enumerate(lines) if re.match(r"\s*\.ends", ln, re.I))
    lines.insert(ends, f"RSHORT {hits[0][1]} {hits[0][3]} 1")
    return _write(Path(out_dir), Path(subckt_file).name, lines)


def keeper_open_in_layout(gds: Path, cell_name: str, out_gds: Path) -> Path:
    """Deliberate test bug: a copy of a built dynamic cell with its keeper loop cut
    in the layout.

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


# ------------------------------------------------------------------ the patches themselves

REPO = Path(__file__).resolve().parents[2]


def test_liberty_patch_changes_one_table_only(tmp_path):
    lib_path = REPO / "lib" / "budl_typ_1p20V_25C.lib"
    lib = liberty.read(lib_path)
    arc = lib.get("cell", "budl_qmux_1").get("pin", "F").all("timing")[0]
    table = arc.all("cell_rise")[0]
    halved = liberty_table_changed(lib_path, table, lambda v: v / 2, tmp_path / lib_path.name)
    differences = liberty.compare(liberty.numbers(lib), liberty.numbers(liberty.read(halved)))
    assert differences and all("budl_qmux_1" in d and "cell_rise" in d for d in differences), differences


def _changed_lines(a: Path, b: Path) -> tuple[set[str], set[str]]:
    old, new = set(a.read_text().splitlines()), set(b.read_text().splitlines())
    return old - new, new - old


def test_netlist_patches_change_one_card_each(tmp_path):
    hand = dynamic.hand_cdl("budl_d3lqmux_1")
    removed, added = _changed_lines(hand, keeper_cut(hand, tmp_path / "keeper"))
    assert len(removed) == len(added) == 1 and added.pop().split()[2] == "VDD", (removed, added)
    removed, added = _changed_lines(hand, precharge_pmos_shorted(hand, tmp_path / "short", "Ci1"))
    assert not removed and len(added) == 1 and added.pop().startswith("RSHORT "), added

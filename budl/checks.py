"""Sign-off checks: the kit's own KLayout DRC and LVS decks, Magic DRC as a
second opinion, abutment arrays with shipped cells, and an XOR against the
kit so that no shipped cell ends up in the library.

The kit's decks run under $PYTHON_EXE (the KLayout they were written for);
their results are read back here with the project's klayout module.
Kit cells are always read from the kit's GDS at run time, never copied into
the repo.
"""
from __future__ import annotations

import functools
import os
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Sequence

import klayout.db as db
import klayout.rdb as rdb

from budl import tech as techmod

KIT_GDS = ("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
KIT_CDL = ("libs.ref", "sg13g2_stdcell", "cdl", "sg13g2_stdcell.cdl")
RUN_DRC = techmod.DRC_DIR + ("run_drc.py",)
RUN_LVS = ("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
MAGICRC = ("libs.tech", "magic", "ihp-sg13g2.magicrc")

DRC_ARRAY_TOP = "budl_drc_array"
OUTSIDE_CELLS = "(outside cells)"
# What run_drc.py logs where its parallel mode (--mp) goes on without a rule
# table: the table's KLayout failed, or its report could not be merged.  The
# other tables' markers are still merged, so the report alone looks whole.
DRC_LOST_TABLE = ("generated an exception", "Error parsing '")
LVS_MATCH_LINE = "Congratulations! Netlists match."
# A top port the cross-reference pairs with a port of another name: what the deck's strict port
# mode fails on, and what a port out of place in budl.positional's X line reads as.
PORT_MISPLACED = "{circuit}: layout port {layout} is wired where the schematic has port {schematic}"
XOR_LAYERS = ("Activ", "GatPoly", "Metal1")


class CheckError(Exception):
    pass


@functools.lru_cache(maxsize=1)
def _tech() -> techmod.Tech:
    return techmod.load()


def kit_python() -> str:
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        raise CheckError("PYTHON_EXE is not set: it must name the python that runs the kit's KLayout decks")
    return exe


def kit_layout() -> db.Layout:
    """The kit's standard-cell GDS, read fresh (callers may modify it)."""
    return read_layout(techmod.kit_path(*KIT_GDS))


def read_layout(gds: str | Path) -> db.Layout:
    if not Path(gds).is_file():
        raise CheckError(f"{gds}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:   # a cut-short or garbled file
        raise CheckError(f"{gds}: unreadable GDS ({error})") from None
    return layout


def find_cell(layout: db.Layout, name: str, where: str | Path) -> db.Cell:
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"{where}: has no cell {name}")
    return cell


def run_tool(cmd: list[str], log: Path, what: str) -> tuple[int, float]:
    """Run a tool with its output in log; print progress since runs take seconds."""
    print(f"[budl] {what} ...", flush=True)
    start = time.monotonic()
    with open(log, "w") as out:
        rc = subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT, cwd=log.parent).returncode
    seconds = time.monotonic() - start
    print(f"[budl] {what}: done in {seconds:.1f} s (log {log})", flush=True)
    return rc, seconds


def log_tail(path: Path, lines: int = 15) -> str:
    try:
        return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return "(no log)"


def read_report(lyrdb: str | Path, top: str | None = None) -> rdb.ReportDatabase:
    """A KLayout DRC report (on `top`, where given), refused when it is
    missing, cut short or garbled (KLayout's message names the line), names
    no rule (every deck run lists each rule it checked, violated or not), or
    is a report on another layout."""
    if not Path(lyrdb).is_file():
        raise CheckError(f"{lyrdb}: no such DRC report")
    report = rdb.ReportDatabase("")
    try:
        report.load(str(lyrdb))
    except RuntimeError as error:
        raise CheckError(f"{lyrdb}: not a whole DRC report ({error})") from None
    if not any(True for _ in report.each_category()):
        raise CheckError(f"{lyrdb}: the DRC report names no rule: no deck ran")
    if top is not None and report.top_cell_name != top:
        raise CheckError(f"{lyrdb}: a report on top cell {report.top_cell_name or '(none)'}, not {top}")
    return report


# ---------------------------------------------------------------- DRC

@dataclass
class DrcResult:
    lyrdb: Path
    log: Path
    seconds: float
    counts: dict[str, int]                       # rule -> violations, whole run
    per_cell: dict[str, dict[str, int]] = field(default_factory=dict)

    @property
    def total(self) -> int:
        return sum(self.counts.values())

    @property
    def ok(self) -> bool:
        return self.total == 0

    def errors(self, cell: str) -> dict[str, int]:
        return self.per_cell.get(cell, {})

    def lines(self, cells: Sequence[str]) -> list[str]:
        """One line per checked cell, and one for the markers that lie in no
        checked cell (between cells, or in the array's top cell): each counts."""
        outside = [OUTSIDE_CELLS] if OUTSIDE_CELLS in self.per_cell else []
        return [f"{name}: {sum(self.errors(name).values())} errors {self.errors(name) or ''}".rstrip()
                for name in [*cells, *outside]]


def drc_array(gds: str | Path, cells: Sequence[str], out_gds: str | Path) -> dict[str, db.DBox]:
    """Place cells of gds side by side in one top cell, so that one DRC run
    (about 11 s of fixed start-up) checks them all.  The gap exceeds the
    longest-reaching rule a standard cell meets (the latch-up tie distance),
    so no cell can borrow a tie or a spacing from its neighbour.
    Returns each cell's placed bounding box in um."""
    layout = read_layout(gds)
    gap = max(_tech().rule("LU.a"), _tech().rule("LU.b")) + 5.0
    top = layout.create_cell(DRC_ARRAY_TOP)
    boxes, x = {}, 0.0
    for name in cells:
        cell = find_cell(layout, name, gds)
        bbox = cell.dbbox()
        trans = db.DCplxTrans(1, 0, False, x - bbox.left, -bbox.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        boxes[name] = bbox.transformed(trans)
        x += bbox.width() + gap
    layout.write(str(out_gds))
    return boxes


def value_box(value: rdb.RdbItemValue) -> db.DBox | None:
    for test, get in (("is_polygon", "polygon"), ("is_edge_pair", "edge_pair"), ("is_box", "box"),
                      ("is_edge", "edge"), ("is_path", "path")):
        if getattr(value, test)():
            return getattr(value, get)().bbox()
    return None


def count_violations(lyrdb: str | Path, placed: dict[str, db.DBox] | None = None,
                     members: dict[str, set[str]] | None = None
                     ) -> tuple[dict[str, int], dict[str, dict[str, int]]]:
    """Count the items of a DRC report per rule, and per checked cell.

    The deck runs hierarchically, so an item lies either in a checked cell
    (or one of its subcells: members maps each checked cell to the names of
    itself and its descendants) or in the array's top cell, where its
    position (placed) tells whose it is."""
    report = read_report(lyrdb)
    counts: dict[str, int] = {}
    per_cell: dict[str, dict[str, int]] = {}
    for item in report.each_item():
        rule = report.category_by_id(item.category_id()).name()
        where = report.cell_by_id(item.cell_id()).name()
        counts[rule] = counts.get(rule, 0) + 1
        owners = [name for name, names in (members or {}).items() if where in names]
        if not owners and placed:
            boxes = [b for b in map(value_box, item.each_value()) if b is not None]
            centre = boxes[0].center() if boxes else None
            owners = [name for name, box in placed.items() if centre is not None and box.contains(centre)]
        for owner in owners or [OUTSIDE_CELLS]:
            rules = per_cell.setdefault(owner, {})
            rules[rule] = rules.get(rule, 0) + 1
    return counts, per_cell


def _members(layout: db.Layout, cells: Sequence[str]) -> dict[str, set[str]]:
    out = {}
    for name in cells:
        cell = layout.cell(name)
        out[name] = {name} | {layout.cell(i).name for i in cell.called_cells()}
    return out


def drc_command(gds: Path, topcell: str, run_dir: Path, processes: int | None = None) -> list[str]:
    """The kit's run_drc.py on one top cell, density left out, on one thread.

    run_drc.py hands its --density_thr value to every deck as $threads (not
    only to the density deck).  KLayout 0.30.8 races in the maximal deck's
    threaded deep mode: on the abutment array 2 of 12 runs at 8 threads died
    with signal 11 in CompoundRegionProcessingOperationNode, none of 22 at one
    or two threads, and one thread is no slower (about 15 s, most of it the
    decks' start-up).  Parallel work is spread over cells, one deck each.

    processes (run_drc.py's --mp) runs each of the deck's ~40 rule tables as
    a KLayout process of its own: worth it on a large layout (the
    all-with-all abutment array), three times slower on one cell (72 s
    against 22 s on two cores, budl_qmux_4), so cells run without it."""
    cmd = [kit_python(), str(techmod.kit_path(*RUN_DRC)), f"--path={gds}", f"--topcell={topcell}",
           "--no_density", "--density_thr=1", f"--run_dir={run_dir}"]
    return cmd + ([f"--mp={processes}"] if processes else [])


def drc_workers() -> int:
    """Processes for run_drc.py's parallel mode (--mp): the cores this process
    may use, and at least 2, as with one the script ignores --run_dir."""
    return max(2, len(os.sched_getaffinity(0)))


def run_drc(gds: str | Path, topcell: str | Sequence[str], run_dir: str | Path,
            processes: int | None = None) -> DrcResult:
    """Kit DRC (run_drc.py --no_density) on one top cell, or on several cells
    of gds at once (a list): they are then placed apart in one array cell and
    the result has per-cell counts (DrcResult.errors(cell))."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    gds = Path(gds).resolve()
    cells = [topcell] if isinstance(topcell, str) else list(topcell)
    if isinstance(topcell, str):
        find_cell(read_layout(gds), topcell, gds)
        target, top, placed = gds, topcell, None
    else:
        target, top = run_dir / f"{DRC_ARRAY_TOP}.gds", DRC_ARRAY_TOP
        placed = drc_array(gds, cells, target)
    cmd = drc_command(target, top, run_dir, processes)
    log = run_dir / "drc.log"
    lyrdb = run_dir / f"{target.stem}_{top}_full.lyrdb"
    # An earlier run's report in the folder must not stand in for this run's.
    for old in run_dir.glob(f"{target.stem}_{top}_*.lyrdb"):
        old.unlink()
    rc, seconds = run_tool(cmd, log, f"DRC of {top} ({len(cells)} cell(s))")
    lost = [line for line in log.read_text(errors="replace").splitlines() if any(s in line for s in DRC_LOST_TABLE)]
    if lost:
        raise CheckError(f"{log}: DRC ran without {len(lost)} rule table(s), so its report is partial:\n"
                         + "\n".join(lost[:5]))
    if not lyrdb.is_file():
        raise CheckError(f"{log}: DRC wrote no {lyrdb.name} (exit {rc}):\n{log_tail(log)}")
    counts, per_cell = count_violations(lyrdb, placed, _members(read_layout(target), cells))
    if rc != 0 and not counts:
        raise CheckError(f"{log}: DRC exited with {rc} but reported no violation:\n{log_tail(log)}")
    return DrcResult(lyrdb=lyrdb, log=log, seconds=seconds, counts=counts, per_cell=per_cell)


def magic_drc(gds: str | Path, topcell: str, run_dir: str | Path) -> dict[str, int]:
    """Magic's full DRC with the kit's tech (under a second): a second opinion,
    as the KLayout deck misses some Metal1 end-of-line checks.  Returns
    {Magic's rule message: number of error boxes}."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    script = run_dir / "magic_drc.tcl"
    script.write_text(
        f"gds read {Path(gds).resolve()}\nload {topcell}\nselect top cell\n"
        "drc euclidean on\ndrc style drc(full)\ndrc check\ndrc catchup\n"
        'puts "BUDL_DRC_BEGIN"\n'
        'foreach {msg boxes} [drc listall why] { puts "[llength $boxes]\\t$msg" }\n'
        'puts "BUDL_DRC_END"\nquit -noprompt\n')
    log = run_dir / "magic_drc.log"
    rc, _ = run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(techmod.kit_path(*MAGICRC)), str(script)],
                     log, f"Magic DRC of {topcell}")
    # Both markers printed is not enough: Magic may crash on its way out, after them.
    if rc != 0:
        raise CheckError(f"{log}: Magic DRC exited with {rc}:\n{log_tail(log)}")
    text = log.read_text(errors="replace")
    if "BUDL_DRC_END" not in text:
        raise CheckError(f"{log}: Magic DRC did not finish:\n{log_tail(log)}")
    body = text.split("BUDL_DRC_BEGIN", 1)[1].split("BUDL_DRC_END", 1)[0]
    return {msg: int(n) for n, msg in (line.split("\t", 1) for line in body.strip().splitlines() if "\t" in line)}


# ---------------------------------------------------------------- LVS

@dataclass
class LvsResult:
    match: bool
    reasons: list[str]
    log: Path
    lvsdb: Path
    seconds: float


def xref_reasons(lvsdb: str | Path) -> list[str]:
    """Why the layout and schematic netlists differ, from the .lvsdb
    cross-reference: unmatched circuits, nets, devices and pins, and top
    ports whose names differ (the deck's strict port mode fails on those
    even when the xref pairs them)."""
    if not Path(lvsdb).is_file():
        return [f"{lvsdb}: no such LVS database"]
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as error:   # KLayout's message names the line where the file breaks off
        return [f"{lvsdb}: unreadable LVS database ({error})"]
    xref = lvs.xref()
    if xref is None:
        return [f"{lvsdb}: holds no cross-reference (the comparison did not run)"]
    ok = db.NetlistCrossReference.Match
    reasons = _unpaired(lvsdb, lvs, xref)
    for cp in xref.each_circuit_pair():
        circuit = (cp.first() or cp.second()).name
        if cp.status() != ok:
            reasons.append(f"circuit {circuit}: {cp.status()}")
        for pair in xref.each_net_pair(cp):
            if pair.status() != ok:
                lay, sch = (n.name if n else "-" for n in (pair.first(), pair.second()))
                reasons.append(f"{circuit}: net layout {lay} / schematic {sch}: {pair.status()}")
        for pair in xref.each_device_pair(cp):
            if pair.status() != ok:
                lay, sch = (d.expanded_name() if d else "-" for d in (pair.first(), pair.second()))
                reasons.append(f"{circuit}: device layout {lay} / schematic {sch}: {pair.status()}")
        for pair in xref.each_pin_pair(cp):
            lay, sch = (p.name() if p else "" for p in (pair.first(), pair.second()))
            if not lay and sch and pair.status() == ok and open_everywhere(cp.second(), pair.second()):
                continue   # an output no instance uses: open on both sides (open_everywhere)
            if not lay or not sch:
                reasons.append(f"{circuit}: schematic port {sch} has no layout pin (missing label?)" if sch
                               else f"{circuit}: layout pin {lay} is not a schematic port")
            elif pair.status() != ok:
                reasons.append(f"{circuit}: pin layout {lay} / schematic {sch}: {pair.status()}")
            elif lay.lower() != sch.lower():
                reasons.append(PORT_MISPLACED.format(circuit=circuit, layout=lay, schematic=sch))
    return reasons


def open_everywhere(circuit: db.Circuit, pin: db.Pin) -> bool:
    """Whether every instance of a schematic circuit leaves this pin open: its
    net there connects to nothing else (an output the design does not use,
    such as a flip-flop's Q_N).  The layout's extraction makes a cell pin
    only for a net that reaches the cell's parent, so such a pin has no layout
    partner, and KLayout's compare pairs it with none as a match.  That holds
    only if no instance connects it: a pin of a top circuit, or one that any
    instance wires, needs its layout partner."""
    refs = list(circuit.each_ref())
    for ref in refs:
        net = ref.net_for_pin(pin.id())
        if net is not None and _connections(net) > 1:
            return False
    return bool(refs)


def _connections(net: db.Net) -> int:
    """Device terminals, circuit pins and subcircuit pins on a net."""
    return net.terminal_count() + net.pin_count() + net.subcircuit_pin_count()


def _open_net(net: db.Net) -> bool:
    """A net on nothing but one subcircuit pin: it connects nothing to nothing
    (the compare drops it; the pin it hangs on is judged as a pin)."""
    return _connections(net) == 1 and net.subcircuit_pin_count() == 1


def _unpaired(lvsdb: str | Path, lvs: db.LayoutVsSchematic, xref: db.NetlistCrossReference) -> list[str]:
    """What the cross-reference leaves out: every circuit of both netlists
    must have a pair, and a matched pair must list each of its nets, devices
    and pins.  An .lvsdb cut short inside its cross-reference, or with lines
    lost from it, would otherwise read as a match."""
    pairs = list(xref.each_circuit_pair())
    out = []
    for side, netlist in ((0, lvs.netlist()), (1, lvs.reference)):
        paired = {(p.first(), p.second())[side].name for p in pairs if (p.first(), p.second())[side]}
        out += [f"{lvsdb}: circuit {c.name} of the {('layout', 'schematic')[side]} netlist is not in the "
                "cross-reference" for c in netlist.each_circuit() if c.name not in paired]
    for cp in pairs:
        if cp.status() != db.NetlistCrossReference.Match:
            continue   # reported with its status
        for what, each_pair, each in (("nets", xref.each_net_pair, "each_net"),
                                      ("devices", xref.each_device_pair, "each_device"),
                                      ("pins", xref.each_pin_pair, "each_pin")):
            listed = list(each_pair(cp))
            for side, circuit in enumerate((cp.first(), cp.second())):
                have = {o.expanded_name() for o in getattr(circuit, each)() if not (what == "nets" and _open_net(o))}
                named = {o.expanded_name() for o in ((p.first(), p.second())[side] for p in listed) if o}
                if have - named:
                    out.append(f"{lvsdb}: {circuit.name}: {len(have - named)} of {len(have)} {what} are not in the "
                               f"cross-reference ({', '.join(sorted(have - named)[:5])})")
    return out


def judge_lvs(log_text: str, reasons: list[str], log_name: str = "log") -> tuple[bool, list[str]]:
    """Both the log and the cross-reference must agree: the log alone knows
    about missing ports, the xref alone says what differs."""
    log_match = LVS_MATCH_LINE in log_text
    reasons = list(reasons)
    if not log_match and not reasons:
        reasons.append(f"{log_name}: no '{LVS_MATCH_LINE}' (missing or mislabeled port, or the run failed)")
    if log_match and reasons:
        reasons.insert(0, f"{log_name} says the netlists match but the cross-reference disagrees")
    return log_match and not reasons, reasons


def run_lvs(gds: str | Path, cdl: str | Path, topcell: str, run_dir: str | Path, deep: bool = False) -> LvsResult:
    """Kit LVS (run_lvs.py) of topcell in gds against cdl.  The script exits
    0 even on a mismatch, so the verdict is read from its log and .lvsdb.
    deep keeps the layout's hierarchy (--run_mode=deep; the script's default
    is flat), so that each cell is compared as a circuit of its own."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    gds, cdl = Path(gds).resolve(), Path(cdl).resolve()
    if not cdl.is_file():
        raise CheckError(f"{cdl}: no such netlist")
    find_cell(read_layout(gds), topcell, gds)
    cmd = [kit_python(), str(techmod.kit_path(*RUN_LVS)), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={topcell}", f"--run_dir={run_dir}"] + (["--run_mode=deep"] if deep else [])
    log = run_dir / "lvs.log"
    lvsdb = run_dir / f"{gds.stem}.lvsdb"   # the deck names its outputs after the GDS file
    lvsdb.unlink(missing_ok=True)           # one an earlier run left must not stand in for this run's
    _, seconds = run_tool(cmd, log, f"LVS of {topcell}")
    reasons = xref_reasons(lvsdb) if lvsdb.is_file() else [f"{run_dir}: LVS wrote no {lvsdb.name}:\n{log_tail(log)}"]
    match, reasons = judge_lvs(log.read_text(errors="replace"), reasons, str(log))
    return LvsResult(match=match, reasons=reasons, log=log, lvsdb=lvsdb, seconds=seconds)


# ---------------------------------------------------------------- abutment

def boundary(cell: db.Cell, where: str | Path = "layout") -> db.DBox:
    """The cell's prBoundary box in um: it, not the bbox, is the abutment frame."""
    layer = cell.layout().find_layer(*_tech().layer("prBoundary.boundary"))
    box = cell.dbbox_per_layer(layer) if layer is not None else db.DBox()
    if box.empty():
        raise CheckError(f"{where}: cell {cell.name} has no prBoundary")
    return box


# Layers a block router owns above a cell: OpenROAD's router on ihp-sg13g2 did not converge
# around cells with Metal2 inside (README.md, "Metal1 only inside cells"), so cells stop at
# Metal1, as the kit's do.
BLOCK_LAYERS = ("Via1", "Metal2")


def block_layers_used(cell: db.Cell) -> list[str]:
    """The BLOCK_LAYERS that a cell draws on."""
    layout = cell.layout()
    used = []
    for name in BLOCK_LAYERS:
        index = layout.find_layer(*_tech().layer(name))
        if index is not None and not cell.bbox_per_layer(index).empty():
            used.append(name)
    return used


def check_frame(cell: db.Cell, where: str | Path) -> db.DBox:
    """The cell's prBoundary, refused unless it is whole sites by the row height."""
    box, site, height = boundary(cell, where), _tech().template["site_width"], _tech().template["cell_height"]
    grid = _tech().rule("grid")
    if abs(box.height() - height) > grid / 2 or abs(box.width() / site - round(box.width() / site)) * site > grid / 2:
        raise CheckError(f"{where}: cell {cell.name} is {box.width():.3f} x {box.height():.3f} um, "
                         f"not a multiple of the {site} um site by {height} um")
    return box


# ---------------------------------------------------------------- XOR

def _region(cell: db.Cell, layer: tuple[int, int], trans: db.ICplxTrans) -> db.Region:
    index = cell.layout().find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).transformed(trans).merged()


def _aligned(cell: db.Cell, frame: db.DBox, flip: bool) -> db.ICplxTrans:
    """Move the prBoundary's lower-left to the origin; flip mirrors left-right."""
    dbu = cell.layout().dbu
    if flip:   # x -> right - x
        return db.ICplxTrans(1, 180, True, round(frame.right / dbu), -round(frame.bottom / dbu))
    return db.ICplxTrans(1, 0, False, -round(frame.left / dbu), -round(frame.bottom / dbu))


def xor_against_kit(budl_gds: str | Path, cell: str) -> list[str]:
    """Kit cells of the same size whose Activ, GatPoly and Metal1 are all
    identical to cell's (as drawn or mirrored left-right).  Empty = good: the
    cell is not a shipped cell under another name."""
    layout = read_layout(budl_gds)   # kept: a Cell does not keep its Layout alive
    ours = find_cell(layout, cell, budl_gds)
    frame = boundary(ours, budl_gds)
    layers = [_tech().layer(name) for name in XOR_LAYERS]
    mine = [_region(ours, layer, _aligned(ours, frame, False)) for layer in layers]
    if all(region.is_empty() for region in mine):   # equal to no kit cell, but only because nothing was drawn
        raise CheckError(f"{budl_gds}: cell {cell} draws nothing on {', '.join(XOR_LAYERS)}: nothing to compare")
    kit = kit_layout()
    identical, framed = [], 0
    for kit_cell in kit.each_cell():
        layer = kit.find_layer(*_tech().layer("prBoundary.boundary"))
        kit_frame = kit_cell.dbbox_per_layer(layer) if layer is not None else db.DBox()
        framed += not kit_frame.empty()
        if kit_frame.empty() or abs(kit_frame.width() - frame.width()) > 1e-6 \
                or abs(kit_frame.height() - frame.height()) > 1e-6:
            continue
        for flip in (False, True):
            theirs = [_region(kit_cell, layer, _aligned(kit_cell, kit_frame, flip)) for layer in layers]
            if all((a ^ b).is_empty() for a, b in zip(mine, theirs)):
                identical.append(kit_cell.name)
                break
    if not framed:
        raise CheckError(f"{techmod.kit_path(*KIT_GDS)}: no kit cell has a prBoundary: nothing to compare against")
    return identical

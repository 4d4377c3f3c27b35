"""Parasitic extraction of a cell's layout into a SPICE subcircuit.

Magic is the default engine: it runs in under half a second with the kit's
own magicrc, and its coupling-capacitance netlist of the kit's a22oi_1
reproduces the kit Liberty's delays within a few percent.  klayout-pex
(kpex --2.5D) is selectable as a cross-check, but it needs its own Python
3.12 environment (`make kpex`, which the sign-off tier runs) and takes about
5 s a cell.

extract_cached() extracts a layout once per content: the sign-off's tests
share one folder of extractions, each named by the hash of the GDS file's
bytes, the cell, the engine and the tools that ran it (budl.shared).
"""
from __future__ import annotations

import json
import os
import shutil
from dataclasses import dataclass
from pathlib import Path

from budl import shared
from budl import tech as techmod
from budl.checks import MAGICRC, find_cell, log_tail, read_layout, run_tool

# Engine -> (the netlist it writes, its log), in the run folder.
OUTPUTS = {"magic": ("{cell}.spice", "magic_extract.log"), "kpex": ("{cell}.kpex.spice", "kpex.log")}
ENGINES = tuple(OUTPUTS)
# Where the project's setup puts klayout-pex (a Python 3.12 venv).
KPEX_VENV = Path(__file__).resolve().parents[1] / "build" / "kpex-venv"
KPEX_INSTALL = "make kpex (a Python 3.12 venv from requirements-kpex.txt)"


class ExtractError(Exception):
    pass


@dataclass
class Extraction:
    spice: Path
    ports: list[str]    # the .subckt port order, which differs from the CDL's
    engine: str
    seconds: float


def subckt_ports(spice: str | Path, cell: str) -> list[str]:
    """Port order of cell's .subckt line (with '+' continuation lines)."""
    lines = Path(spice).read_text(errors="replace").splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [p for p in ports if "=" not in p]   # drop parameters
    raise ExtractError(f"{spice}: no .subckt {cell}")


def kpex_exe() -> Path:
    for candidate in (os.environ.get("BUDL_KPEX"), KPEX_VENV / "bin" / "kpex", shutil.which("kpex")):
        if candidate and Path(candidate).is_file():
            return Path(candidate)
    raise ExtractError(f"klayout-pex is not installed (no $BUDL_KPEX, no {KPEX_VENV}/bin/kpex, no kpex on PATH); "
                       f"install it with: {KPEX_INSTALL}")


def _magic(gds: Path, cell: str, spice: Path, log: Path) -> tuple[int, float]:
    script = spice.parent / "extract.tcl"
    script.write_text(
        f"gds read {gds}\nload {cell}\n"
        "extract do capacitance\nextract do coupling\nextract all\n"
        "ext2spice lvs\next2spice cthresh 0\next2spice format ngspice\next2spice\nquit -noprompt\n")
    return run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(techmod.kit_path(*MAGICRC)), str(script)],
                    log, f"Magic extraction of {cell}")


def _sort_capacitors(spice: Path) -> None:
    """Magic writes a cell's capacitors in another order on each run (the same
    cards, numbered as they come), and a card's two nodes either way round;
    ngspice's solution, and on a marginal transient whether its default
    integration converges, follow the order.  Each card's nodes are put in
    order, then each run of cards in the order of their nodes and value, and
    numbered again, so that one layout always gives one netlist."""
    lines = spice.read_text().splitlines()
    out, run = [], []

    def flush():
        cards = sorted([*sorted(words[1:3]), words[3]] for words in (line.split() for line in run))
        out.extend(f"C{k} {' '.join(card)}" for k, card in enumerate(cards))
        run.clear()

    for line in lines:
        if line[:1] in "Cc" and len(line.split()) == 4:
            run.append(line)
            continue
        flush()
        out.append(line)
    flush()
    tmp = spice.with_suffix(".sorted.tmp")
    tmp.write_text("\n".join(out) + "\n")
    tmp.replace(spice)


def _kpex(gds: Path, cell: str, spice: Path, log: Path) -> tuple[int, float]:
    return run_tool([str(kpex_exe()), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--cell", cell,
                     "--2.5D", "--out-dir", str(spice.parent / "kpex"), "--out-netlist", str(spice)],
                    log, f"kpex 2.5D extraction of {cell}")


def extract(gds: str | Path, cell: str, run_dir: str | Path, engine: str = "magic") -> Extraction:
    """Extract cell of gds with parasitic capacitances into run_dir."""
    if engine not in ENGINES:
        raise ExtractError(f"unknown extraction engine {engine!r}: choose one of {', '.join(ENGINES)}")
    gds = Path(gds).resolve()
    find_cell(read_layout(gds), cell, gds)   # Magic would extract a missing cell as an empty one
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    spice, log = (run_dir / name.format(cell=cell) for name in OUTPUTS[engine])
    spice.unlink(missing_ok=True)   # an earlier run's netlist must not pass for this run's
    rc, seconds = (_magic if engine == "magic" else _kpex)(gds, cell, spice, log)
    if rc != 0:
        raise ExtractError(f"{log}: {engine} exited with {rc}:\n{log_tail(log)}")
    if not spice.is_file():
        raise ExtractError(f"{log}: {engine} wrote no {spice.name}:\n{log_tail(log)}")
    if engine == "magic":
        _sort_capacitors(spice)
    return Extraction(spice=spice, ports=subckt_ports(spice, cell), engine=engine, seconds=seconds)


# The record of a shared extraction, beside its netlist.
RECORD = "extraction.json"


def _tool(engine: str) -> str:
    """The programs and kit files an engine runs with: a cached extraction is
    one of the same layout by the same tools."""
    if engine == "kpex":
        return f"{kpex_exe().resolve()}\n{techmod.pdk_root()}"
    return f"{shutil.which('magic')}\n{techmod.kit_path(*MAGICRC)}"


def extract_cached(gds: str | Path, cell: str, cache_dir: str | Path, engine: str = "magic") -> Extraction:
    """extract(), run once for each content of gds: the netlist of an earlier
    call on the same bytes (any path) is returned, from cache_dir.

    The key is the file's content, so a copy of a layout with one shape
    changed is extracted on its own and never read from its good original's
    entry.  The layout extracted is a copy of the very bytes hashed, kept in
    the entry.  cache_dir belongs to one run (of pytest, say): the tools'
    own versions are not part of the key, only which programs and kit ran."""
    if engine not in ENGINES:
        raise ExtractError(f"unknown extraction engine {engine!r}: choose one of {', '.join(ENGINES)}")
    gds = Path(gds).resolve()
    layout = gds.read_bytes()
    with shared.locked(Path(cache_dir).resolve(), shared.key(engine, cell, layout, _tool(engine))) as entry:
        if not entry.is_dir():
            # Named here, by the caller's path: extract() would name the copy.  An entry exists
            # only for a layout whose cell was found, so a read-back needs no second look.
            find_cell(read_layout(gds), cell, gds)
            scratch = shared.scratch_folder(entry)
            try:
                copy = scratch / f"{cell}.gds"
                copy.write_bytes(layout)
                made = extract(copy, cell, scratch, engine)
                (scratch / RECORD).write_text(json.dumps({"gds": str(gds), "cell": cell, "engine": engine,
                                                          "seconds": made.seconds}, indent=1) + "\n")
                scratch.rename(entry)
            except BaseException:
                shutil.rmtree(scratch, ignore_errors=True)
                raise
    spice = entry / OUTPUTS[engine][0].format(cell=cell)
    seconds = json.loads((entry / RECORD).read_text())["seconds"]
    return Extraction(spice=spice, ports=subckt_ports(spice, cell), engine=engine, seconds=seconds)

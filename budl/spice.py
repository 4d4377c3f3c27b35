"""Running ngspice with the kit's models and reading back .measure results.

    measures = simulate(deck_text, run_dir, corner="tt")

`deck_text` is the circuit, sources, analyses and .measure cards; this module
adds the title and `.lib cornerMOSlv.lib mos_<corner>` and copies the kit's
.spiceinit beside the deck (it loads the PSP OSDI models and sets the model
search path from PDK_ROOT and PDK).  Two checks guard against slow or wrong
runs measured on this machine: every MOS instance must give l= (the model
default is 0.34u) and every .tran must give a maximum step (without it
ngspice caps the step at the print step: 10x slower).

share_results(folder) makes every later simulate() of this process run a
deck once per folder: the output of a deck already run (the same text, by
the same ngspice with the same kit; none with a .control block, which may
write files of its own) is read back from the folder, which
several processes may share (budl.shared).  The sign-off's tests share one
folder per pytest run; nothing else calls it.

Also converts CDL to ngspice: the kit's sg13_lv_nmos/pmos are subcircuits in
its ngspice library, so M cards become X cards.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

from budl import shared
from budl.tech import kit_path

KIT_MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_MEASURE_LINE = re.compile(rf"^\s*(\w+)\s*=\s*({_NUMBER})(?:\s|$)")
_FAILED_LINE = re.compile(r"^\s*(\w+)\s*=\s*failed", re.I)


class SimulationError(Exception):
    pass


# The folder whose results simulate() reads and adds to (share_results); None: every call runs ngspice.
_shared_results: Path | None = None


def share_results(folder: str | Path | None) -> None:
    """Share simulate()'s results, from now on in this process, through folder (None: stop)."""
    global _shared_results
    _shared_results = None if folder is None else Path(folder).resolve()


def logical_lines(text: str) -> list[tuple[int, str]]:
    """(first line number, text) with '+' continuation lines joined."""
    out: list[tuple[int, str]] = []
    for no, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + raw[1:])
        else:
            out.append((no, raw))
    return out


def check_deck(deck_text: str, where: str) -> None:
    """Refuse decks that would silently simulate the wrong or slow thing."""
    for no, line in logical_lines(deck_text):
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        head = words[0].lower()
        if head[0] in "xm" and any(w in KIT_MOS_MODELS for w in words):
            if not any(w.lower().startswith("l=") for w in words):
                raise SimulationError(f"{where}:{no}: {words[0]} gives no l= (the model default 0.34u would be used)")
        if head == ".tran" and len([w for w in words[1:] if "=" not in w and w.lower() != "uic"]) < 4:
            raise SimulationError(f"{where}:{no}: .tran needs tstep tstop tstart tmax (give an explicit maximum step)")


def simulate(deck_text: str, run_dir: str | Path, corner: str = "tt", name: str = "deck",
             timeout: float = 600.0) -> dict[str, float]:
    """Run one batch ngspice deck in run_dir; return {measure name: value}.

    Raises SimulationError naming the deck when ngspice fails or a
    .measure has no result.
    """
    if corner not in CORNERS:
        raise SimulationError(f"unknown MOS corner '{corner}' (known: {', '.join(CORNERS)})")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck_path = run_dir / f"{name}.sp"
    # num_threads=1: ngspice otherwise runs two OpenMP threads per run whatever
    # OMP_NUM_THREADS says; with one run per core they spin against each other
    # (8 parallel runs measured 7x slower).
    text = (f"* {name}: written by budl.spice\n.options num_threads=1\n"
            f".lib cornerMOSlv.lib mos_{corner}\n{deck_text.rstrip()}\n")
    if not re.search(r"^\.end\s*$", text, re.M | re.I):
        text += ".end\n"
    check_deck(text, str(deck_path))
    deck_path.write_text(text)
    shutil.copyfile(kit_path("libs.tech", "ngspice", ".spiceinit"), run_dir / ".spiceinit")
    # A .control block may write files (wrdata) that a result read back would not.
    if _shared_results is None or re.search(r"^\s*\.control\b", text, re.M | re.I):
        return _measures(text, deck_path, *_run(deck_path, timeout))
    # The title names the run, not the circuit: decks that differ in it alone are one simulation.
    circuit = text.split("\n", 1)[1]
    with shared.locked(_shared_results, shared.key(circuit, str(shutil.which("ngspice")),
                                                   str(kit_path("libs.tech", "ngspice")))) as entry:
        if entry.is_file():
            return _measures(text, deck_path, *json.loads(entry.read_text()))
        output = _run(deck_path, timeout)
        measures = _measures(text, deck_path, *output)   # a failed run raises here and is never kept
        shared.write_text(entry, json.dumps(output))
        return measures


def _measures(text: str, deck_path: Path, stdout: str, stderr: str, returncode: int) -> dict[str, float]:
    """The measures of deck_path's run, its log written beside it; SimulationError where the run failed."""
    log = stdout + stderr
    deck_path.with_suffix(".log").write_text(log)
    wanted = measure_names(text)
    measures = parse_measures(stdout)
    if returncode != 0 or (wanted and not measures):
        tail = "\n".join(log.strip().splitlines()[-15:])
        raise SimulationError(f"{deck_path}: ngspice exit code {returncode}\n{tail}")
    missing = [m for m in wanted if m not in measures]
    if missing:
        raise SimulationError(f"{deck_path}: no result for .measure {', '.join(missing[:10])}"
                              f"{' ...' if len(missing) > 10 else ''} (see {deck_path.with_suffix('.log').name})")
    return measures


def _run(deck_path: Path, timeout: float) -> tuple[str, str, int]:
    """ngspice on deck_path, in its folder: (its standard output, its standard error, its exit code)."""
    env = dict(os.environ, PDK="ihp-sg13g2")
    try:
        proc = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck_path}: ngspice did not finish within {timeout:.0f} s") from None
    return proc.stdout, proc.stderr, proc.returncode


def measure_names(deck_text: str) -> list[str]:
    return [m.group(1).lower() for m in re.finditer(r"^\s*\.meas(?:ure)?\s+\w+\s+(\w+)", deck_text, re.M | re.I)]


def parse_measures(stdout: str) -> dict[str, float]:
    """Measure results as printed by ngspice -b ('name = value ...')."""
    out: dict[str, float] = {}
    in_block = False
    for line in stdout.splitlines():
        if line.strip().startswith("Measurements for"):
            in_block = True
            continue
        if not in_block:
            continue
        if _FAILED_LINE.match(line):
            continue
        m = _MEASURE_LINE.match(line)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


def subckt_ports(text: str, cell: str, where: str) -> list[str]:
    """Port order of `.subckt cell ...` (the instance line must follow it)."""
    for no, line in logical_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    raise SimulationError(f"{where}: no .subckt {cell}")


def cdl_to_ngspice(text: str, cell: str, where: str) -> str:
    """The .subckt `cell` of a CDL or extracted netlist, made ngspice-ready.

    M cards on the kit's MOS models become X cards (the models are
    subcircuits in the kit's ngspice library); CDL-only comment cards
    (*.PININFO and the like) pass through as comments; .option lines before
    the subcircuit (extractors' scale) are kept.
    """
    out: list[str] = []
    inside = False
    for no, line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if not inside:
            if head == ".option":
                out.append(line)
            if head == ".subckt" and len(words) > 1 and words[1] == cell:
                inside = True
                out.append(line)
            continue
        if head.startswith(".ends"):
            out.append(".ends")
            return "\n".join(out) + "\n"
        if head[0] == "m" and any(w in KIT_MOS_MODELS for w in words):
            line = "X" + line.lstrip()[1:]
        out.append(line)
    raise SimulationError(f"{where}: .subckt {cell} not found or has no .ends")

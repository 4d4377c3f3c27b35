"""Running ngspice with the kit's models and reading back .measure results.

    measures = simulate(deck_text, run_dir, corner="tt")

`deck_text` is the circuit, sources, analyses and .measure cards; this module
adds the title and `.lib cornerMOSlv.lib mos_<corner>` and copies the kit's
.spiceinit beside the deck (it loads the PSP OSDI models and sets the model
search path from PDK_ROOT and PDK).  Two checks guard against slow or wrong
runs measured on this machine: every MOS instance must give l= (the model
default is 0.34u) and every .tran must give a maximum step (without it
ngspice caps the step at the print step: 10x slower).

Also converts CDL to ngspice: the kit's sg13_lv_nmos/pmos are subcircuits in
its ngspice library, so M cards become X cards.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from budl.tech import kit_path

KIT_MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_MEASURE_LINE = re.compile(rf"^\s*(\w+)\s*=\s*({_NUMBER})(?:\s|$)")
_FAILED_LINE = re.compile(r"^\s*(\w+)\s*=\s*failed", re.I)


class SimulationError(Exception):
    pass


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
    env = dict(os.environ, PDK="ihp-sg13g2")
    try:
        proc = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_dir, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck_path}: ngspice did not finish within {timeout:.0f} s") from None
    log = proc.stdout + proc.stderr
    (run_dir / f"{name}.log").write_text(log)
    wanted = measure_names(text)
    measures = parse_measures(proc.stdout)
    if proc.returncode != 0 or (wanted and not measures):
        tail = "\n".join(log.strip().splitlines()[-15:])
        raise SimulationError(f"{deck_path}: ngspice exit code {proc.returncode}\n{tail}")
    missing = [m for m in wanted if m not in measures]
    if missing:
        raise SimulationError(f"{deck_path}: no result for .measure {', '.join(missing[:10])}"
                              f"{' ...' if len(missing) > 10 else ''} (see {name}.log)")
    return measures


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

"""Results that depend on no clock: the same cells built twice at
once through the command line, one build with one process pinned to one
core, the other with two processes loading the machine, come out as the
library's build under build/ (which `make signoff` makes before the tests):
the same candidates, byte-equal LEF, and the same geometry on every layer.

One test, not one per cell: under pytest-xdist every worker that ran a
test of this module would run the two builds again."""
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest

from budl import build, netlist
from budl import tech as techmod
from budl.views import lef as lefview

ROOT = Path(__file__).resolve().parents[2]
MAIN = ROOT / "build"
# The layout searches the library takes, each at the least cost, but two
# (seconds: `budl cells CELL -j 1` alone on one core of the 8-core machine,
# both engines and the kit's checks); left out are the native engine's even
# spreads, which only budl_d3lif_1 reaches (31 s: try 33, after every opening
# at a crowded place), and the small cells' last resort, Metal2, which none of
# them needs (the flip-flops' routes use Metal2: budl_edfrbn_1 draws it):
#   budl_qmux_1     20 s  both engines draw it at 8 sites, so both drawings
#                         are compared; lclayout's has five pins (Ci1, Ci2, F,
#                         In1, In2) with no Via1 landing on a Metal1 x-track,
#                         so the choice sets it aside before the kit's DRC and
#                         LVS (build/cells.json) and takes the native one;
#   budl_d3lqmux_1  17 s  the native search past its first tries: it routes on
#                         placement try 12, its first placement opened three
#                         times at a crowded place;
#   budl_edfrbn_1   40 s  a flip-flop through pool_route's sweeps; it routes within
#                         7 sweeps, before any CP-SAT choice over the pool (as do
#                         sdfrbn_1 and sdfsbn_1).  The four flip-flops that reach
#                         a choice carry it as a *.CHOICE record, so no build of
#                         the library solves a CP-SAT model; CP-SAT itself, with
#                         and without a record, is run by the unit tier
#                         (tests/unit/test_pool_route.py, on budl_qmux_1).
CELLS = ["budl_qmux_1", "budl_d3lqmux_1", "budl_edfrbn_1"]


def _run_builds(run: Path) -> dict[str, Path]:
    """Both builds at the same time, each in its own folder under `run`; the
    pinned one on the first core this process may use (core 0 on CI)."""
    if shutil.which("taskset") is None:
        raise AssertionError("taskset (util-linux) is needed to pin a build to one core")
    core = min(os.sched_getaffinity(0))
    builds = {"two processes": ("two", [], 2),
              f"one process on core {core}": ("pinned", ["taskset", "-c", str(core)], 1)}
    env = dict(os.environ, PYTHONPATH=str(ROOT), PYTHONHASHSEED="0")  # as the Makefile sets it
    started = {}
    for label, (name, prefix, jobs) in builds.items():
        cmd = prefix + [sys.executable, "-m", "budl", "cells", *CELLS, "--build", str(run / name), "-j", str(jobs)]
        log = run / f"{name}.log"
        with log.open("w") as out:
            proc = subprocess.Popen(cmd, cwd=ROOT, env=env, stdout=out, stderr=subprocess.STDOUT)
        started[label] = (proc, log, run / name, time.monotonic())
    folders = {}
    for label, (proc, log, folder, start) in started.items():
        rc = proc.wait()
        print(f"build with {label}: {time.monotonic() - start:.0f} s")
        tail = "\n".join(log.read_text().splitlines()[-20:])
        assert rc == 0, f"the build with {label} failed (exit {rc}, log {log}):\n{tail}"
        folders[label] = folder
    return folders


def _candidates(folder: Path) -> dict[str, tuple]:
    """Per cell: the engine chosen, its sites, and each engine's sites, DRC
    count and LVS verdict (its problem text and time are left out: they hold
    timestamps and paths)."""
    path = folder / "cells.json"
    assert path.is_file(), f"{path} missing: run make cells first"
    return {r["cell"]: (r["chosen"], r["sites"], tuple((c["engine"], c["sites"], c["drc_errors"], c["lvs_match"])
                                                      for c in r["candidates"]))
            for r in json.loads(path.read_text())}


def _drawn(gds: Path, cell: str) -> tuple[float, dict]:
    """dbu, and per layer the merged shapes and the texts (string, x, y)."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    assert top is not None, f"{gds}: no cell {cell}"
    layers = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = db.Region(top.begin_shapes_rec(index)).merged()
        texts = sorted((t.string, t.x, t.y) for t in db.Texts(top.begin_shapes_rec(index)).each())
        if not shapes.is_empty() or texts:
            layers[(info.layer, info.datatype)] = (shapes, texts)
    return layout.dbu, layers


def _geometry_differences(where: str, a: Path, b: Path, cell: str, names: dict) -> list[str]:
    dbu_a, layers_a = _drawn(a, cell)
    dbu_b, layers_b = _drawn(b, cell)
    if dbu_a != dbu_b:
        return [f"{where}: database unit {dbu_a} against {dbu_b}"]
    found = []
    for key in sorted(set(layers_a) | set(layers_b)):
        name = f"{names.get(key, '?')} ({key[0]}/{key[1]})"
        if key not in layers_a or key not in layers_b:
            found.append(f"{where}: layer {name} drawn in only one of them")
            continue
        (shapes_a, texts_a), (shapes_b, texts_b) = layers_a[key], layers_b[key]
        xor = shapes_a ^ shapes_b
        if not xor.is_empty():
            box = xor.bbox().to_dtype(dbu_a)
            found.append(f"{where}: layer {name}: {xor.count()} shapes differ, within {box}")
        if texts_a != texts_b:
            found.append(f"{where}: layer {name}: labels differ")
    return found


@pytest.mark.long
def test_same_cells_from_one_and_two_processes_under_load(tmp_path):
    for cell in CELLS:
        assert (MAIN / "gds" / f"{cell}.gds").is_file(), f"{MAIN}/gds/{cell}.gds missing: run make cells first"
    tech = techmod.load()
    names = {v: k.removesuffix(".drawing") for k, v in tech.layers.items()}
    folders = {"build/ (make cells)": MAIN, **_run_builds(tmp_path)}
    main_label, main = next(iter(folders.items()))
    chosen = _candidates(main)
    found = []
    for label, folder in list(folders.items())[1:]:
        versus = f"the build with {label} against {main_label}"
        mine = _candidates(folder)
        for cell in CELLS:
            if mine[cell] != chosen.get(cell):
                found.append(f"{cell}: candidates {mine[cell]} in {versus}, {chosen.get(cell)} there")
                continue
            cdl = netlist.read(build.cdl_path(cell))
            if lefview.cell_lef(cdl, folder / "gds" / f"{cell}.gds", tech) != \
                    lefview.cell_lef(cdl, main / "gds" / f"{cell}.gds", tech):
                found.append(f"{cell}: LEF differs in {versus}")
            # The chosen layout, and every engine's clean or unclean drawing.
            files = [f"{cell}.gds"] + [f"{engine}/{cell}.gds" for engine, sites, _, _ in chosen[cell][2]
                                       if sites is not None]
            for name in files:
                found += _geometry_differences(f"{cell}: gds/{name}, {versus}", folder / "gds" / name,
                                               main / "gds" / name, cell, names)
    assert found == [], "a build that depends on the clock or the process count:\n" + "\n".join(found)

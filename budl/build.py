"""Building the library's layouts: every cell through both engines, the
smallest clean result kept.

A candidate is clean when it keeps the frame rule at the sides, offers every
pin a Via1 landing on the block router's tracks, matches its CDL in the kit's
LVS and has no marker in the kit's DRC.  The kit's checks run only where they
decide: on the candidates in their order of preference (fewest sites, then
the engine listed first) until one passes, so a candidate that could not be
kept is never checked.  Cells are laid out in parallel (one process per
cell, with its LVS); the kit's DRC then runs once on an array of every
cell's preferred candidate, so that the deck's start-up is paid once, and a
cell whose candidate fails goes on with its next one in another round.

Each candidate is written under build/gds/<engine>/ and the chosen one is
copied to build/gds/<cell>.gds only once it is clean, so a failed build
leaves no half-made library GDS behind.

The clock is read here for the report only: the engines decide by counts,
so the same cells come out whatever the number of processes or the load.
An engine that runs past its hang guard (EngineHang) fails its cell.
"""
from __future__ import annotations

import json
import os
import shutil
import time
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import asdict, dataclass, field
from pathlib import Path

import klayout.db as db

from budl import checks, netlist, stages, template
from budl import tech as techmod
from budl.engines import EngineError, EngineHang, lclayout_engine, native
from budl.views import lef

ENGINES = (native, lclayout_engine)
ROOT = Path(__file__).resolve().parent.parent


@dataclass
class Candidate:
    engine: str
    sites: int | None = None
    seconds: float | None = None
    drc_errors: int | None = None
    drc_rules: dict = field(default_factory=dict)
    lvs_match: bool | None = None
    side_problems: list = field(default_factory=list)   # the frame rule at the sides
    pins_off_track: list = field(default_factory=list)  # pins with no Via1 landing on a Metal1 x-track
    problem: str = ""
    notes: list = field(default_factory=list)   # the engine's notes, e.g. a stale *.CHOICE record

    @property
    def clean(self) -> bool:
        return (self.sites is not None and self.drc_errors == 0 and bool(self.lvs_match)
                and not self.side_problems and not self.pins_off_track)


@dataclass
class CellBuild:
    cell: str
    candidates: list[Candidate]
    chosen: str | None = None
    sites: int | None = None
    area_um2: float | None = None
    seconds: float = 0.0


def cell_names(root: Path = ROOT) -> list[str]:
    """The library's cells, as cells/library.txt lists them."""
    listing = root / "cells" / "library.txt"
    names = []
    for no, line in enumerate(listing.read_text().splitlines(), 1):
        name = line.split("#", 1)[0].strip()
        if not name:
            continue
        if not (root / "cells" / name / f"{name}.cdl").is_file():
            raise FileNotFoundError(f"{listing}:{no}: no cells/{name}/{name}.cdl")
        names.append(name)
    return names


def cdl_path(cell: str, root: Path = ROOT) -> Path:
    return root / "cells" / cell / f"{cell}.cdl"


def _try_engine(engine, cell: netlist.Cell, tech, build: Path) -> Candidate:
    """The engine's layout and the checks that need no kit run: the frame
    rule at the sides and the pins' Via1 landings."""
    cand = Candidate(engine.NAME)
    gds = _candidate_gds(build, engine.NAME, cell.name)
    start = time.monotonic()
    try:
        result = engine.synthesize(cell, tech, gds)
    except EngineError as exc:
        cand.problem = exc.reason
        return cand
    cand.sites, cand.seconds = result.width_sites, round(time.monotonic() - start, 2)
    cand.notes = list(result.notes)
    layout = checks.read_layout(gds)
    # The kit's DRC sees a cell alone; the frame rule is what lets it abut any other.
    cand.side_problems = template.edge_violations(checks.find_cell(layout, cell.name, gds), tech)
    # A block router reaches a pin through a Via1 on one of its Metal1 x-tracks.
    macro = lef.parse(lef.cell_lef(cell, layout, tech))[cell.name]
    cand.pins_off_track = sorted(p for p, n in lef.pin_access(macro, tech).items() if n == 0)
    # and may land anywhere on a pin: one too near a side would crowd the neighbour's Metal1.
    cand.side_problems += [f"{cell.name}: pin {p} Metal1 within {d} um of a side "
                           f"(at least {template.pin_side_clearance(tech)})"
                           for p, d in sorted(lef.pins_near_sides(macro, tech).items())]
    if cand.side_problems:
        cand.problem = "; ".join(cand.side_problems[:2])
    elif cand.pins_off_track:
        cand.problem = f"pins on no Metal1 x-track: {', '.join(cand.pins_off_track)}"
    return cand


def _candidate_gds(build: Path, engine: str, cell: str) -> Path:
    return build / "gds" / engine / f"{cell}.gds"


def _preference(candidates: list[Candidate]) -> list[Candidate]:
    """The candidates the kit's checks may still pass, in the order they are
    tried: fewest sites first, then the engine listed first."""
    names = [e.NAME for e in ENGINES]
    open_ = [c for c in candidates if c.sites is not None and not c.side_problems and not c.pins_off_track
             and c.drc_errors in (None, 0) and c.lvs_match is not False]
    return sorted(open_, key=lambda c: (c.sites, names.index(c.engine)))


def _lvs(cand: Candidate, cell: netlist.Cell, build: Path) -> bool:
    lvs = checks.run_lvs(_candidate_gds(build, cand.engine, cell.name), cell.path, cell.name,
                         build / "lvs" / cand.engine / cell.name)
    cand.lvs_match = lvs.match
    if not lvs.match:
        cand.problem = "; ".join(lvs.reasons[:3])
    return lvs.match


def _lvs_next(result: CellBuild, cell: netlist.Cell, build: Path) -> Candidate | None:
    """LVS of the candidates in their order of preference, up to the first
    that matches: that one goes to DRC (None when none is left)."""
    for cand in _preference(result.candidates):
        if cand.lvs_match or _lvs(cand, cell, build):
            return cand
    return None


def lay_out_cell(name: str, build: Path, root: Path = ROOT) -> tuple[CellBuild, str | None]:
    """Both engines on one cell and the checks of one process: the sides, the
    pins, and LVS up to the preferred candidate that matches.  Returns the
    record and that candidate's engine (None: no candidate left)."""
    start = time.time()
    tech = techmod.load()
    cell = netlist.read(cdl_path(name, root), name)
    result = CellBuild(name, [_try_engine(engine, cell, tech, build) for engine in ENGINES])
    cand = _lvs_next(result, cell, build)
    result.seconds = round(time.time() - start, 1)
    return result, cand.engine if cand else None


def _drc_round(build: Path, tried: dict[str, str], round_no: int) -> dict[str, dict[str, int]]:
    """Kit DRC of one candidate per cell (tried: cell -> engine), all in one
    array (the deck's start-up paid once): rule counts per cell.  A marker
    that lies in no cell fails the round, as it cannot be charged to one."""
    run_dir = build / "drc" / f"candidates-{round_no}"
    run_dir.mkdir(parents=True, exist_ok=True)
    sources = {cell: checks.read_layout(_candidate_gds(build, engine, cell)) for cell, engine in tried.items()}
    merged = db.Layout()
    merged.dbu = min(source.dbu for source in sources.values())
    for cell, source in sources.items():
        merged.create_cell(cell).copy_tree(checks.find_cell(source, cell, _candidate_gds(build, tried[cell], cell)))
    gds = run_dir / "candidates.gds"
    merged.write(str(gds))
    drc = checks.run_drc(gds, list(tried), run_dir)
    outside = drc.per_cell.get(checks.OUTSIDE_CELLS)
    if outside:
        raise checks.CheckError(f"{drc.lyrdb}: DRC markers in no candidate cell: {outside}")
    return {cell: drc.errors(cell) for cell in tried}


def _keep(result: CellBuild, cand: Candidate, build: Path, tech) -> None:
    """Copy the clean candidate to build/gds/<cell>.gds, whole or not at all."""
    final = build / "gds" / f"{result.cell}.gds"
    tmp = final.with_suffix(".tmp")
    shutil.copyfile(_candidate_gds(build, cand.engine, result.cell), tmp)
    tmp.replace(final)
    f = tech.template
    result.chosen, result.sites = cand.engine, cand.sites
    result.area_um2 = round(cand.sites * f["site_width"] * f["cell_height"], 3)


def build_cells(names: list[str], build: Path, jobs: int, root: Path = ROOT) -> list[CellBuild]:
    """Every cell laid out (one process per cell, with its LVS), then the kit's
    DRC on the preferred candidate of every cell at once; a cell whose
    candidate fails goes on with its next one, round by round."""
    build.mkdir(parents=True, exist_ok=True)
    tech = techmod.load()
    results: dict[str, CellBuild] = {}
    tried: dict[str, str] = {}
    print(f"laying out {len(names)} cells on {jobs} processes", flush=True)
    # Largest first (by devices), so that no large cell starts last and runs alone.
    by_size = sorted(names, key=lambda n: -len(netlist.read(cdl_path(n, root), n).devices))
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(lay_out_cell, n, build, root): n for n in by_size}
        for k, fut in enumerate(as_completed(futures), 1):
            name = futures[fut]
            engine = None
            try:
                res, engine = fut.result()
            except EngineHang as exc:
                res = CellBuild(name, [Candidate(exc.engine, problem=exc.reason)])
            except Exception as exc:  # a crash in one cell must not hide the others
                traceback.print_exc()
                res = CellBuild(name, [Candidate("?", problem=f"crashed: {exc}")])
            results[name] = res
            if engine:
                tried[name] = engine
            status = f"{engine} candidate to DRC" if engine else "FAILED"
            print(f"[{k}/{len(names)}] {name}: {status} ({res.seconds} s)", flush=True)
    round_no = 0
    while tried:
        tried = dict(sorted(tried.items()))   # the array in a fixed order, however the processes finished
        round_no += 1
        print(f"DRC round {round_no}: {len(tried)} candidate(s)", flush=True)
        counts = _drc_round(build, tried, round_no)
        retry = {}
        for cell, engine in tried.items():
            res = results[cell]
            cand = next(c for c in res.candidates if c.engine == engine)
            cand.drc_rules = dict(counts[cell])
            cand.drc_errors = sum(cand.drc_rules.values())
            if cand.clean:
                _keep(res, cand, build, tech)
                continue
            cand.problem = ", ".join(f"{k}:{v}" for k, v in sorted(cand.drc_rules.items()))
            nxt = _lvs_next(res, netlist.read(cdl_path(cell, root), cell), build)
            if nxt:
                retry[cell] = nxt.engine
        tried = retry
    ordered = [results[n] for n in sorted(results)]
    # Cells built before and not rebuilt now keep their record, with the run that built them
    # (budl.stages: only the latest run's cells are evidence for the unmet list).
    record = build / "cells.json"
    kept = [c for c in (json.loads(record.read_text()) if record.is_file() else []) if c["cell"] not in names]
    run = stages.current_run()
    rows = sorted(kept + [{**asdict(r), "run": run} for r in ordered], key=lambda c: c["cell"])
    tmp = record.with_suffix(".tmp")
    tmp.write_text(json.dumps(rows, indent=1))
    tmp.replace(record)
    return ordered


def table(results: list[CellBuild]) -> str:
    lines = ["| cell | chosen | sites | area um2 | " + " | ".join(
        f"{e.NAME} sites / DRC / sides / pins off track / LVS / s" for e in ENGINES) + " |",
        "|---|---|---|---|" + "---|" * len(ENGINES)]
    for r in results:
        cols = []
        for e in ENGINES:
            c = next((c for c in r.candidates if c.engine == e.NAME), None)
            if c is None or c.sites is None:
                # A tool's own "ERROR:" text says more than its log prefix.
                why = c.problem.split("ERROR:")[-1].strip() if c else ""
                cols.append(f"failed: {why[:70]}")
            else:
                drc = "-" if c.drc_errors is None else c.drc_errors
                lvs = {None: "-", True: "match", False: "MISMATCH"}[c.lvs_match]
                cols.append(f"{c.sites} / {drc} / {len(c.side_problems)} / {len(c.pins_off_track)} / {lvs} / "
                            f"{c.seconds}")
        lines.append(f"| {r.cell} | {r.chosen or 'NONE'} | {r.sites or '-'} | {r.area_um2 or '-'} | "
                     + " | ".join(cols) + " |")
    return "\n".join(lines)


def default_jobs() -> int:
    return max(1, len(os.sched_getaffinity(0)))

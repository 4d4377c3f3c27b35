"""Building the library's layouts: every cell through both engines, each
result through the kit's DRC and LVS, the smallest clean one kept.

Cells run in parallel (one process per cell); inside a cell the steps are
sequential.  Each candidate is written under build/gds/<engine>/ and the
chosen one is copied to build/gds/<cell>.gds only once it is clean, so a
failed build leaves no half-made library GDS behind.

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

from budl import checks, netlist, template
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
    cand = Candidate(engine.NAME)
    gds = build / "gds" / engine.NAME / f"{cell.name}.gds"
    start = time.monotonic()
    try:
        result = engine.synthesize(cell, tech, gds)
    except EngineError as exc:
        cand.problem = exc.reason
        return cand
    cand.sites, cand.seconds = result.width_sites, round(time.monotonic() - start, 2)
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
    drc = checks.run_drc(gds, cell.name, build / "drc" / engine.NAME / cell.name)
    cand.drc_errors, cand.drc_rules = drc.total, dict(drc.counts)
    lvs = checks.run_lvs(gds, cell.path, cell.name, build / "lvs" / engine.NAME / cell.name)
    cand.lvs_match = lvs.match
    if not lvs.match:
        cand.problem = "; ".join(lvs.reasons[:3])
    elif drc.total:
        cand.problem = ", ".join(f"{k}:{v}" for k, v in sorted(drc.counts.items()))
    elif cand.side_problems:
        cand.problem = "; ".join(cand.side_problems[:2])
    elif cand.pins_off_track:
        cand.problem = f"pins on no Metal1 x-track: {', '.join(cand.pins_off_track)}"
    return cand


def build_cell(name: str, build: Path, root: Path = ROOT) -> CellBuild:
    start = time.time()
    tech = techmod.load()
    cell = netlist.read(cdl_path(name, root), name)
    candidates = [_try_engine(engine, cell, tech, build) for engine in ENGINES]
    result = CellBuild(name, candidates, seconds=round(time.time() - start, 1))
    clean = [c for c in candidates if c.clean]
    if clean:
        # Smallest clean layout; on a tie, the engine listed first.
        best = min(clean, key=lambda c: (c.sites, [e.NAME for e in ENGINES].index(c.engine)))
        final = build / "gds" / f"{name}.gds"
        tmp = final.with_suffix(".tmp")
        shutil.copyfile(build / "gds" / best.engine / f"{name}.gds", tmp)
        tmp.replace(final)
        f = tech.template
        result.chosen, result.sites = best.engine, best.sites
        result.area_um2 = round(best.sites * f["site_width"] * f["cell_height"], 3)
    return result


def build_cells(names: list[str], build: Path, jobs: int, root: Path = ROOT) -> list[CellBuild]:
    build.mkdir(parents=True, exist_ok=True)
    results = []
    print(f"building {len(names)} cells on {jobs} processes", flush=True)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(build_cell, n, build, root): n for n in names}
        for k, fut in enumerate(as_completed(futures), 1):
            name = futures[fut]
            try:
                res = fut.result()
            except EngineHang as exc:
                res = CellBuild(name, [Candidate(exc.engine, problem=exc.reason)])
            except Exception as exc:  # a crash in one cell must not hide the others
                traceback.print_exc()
                res = CellBuild(name, [Candidate("?", problem=f"crashed: {exc}")])
            results.append(res)
            status = f"{res.chosen} {res.sites} sites" if res.chosen else "FAILED"
            print(f"[{k}/{len(names)}] {name}: {status} ({res.seconds} s)", flush=True)
    results.sort(key=lambda r: r.cell)
    # Cells built before and not rebuilt now keep their record.
    record = build / "cells.json"
    kept = [c for c in (json.loads(record.read_text()) if record.is_file() else []) if c["cell"] not in names]
    rows = sorted(kept + [asdict(r) for r in results], key=lambda c: c["cell"])
    tmp = record.with_suffix(".tmp")
    tmp.write_text(json.dumps(rows, indent=1))
    tmp.replace(record)
    return results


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
                lvs = "match" if c.lvs_match else "MISMATCH"
                cols.append(f"{c.sites} / {c.drc_errors} / {len(c.side_problems)} / {len(c.pins_off_track)} / {lvs} / "
                            f"{c.seconds}")
        lines.append(f"| {r.cell} | {r.chosen or 'NONE'} | {r.sites or '-'} | {r.area_um2 or '-'} | "
                     + " | ".join(cols) + " |")
    return "\n".join(lines)


def default_jobs() -> int:
    return max(1, len(os.sched_getaffinity(0)))

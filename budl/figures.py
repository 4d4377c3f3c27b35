"""The measured figures the unmet list (budl.unmet) compares with targets.

A figure is named `kind:arg:arg`, e.g. `sites:budl_qmux_1` or
`clk_to_q_ratio:budl_sdfrbn_1:sg13g2_sdfrbp_1`.  Each kind reads what the
flow wrote in the latest run (budl.stages: build/cells.json, the built GDS,
the JSON the flow's steps record under build/figures/, the Liberty `budl
lib` wrote under build/lib/, build/stages.jsonl) and gives a value, or no
value and the reason there is none.  Nothing here is typed in, and nothing
is read from the committed lib/ or lef/: a figure exists only when the step
that measures it has run in the latest run.  A record of an earlier run, a
value that is not a number (NaN) or a measurement over nothing gives no
value.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass
from pathlib import Path

from budl import stages

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF_CORE_LIMIT = 2    # the CI-time target is for a 2-core machine


@dataclass
class Figure:
    value: float | None
    note: str = ""        # where the value came from, or why there is none


class FigureError(Exception):
    pass


def record(kind: str, name: str, data: dict, root: Path = ROOT) -> Path:
    """Write one measurement of this run as build/figures/<kind>/<name>.json
    (through a temporary file, so a reader never sees half of it)."""
    out = root / "build" / "figures" / kind / f"{name}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(json.dumps({**data, "run": stages.current_run()}, indent=1, sort_keys=True) + "\n")
    tmp.replace(out)
    return out


def _of_latest_run(items, run_of, root: Path) -> list:
    return stages.of_latest_run(items, run_of, root / "build" / "stages.jsonl")


def _recorded(kind: str, root: Path) -> dict[str, dict]:
    """The records of `kind` that the latest run wrote."""
    folder = root / "build" / "figures" / kind
    found = [(p.stem, json.loads(p.read_text())) for p in sorted(folder.glob("*.json"))]
    return dict(_of_latest_run(found, lambda named: named[1].get("run"), root))


def _library(root: Path) -> list[str]:
    from budl import build
    return build.cell_names(root)


def _built(root: Path) -> dict[str, dict]:
    """The cells of build/cells.json that the latest run built."""
    path = root / "build" / "cells.json"
    if not path.is_file():
        return {}
    return {c["cell"]: c for c in _of_latest_run(json.loads(path.read_text()), lambda c: c.get("run"), root)}


NOT_BUILT = "not built in the latest run (build/cells.json, make cells)"


def sites(root: Path, cell: str) -> Figure:
    built = _built(root).get(cell)
    if built is None:
        return Figure(None, f"{cell} {NOT_BUILT}")
    if built["sites"] is None:
        return Figure(None, f"{cell}: no clean layout in build/cells.json")
    return Figure(built["sites"], "build/cells.json")


def clean(root: Path, cell: str) -> Figure:
    """1 when the build kept a layout of the cell that the kit's DRC and LVS passed, else 0."""
    built = _built(root).get(cell)
    if built is None:
        return Figure(None, f"{cell} {NOT_BUILT}")
    return Figure(1.0 if built["chosen"] else 0.0, "build/cells.json")


def record_liberty(path: Path, corner: str, cells: list[str], root: Path = ROOT) -> Path:
    """What `budl lib` characterised in this run: the Liberty file it wrote
    under build/lib/ and the cells in it."""
    return record("liberty", corner, {"file": str(path.resolve().relative_to(root.resolve())), "cells": sorted(cells)},
                  root)


def _run_liberty(root: Path, corner: str):
    """(path, the latest run's Liberty of `corner`, its cells) or a Figure saying why there is none."""
    from budl import liberty
    data = _recorded("liberty", root).get(corner)
    if data is None:
        return Figure(None, f"no Liberty at {corner} characterised in the latest run (make lib)")
    path = root / data["file"]
    if not path.is_file():
        return Figure(None, f"{data['file']}, which the latest run wrote at {corner}, is gone")
    try:
        return path, liberty.read(path), data["cells"]
    except liberty.LibertyError as exc:     # a file it cannot read judges nothing
        return Figure(None, str(exc))


def liberty_missing(root: Path, corner: str) -> Figure:
    """How many library cells the latest run did not characterise at `corner`."""
    found = _run_liberty(root, corner)
    if isinstance(found, Figure):
        return found
    path, lib, cells = found
    missing = [c for c in _library(root) if c not in cells or lib.get("cell", c) is None]
    return Figure(float(len(missing)), f"{path.relative_to(root)}" + (f": lacks {', '.join(missing)}" if missing else ""))


def clk_to_q_ratio(root: Path, cell: str, kit_cell: str, corner: str = "typ_1p20V_25C") -> Figure:
    """The largest ratio of the cell's clock-to-Q delay (Q, from the extracted
    layout, as the latest run's `budl lib` characterised it) to the kit cell's
    (the kit's Liberty of the same corner), over both output edges and every
    point of the kit's table (linear in load between the cell's points, as a
    timer reads it).  A kit load past the cell's largest one is not measured,
    so the figure then has no value: the note gives the worst ratio over the
    points inside and how many lie past.  A file holding a value that is not
    a number gives no value either (budl.liberty refuses to read it)."""
    import numpy as np
    from budl import characterize, liberty
    found = _run_liberty(root, corner)
    if isinstance(found, Figure):
        return found
    path, lib, cells = found
    ours = lib.get("cell", cell) if cell in cells else None
    if ours is None:
        return Figure(None, f"{cell} not characterised at {corner} in the latest run (make lib)")
    kit_lib = f"sg13g2_stdcell_{corner}.lib"
    kit = characterize.kit_library(kit_lib).get("cell", kit_cell)
    if kit is None:
        raise FigureError(f"the kit's {kit_lib}: no cell {kit_cell}")

    def tables(group, edge):
        pin = group.get("pin", "Q")
        arc = next(t for t in pin.all("timing") if t.attrs.get("timing_type") == edge and "when" not in t.attrs)
        return {g.kind: g for g in arc.groups if g.kind in ("cell_rise", "cell_fall")}

    mine, theirs = tables(ours, "falling_edge"), tables(kit, "rising_edge")
    worst, where, compared, points = 0.0, "", 0, 0
    try:
        for kind in ("cell_rise", "cell_fall"):
            if liberty.index(mine[kind], 1) != liberty.index(theirs[kind], 1):
                raise FigureError(f"{path}: {cell} Q {kind} has other clock slews than {kit_cell}'s")
            loads, kit_loads = liberty.index(mine[kind], 2), np.array(liberty.index(theirs[kind], 2))
            inside = kit_loads <= loads[-1] + 1e-12
            ours_at_kit = np.array([np.interp(kit_loads[inside], loads, row) for row in liberty.table_values(mine[kind])])
            ratio = ours_at_kit / liberty.table_values(theirs[kind])[:, inside]
            compared, points = compared + ratio.size, points + inside.size * ratio.shape[0]
            if ratio.size and ratio.max() > worst:
                worst, where = float(ratio.max()), kind
    except liberty.LibertyError as exc:     # a value that is not a number: nothing to judge
        return Figure(None, str(exc))
    note = f"{path.relative_to(root)} against {kit_cell} at {compared} of its {points} points, worst in {where}"
    if compared < points:
        return Figure(None, f"{note} ({round(worst, 4)}); {points - compared} kit points lie past {cell}'s loads")
    return Figure(round(worst, 4), note)


def metal2_cells(root: Path) -> Figure:
    """How many library cells draw Via1 or Metal2 (the block router's layers)."""
    from budl import checks
    users, built = [], _built(root)
    for cell in _library(root):
        gds = root / "build" / "gds" / f"{cell}.gds"
        if cell not in built or not gds.is_file():
            return Figure(None, f"{cell} {NOT_BUILT}")
        layout = checks.read_layout(gds)
        if checks.block_layers_used(layout.cell(cell)):
            users.append(cell)
    return Figure(float(len(users)), ", ".join(users) or "none")


def validation(root: Path, quantity: str) -> Figure:
    """The characteriser against the kit's own Liberty (budl.characterize.validate):
    delay_median_pct or delay_worst_pct, absolute relative error."""
    data = _recorded("validation", root).get("characterizer")
    if data is None:
        return Figure(None, "the characteriser's validation did not run")
    return Figure(round(data[quantity], 3), f"{data['points']} delay points of {', '.join(data['cells'])}")


def _gain(kit: dict, both: dict, quantity: str) -> float:
    """Budl's gain over the kit alone: area saved (% of the kit's) or slow-corner slack gained (ns)."""
    if quantity == "area_saving_pct":
        return round((kit["area"] - both["area"]) / kit["area"] * 100, 3)
    return round(both["slow_slack"] - kit["slow_slack"], 4)


def synth(root: Path, quantity: str) -> Figure:
    """Yosys and OpenSTA before placement: the better mapping (flat or kept
    hierarchy) of the kit alone against the better one of kit + Budl."""
    from budl import block_synth
    maps = [m for m in _recorded("synth", root).values() if m["design"] == "static"]
    best = {}
    for with_budl in (False, True):
        own = [m for m in maps if m["with_budl"] == with_budl]
        if not own:
            return Figure(None, f"no Yosys mapping {'with' if with_budl else 'without'} Budl's cells recorded")
        best[with_budl] = min(own, key=lambda m: block_synth.preference(m["area"], m["slow_slack"]))
    return Figure(_gain(best[False], best[True], quantity),
                  f"{best[False]['name']} against {best[True]['name']}")


def routed(root: Path, quantity: str) -> Figure:
    """The static block routed to the final GDS and signed off: kit alone
    against kit + Budl (area_saving_pct, slow_slack_gain_ns), or how many
    library cells no signed-off routed block uses (library_cells_unused)."""
    runs = _recorded("routed", root)
    if quantity == "library_cells_unused":
        if not runs:
            return Figure(None, "no routed block recorded")
        used = {c for r in runs.values() if r["ok"] for c in r["cells"]}
        unused = [c for c in _library(root) if c not in used]
        signed_off = ", ".join(n for n, r in runs.items() if r["ok"]) or "none"
        return Figure(float(len(unused)), (f"in no signed-off routed block: {', '.join(unused)}" if unused
                                           else "every cell routed") + f" (signed off: {signed_off})")
    pair = [runs.get("sara_static_kit"), runs.get("sara_static_budl")]
    for run, name in zip(pair, ("sara_static_kit", "sara_static_budl")):
        if run is None or not run["ok"]:
            return Figure(None, f"{name} not routed and signed off")
    return Figure(_gain(pair[0], pair[1], quantity), "sara_static_kit against sara_static_budl (STA with SPEF)")


def ci_minutes(root: Path) -> Figure:
    """The wall time in minutes of the whole CI run (.ci/run records it as
    the stage stages.WHOLE_RUN)."""
    return stage_minutes(root, stages.WHOLE_RUN)


def stage_minutes(root: Path, name: str) -> Figure:
    """The wall time in minutes of one stage of the CI run, when the whole run
    passed on at most SIGNOFF_CORE_LIMIT cores: a run that stopped early or
    had more cores measures nothing."""
    recorded = stages.read(root / "build" / "stages.jsonl")
    whole = next((s for s in recorded if s.name == stages.WHOLE_RUN), None)
    if whole is None:
        return Figure(None, f"no whole CI run recorded (stage {stages.WHOLE_RUN!r} of build/stages.jsonl, .ci/run)")
    if whole.status != 0:
        return Figure(None, f"the CI run failed (exit {whole.status})")
    if whole.cores > SIGNOFF_CORE_LIMIT:
        return Figure(None, f"the CI run had {whole.cores} cores, the target is for {SIGNOFF_CORE_LIMIT}")
    stage = next((s for s in reversed(recorded) if s.name == name), None)
    if stage is None:
        return Figure(None, f"no stage {name!r} in build/stages.jsonl")
    return Figure(round(stage.seconds / 60, 1), f"on {stage.cores} cores")


def abutment(root: Path, quantity: str) -> Figure:
    """The all-with-all abutment array's kit DRC (`make drc`): markers."""
    data = _recorded("abutment", root).get("all_with_all")
    if data is None:
        return Figure(None, "the all-with-all abutment array was not checked (make drc)")
    return Figure(float(data[quantity]), f"{data['junctions']} junctions, {data['instances']} placed cells")


def record_pin_access(macros: dict, source: str, root: Path = ROOT) -> Path:
    """Pin access of the library's cells in LEF written in this run (`make
    views`, or the sign-off's LEF regenerated from the rebuilt layouts): for
    each cell, its signal pins and how many Via1 landings each has on a
    platform Metal1 x-track (budl.views.lef.pin_access)."""
    from budl import tech as techmod
    from budl.views import lef
    tech = techmod.load()
    library = set(_library(root))
    cells = {name: lef.pin_access(mac, tech) for name, mac in macros.items() if name in library}
    return record("pin_access", "library", {"source": source, "cells": cells}, root)


def pin_access(root: Path, quantity: str) -> Figure:
    """Signal pins of the library's LEF, as written in the latest run, with a
    Via1 landing on a platform Metal1 x-track: on_track_pct, or
    pins_off_track (pins with none).  Every library cell must be in it, with
    at least one signal pin among them: a count over nothing measures
    nothing."""
    data = _recorded("pin_access", root).get("library")
    if data is None:
        return Figure(None, "no LEF written in the latest run (make views, or the sign-off's regenerated LEF)")
    missing = [c for c in _library(root) if c not in data["cells"]]
    if missing:
        return Figure(None, f"{data['source']}: lacks {', '.join(missing)}")
    counts = [n for pins in data["cells"].values() for n in pins.values()]
    if not counts:
        return Figure(None, f"{data['source']}: no signal pin in the library's cells")
    off = sum(n == 0 for n in counts)
    value = off if quantity == "pins_off_track" else round(100 * (len(counts) - off) / len(counts), 2)
    return Figure(float(value), f"{len(counts) - off} of {len(counts)} signal pins of {data['source']} on a track")


KINDS = {"sites": sites, "clean": clean, "liberty_missing": liberty_missing, "clk_to_q_ratio": clk_to_q_ratio,
         "metal2_cells": metal2_cells, "validation": validation, "synth": synth, "routed": routed,
         "ci_minutes": ci_minutes, "stage_minutes": stage_minutes, "abutment": abutment, "pin_access": pin_access}


def known(name: str) -> bool:
    return name.split(":", 1)[0] in KINDS


def measure(name: str, root: Path = ROOT) -> Figure:
    kind, *args = name.split(":")
    if kind not in KINDS:
        raise FigureError(f"unknown figure kind {kind!r} in {name!r} (kinds: {', '.join(KINDS)})")
    return KINDS[kind](root, *args)


def routed_cells(verilog: Path) -> dict[str, int]:
    """Budl cell type -> instances in a routed netlist."""
    counts: dict[str, int] = {}
    for m in re.finditer(r"^\s*(budl_\w+)\s+\S+\s*\(", verilog.read_text(), re.M):
        counts[m.group(1)] = counts.get(m.group(1), 0) + 1
    return counts


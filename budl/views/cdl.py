"""The library CDL: the hand-written cells/<cell>/<cell>.cdl gathered into one file.

Each file is read with budl.netlist first, so that a broken cell stops the
gathering with its own file and line instead of surfacing later in LVS.
The text is copied as written (it is the LVS reference), not re-printed.
"""
from __future__ import annotations

from pathlib import Path

from budl import netlist


def cell_files(cells_dir: str | Path) -> list[Path]:
    """cells/<cell>/<cell>.cdl, sorted by cell name."""
    cells_dir = Path(cells_dir)
    files = sorted(p / f"{p.name}.cdl" for p in cells_dir.iterdir() if (p / f"{p.name}.cdl").is_file())
    if not files:
        raise FileNotFoundError(f"{cells_dir}: no <cell>/<cell>.cdl found")
    return files


def read_cells(cells_dir: str | Path) -> list[netlist.Cell]:
    return [netlist.read(path, path.stem) for path in cell_files(cells_dir)]


def library(cells_dir: str | Path, names: list[str] | None = None) -> str:
    """All cells' CDL in one file (only `names`, when given)."""
    parts = ["* Budl standard cells: the hand-written CDL of every cell (LVS reference).",
             "* Gathered by budl.views.cdl from cells/<cell>/<cell>.cdl; edit those, not this file.", ""]
    for path in cell_files(cells_dir):
        if names is not None and path.stem not in names:
            continue
        netlist.read(path, path.stem)
        parts += [f"* from cells/{path.parent.name}/{path.name}", path.read_text().strip(), ""]
    return "\n".join(parts)


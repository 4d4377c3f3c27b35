"""Write the views of every cell under cells/: python -m budl.views --gds 'build/{cell}.gds'

LEF per cell (cells/<cell>/<cell>.lef) and lef/budl.lef, verilog/budl.v,
cdl/budl.cdl, and the datasheets (build/datasheet/).  The datasheets carry
the numbers of lib/budl_<corner>.lib for every corner file that holds the
cell, and those of the --shipped kit cells from the kit's Liberty of the
same corner, at each --point.
"""
from __future__ import annotations

import argparse
from pathlib import Path

from budl import build, ffspec, liberty
from budl import tech as techmod
from budl.views import cdl, datasheet, lef, verilog

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
KIT_LIB_DIR = ("libs.ref", "sg13g2_stdcell", "lib")


def numbers(root: Path, cell: str, shipped: list[str], points) -> tuple[list, list]:
    """CornerNumbers of the cell (from Budl's Liberty files present) and of the shipped cells."""
    own, kit = [], []
    for corner in CORNERS:
        lib = root / "lib" / f"budl_{corner}.lib"
        if not lib.is_file() or liberty.read(lib).get("cell", cell) is None:
            continue
        own.append(datasheet.corner_numbers(lib, cell, points, corner))
        kit_lib = techmod.kit_path(*KIT_LIB_DIR, f"sg13g2_stdcell_{corner}.lib")
        kit += [datasheet.corner_numbers(kit_lib, name, points, f"{name} {corner}") for name in shipped]
    return own, kit


def nearest_flipflop(cell) -> list[str]:
    """The shipped flip-flop a Budl flip-flop is measured against (issue 5):
    sg13g2_sdfbbp_1 for one with set and reset, sg13g2_sdfrbp_1 for the
    others (a scan or enable mux and one asynchronous pin); [] for a cell
    that is no flip-flop."""
    if not ffspec.is_flipflop(cell.path):
        return []
    ff = ffspec.from_cdl(cell.path)
    return ["sg13g2_sdfbbp_1" if ff.clear is not None and ff.preset is not None else "sg13g2_sdfrbp_1"]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m budl.views", description=__doc__.splitlines()[0])
    ap.add_argument("--root", default=".", help="repository root (holds cells/, lef/, verilog/, cdl/)")
    ap.add_argument("--gds", required=True, help="path of each cell's GDS with {cell} for the cell name")
    ap.add_argument("--datasheet-dir", default="build/datasheet")
    ap.add_argument("--shipped", nargs="*", default=[], help="nearest kit cells for the datasheet comparison")
    ap.add_argument("--point", nargs=2, type=float, action="append", metavar=("SLEW_NS", "LOAD_PF"),
                    help="datasheet table point (repeatable); default 0.0966 ns, 0.0234 pF")
    args = ap.parse_args(argv)
    root = Path(args.root)
    points = [tuple(p) for p in args.point or [(0.0966, 0.0234)]]
    tech = techmod.load()
    listed = set(build.cell_names(root))
    cells = [c for c in cdl.read_cells(root / "cells") if c.name in listed]
    entries = []
    for cell in cells:
        gds = Path(args.gds.format(cell=cell.name))
        print(f"[views] {cell.name}: LEF from {gds}", flush=True)
        (cell.path.parent / f"{cell.name}.lef").write_text(lef.cell_lef(cell, gds, tech))
        shipped = nearest_flipflop(cell) or args.shipped
        own, kit = numbers(root, cell.name, shipped, points)
        datasheet.write(cell, gds, root / args.datasheet_dir, own, shipped, kit, tech)
        entries.append((cell, gds))
    for out, text in ((root / "lef" / "budl.lef", lef.library_lef(entries, tech)),
                      (root / "verilog" / "budl.v", verilog.library(cells)),
                      (root / "cdl" / "budl.cdl", cdl.library(root / "cells", sorted(listed)))):
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        print(f"[views] wrote {out}", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

"""`make release`: the library as one tarball, refused while the unmet list
holds a row.

build/release/budl-<version>.tar.gz holds lef/, lib/, verilog/, cdl/, each
library cell's GDS (build/gds/) and datasheet (build/datasheet/), under a
folder budl-<version>/.  It is written through a temporary file, so a
refused or failed release leaves no tarball behind.

  python -m budl.release [--out DIR]
"""
from __future__ import annotations

import argparse
import sys
import tarfile
from pathlib import Path

import budl
from budl import build, figures, unmet

ROOT = build.ROOT
VIEW_FOLDERS = ("lef", "lib", "verilog", "cdl")


class ReleaseError(Exception):
    pass


def contents(root: Path = ROOT) -> list[tuple[Path, str]]:
    """(file, name in the tarball) of everything released; an error names
    what is missing."""
    names = build.cell_names(root)
    files = [p for folder in VIEW_FOLDERS for p in sorted((root / folder).glob("*")) if p.is_file()]
    per_cell = [root / "build" / "gds" / f"{c}.gds" for c in names] + \
               [root / "build" / "datasheet" / f"{c}.md" for c in names]
    missing = [str(p.relative_to(root)) for p in per_cell if not p.is_file()]
    if missing:
        raise ReleaseError(f"missing (run make): {', '.join(missing)}")
    return [(p, str(p.relative_to(root))) for p in files + per_cell]


def release(root: Path = ROOT, out_dir: Path | None = None, evidence: unmet.Evidence | None = None,
            targets: Path | None = None) -> Path:
    rows = unmet.load(targets or root / "targets.toml")
    left = unmet.unmet(rows, evidence or unmet.Evidence.of(root))
    if left:
        raise ReleaseError(f"refused: the unmet list holds {len(left)} row(s): {', '.join(v.row.id for v in left)} "
                           "(make unmet)")
    stem = f"budl-{budl.__version__}"
    out_dir = out_dir or root / "build" / "release"
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / f"{stem}.tar.gz"
    tmp = out.with_suffix(".tmp")
    with tarfile.open(tmp, "w:gz") as tar:
        for path, name in contents(root):
            tar.add(path, arcname=f"{stem}/{name}")
    tmp.replace(out)
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m budl.release", description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, help="folder of the tarball (default build/release)")
    args = ap.parse_args(argv)
    try:
        out = release(out_dir=args.out)
    except (ReleaseError, unmet.TargetsError, figures.FigureError) as exc:
        print(f"release: {exc}", file=sys.stderr)
        return 1
    print(f"release: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

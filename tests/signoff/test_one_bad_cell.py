"""One bad cell among many: `budl lvs`, `budl xor` and `budl drc` (make lvs,
xor, drc) on a copy of the built library, a build folder in tmp_path given
with --build, in which one cell is damaged and every other is as built.  Each
command must fail and name that cell, and that cell alone.  Needs `make cells`
(the sign-off tier runs it)."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest
import test_lvs_damage as damage

from budl import abutment, build, checks, cli
from budl import tech as techmod


def _library_copy(tmp_path: Path) -> tuple[Path, list[str]]:
    """A build folder holding a copy of every built cell's GDS."""
    out = tmp_path / "build"
    (out / "gds").mkdir(parents=True)
    names = build.cell_names()
    for name in names:
        shutil.copyfile(damage.built_gds(name), out / "gds" / f"{name}.gds")
    return out, names


def _budl(capsys, *argv: str) -> tuple[int, str]:
    """A budl command run in this process: its exit code and what it printed."""
    with pytest.raises(SystemExit) as exit_:
        cli.main(list(argv))
    return exit_.value.code, capsys.readouterr().out


def _cells_on_lines(out: str, names: list[str], verdict: str) -> set[str]:
    """The cells that start an output line (after a "[k/n] " count), the
    verdict right after the cell's name and colon."""
    found = set()
    for line in out.splitlines():
        m = re.match(r"\s*(?:\[\d+/\d+\]\s*)?(\w+): (.*)", line)
        if m and m.group(1) in names and m.group(2).startswith(verdict):
            found.add(m.group(1))
    return found


def test_lvs_of_the_library_names_the_one_bad_cell(tmp_path, capsys):
    """budl_d3lqmux_1 with one gate's Activ a grid step wider (D6)."""
    bad = "budl_d3lqmux_1"
    lib, names = _library_copy(tmp_path)
    gds = lib / "gds" / f"{bad}.gds"
    damage.activ_one_step_wider(gds, bad, gds, techmod.load().rule("grid"))
    rc, out = _budl(capsys, "lvs", "--build", str(lib))
    print(out)
    assert rc == 1
    assert _cells_on_lines(out, names, "MISMATCH") == {bad}
    assert _cells_on_lines(out, names, "match") == set(names) - {bad}
    assert f"LVS: {len(names) - 1}/{len(names)} match" in out


def test_xor_of_the_library_names_the_one_shipped_cell(tmp_path, capsys, kit_copy):
    """Deliberate test bug: budl_qmux_2's GDS in the library copy replaced by the kit's
    a22oi_1 under budl_qmux_2's name."""
    bad = "budl_qmux_2"
    lib, names = _library_copy(tmp_path)
    shutil.copyfile(kit_copy("sg13g2_a22oi_1", bad), lib / "gds" / f"{bad}.gds")
    rc, out = _budl(capsys, "xor", "--build", str(lib))
    print(out)
    assert rc == 1
    assert _cells_on_lines(out, names, "equals sg13g2_a22oi_1") == {bad}
    assert _cells_on_lines(out, names, "differs from every shipped cell") == set(names) - {bad}


def test_drc_of_the_library_names_the_one_cell_with_a_marker(tmp_path, capsys, monkeypatch):
    """Deliberate test bug: budl_qmux_4 with one Metal2 square of M2.a's side
    in its middle: under M2.d's area, its single marker.  The kit DRC of every cell in one array
    runs for real; the all-with-all abutment array (its own faults are in
    test_layout_faults.py and test_kit_checks.py, and it takes two minutes on
    two cores, V10) is stood in for by a clean one, so the verdict is the
    cells array's alone."""
    bad = "budl_qmux_4"
    tech = techmod.load()
    lib, names = _library_copy(tmp_path)
    gds = lib / "gds" / f"{bad}.gds"
    layout = checks.read_layout(gds)
    cell = checks.find_cell(layout, bad, gds)
    side = tech.rule("M2.a")
    centre = checks.boundary(cell, gds).center()
    cell.shapes(layout.layer(*tech.layer("Metal2"))).insert(db.DBox(centre.x, centre.y, centre.x + side,
                                                                   centre.y + side))
    layout.write(str(gds))
    checked = []

    def clean_array(merged, cells, run_dir, *args, **kwargs):
        checked.append(list(cells))
        return abutment.Result(len(cells), 0, 0, 0, 0, 0.0, 0.0, 0.0, 0, {}, {}, 0, 0.0)

    monkeypatch.setattr(abutment, "run", clean_array)
    rc, out = _budl(capsys, "drc", "--build", str(lib))
    print(out)
    assert checked == [names]
    assert rc == 1
    assert _cells_on_lines(out, names, "1 errors {'M2.d': 1}") == {bad}, "not one M2.d marker on " + bad
    assert _cells_on_lines(out, names, "0 errors") == set(names) - {bad}
    assert checks.OUTSIDE_CELLS not in out and "DRC: 1 errors" in out

"""Kit LVS (budl.checks.run_lvs, xref_reasons, judge_lvs) and the XOR against
the kit (budl.checks.xor_against_kit) on missing, empty, cut-short and
garbled input: each must fail, naming the file (and line where there is
one), while the same call on the good input passes.

run_lvs runs here with a stand-in for the kit's python (PYTHON_EXE) that
writes the log and .lvsdb a test gives it, so the whole verdict is read as
in a real run, in a fraction of a second.  The good .lvsdb comes from one real kit LVS of
the kit's sg13g2_a22oi_1, made once for the module (run databases are never
committed)."""
import os
import stat
import sys
from pathlib import Path

import pytest

from budl import checks

CASES = Path(__file__).resolve().parents[1] / "cases" / "checks"
GOOD_LVSDB: Path   # the module fixture below sets it
MATCH_LOG = (CASES / "lvs_match.log").read_text()
MISMATCH_LOG = (CASES / "lvs_mismatch.log").read_text()
XREF = "Z(\n"   # the .lvsdb's cross-reference section starts with this line


@pytest.fixture(scope="module", autouse=True)
def good_lvsdb(tmp_path_factory):
    """The .lvsdb of the kit's LVS of its own sg13g2_a22oi_1, which matches."""
    global GOOD_LVSDB
    run = tmp_path_factory.mktemp("good_lvs")
    cell = "sg13g2_a22oi_1"
    kit = checks.kit_layout()   # kept: a Cell does not keep its Layout alive
    kit.cell(cell).write(str(run / f"{cell}.gds"))
    result = checks.run_lvs(run / f"{cell}.gds", checks.techmod.kit_path(*checks.KIT_CDL), cell, run / "lvs")
    assert result.match, result.reasons
    GOOD_LVSDB = result.lvsdb


def _xref_lines_dropped(kind: str) -> str:
    """Deliberate test bug: the good .lvsdb with the first cross-reference
    line of one kind (N net, P pin, D device) lost."""
    text = GOOD_LVSDB.read_text()
    head, xref = text.split(XREF, 1)
    lines = xref.splitlines(keepends=True)
    first = next(i for i, line in enumerate(lines) if line.lstrip().startswith(f"{kind}("))
    return head + XREF + "".join(lines[:first] + lines[first + 1:])


def _doctored(name: str) -> str | None:
    """Deliberate test bug: the good .lvsdb's text with the damage `name` (one
    of DOCTORED), or None for a missing file."""
    text = GOOD_LVSDB.read_text()
    return {"missing": None, "empty": "", "cut in the layout": text[:len(text) // 3],
            "cut before the cross-reference": text.split(XREF, 1)[0],
            "cut in the cross-reference": text[:text.index(XREF) + len(XREF) + 40],
            "empty cross-reference": text.split(XREF, 1)[0] + XREF + ")\n",
            "a net pair lost": _xref_lines_dropped("N"), "a pin pair lost": _xref_lines_dropped("P"),
            "a device pair lost": _xref_lines_dropped("D"),
            "garbled line": text.replace(XREF, XREF + " ?garbled(\n", 1)}[name]


DOCTORED = ["missing", "empty", "cut in the layout", "cut before the cross-reference", "cut in the cross-reference",
            "empty cross-reference", "a net pair lost", "a pin pair lost", "a device pair lost", "garbled line"]


def test_good_lvsdb_has_no_reason():
    assert checks.xref_reasons(GOOD_LVSDB) == []


@pytest.mark.parametrize("damage", DOCTORED)
def test_damaged_lvsdb_gives_a_reason_naming_the_file(damage, tmp_path):
    lvsdb = tmp_path / "budl_qmux_1.lvsdb"
    text = _doctored(damage)
    if text is not None:
        lvsdb.write_text(text)
    reasons = checks.xref_reasons(lvsdb)
    assert reasons and str(lvsdb) in reasons[0], reasons


def test_cut_short_lvsdb_names_the_line(tmp_path):
    lvsdb = tmp_path / "cut.lvsdb"
    lvsdb.write_text(_doctored("cut in the layout"))
    [reason] = checks.xref_reasons(lvsdb)
    assert "unreadable" in reason and "line" in reason, reason


def test_log_without_the_match_line_fails():
    assert checks.judge_lvs(MATCH_LOG, [], "lvs.log") == (True, [])
    for log in (MISMATCH_LOG, ""):
        ok, reasons = checks.judge_lvs(log, [], "lvs.log")
        assert not ok and reasons[0].startswith("lvs.log: no 'Congratulations")


# ---------------------------------------------------------------- run_lvs with a stand-in kit python

STAND_IN = '''#!{python}
"""Stands in for the kit's python running run_lvs.py: writes the test's log
and copies its .lvsdb (if any) where the deck would."""
import os, shutil, sys
from pathlib import Path
args = dict(a[2:].split("=", 1) for a in sys.argv[2:] if a.startswith("--") and "=" in a)
print(Path(os.environ["STAND_IN_LOG"]).read_text())
if os.environ.get("STAND_IN_LVSDB"):
    shutil.copyfile(os.environ["STAND_IN_LVSDB"], Path(args["run_dir"]) / (Path(args["layout"]).stem + ".lvsdb"))
'''


@pytest.fixture
def stand_in_lvs(kit_copy, tmp_path, monkeypatch):
    """run(log_text, lvsdb_text or None) -> LvsResult of checks.run_lvs through the stand-in."""
    exe = tmp_path / "kit_python"
    exe.write_text(STAND_IN.format(python=sys.executable))
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PYTHON_EXE", str(exe))
    gds = kit_copy("sg13g2_inv_1", "budl_qmux_1")
    cdl = tmp_path / "budl_qmux_1.cdl"
    cdl.write_text(".SUBCKT budl_qmux_1 A Y VDD VSS\n.ENDS\n")

    def run(log_text: str, lvsdb_text: str | None, name: str = "run") -> checks.LvsResult:
        (tmp_path / f"{name}.log").write_text(log_text)
        monkeypatch.setenv("STAND_IN_LOG", str(tmp_path / f"{name}.log"))
        if lvsdb_text is None:
            monkeypatch.delenv("STAND_IN_LVSDB", raising=False)
        else:
            (tmp_path / f"{name}.lvsdb").write_text(lvsdb_text)
            monkeypatch.setenv("STAND_IN_LVSDB", str(tmp_path / f"{name}.lvsdb"))
        return checks.run_lvs(gds, cdl, "budl_qmux_1", tmp_path / name)
    return run


def test_run_lvs_passes_a_good_run(stand_in_lvs):
    result = stand_in_lvs(MATCH_LOG, GOOD_LVSDB.read_text())
    assert result.match and result.reasons == []


@pytest.mark.parametrize("damage", DOCTORED)
def test_run_lvs_fails_a_damaged_lvsdb_even_when_the_log_says_match(damage, stand_in_lvs):
    result = stand_in_lvs(MATCH_LOG, _doctored(damage), damage.replace(" ", "_"))
    assert not result.match
    assert any(str(result.lvsdb) in r or str(result.lvsdb.parent) in r for r in result.reasons), result.reasons


def test_run_lvs_does_not_read_an_earlier_runs_lvsdb(stand_in_lvs):
    assert stand_in_lvs(MATCH_LOG, GOOD_LVSDB.read_text(), "again").match
    result = stand_in_lvs(MATCH_LOG, None, "again")
    assert not result.match and any(r.startswith(f"{result.lvsdb.parent}: LVS wrote no") for r in result.reasons)


def test_run_lvs_fails_a_log_without_the_match_line(stand_in_lvs):
    for log in (MISMATCH_LOG, ""):
        result = stand_in_lvs(log, GOOD_LVSDB.read_text(), f"log{len(log)}")
        assert not result.match and result.reasons[0].startswith(f"{result.log}: no 'Congratulations")


# ---------------------------------------------------------------- XOR against the kit

def test_xor_refuses_a_missing_gds(tmp_path):
    with pytest.raises(checks.CheckError, match=f"{tmp_path / 'none.gds'}: no such GDS file"):
        checks.xor_against_kit(tmp_path / "none.gds", "budl_nand2_1")


def test_xor_refuses_a_gds_without_the_cell(kit_copy):
    """Deliberate test bug: the kit's nand2_1 copied under another name, so
    that the GDS lacks the cell asked for."""
    gds = kit_copy("sg13g2_nand2_1", "budl_other_1")
    assert checks.xor_against_kit(gds, "budl_other_1") == ["sg13g2_nand2_1"]
    with pytest.raises(checks.CheckError, match=f"{gds}: has no cell budl_nand2_1"):
        checks.xor_against_kit(gds, "budl_nand2_1")


def test_xor_refuses_a_cut_short_gds(kit_copy):
    """Deliberate test bug: a copy of the kit's nand2_1 cut to its first
    half, then emptied."""
    gds = kit_copy("sg13g2_nand2_1", "budl_nand2_1")
    assert checks.xor_against_kit(gds, "budl_nand2_1") == ["sg13g2_nand2_1"]
    data = gds.read_bytes()
    gds.write_bytes(data[:len(data) // 2])
    with pytest.raises(checks.CheckError, match=f"{gds}: unreadable GDS"):
        checks.xor_against_kit(gds, "budl_nand2_1")
    gds.write_bytes(b"")
    with pytest.raises(checks.CheckError, match=f"{gds}: unreadable GDS"):
        checks.xor_against_kit(gds, "budl_nand2_1")


def test_xor_refuses_a_cell_with_nothing_to_compare(kit_copy):
    """A cell whose Activ, GatPoly and Metal1 are gone equals no kit cell only
    because there is nothing to compare: refused, not passed."""
    def strip(layout, cell):
        """Deliberate test bug: the cell's Activ, GatPoly and Metal1 cleared."""
        for name in checks.XOR_LAYERS:
            cell.clear(layout.layer(*checks._tech().layer(name)))
    gds = kit_copy("sg13g2_nand2_1", "budl_nand2_1", strip)
    with pytest.raises(checks.CheckError, match=f"{gds}: cell budl_nand2_1 draws nothing on Activ, GatPoly, Metal1"):
        checks.xor_against_kit(gds, "budl_nand2_1")


@pytest.fixture
def bare_kit(kit_copy, tmp_path, monkeypatch) -> tuple[Path, Path]:
    """Deliberate test bug: (a copy of sg13g2_nand2_1 as budl_nand2_1, the
    standard-cell GDS of a PDK_ROOT whose kit has none yet); the technology
    stays the real kit's."""
    checks._tech()
    ours = kit_copy("sg13g2_nand2_1", "budl_nand2_1")
    kit_gds = tmp_path / "pdk" / "ihp-sg13g2" / Path(*checks.KIT_GDS)
    kit_gds.parent.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return ours, kit_gds


def test_xor_refuses_a_missing_kit_gds(bare_kit):
    ours, kit_gds = bare_kit
    with pytest.raises(checks.CheckError, match=f"{kit_gds}: no such GDS file"):
        checks.xor_against_kit(ours, "budl_nand2_1")


def test_xor_refuses_a_kit_gds_without_framed_cells(bare_kit):
    """Deliberate test bug: a kit GDS whose one cell lost its prBoundary.  It
    matches no cell by size: the XOR would compare nothing and pass."""
    ours, kit_gds = bare_kit
    layout = checks.read_layout(ours)
    layout.cell("budl_nand2_1").clear(layout.layer(*checks._tech().layer("prBoundary.boundary")))
    layout.write(str(kit_gds))
    with pytest.raises(checks.CheckError, match=f"{kit_gds}: no kit cell has a prBoundary"):
        checks.xor_against_kit(ours, "budl_nand2_1")

"""Verdicts that must fail when they could not judge: each check is given its
real input (it passes) and the same input removed, emptied, cut short or
garbled (it fails, naming the file).  Tools are stood in for by small
scripts where only their exit code, log and output files matter."""
from __future__ import annotations

import argparse
import os
import re
import stat
from pathlib import Path

import klayout.db as db
import pytest

from budl import (abutment, block, block_dynamic, block_orfs, block_synth, characterize, checks, cli, extract, ffcheck,
                  figures, liberty)
from budl import tech as techmod
from budl.views import lef

TECH = techmod.load()

CASES = Path(__file__).resolve().parents[1] / "cases"
CLEAN_LYRDB = CASES / "checks" / "drc_clean.lyrdb.xml"
TWO_CELLS_LYRDB = CASES / "checks" / "drc_two_cells.lyrdb.xml"


def _script(path: Path, text: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


# ---------------------------------------------------------------- make drc

def _drc_stage(monkeypatch, capsys, lyrdb: Path) -> tuple[int, str]:
    """budl drc on two cells whose kit DRC report is lyrdb (the array run finds nothing)."""
    placed = {"cell_a": db.DBox(0, 0, 3, 3.78), "cell_b": db.DBox(38, 0, 41, 3.78)}
    members = {"cell_a": {"cell_a", "via_a"}, "cell_b": {"cell_b"}}

    def run_drc(gds, cells, run_dir, processes=None):
        counts, per_cell = checks.count_violations(lyrdb, placed, members)
        return checks.DrcResult(lyrdb, Path("drc.log"), 1.0, counts, per_cell)

    array = abutment.Result(2, 0, 2, 3, 6, 10.0, 7.56, 1.0, 0, {}, {}, 2, 0.5)
    monkeypatch.setattr(cli, "_built", lambda names, build_dir: names)
    monkeypatch.setattr(cli, "_merged", lambda names, build_dir: Path("merged.gds"))
    monkeypatch.setattr(checks, "run_drc", run_drc)
    monkeypatch.setattr(abutment, "run", lambda *args, **kwargs: array)
    monkeypatch.setattr(figures, "record", lambda *args: None)
    rc = cli._cmd_drc(argparse.Namespace(cells=["cell_a", "cell_b"], build=cli.BUILD))
    return rc, capsys.readouterr().out


def test_make_drc_passes_a_clean_report(monkeypatch, capsys):
    rc, out = _drc_stage(monkeypatch, capsys, CLEAN_LYRDB)
    assert rc == 0 and "DRC: clean" in out


def test_make_drc_counts_a_marker_between_cells(monkeypatch, capsys, tmp_path):
    """Deliberate test bug: the report with only its marker between the two cells: in no
    cell, still an error."""
    text = TWO_CELLS_LYRDB.read_text()
    items = text[text.index("<items>"):text.index("</items>")]
    between = [line for line in items.splitlines() if "box: (20,1" in line]
    lyrdb = tmp_path / "between.lyrdb"
    lyrdb.write_text(text.replace(items, "<items>\n" + "\n".join(between) + "\n "))
    rc, out = _drc_stage(monkeypatch, capsys, lyrdb)
    assert rc == 1 and "DRC: 1 errors" in out
    assert f"{checks.OUTSIDE_CELLS}: 1 errors {{'M1.b': 1}}" in out and f"markers in {lyrdb}" in out
    assert "cell_a: 0 errors" in out and "cell_b: 0 errors" in out


def test_make_drc_counts_every_marker(monkeypatch, capsys):
    rc, out = _drc_stage(monkeypatch, capsys, TWO_CELLS_LYRDB)
    assert rc == 1 and "DRC: 4 errors" in out


# ---------------------------------------------------------------- run_drc.py, its parallel mode

KIT_LOG = "17-Dec-2026 17:13:11 | INFO    | Total DRC Run time: 113.84 seconds\n"
LOST_TABLE = ("17-Dec-2026 17:13:20 | ERROR   | metal1 generated an exception: Command 'klayout -b -r "
              "ihp-sg13g2.drc' returned non-zero exit status 139.\n")
UNMERGED = ("17-Dec-2026 17:15:05 | ERROR   | Error parsing 'run/x_metal1.lyrdb': no element found: "
            "line 1, column 0. Skipping.\n")


def _fake_run_drc(tmp_path, monkeypatch, report: str | None, log: str, rc: int) -> None:
    """$PYTHON_EXE that plays run_drc.py: prints log, writes report (or nothing) as the merged .lyrdb."""
    write = "" if report is None else f"cat > \"$dir/$(basename \"$gds\" .gds)_${{top}}_full.lyrdb\" <<'REPORT'\n{report}REPORT\n"
    exe = _script(tmp_path / "bin" / "kit_python", f"""#!/bin/sh
for arg; do case $arg in --run_dir=*) dir=${{arg#--run_dir=}};; --path=*) gds=${{arg#--path=}};;
  --topcell=*) top=${{arg#--topcell=}};; esac; done
cat <<'LOG'
{log}LOG
{write}exit {rc}
""")
    monkeypatch.setenv("PYTHON_EXE", str(exe))


def test_run_drc_reads_a_whole_report(tmp_path, monkeypatch, kit_copy):
    gds = kit_copy("sg13g2_inv_1", "sg13g2_inv_1")
    _fake_run_drc(tmp_path, monkeypatch, CLEAN_LYRDB.read_text(), KIT_LOG, 0)
    res = checks.run_drc(gds, "sg13g2_inv_1", tmp_path / "drc", processes=2)
    assert res.ok and res.total == 0


CLEAN = CLEAN_LYRDB.read_text()


@pytest.mark.parametrize("report, log, rc, error", [
    (CLEAN, KIT_LOG + LOST_TABLE, 0, r"drc.log: DRC ran without 1 rule table.*metal1 generated an exception"),
    (CLEAN, UNMERGED + KIT_LOG, 0, r"drc.log: DRC ran without 1 rule table.*Error parsing 'run/x_metal1"),
    ("", KIT_LOG, 0, r"_full.lyrdb: not a whole DRC report"),
    (CLEAN[:len(CLEAN) // 2] + "\n", KIT_LOG, 0, r"_full.lyrdb: not a whole DRC report"),
    ("<report-database>\n</report-database>\n", KIT_LOG, 0, r"_full.lyrdb: the DRC report names no rule"),
    (None, KIT_LOG, 1, r"drc.log: DRC wrote no sg13g2_inv_1_sg13g2_inv_1_full.lyrdb \(exit 1\)"),
], ids=["table raised", "table not merged", "empty report", "report cut short", "no rule", "no report"])
def test_run_drc_fails_a_partial_run(tmp_path, monkeypatch, kit_copy, report, log, rc, error):
    gds = kit_copy("sg13g2_inv_1", "sg13g2_inv_1")
    _fake_run_drc(tmp_path, monkeypatch, report, log, rc)
    with pytest.raises(checks.CheckError, match=f"(?s){error}"):
        checks.run_drc(gds, "sg13g2_inv_1", tmp_path / "drc", processes=2)


def test_run_drc_does_not_read_an_earlier_report(tmp_path, monkeypatch, kit_copy):
    """A clean report left by a run before one that wrote none is not this run's."""
    gds = kit_copy("sg13g2_inv_1", "sg13g2_inv_1")
    _fake_run_drc(tmp_path, monkeypatch, CLEAN, KIT_LOG, 0)
    assert checks.run_drc(gds, "sg13g2_inv_1", tmp_path / "drc").ok
    _fake_run_drc(tmp_path, monkeypatch, None, KIT_LOG, 1)
    with pytest.raises(checks.CheckError, match="DRC wrote no"):
        checks.run_drc(gds, "sg13g2_inv_1", tmp_path / "drc")


def test_the_kit_logs_a_lost_table_as_looked_for():
    """The lines DRC_LOST_TABLE looks for are the kit's run_drc.py's own."""
    script = techmod.kit_path(*checks.RUN_DRC).read_text()
    for text in checks.DRC_LOST_TABLE:
        assert text in script, f"{checks.RUN_DRC[-1]} no longer logs {text!r}"


# ---------------------------------------------------------------- extraction

def _fake_magic(tmp_path, monkeypatch, rc: int) -> None:
    """Deliberate test bug: a magic on PATH that writes nothing and exits with rc."""
    _script(tmp_path / "bin" / "magic", f"#!/bin/sh\necho 'Error: cannot read the tech file'\nexit {rc}\n")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")


def _stale(run_dir: Path, cell: str) -> None:
    """Deliberate test bug: a good netlist of cell left by an earlier run, in run_dir."""
    run_dir.mkdir(parents=True, exist_ok=True)
    text = (CASES / "checks" / "extracted_two_lines.spice").read_text().replace("budl_test_1", cell)
    (run_dir / f"{cell}.spice").write_text(text)


def test_extraction_of_a_kit_cell_passes(tmp_path, kit_copy):
    gds = kit_copy("sg13g2_inv_1", "sg13g2_inv_1")
    ex = extract.extract(gds, "sg13g2_inv_1", tmp_path / "extract")
    assert sorted(ex.ports) == ["A", "VDD", "VSS", "Y"]


def test_one_layout_gives_one_netlist(tmp_path, kit_copy):
    """Magic numbers a cell's capacitors as it meets them, in another order on each
    run: two extractions of the kit's a22oi_1 give the same text, capacitors sorted."""
    gds = kit_copy("sg13g2_a22oi_1", "sg13g2_a22oi_1")
    texts = [extract.extract(gds, "sg13g2_a22oi_1", tmp_path / f"run{k}").spice.read_text() for k in (1, 2)]
    assert texts[0] == texts[1]
    cards = [line.split()[1:] for line in texts[0].splitlines() if line.startswith("C")]
    assert len(cards) > 10 and cards == sorted(cards)


def test_capacitor_cards_in_any_order_give_one_text(tmp_path):
    head = ".subckt c A B Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"
    cards = ["A Y 0.1f", "B Y 0.02f", "A B 0", "VDD Y 0.3f"]
    turned = [" ".join([*card.split()[1::-1], card.split()[2]]) for card in cards]   # each card's nodes swapped
    texts = []
    for order in (cards, cards[::-1], turned):
        spice = tmp_path / "c.spice"
        spice.write_text(head + "".join(f"C{k} {card}\n" for k, card in enumerate(order)) + ".ends\n")
        extract._sort_capacitors(spice)
        texts.append(spice.read_text())
    assert texts[0] == texts[1] == texts[2]
    assert texts[0].splitlines()[2:] == ["C0 A B 0", "C1 A Y 0.1f", "C2 B Y 0.02f", "C3 VDD Y 0.3f", ".ends"]


@pytest.mark.parametrize("rc, error", [(1, r"magic_extract.log: magic exited with 1"),
                                       (0, r"magic_extract.log: magic wrote no sg13g2_inv_1.spice")])
def test_extraction_that_failed_is_not_read_from_an_earlier_netlist(tmp_path, monkeypatch, kit_copy, rc, error):
    gds = kit_copy("sg13g2_inv_1", "sg13g2_inv_1")
    _stale(tmp_path / "extract", "sg13g2_inv_1")
    _fake_magic(tmp_path, monkeypatch, rc)
    with pytest.raises(extract.ExtractError, match=error):
        extract.extract(gds, "sg13g2_inv_1", tmp_path / "extract")


# ---------------------------------------------------------------- the block's testbench

VECTOR_LINES = block_synth.VECTORS.read_text().splitlines()   # two comment lines, then vectors


def _simulate_rtl(tmp_path, lines: list[str]) -> block_synth.Simulation:
    tmp_path.mkdir(parents=True, exist_ok=True)
    vectors = tmp_path / "vectors.txt"
    vectors.write_text("\n".join(lines) + "\n")
    return block_synth.simulate([*block_synth.SOURCES, block_synth.REGISTERS], tmp_path / "sim", "static",
                                vectors=vectors)


@pytest.mark.tools("iverilog", "vvp")
def test_testbench_reads_the_model_vectors(tmp_path):
    sim = _simulate_rtl(tmp_path, VECTOR_LINES[:14])
    assert sim.summary == "SARA PASS 12 vectors: static", sim.summary


@pytest.mark.tools("iverilog", "vvp")
@pytest.mark.parametrize("garbled", ["02 0ef0 3bg0", "02 0ef0", "02 0ef0 3bc0 00", "", "40 0ef0 3bc0",
                                     "02 0ez0 3bc0", "# 02 0ef0 3bc0"],
                         ids=["bad digit", "two words", "four words", "blank", "control past 6 bits",
                              "z digit", "other comment mark"])
def test_testbench_fails_a_vector_line_it_cannot_read(tmp_path, garbled):
    lines = VECTOR_LINES[:8] + [garbled] + VECTOR_LINES[8:14]
    sim = _simulate_rtl(tmp_path, lines)
    assert not sim.passed
    assert sim.summary.startswith(f"SARA FAIL: {tmp_path / 'vectors.txt'}:9: not a vector"), sim.summary


@pytest.mark.tools("iverilog", "vvp")
@pytest.mark.parametrize("wrong", [None, 2, len(VECTOR_LINES) - 1], ids=["none", "first", "last"])
def test_testbench_fails_one_wrong_vector_among_all(tmp_path, wrong):
    """The committed 384 vectors on the RTL, one expected word off by its
    lowest bit (the first or the last vector): that one, and only it, fails."""
    lines = list(VECTOR_LINES)
    if wrong is not None:
        control, data, expected = lines[wrong].split()
        lines[wrong] = f"{control} {data} {int(expected, 16) ^ 1:04x}"
    sim = _simulate_rtl(tmp_path, lines)
    assert sim.summary == ("SARA PASS 384 vectors: static" if wrong is None else "SARA FAIL 1 of 384: static"), \
        sim.summary


@pytest.mark.tools("iverilog", "vvp")
def test_testbench_holds_1024_vectors_and_fails_one_more(tmp_path):
    vectors = VECTOR_LINES[2:] * 3   # 1152
    full = _simulate_rtl(tmp_path / "full", vectors[:1024])
    assert full.summary == "SARA PASS 1024 vectors: static", full.summary
    over = _simulate_rtl(tmp_path / "over", vectors[:1025])
    assert over.summary.startswith(f"SARA FAIL: {tmp_path / 'over' / 'vectors.txt'}:1025:"), over.summary


# ---------------------------------------------------------------- flip-flop check

def test_ffcheck_refuses_a_kit_liberty_without_flipflops(tmp_path, capsys):
    """Deliberate test bug: the kit's typ Liberty with every ff group renamed: no shipped
    flip-flop is left to compare with."""
    kit = techmod.kit_path(*ffcheck.KIT_TYP_LIB)
    assert ffcheck.main(["--kit-lib", str(kit)]) == 0
    doctored = tmp_path / kit.name
    doctored.write_text(re.sub(r"\bff\s*\(", "not_ff (", kit.read_text()))
    assert ffcheck.main(["--kit-lib", str(doctored)]) == 1
    assert f"{doctored}: no cell with an ff group" in capsys.readouterr().err


def test_ffcheck_refuses_an_empty_set_of_budl_flipflops(monkeypatch, capsys):
    monkeypatch.setattr(ffcheck, "repo_flipflops", lambda: [])
    assert ffcheck.main([]) == 1
    assert "no Budl flip-flop to check" in capsys.readouterr().err


# ---------------------------------------------------------------- characteriser validation

def _kit_inv_1() -> liberty.CellData:
    """sg13g2_inv_1 as the characteriser returns it, its numbers the kit's typ Liberty's own."""
    kc = characterize.kit_library(characterize.CORNERS["typ"][1]).get("cell", "sg13g2_inv_1")
    a, y = kc.get("pin", "A"), kc.get("pin", "Y")
    caps = [float(a.attrs[k]) for k in ("rise_capacitance", "fall_capacitance")]
    tables = {t.kind: liberty.table_values(t) for g in y.all("timing") + y.all("internal_power") for t in g.groups}
    return liberty.CellData("sg13g2_inv_1", None, [(lp.attrs["when"], float(lp.attrs["value"])) for lp in kc.all("leakage_power")],
                            [liberty.InputPin("A", *caps, (caps[0], caps[0]), (caps[1], caps[1]))],
                            [liberty.OutputPin("Y", "!A", [liberty.Arc("A", "negative_unate", None, None, tables)])])


def test_validation_of_the_kits_own_numbers_finds_no_error():
    errors = characterize.compare_with_kit([_kit_inv_1()])
    counts = {k: len(v) for k, v in errors.items()}
    assert counts == {"delay": 98, "transition": 98, "power": 98, "capacitance": 2, "leakage": 2}
    assert all(abs(e) < 1e-12 for v in errors.values() for e, _ in v)


def _no_fall_delay(cell):
    """Deliberate test bug: the arc's cell_fall table left out."""
    del cell.outputs[0].arcs[0].tables["cell_fall"]


def _nan_point(cell):
    """Deliberate test bug: one cell_rise point not a number."""
    cell.outputs[0].arcs[0].tables["cell_rise"][3, 4] = float("nan")


def _row_short(cell):
    """Deliberate test bug: rise_transition's rows cut to 6 of 7 values."""
    tables = cell.outputs[0].arcs[0].tables
    tables["rise_transition"] = tables["rise_transition"][:, :6]


def _one_column(cell):   # would broadcast over the kit's 7 x 7
    """Deliberate test bug: rise_power cut to its first column."""
    tables = cell.outputs[0].arcs[0].tables
    tables["rise_power"] = tables["rise_power"][:, :1]


def _no_output(cell):
    """Deliberate test bug: the cell's output pin left out."""
    cell.outputs.clear()


def _one_leakage_state(cell):
    """Deliberate test bug: the second leakage state left out."""
    del cell.leakage[1]


@pytest.mark.parametrize("damage, error", [
    (_no_fall_delay, r"sg13g2_inv_1 A->Y \[-\]: no table of ours for the kit's cell_fall \(.*typ_1p20V_25C.lib:\d+\)"),
    (_nan_point, r"sg13g2_inv_1 A->Y \[-\]: cell_rise of ours holds a value that is not finite"),
    (_row_short, r"rise_transition \(7, 6\) of ours against \(7, 7\)"),
    (_one_column, r"rise_power \(7, 1\) of ours against \(7, 7\)"),
    (_no_output, r"sg13g2_inv_1: pins \['A'\] of ours, \['A', 'Y'\]"),
    (_one_leakage_state, r"sg13g2_inv_1: leakage states \['A&!Y'\] of ours"),
], ids=["table missing", "nan", "short rows", "one column", "pin missing", "leakage state missing"])
def test_validation_fails_a_table_it_cannot_compare(damage, error):
    cell = _kit_inv_1()
    damage(cell)
    with pytest.raises(characterize.CharacterizeError, match=error):
        characterize.compare_with_kit([cell])


def test_validation_fails_a_kit_table_it_cannot_read(monkeypatch):
    """The kit's Liberty with one number of inv_1's cell_rise garbled, read through the same call."""
    name = characterize.CORNERS["typ"][1]
    path = techmod.kit_path(*characterize.KIT_LIB_DIR, name)
    text = path.read_text()
    start = text.index("cell_rise", text.index("cell (sg13g2_inv_1)"))
    values = text.index("values", start)
    comma = text.index(",", values)
    doctored = liberty.parse(text[:comma] + ",0.0x1" + text[comma + 1:], str(path))
    cell = _kit_inv_1()
    monkeypatch.setattr(characterize, "kit_library", lambda file_name: doctored)
    with pytest.raises(characterize.CharacterizeError, match=r"typ_1p20V_25C.lib:\d+: cell_rise table is not numbers"):
        characterize.compare_with_kit([cell])


# ---------------------------------------------------------------- pins of a LEF macro

LEF_PIN = """MACRO budl_pin_1
  SIZE 1.92 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER {layer} ;
        RECT 0.855 1.0 1.065 1.29 ;
    END
  END A
END budl_pin_1
END LIBRARY
"""


def test_a_pin_on_metal1_is_measured():
    mac = lef.parse(LEF_PIN.format(layer="Metal1"), "pin.lef")["budl_pin_1"]
    assert lef.pin_access(mac, TECH) == {"A": 1} and lef.pins_near_sides(mac, TECH) == {}


@pytest.mark.parametrize("check", [lef.pin_access, lef.pins_near_sides])
def test_a_pin_without_metal1_is_an_error(check):
    """Not 'clear of the sides' nor 'no track': the pin is one no router can reach."""
    mac = lef.parse(LEF_PIN.format(layer="Metal2"), "pin.lef")["budl_pin_1"]
    with pytest.raises(lef.LefError, match=r"pin.lef:3: PIN A of MACRO budl_pin_1 has no Metal1 PORT rectangle"):
        check(mac, TECH)


# ---------------------------------------------------------------- SPEF of a routed block

SPEF = "*C_UNIT 1 {unit}\n*NAME_MAP\n*1 dyn_clk\n*D_NET *1 2.5\n*END\n"


@pytest.mark.parametrize("unit, farad", [("PF", 2.5e-12), ("FF", 2.5e-15)])
def test_spef_caps_in_the_unit_given(tmp_path, unit, farad):
    spef = tmp_path / "b.spef"
    spef.write_text(SPEF.format(unit=unit))
    assert block_dynamic.read_spef_caps(spef) == {"dyn_clk": pytest.approx(farad)}


@pytest.mark.parametrize("text, error", [
    (SPEF.replace("*C_UNIT 1 {unit}\n", ""), r"b.spef: no \*C_UNIT line in PF or FF \(found: none\)"),
    (SPEF.format(unit="NF"), r"b.spef: no \*C_UNIT line in PF or FF \(found: '\*C_UNIT 1 NF'\)"),
    (SPEF.format(unit="PF").replace("*D_NET *1 2.5\n", ""), r"b.spef: no \*D_NET line"),
], ids=["no unit line", "unknown unit", "no net"])
def test_spef_without_a_unit_or_nets_is_refused(tmp_path, text, error):
    spef = tmp_path / "b.spef"
    spef.write_text(text)
    with pytest.raises(block_dynamic.BlockSpiceError, match=error):
        block_dynamic.read_spef_caps(spef)


# ---------------------------------------------------------------- the block flow

def _signed_off(design: str, libset: str, registers: Path = block_synth.REGISTERS) -> block_orfs.OrfsRun:
    arrays = block_synth.DESIGNS[design]
    return block_orfs.OrfsRun(design, libset, registers, drc_errors=0, lvs_match=True,
                              simulation=f"SARA PASS 384 vectors: {', '.join(arrays)}",
                              simulations=dict.fromkeys(arrays, "SARA PASS 384 vectors"))


def _comparison(runs, registers, jobs) -> list[str]:
    return ["## D3L against Domino", ""]


def _block(monkeypatch, tmp_path, argv: list[str], skip: str = "", comparison=_comparison) -> tuple[int, str]:
    """python -m budl.block with Yosys, OpenSTA, Icarus and ORFS stood in for by passes
    (ORFS leaves out the run named skip, as a missing view would), and its report."""
    def synthesize(design, libs, with_budl, keep, registers=None):
        return block_synth.Mapping(f"sara_{design}_{with_budl}_{keep}", design, with_budl, keep, Path("n.v"),
                                   {"budl_qmux_1": 80} if with_budl else {"sg13g2_mux2_1": 80}, 3500.0)

    def orfs_runs(designs, views, registers, reuse=False):
        plan = block.orfs_plan(designs, registers)
        return ([_signed_off(s, l, r) for s, l, r in plan if f"ORFS {s} with {l}, registers {block._relative(r)}" != skip],
                [f"{skip}: missing lef/budl.lef"] if skip else [])

    passed = block_synth.Simulation(True, "SARA PASS 384 vectors: static", Path("icarus.log"))
    monkeypatch.setattr(block_synth, "synthesize", synthesize)
    monkeypatch.setattr(block_synth, "time_mapping", lambda m, libs: m.slack.update(dict.fromkeys(block_synth.CORNERS, 0.1)))
    monkeypatch.setattr(block_synth, "simulate", lambda *args, **kwargs: passed)
    monkeypatch.setattr(block, "orfs_runs", orfs_runs)
    monkeypatch.setattr(block, "dynamic_comparison", comparison)
    report = tmp_path / "block.md"
    rc = block.main([*argv, "--report", str(report)])
    return rc, report.read_text()


def test_a_whole_block_run_passes(monkeypatch, tmp_path):
    rc, report = _block(monkeypatch, tmp_path, [])
    assert rc == 0 and "not run" not in report and "## D3L against Domino" in report


KIT_REGS, BUDL_REGS = "block/sara_regs_kit.v", "block/sara_regs_budl.v"


@pytest.mark.parametrize("argv, skip, missing", [
    (["--no-orfs"], "", [f"ORFS static with kit, registers {KIT_REGS}: --no-orfs",
                         f"ORFS dynamic with budl, registers {BUDL_REGS}: --no-orfs",
                         f"ORFS dynamic with budl, registers {KIT_REGS}: --no-orfs"]),
    (["--no-spice"], "", ["D3L against Domino on the routed blocks (SPICE): --no-spice"]),
    ([], f"ORFS dynamic with budl, registers {BUDL_REGS}",
     [f"ORFS dynamic with budl, registers {BUDL_REGS}: missing lef/budl.lef"]),
    ([], f"ORFS dynamic with budl, registers {KIT_REGS}",
     [f"ORFS dynamic with budl, registers {KIT_REGS}: missing lef/budl.lef"]),
    (["--budl-lib", "none_{corner}.lib"], "", ["Yosys with Budl's cells: no Liberty with budl_qmux_1 (none found)"]),
    (["--orfs-designs", "static"], "", [f"ORFS dynamic with budl, registers {BUDL_REGS}: not in --orfs-designs (static)",
                                        f"ORFS dynamic with budl, registers {KIT_REGS}: not in --orfs-designs (static)"]),
], ids=["no orfs", "no spice", "skipped run", "skipped comparison run", "no Budl mapping", "designs left out"])
def test_a_partial_block_run_fails_and_says_what_was_not_run(monkeypatch, tmp_path, capsys, argv, skip, missing):
    rc, report = _block(monkeypatch, tmp_path, argv, skip)
    out = capsys.readouterr().out
    assert rc == 1 and "**Not a whole run** (exit 1)" in report
    for m in missing:
        assert f"- not run: {m}" in report and f"error: not run: {m}" in out



def test_a_block_run_whose_spice_cannot_start_fails_naming_the_file(monkeypatch, tmp_path, capsys):
    """The routed arrays' SPICE comparison needs the cells' extraction: without it the run
    ends with exit 1 and its report says what was missing, rather than a traceback."""
    from budl import block_dynamic
    missing = "build/extract/budl_d3lif_1/budl_d3lif_1.spice: missing; run python -m budl extract"

    def no_extraction(runs, registers, jobs):
        raise block_dynamic.BlockSpiceError(missing)

    rc, report = _block(monkeypatch, tmp_path, [], comparison=no_extraction)
    assert rc == 1 and f"- not run: D3L against Domino on the routed blocks (SPICE): {missing}" in report
    assert f"error: D3L against Domino: {missing}" in capsys.readouterr().out

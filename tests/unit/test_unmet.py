"""The unmet list (budl.unmet, targets.toml), the stage record (budl.stages)
and `make release` (budl.release)."""
import functools
import json
import re
import subprocess
import sys
import tarfile
from pathlib import Path

import pytest

from budl import figures, release, stages, unmet

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "unmet"
SPECIFICATION = ROOT.parent / "shared" / "specification.md"

# The thresholds as the specification states them (../shared/specification.md).  A
# change to targets.toml's thresholds fails here: a row leaves the list by evidence only.
STATED = {
    "C2a": [("clean:budl_qmux_1", "min", 1)], "C2b": [("clean:budl_qmux_2", "min", 1)],
    "C2c": [("clean:budl_qmux_4", "min", 1)], "C3a": [("clean:budl_d3lqmux_1", "min", 1)],
    "C3b": [("clean:budl_d3lqmux_2", "min", 1)], "C4": [("clean:budl_d3lqmuxin_1", "min", 1)],
    "C5": [("clean:budl_dominoqmux_1", "min", 1)], "C6": [("clean:budl_d3lif_1", "min", 1)],
    "C7a": [("clean:budl_sdfrbn_1", "min", 1)], "C7b": [("clean:budl_sdfrbn_2", "min", 1)],
    "C7c": [("clean:budl_sdfsbn_1", "min", 1)], "C7d": [("clean:budl_sdfbbn_1", "min", 1)],
    "C7e": [("clean:budl_edfrbn_1", "min", 1)], "C7f": [("clean:budl_edfrbn_2", "min", 1)],
    "C7g": [("clean:budl_sedfrbn_1", "min", 1)],
    "C8d": [("liberty_missing:typ_1p20V_25C", "max", 0)], "C8e": [("liberty_missing:slow_1p08V_125C", "max", 0)],
    "P3": [("synth:area_saving_pct", "above", 0), ("synth:slow_slack_gain_ns", "above", 0)],
    "V6": [("routed:library_cells_unused", "max", 0)],
    "V10": [("ci_minutes", "max", 60)],
    "cells-stage-minutes": [("stage_minutes:cells", "max", 5)],
    "ci-headroom-minutes": [("ci_minutes", "max", 45)],
    "qmux1-sites": [("sites:budl_qmux_1", "max", 8)],
    "qmux1-sites-aim": [("sites:budl_qmux_1", "max", 7)],
    "d3lif1-sites": [("sites:budl_d3lif_1", "max", 10)],
    "ff-sites-sdfrbn_1": [("sites:budl_sdfrbn_1", "max", 38)],
    "ff-sites-sdfsbn_1": [("sites:budl_sdfsbn_1", "max", 38)],
    "ff-sites-edfrbn_1": [("sites:budl_edfrbn_1", "max", 38)],
    "ff-sites-sedfrbn_1": [("sites:budl_sedfrbn_1", "max", 38)],
    "ff-sites-sdfrbn_2": [("sites:budl_sdfrbn_2", "max", 40)],
    "ff-sites-edfrbn_2": [("sites:budl_edfrbn_2", "max", 40)],
    "ff-sites-sdfbbn_1": [("sites:budl_sdfbbn_1", "max", 35)],
    **{f"ff-clk2q-{cell}": [(f"clk_to_q_ratio:budl_{cell}:sg13g2_{kit}{corner}", "max", 1)
                            for corner in ("", ":slow_1p08V_125C")]
       for cell, kit in (("sdfrbn_1", "sdfrbp_1"), ("sdfsbn_1", "sdfrbp_1"), ("edfrbn_1", "sdfrbp_1"),
                         ("sedfrbn_1", "sdfrbp_1"), ("sdfrbn_2", "sdfrbp_2"), ("edfrbn_2", "sdfrbp_2"),
                         ("sdfbbn_1", "sdfbbp_1"))},
    "characteriser-median": [("validation:delay_median_pct", "max", 3)],
    "characteriser-worst": [("validation:delay_worst_pct", "max", 10)],
    "routed-block-better": [("routed:area_saving_pct", "above", 0), ("routed:slow_slack_gain_ns", "above", 0)],
    "ff-metal1-only": [("metal2_cells", "max", 0)],
    # abut-all-with-all: zero markers in the all-with-all array; T2 and pins-on-tracks: pins on
    # a track >= 95 %, every pin with at least one landing.
    "abut-all-with-all": [("abutment:markers", "max", 0)],
    "T2": [("pin_access:pins_off_track", "max", 0)],
    "pins-on-tracks": [("pin_access:on_track_pct", "min", 95), ("pin_access:pins_off_track", "max", 0)],
    "fast-corner": [("liberty_missing:fast_1p32V_m40C", "max", 0)],
    "negedge-dff": [("clean:budl_dfrbn_1", "min", 1), ("clean:budl_dfrbn_2", "min", 1),
                    ("clean:budl_dfrbnq_1", "min", 1), ("sites:budl_dfrbn_1", "max", 29),
                    ("sites:budl_dfrbn_2", "max", 30), ("sites:budl_dfrbnq_1", "max", 27)]
                   + [(f"clk_to_q_ratio:budl_{cell}:sg13g2_{kit}{corner}", "max", 1)
                      for corner in ("", ":slow_1p08V_125C")
                      for cell, kit in (("dfrbn_1", "dfrbp_1"), ("dfrbn_2", "dfrbp_2"), ("dfrbnq_1", "dfrbpq_1"))],
}


# ------------------------------------------------------------------ targets.toml itself

def test_every_id_of_the_specification_has_a_row():
    """Requirement ids (T1, C2a, ...) and figure ids (qmux1-sites, ...); a figure id
    written per cell (ff-sites-<cell>) is one row per cell and is not read here."""
    assert SPECIFICATION.is_file(), f"{SPECIFICATION} missing: CI runs with ../shared beside the clone"
    ids = re.findall(r"^- ([A-Z][0-9]+[a-z]?|[a-z][a-z0-9]*(?:-[a-z0-9]+)+) ", SPECIFICATION.read_text(), re.M)
    assert len(ids) > 70, f"{SPECIFICATION}: the ids were not found"
    rows = {r.id for r in unmet.load()}
    assert [i for i in ids if i not in rows] == []


def test_thresholds_are_as_the_specification_states():
    rows = {r.id: r for r in unmet.load()}
    found = {r.id: [(t.figure, t.comparator, t.limit) for t in r.figures] for r in rows.values() if r.figures}
    assert found == STATED


@functools.cache
def _collected() -> frozenset[str]:
    """Node ids of every test under tests/, parametrisations folded."""
    run = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "tests"], cwd=ROOT,
                         capture_output=True, text=True)
    nodes = frozenset(line.split("[", 1)[0] for line in run.stdout.splitlines() if "::" in line)
    assert nodes, f"pytest collected nothing under {ROOT / 'tests'}: {run.stderr}"
    return nodes


def test_every_named_test_exists():
    """A test named as evidence must exist, or the row could never leave the list."""
    missing = sorted({t for r in unmet.load() for t in r.tests if t not in _collected()})
    assert missing == []


def planted_fault_problems(readme: str, nodes, rows) -> list[str]:
    """What README's "Checks and planted faults" says that is not so: a test it names
    that does not exist, a row it names that is not in the unmet list's file or is met
    by no more than `needs`, a fault-* row it leaves out."""
    section = readme.split("## Checks and planted faults", 1)
    if len(section) != 2:
        return ["README.md has no section 'Checks and planted faults'"]
    text = section[1].split("\n## ", 1)[0]
    problems = [f"names {t}, which does not exist" for t in re.findall(r"`(tests/\S+?::\w+)`", text)
                if t not in nodes]
    none_yet = text.split("No planted fault today", 1)[-1]
    named = {i.strip() for line in none_yet.splitlines() if line.startswith("|")
             for i in line.rstrip(" |").rsplit("|", 1)[-1].split(",")} - {"Row", "---"}
    by_id = {r.id: r for r in rows}
    problems += [f"row {i} is not in targets.toml" for i in sorted(named - set(by_id))]
    problems += [f"row {i} has no `needs`: a check with no planted fault stays unmet" for i in sorted(named & set(by_id))
                 if not by_id[i].needs]
    # A fault row met by its tests leaves the second table; its tests stand in the first.
    with_fault = set(re.findall(r"`(tests/\S+?::\w+)`", text.split("No planted fault today", 1)[0]))
    problems += [f"row {i} is not named" if by_id[i].needs or not by_id[i].tests else
                 f"row {i}: its tests are not in the table of checks with a planted fault"
                 for i in sorted(set(by_id) - named) if i.startswith("fault-")
                 and (by_id[i].needs or not by_id[i].tests or not set(by_id[i].tests) <= with_fault)]
    return problems


def test_readme_says_which_checks_have_a_planted_fault():
    assert planted_fault_problems((ROOT / "README.md").read_text(), _collected(), unmet.load()) == []


def test_a_readme_naming_a_missing_test_or_row_is_refused():
    here, there = "tests/unit/test_x.py::test_here", "tests/unit/test_x.py::test_there"
    rows = [_row(id="fault-a", needs="a test"), _row(id="fault-b", needs="a test"),
            _row(id="fault-c", tests=[here]), _row(id="fault-d", tests=[there])]
    readme = ("## Checks and planted faults\n| DRC | a box | `tests/unit/test_x.py::test_gone` |\n"
              f"| LVS | a net | `{here}` |\n"
              "No planted fault today\n| Check | Test | Row |\n|---|---|---|\n| LVS | none | fault-a, D9 |\n")
    assert planted_fault_problems(readme, {here, there}, rows) == [
        "names tests/unit/test_x.py::test_gone, which does not exist", "row D9 is not in targets.toml",
        "row fault-b is not named", "row fault-d: its tests are not in the table of checks with a planted fault"]


def test_named_stages_are_stages_of_make_test():
    makefile = (ROOT / "Makefile").read_text()
    made = set(re.findall(r"\$\(STAGE\) (\S+) --", makefile))
    assert {s for r in unmet.load() for s in r.stages} <= made


@pytest.mark.parametrize("case, message", [
    ("bad_key.toml", r"bad_key.toml:6: unknown key\(s\) test"),
    ("bad_threshold.toml", r"bad_threshold.toml:1: figure sites:budl_qmux_1 needs exactly one numeric threshold"),
    ("duplicate_id.toml", r"duplicate_id.toml:5: id A1 already at line 1"),
    ("unknown_figure.toml", r"unknown_figure.toml:1: figure 'speed:budl_qmux_1' is of no known kind"),
])
def test_a_bad_targets_file_names_file_and_line(case, message):
    with pytest.raises(unmet.TargetsError, match=message):
        unmet.load(CASES / case)


# ------------------------------------------------------------------ judging a row

def _evidence(values=None, tests=None, stage_results=None):
    values = values or {}
    return unmet.Evidence(tests or {}, stage_results or {},
                          lambda name: figures.Figure(values.get(name), "" if name in values else "not run"))


def _row(**kw):
    kw.setdefault("figures", [])
    return unmet.Row(kw.pop("id", "X1"), "a requirement", 1, **kw)


def _limit(comparator, limit):
    return unmet.Threshold("sites:budl_qmux_1", comparator, limit)


@pytest.mark.parametrize("comparator, limit, inside, past", [
    ("max", 8, 8, 8.001),        # at most: the limit itself passes
    ("min", 1, 1, 0.999),        # at least
    ("below", 0, -0.001, 0),     # strictly less: the limit itself fails
    ("above", 0, 0.001, 0),      # strictly more
])
def test_a_figure_just_inside_passes_and_just_past_is_listed(comparator, limit, inside, past):
    row = _row(figures=[_limit(comparator, limit)])
    assert unmet.unmet([row], _evidence({"sites:budl_qmux_1": inside})) == []
    [listed] = unmet.unmet([row], _evidence({"sites:budl_qmux_1": past}))
    assert listed.why.startswith("past target") and listed.measured == f"{past:g}"


def test_an_unmeasured_figure_is_listed_with_the_reason():
    [listed] = unmet.unmet([_row(figures=[_limit("max", 8)])], _evidence())
    assert listed.why == "not measured: not run"


def test_a_row_with_no_evidence_is_listed():
    [listed] = unmet.unmet([_row(needs="the cell")], _evidence())
    assert listed.why == "no evidence: the cell"
    [listed] = unmet.unmet([_row()], _evidence())
    assert listed.why == "no evidence"


def test_a_row_that_needs_more_stays_listed_when_its_tests_pass():
    row = _row(tests=["tests/unit/test_a.py::test_b"], needs="every corner")
    [listed] = unmet.unmet([row], _evidence(tests={"tests/unit/test_a.py::test_b": "passed"}))
    assert listed.why == "evidence missing: every corner"


def test_a_named_test_must_have_run_and_passed_in_every_parametrisation():
    row = _row(tests=["tests/signoff/test_alpha.py::test_passes"])
    ran = {n: o for n, o, _ in stages.junit_cases(CASES)}
    assert unmet.unmet([row], _evidence(tests=ran)) == []
    [failed] = unmet.unmet([_row(tests=["tests/signoff/test_beta.py::test_fails"])], _evidence(tests=ran))
    assert failed.why == "test failed: tests/signoff/test_beta.py::test_fails"
    [errored] = unmet.unmet([_row(tests=["tests/signoff/test_beta.py::test_errors"])], _evidence(tests=ran))
    assert errored.why == "test error: tests/signoff/test_beta.py::test_errors"
    [absent] = unmet.unmet([_row(tests=["tests/signoff/test_alpha.py::test_pass"])], _evidence(tests=ran))
    assert absent.why == "test did not run: tests/signoff/test_alpha.py::test_pass"
    one_bad = dict(ran, **{"tests/signoff/test_alpha.py::test_passes[b-typ]": "skipped"})
    [skipped] = unmet.unmet([row], _evidence(tests=one_bad))
    assert skipped.why == "test skipped: tests/signoff/test_alpha.py::test_passes[b-typ]"


def test_a_failed_test_and_a_figure_past_its_target_are_both_listed():
    row = _row(tests=["tests/signoff/test_beta.py::test_fails"], figures=[_limit("max", 0)])
    ran = {n: o for n, o, _ in stages.junit_cases(CASES)}
    values = {"sites:budl_qmux_1": 1}
    [listed] = unmet.unmet([row], unmet.Evidence(ran, {}, lambda name: figures.Figure(values[name], "budl_x_1")))
    assert listed.why == "test failed: tests/signoff/test_beta.py::test_fails; past target (budl_x_1)"
    values["sites:budl_qmux_1"] = 0
    [listed] = unmet.unmet([row], unmet.Evidence(ran, {}, lambda name: figures.Figure(values[name], "none")))
    assert listed.why == "test failed: tests/signoff/test_beta.py::test_fails"


def test_a_stage_must_have_run_and_passed():
    row = _row(stages=["drc"])
    assert unmet.unmet([row], _evidence(stage_results={"drc": 0})) == []
    assert unmet.unmet([row], _evidence(stage_results={"drc": 1}))[0].why == "stage failed: drc"
    assert unmet.unmet([row], _evidence())[0].why == "stage did not run: drc"


def test_either_row_is_met_by_one_figure():
    area, slack = (unmet.Threshold("routed:area_saving_pct", "above", 0),
                   unmet.Threshold("routed:slow_slack_gain_ns", "above", 0))
    row = _row(figures=[area, slack], either=True)
    assert unmet.unmet([row], _evidence({"routed:area_saving_pct": -1.0, "routed:slow_slack_gain_ns": 0.1})) == []
    [listed] = unmet.unmet([row], _evidence({"routed:area_saving_pct": -1.0, "routed:slow_slack_gain_ns": 0.0}))
    assert "past target" in listed.why
    both = _row(figures=[area, slack])
    assert unmet.unmet([both], _evidence({"routed:area_saving_pct": -1.0, "routed:slow_slack_gain_ns": 0.1}))


@pytest.mark.parametrize("area, slack", [(0.001, -0.1), (-1.0, 0.0001), (0.0, 0.0)],
                         ids=["area alone", "slack alone", "neither"])
@pytest.mark.parametrize("either", [True, False], ids=["either", "both"])
def test_each_term_of_a_two_figure_row(area, slack, either):
    """An either-row is met by whichever figure is just past zero, the other
    failing; a both-row fails on either one failing; neither: both fail."""
    terms = [unmet.Threshold("routed:area_saving_pct", "above", 0),
             unmet.Threshold("routed:slow_slack_gain_ns", "above", 0)]
    row = _row(figures=terms, either=either)
    listed = unmet.unmet([row], _evidence({"routed:area_saving_pct": area, "routed:slow_slack_gain_ns": slack}))
    met = (area > 0 or slack > 0) if either else (area > 0 and slack > 0)
    assert (listed == []) is met, listed


def test_the_table_counts_the_rows():
    text = unmet.table(unmet.unmet([_row(id="N9", needs="x")], _evidence()), 40)
    assert text.splitlines()[0] == "## Unmet: 1 of 40 rows (targets.toml)"
    assert "| N9 |" in text
    assert "Every row is met." in unmet.table([], 40)


# ------------------------------------------------------------------ figures

def test_figures_read_the_build(tmp_path):
    run = stages.append("cells", 0.0, 0, tmp_path / "build" / "stages.jsonl").run
    (tmp_path / "build" / "cells.json").write_text(json.dumps([
        {"cell": "budl_qmux_1", "chosen": "native", "sites": 8, "run": run},
        {"cell": "budl_qmux_2", "chosen": None, "sites": None, "run": run}]))
    assert figures.measure("sites:budl_qmux_1", tmp_path).value == 8
    assert figures.measure("clean:budl_qmux_1", tmp_path).value == 1
    assert figures.measure("clean:budl_qmux_2", tmp_path).value == 0
    assert figures.measure("sites:budl_qmux_2", tmp_path).value is None
    assert figures.measure("sites:budl_qmux_4", tmp_path).value is None
    with pytest.raises(figures.FigureError, match="unknown figure kind 'speed'"):
        figures.measure("speed:budl_qmux_1", tmp_path)


def _flipflop_liberty(root: Path, scale: float, last_point: float, loads_kept: int | None,
                      point: tuple[int, int] = (-1, -1), changed: str = "cell_fall") -> Path:
    """root/build/lib/budl_typ_1p20V_25C.lib, as the latest run's `budl lib` wrote and
    recorded it, holding budl_ff, a falling-edge flip-flop whose Q tables are the kit's
    sg13g2_sdfrbp_1 rising-edge ones times `scale` (one point of `changed`, the last unless
    named, times `last_point`), on the kit's slews and its first `loads_kept` loads."""
    from budl import characterize, liberty
    kit = characterize.kit_library("sg13g2_stdcell_typ_1p20V_25C.lib").get("cell", "sg13g2_sdfrbp_1")
    arc = next(t for t in kit.get("pin", "Q").all("timing")
               if t.attrs.get("timing_type") == "rising_edge" and "when" not in t.attrs)
    tables = []
    for kind in ("cell_rise", "cell_fall"):
        table = arc.all(kind)[0]
        loads = liberty.index(table, 2)[:loads_kept]
        values = liberty.table_values(table)[:, :len(loads)] * scale
        if kind == changed:
            values[point] *= last_point
        rows = ", ".join('"' + ", ".join(f"{v:.6g}" for v in row) + '"' for row in values)
        tables.append(f'{kind} (t) {{ index_1 ("{", ".join(map(str, liberty.index(table, 1)))}"); '
                      f'index_2 ("{", ".join(map(str, loads))}"); values ({rows}); }}')
    path = root / "build" / "lib" / "budl_typ_1p20V_25C.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(
        'library (t) { cell (budl_ff) { pin (Q) { direction : output; timing () { related_pin : "CLK"; '
        f'timing_type : falling_edge; {" ".join(tables)} }} }} }} }}\n')
    stages.append("lib", 0.0, 0, root / "build" / "stages.jsonl").run
    figures.record_liberty(path, "typ_1p20V_25C", ["budl_ff"], root)
    return path


@pytest.mark.parametrize("point", [(0, 0), (-1, -1)], ids=["first point", "last point"])
@pytest.mark.parametrize("scale, last_point, loads_kept, ratio", [
    (1.0, 1.0, None, 1.0),          # as fast as the kit's at every point: the limit itself
    (0.9, 1.001 / 0.9, None, 1.001),  # one point of 98 just slower, the rest faster
    (0.9, 1.0, -1, None),           # faster where measured, the kit's largest load past the cell's table
])
def test_clock_to_q_ratio_is_over_every_point_of_the_kits_table(tmp_path, scale, last_point, loads_kept, ratio,
                                                                 point):
    _flipflop_liberty(tmp_path, scale, last_point, loads_kept, point)
    got = figures.measure("clk_to_q_ratio:budl_ff:sg13g2_sdfrbp_1", tmp_path)
    assert got.value == (None if ratio is None else pytest.approx(ratio, abs=1e-4)), got.note
    if ratio is None:
        assert got.note.endswith("14 kit points lie past budl_ff's loads"), got.note


@pytest.mark.parametrize("point", [(0, 0), (-1, -1)], ids=["first point", "last point"])
@pytest.mark.parametrize("changed", ["cell_rise", "cell_fall"])
def test_clock_to_q_ratio_of_a_table_holding_nan_measures_nothing(tmp_path, point, changed):
    """One NaN among the 98 points (every comparison with NaN is false, so a
    maximum would pass over it): no value, naming the file and the table's line
    (the Liberty reader refuses the file)."""
    path = _flipflop_liberty(tmp_path, 0.9, float("nan"), None, point, changed)
    got = figures.measure("clk_to_q_ratio:budl_ff:sg13g2_sdfrbp_1", tmp_path)
    line = next(no for no, text in enumerate(path.read_text().splitlines(), 1) if changed in text)
    assert got.value is None and f"build/lib/budl_typ_1p20V_25C.lib:{line}: {changed}" in got.note, got.note


def test_clock_to_q_ratio_reads_no_committed_liberty(tmp_path):
    """lib/ holds the flip-flop, but the latest run characterised nothing: no value."""
    path = _flipflop_liberty(tmp_path, 0.9, 1.0, None)
    (tmp_path / "lib").mkdir()
    path.rename(tmp_path / "lib" / path.name)
    stages.append("unit", 0.0, 0, tmp_path / "build" / "stages.jsonl").run
    (tmp_path / "build" / "figures" / "liberty" / "typ_1p20V_25C.json").unlink()
    got = figures.measure("clk_to_q_ratio:budl_ff:sg13g2_sdfrbp_1", tmp_path)
    assert got.value is None and "characterised in the latest run (make lib)" in got.note, got.note


@pytest.mark.parametrize("reverse", [False, True], ids=["recorded in order", "reversed"])
def test_recorded_gains_compare_kit_with_kit_plus_budl(tmp_path, reverse):
    """The better kit mapping (the smaller) against kit + Budl's, whichever is recorded first."""
    maps = (("static_kit_flat", False, 100.0, -0.5), ("static_kit_hier", False, 110.0, 0.0),
            ("static_kit+budl_flat", True, 96.0, -0.6))
    stages.append("unit", 0.0, 0, tmp_path / "build" / "stages.jsonl").run
    for name, with_budl, area, slack in (maps[::-1] if reverse else maps):
        figures.record("synth", name, {"name": name, "design": "static", "with_budl": with_budl, "area": area,
                                       "slow_slack": slack}, tmp_path)
    assert figures.measure("synth:area_saving_pct", tmp_path).value == pytest.approx(4.0)
    assert figures.measure("synth:slow_slack_gain_ns", tmp_path).value == pytest.approx(-0.1)
    assert figures.measure("routed:area_saving_pct", tmp_path).value is None


@pytest.mark.parametrize("figure, minutes", [("ci_minutes", 22.0), ("stage_minutes:cells", 2.5)])
@pytest.mark.parametrize("status, cores", [(0, 2), (0, 8), (1, 2)])
def test_minutes_only_of_a_whole_passing_run_on_two_cores(tmp_path, figure, minutes, status, cores):
    record = tmp_path / "build" / "stages.jsonl"
    record.parent.mkdir(parents=True)
    run = stages.current_run()
    parts = [stages.Stage("cells", 150.0, 0, cores, 0.0, run), stages.Stage(stages.WHOLE_RUN, 1320.0, status, cores, 0.0, run)]
    record.write_text("".join(json.dumps(s.__dict__) + "\n" for s in parts[:1]))
    assert figures.measure(figure, tmp_path).value is None     # stages alone are no whole run
    record.write_text("".join(json.dumps(s.__dict__) + "\n" for s in parts))
    assert figures.measure(figure, tmp_path).value == (minutes if (status, cores) == (0, 2) else None)
    assert figures.measure("stage_minutes:drc", tmp_path).value is None     # a stage that did not run


# ------------------------------------------------------------------ stages

def test_a_stage_records_time_status_and_cores(tmp_path):
    record = tmp_path / "stages.jsonl"
    assert stages.run("ok", ["true"], record) == 0
    assert stages.run("bad", ["false"], record) == 1
    assert stages.run("ok", ["true"], record) == 0      # the latest record of a name counts
    got = stages.read(record)
    assert [(s.name, s.status) for s in got] == [("ok", 0), ("bad", 1)]
    assert all(s.cores >= 1 and s.seconds >= 0 for s in got)


def test_a_broken_stage_record_names_file_and_line(tmp_path):
    record = tmp_path / "stages.jsonl"
    record.write_text(json.dumps(stages.Stage("unit", 1.0, 0, 2, 0.0).__dict__) + "\nnot json\n")
    with pytest.raises(ValueError, match=r"stages.jsonl:2: not a stage record"):
        stages.read(record)


def test_stage_table_lists_stages_then_signoff_groups():
    parts = [stages.Stage("unit", 60.0, 0, 2, 0.0), stages.Stage("signoff", 600.0, 1, 2, 60.0)]
    text = stages.table(parts, stages.junit_cases(CASES))
    assert "| unit | passed | 1.0 | 2 |" in text
    assert "| signoff | FAILED (1) | 10.0 | 2 |" in text
    assert "| **all stages** |  | **11.0** |  |" in text
    whole = stages.table(parts + [stages.Stage(stages.WHOLE_RUN, 720.0, 1, 2, 0.0)], [])
    assert "| **whole run** | FAILED (1) | **12.0** | 2 |" in whole and "all stages" not in whole
    assert "| tests/signoff/test_beta.py | 2 | 0.1 |" in text
    assert "test_gamma" not in text


# ------------------------------------------------------------------ release

def _library(root: Path) -> Path:
    (root / "cells" / "budl_x_1").mkdir(parents=True)
    (root / "cells" / "library.txt").write_text("budl_x_1\n")
    (root / "cells" / "budl_x_1" / "budl_x_1.cdl").write_text(".SUBCKT budl_x_1 A Y VDD VSS\n.ENDS\n")
    for folder, name in (("lef", "budl.lef"), ("lib", "budl_typ_1p20V_25C.lib"), ("verilog", "budl.v"),
                         ("cdl", "budl.cdl"), ("build/gds", "budl_x_1.gds"), ("build/datasheet", "budl_x_1.md")):
        (root / folder).mkdir(parents=True, exist_ok=True)
        (root / folder / name).write_text(name)
    targets = root / "targets.toml"
    targets.write_text('[[row]]\nid = "X1"\nwhat = "a test passes"\ntests = ["tests/unit/test_a.py::test_b"]\n')
    return targets


def test_release_refuses_while_rows_are_unmet(tmp_path):
    targets = _library(tmp_path)
    with pytest.raises(release.ReleaseError, match=r"refused: the unmet list holds 1 row\(s\): X1"):
        release.release(tmp_path, evidence=_evidence(), targets=targets)
    assert not (tmp_path / "build" / "release").exists() or not any((tmp_path / "build" / "release").iterdir())


def test_release_packs_the_views_when_nothing_is_unmet(tmp_path):
    targets = _library(tmp_path)
    out = release.release(tmp_path, evidence=_evidence(tests={"tests/unit/test_a.py::test_b": "passed"}),
                          targets=targets)
    with tarfile.open(out) as tar:
        names = sorted(tar.getnames())
    stem = out.name[:-len(".tar.gz")]
    assert names == sorted(f"{stem}/{p}" for p in ("lef/budl.lef", "lib/budl_typ_1p20V_25C.lib", "verilog/budl.v",
                                                  "cdl/budl.cdl", "build/gds/budl_x_1.gds",
                                                  "build/datasheet/budl_x_1.md"))


def test_release_names_what_is_missing(tmp_path):
    targets = _library(tmp_path)
    (tmp_path / "build" / "gds" / "budl_x_1.gds").unlink()
    with pytest.raises(release.ReleaseError, match=r"missing \(run make\): build/gds/budl_x_1.gds"):
        release.release(tmp_path, evidence=_evidence(tests={"tests/unit/test_a.py::test_b": "passed"}),
                        targets=targets)
    assert not list((tmp_path / "build" / "release").glob("*.tar.gz"))


# ------------------------------------------------------------------ housekeeping (H1, H2)

def test_test_inputs_live_in_cases_and_fixtures():
    """tests/ holds the tiers (unit, signoff), their shared conftest, and the inputs: what the
    project wrote in tests/cases/, what came from elsewhere in tests/fixtures/; every input is
    committed."""
    tracked = subprocess.run(["git", "ls-files", "tests"], cwd=ROOT, capture_output=True, text=True,
                             check=True).stdout.split()
    tops = {p.split("/")[1] for p in tracked}
    assert tops <= {"unit", "signoff", "cases", "fixtures", "conftest.py"}, tops
    for tier in ("unit", "signoff"):
        stray = [p for p in tracked if p.startswith(f"tests/{tier}/") and not re.search(r"/test_\w+\.py$", p)]
        assert stray == [], f"test inputs outside tests/cases and tests/fixtures: {stray}"
    on_disk = {str(p.relative_to(ROOT)) for folder in ("cases", "fixtures")
               for p in (ROOT / "tests" / folder).rglob("*") if p.is_file()}
    assert sorted(on_disk - set(tracked)) == [], "test inputs not committed"


def test_readme_names_the_packages_that_stand_in():
    text = (ROOT / "README.md").read_text()
    section = text.split("## Choices, and where a named package was not served", 1)
    assert len(section) == 2, "README.md has no section on the packages that stand in"
    for named in ("lclayout", "klayout-pex"):
        assert named in section[1].split("\n## ", 1)[0], f"README.md does not say what stands in for {named}"

"""budl.block_orfs's readers of the flow's logs and reports, on excerpts of
real ones (tests/fixtures/orfs/README.md): the figures read right, and a copy
with the line a reader needs removed or garbled, or the file left out, fails
naming the file and what it lacks."""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from budl import block_orfs
from budl.block_synth import BlockError

FIXTURES = Path(__file__).resolve().parents[1] / "fixtures" / "orfs"
# Where the flow writes each excerpt: WORK/<folder>/<platform>/<run>/base.
FOLDERS = {"5_1_grt.log": "logs", "5_2_route.log": "logs", "6_report.log": "logs",
           "6_finish.rpt": "reports", "6_final.v": "results"}
STEP_LOGS = [name for name, folder in FOLDERS.items() if folder == "logs"]


def _run(monkeypatch, tmp_path) -> block_orfs.OrfsRun:
    """A run of the static version with the kit whose flow output, under
    tmp_path as WORK, is the excerpts."""
    monkeypatch.setattr(block_orfs, "WORK", tmp_path)
    run = block_orfs.OrfsRun("static", "kit")
    for name in FOLDERS:
        shutil.copyfile(FIXTURES / name, _where(run, name))
    return run


def _where(run: block_orfs.OrfsRun, name: str) -> Path:
    folder = block_orfs.WORK / FOLDERS[name] / block_orfs.PLATFORM / run.name / "base"
    folder.mkdir(parents=True, exist_ok=True)
    return folder / name


def _doctor(path: Path, old: str, new: str | None) -> None:
    """Deliberate test bug: path with every line holding `old` made to hold
    `new` instead, or left out where new is "", or the whole file removed
    where new is None."""
    if new is None:
        path.unlink()
        return
    lines = path.read_text().splitlines(keepends=True)
    hits = [k for k, line in enumerate(lines) if old in line]
    assert hits, f"{path}: no line holds {old!r} to change"
    for k in hits:
        lines[k] = lines[k].replace(old, new) if new else ""
    path.write_text("".join(lines))


def test_the_finish_figures_are_read(monkeypatch, tmp_path):
    run = _run(monkeypatch, tmp_path)
    block_orfs.read_finish(run)
    assert (run.area, run.utilization, run.slack, run.instances) == (5588.0, 25.0, 0.54, 5)
    assert run.cpu == {"pin access": 69, "detailed route": 157.3}


@pytest.mark.parametrize("name, old, new, error", [
    ("6_report.log", "Design area 5588", "", r"6_report.log: no design area line"),
    ("6_report.log", "um^2", "um2", r"6_report.log: no design area line"),
    ("6_report.log", "", None, r"6_report.log: no such report"),
    ("6_finish.rpt", "worst slack max 0.54", "worst slack max INF", r"6_finish.rpt: no worst slack line"),
    ("6_finish.rpt", "worst slack max", "", r"6_finish.rpt: no worst slack line"),
    ("6_final.v", "sg13g2_", "", r"6_final.v: no cell instance line"),
    ("5_1_grt.log", "[INFO DRT-0267]", "", r"5_1_grt.log: no pin access CPU time line"),
    ("5_1_grt.log", "cpu time = 00:01:09", "cpu time = 1:09", r"5_1_grt.log: no pin access CPU time line"),
    ("5_1_grt.log", "", None, r"5_1_grt.log: no such report"),
    ("5_2_route.log", "CPU time: user 155.92", "CPU time: user 155.92s", r"5_2_route.log: no step CPU time line"),
], ids=["area line removed", "area garbled", "area report missing", "slack garbled", "slack line removed",
        "no instance", "pin access line removed", "pin access CPU garbled", "global route log missing",
        "route CPU garbled"])
def test_a_finish_report_without_its_line_fails_naming_it(monkeypatch, tmp_path, name, old, new, error):
    run = _run(monkeypatch, tmp_path)
    _doctor(_where(run, name), old, new)
    with pytest.raises(BlockError, match=error):
        block_orfs.read_finish(run)


def test_the_flows_wall_time_is_the_sum_of_its_step_logs(monkeypatch, tmp_path):
    """0:03.23 + 1:11.46 + 3:18.03 in the three step logs."""
    run = _run(monkeypatch, tmp_path)
    assert block_orfs.flow_seconds(run) == pytest.approx(3.23 + 71.46 + 198.03)


def test_hours_count_in_the_cpu_and_wall_times(monkeypatch, tmp_path):
    """The pin access's CPU time as hh:mm:ss and a step's wall time as
    h:mm:ss.ss: the excerpts' step of 1:11.46 and pin access of 00:01:09 made
    two hours longer."""
    run = _run(monkeypatch, tmp_path)
    _doctor(_where(run, "5_1_grt.log"), "cpu time = 00:01:09", "cpu time = 02:01:09")
    _doctor(_where(run, "5_1_grt.log"), "Elapsed time: 1:11.46", "Elapsed time: 2:01:11.46")
    block_orfs.read_router_cpu(run)
    assert run.cpu["pin access"] == 2 * 3600 + 69
    assert block_orfs.flow_seconds(run) == pytest.approx(3.23 + 2 * 3600 + 71.46 + 198.03)


@pytest.mark.parametrize("name", STEP_LOGS)
def test_a_step_log_without_its_wall_time_fails_naming_it(monkeypatch, tmp_path, name):
    run = _run(monkeypatch, tmp_path)
    _doctor(_where(run, name), "Elapsed time: ", "")
    with pytest.raises(BlockError, match=rf"{name}: no step wall time line"):
        block_orfs.flow_seconds(run)


def test_a_run_without_step_logs_has_no_wall_time(monkeypatch, tmp_path):
    run = _run(monkeypatch, tmp_path)
    for name in STEP_LOGS:
        _doctor(_where(run, name), "", None)
    with pytest.raises(BlockError, match=r"base: no step log of the flow"):
        block_orfs.flow_seconds(run)


def test_pin_access_names_each_pin_without_access_once():
    assert block_orfs.read_pin_access(FIXTURES / "probe_clean.log", 0) == []
    assert block_orfs.read_pin_access(FIXTURES / "probe_no_access.log", 1) == ["budl_qmux_1/Ci1"]


def test_a_pin_access_log_of_a_failed_run_that_names_no_pin_fails():
    log = FIXTURES / "probe_clean.log"
    with pytest.raises(BlockError, match=r"probe_clean.log: the pin access probe exited with 1 and names no pin"):
        block_orfs.read_pin_access(log, 1)


@pytest.mark.parametrize("name, old, new, exit_code, error", [
    ("probe_clean.log", "Complete pin access.", "", 0,
     r"probe_clean.log: no '\[INFO DRT-0166\] Complete pin access.' line: pin access did not finish"),
    ("probe_no_access.log", "budl_qmux_1_7/Ci1 (", "budl_qmux_1_7/Ci1(", 1,
     r"probe_no_access.log: no instance and pin in '\[ERROR DRT-0073\] No access point for budl_qmux_1_7/Ci1"),
    ("probe_clean.log", "", None, 0, r"probe_clean.log: no such log of the pin access probe"),
], ids=["pin access unfinished", "no-access line garbled", "log missing"])
def test_a_pin_access_log_without_its_line_fails_naming_it(tmp_path, name, old, new, exit_code, error):
    log = tmp_path / name
    shutil.copyfile(FIXTURES / name, log)
    _doctor(log, old, new)
    with pytest.raises(BlockError, match=error):
        block_orfs.read_pin_access(log, exit_code)


def test_a_reused_run_takes_its_flow_time_from_the_logs_its_cdl_step_leaves(monkeypatch, tmp_path):
    """--reuse-orfs: ORFS's make reruns the flow for the CDL when an input changed since
    the results were made, so the run's ORFS time is read after that step.  The CDL step
    here rewrites the route log's wall time from 3:18.03 to 9:18.03, as a rerun would."""
    from budl import block_synth, figures
    run = _run(monkeypatch, tmp_path / "orfs")
    _where(run, "6_final.v").with_name("6_final.gds").write_text("")
    monkeypatch.setattr(block_synth, "BUILD", tmp_path / "build")

    def make(cmd, log, what):
        _doctor(_where(run, "5_2_route.log"), "Elapsed time: 3:18.03", "Elapsed time: 9:18.03")

    def stop(_run):
        raise BlockError("stopped after the CDL step")

    monkeypatch.setattr(block_synth, "run", make)
    monkeypatch.setattr(block_orfs, "read_finish", stop)
    monkeypatch.setattr(figures, "record", lambda *args, **kwargs: None)
    views = block_orfs.BudlViews(Path("b.lef"), {}, {}, [])
    reused = block_orfs.run_flow("static", "kit", views, reuse=True)
    assert reused.problem == "stopped after the CDL step"
    assert reused.seconds["orfs"] == pytest.approx(3.23 + 71.46 + 558.03)

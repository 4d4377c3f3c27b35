"""The calibration figure (budl.calibration) and the stage table in its units
(budl.stages.table): the fastest repeat of each part is kept, whatever the
order of the repeats; a run without a calibration says so; a garbled record
names file and line; a missing ngspice, or ngspice output without the
chain's delay, fails naming it and records nothing; and the real workload,
once, gives a record the table reads back."""
import json
import re
import stat
import sys
import time
from pathlib import Path

import pytest

from budl import calibration, stages

ROOT = Path(__file__).resolve().parents[2]
FASTEST_NGSPICE, FASTEST_PYTHON = 1.0, 2.0
NGSPICE_RUNS = [1.0, 1.5, 3.0]      # the fastest first; reversed below, the fastest last
PYTHON_RUNS = [2.0, 2.5, 4.0]


def _calibration(order=lambda runs: runs, run: str = "") -> calibration.Calibration:
    return calibration.Calibration(ngspice_runs=order(NGSPICE_RUNS), python_runs=order(PYTHON_RUNS),
                                   ngspice_cpu=order(NGSPICE_RUNS), python_cpu=order(PYTHON_RUNS),
                                   load=0.5, started=0.0, workload=calibration.WORKLOAD, run=run)


def _stages() -> list[stages.Stage]:
    return [stages.Stage("unit", 60.0, 0, 2, 0.0), stages.Stage("cells", 600.0, 1, 2, 60.0)]


def _root(tmp_path: Path, monkeypatch, calibrated_run: str | None, stage_run: str = "the-run") -> Path:
    """A build/ whose latest run is `stage_run` (a calibrate and a cells stage), with a
    calibration record of `calibrated_run` (none for None)."""
    if calibrated_run is not None:
        calibration.append(_calibration(run=calibrated_run), tmp_path / calibration.RECORD_NAME)
    monkeypatch.setenv(stages.RUN_ENV, stage_run)
    for name in ("calibrate", "cells"):
        stages.append(name, time.time(), 0, tmp_path / "build" / "stages.jsonl")
    return tmp_path


def _table(root: Path, capsys) -> str:
    capsys.readouterr()
    assert stages.main(["--root", str(root), "table"]) == 0
    return capsys.readouterr().out


# ------------------------------------------------------------------ units

@pytest.mark.parametrize("order", [list, lambda runs: runs[::-1]], ids=["fastest first", "fastest last"])
def test_a_unit_is_the_sum_of_the_fastest_repeats(order):
    cal = _calibration(order)
    assert (cal.ngspice_seconds, cal.python_seconds) == (FASTEST_NGSPICE, FASTEST_PYTHON)
    assert cal.seconds == FASTEST_NGSPICE + FASTEST_PYTHON
    assert cal.units(600.0) == pytest.approx(200.0)      # 600 s of this host over 3 s
    table = stages.table(_stages(), [], cal)
    assert "| unit | passed | 1.0 | 20 | 2 |" in table, table
    assert "| cells | FAILED (1) | 10.0 | 200 | 2 |" in table, table
    assert "| **all stages** |  | **11.0** | **220** |  |" in table, table


def test_the_table_carries_the_calibration_figure_above_the_stages():
    table = stages.table(_stages() + [stages.Stage(stages.WHOLE_RUN, 3000.0, 0, 2, 0.0)], [], _calibration())
    first, *_ = table.splitlines()
    assert first == _calibration().describe()
    assert "ngspice run 1.00 s" in first and "Python loop 2.00 s" in first and "= 3.00 s" in first, first
    assert "| stage | result | minutes | calibration units | cores |" in table, table
    assert "| **whole run** | passed | **50.0** | **1000** | 2 |" in table, table
    assert "all stages" not in table


def test_a_table_without_a_calibration_says_so_and_shows_no_units():
    table = stages.table(_stages(), [])
    assert table.splitlines()[0] == stages.NO_CALIBRATION
    assert "| stage | result | minutes | cores |" in table, table
    assert "| unit | passed | 1.0 | 2 |" in table and "| cells | FAILED (1) | 10.0 | 2 |" in table, table
    assert "calibration units" not in table and "| 0 |" not in table, table


# ------------------------------------------------------------------ the record, as `make stages` reads it

def test_the_stages_command_shows_the_runs_calibration(tmp_path, monkeypatch, capsys):
    table = _table(_root(tmp_path, monkeypatch, "the-run"), capsys)
    assert table.startswith("Calibration (build/calibration.jsonl"), table
    assert "| cells | passed | 0.0 |" in table and "calibration units" in table, table


@pytest.mark.parametrize("calibrated_run", [None, "an-earlier-run"], ids=["none recorded", "an earlier run's"])
def test_a_run_without_its_own_calibration_says_so(tmp_path, monkeypatch, capsys, calibrated_run):
    table = _table(_root(tmp_path, monkeypatch, calibrated_run), capsys)
    assert table.startswith(stages.NO_CALIBRATION), table
    assert "calibration units" not in table, table


@pytest.mark.parametrize("garble", [
    lambda line: line[:len(line) // 2],                                  # cut short
    lambda line: line.replace('"python_runs"', '"python"'),              # a field renamed
    lambda line: re.sub(r'"ngspice_runs": \[[^]]*\]', '"ngspice_runs": []', line),    # no repeats
    lambda line: re.sub(r'"python_runs": \[[^]]*\]', '"python_runs": [2.0, 0, 4.0]', line),   # a zero time
    lambda line: re.sub(r'"ngspice_runs": \[[^]]*\]', '"ngspice_runs": [NaN, 1.5, 3.0]', line),
    lambda line: re.sub(r'"python_runs": \[[^]]*\]', '"python_runs": ["2.0", 2.5, 4.0]', line),
    lambda line: re.sub(r'"load": [^,]*', '"load": "high"', line),
], ids=["cut short", "field renamed", "no repeats", "zero time", "NaN time", "time as text", "load as text"])
def test_a_garbled_calibration_record_names_file_and_line(tmp_path, monkeypatch, capsys, garble):
    root = _root(tmp_path, monkeypatch, "the-run")
    record = root / calibration.RECORD_NAME
    good = record.read_text().strip()
    record.write_text(good + "\n" + garble(good) + "\n")
    with pytest.raises(ValueError, match=rf"{record}:2: not a calibration record"):
        _table(root, capsys)


# ------------------------------------------------------------------ the workload

NGSPICE_STAND_IN = f"""#!{sys.executable}
# Stands in for ngspice -b: exits 0 having printed a measure block where the chain's delay is
# garbled, and the memory line that follows it in a real log.
print("Measurements for Transient Analysis")
print("chain_delay         =  garbled targ=  4.441204e-10 trig=  1.100000e-10")
print("Stack = 0 bytes.")
"""


def _path_with(tmp_path: Path, monkeypatch, stand_in: str | None) -> None:
    """PATH with only the system's folders and, where given, an ngspice stand-in."""
    folder = tmp_path / "bin"
    folder.mkdir()
    if stand_in is not None:
        exe = folder / "ngspice"
        exe.write_text(stand_in)
        exe.chmod(exe.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")


@pytest.mark.parametrize("stand_in, message", [
    (None, "ngspice is not on PATH"),
    (NGSPICE_STAND_IN, r"inverter_chain.sp: no result for .measure chain_delay"),
], ids=["ngspice missing", "ngspice output unparsed"])
def test_a_failed_calibration_fails_naming_why_and_records_nothing(tmp_path, monkeypatch, capsys, stand_in, message):
    _path_with(tmp_path, monkeypatch, stand_in)
    assert calibration.main(["--root", str(tmp_path)]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert not (tmp_path / calibration.RECORD_NAME).exists()


def test_the_python_loop_is_the_same_on_every_run():
    assert calibration.python_loop(1000) == calibration.python_loop(1000) == 1888103853668
    assert calibration.python_loop(1000, seed=2) != calibration.python_loop(1000)


def test_the_workload_once_gives_a_record_the_table_reads(tmp_path, monkeypatch, capsys):
    """The real workload, one repeat: the kit's inverter chain in ngspice and the Python loop."""
    monkeypatch.setenv(stages.RUN_ENV, "the-run")
    cal = calibration.measure(tmp_path, repeats=1)
    calibration.append(cal, tmp_path / calibration.RECORD_NAME)
    stages.append("calibrate", time.time(), 0, tmp_path / "build" / "stages.jsonl")
    assert calibration.read(tmp_path) == cal and cal.run == "the-run" and cal.workload == calibration.WORKLOAD
    assert len(cal.ngspice_runs) == len(cal.python_runs) == 1 and cal.seconds > 0
    assert _table(tmp_path, capsys).startswith(cal.describe())


def test_ci_calibrates_before_make_test_as_a_stage():
    commands = [line.split()[:2] for line in (ROOT / ".ci" / "run").read_text().splitlines() if line.startswith("make ")]
    assert commands.index(["make", "calibrate"]) < commands.index(["make", "test"]), commands
    makefile = (ROOT / "Makefile").read_text()
    assert re.search(r"^calibrate:\n\t\$\(STAGE\) calibrate -- \$\(PYTHON\) -m budl.calibration$", makefile, re.M)

"""The stages of a test run, timed: which ran, how long each took, on how
many cores, and whether it passed.

`make test` runs each stage through `python -m budl.stages run NAME -- CMD`,
which appends one JSON line to build/stages.jsonl and exits as CMD did;
`python -m budl.stages table` prints the stages of the latest run, in
minutes and in the run's calibration units (budl.calibration), with the
sign-off groups (the test files of tests/signoff, from pytest's JUnit XML)
below them.  The record is also the evidence of the unmet list's CI-time
row (budl.figures).  Standard library only: .ci/run records its set-up
stage before the project's venv exists.

A run is one invocation of make (the Makefile sets BUDL_RUN once, and every
stage, test and figure record of that invocation carries it; .ci/run sets it
once for the whole of CI).  Only the latest run's records are evidence: a
kept build/ lends nothing of an earlier run to a later, partial one.  Each
run's JUnit XML goes to build/junit/<run>/.
"""
from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import TYPE_CHECKING, Callable, Iterable, TypeVar

if TYPE_CHECKING:
    from budl.calibration import Calibration

T = TypeVar("T")

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "build" / "stages.jsonl"
# .ci/run records its whole run (installs and `make test`) as this stage, around the others.
WHOLE_RUN = "ci"
RUN_ENV = "BUDL_RUN"


def current_run() -> str:
    """The run this process belongs to: BUDL_RUN as make or .ci/run set it.  A
    process started outside them is a run of its own, and so are the
    processes it starts (the id is set in its environment)."""
    if not os.environ.get(RUN_ENV):
        os.environ[RUN_ENV] = f"{time.strftime('%Y%m%dT%H%M%S', time.gmtime())}-{os.getpid()}"
    return os.environ[RUN_ENV]


def junit_dir(root: Path, run: str | None) -> Path | None:
    """Where the JUnit XML of `run` is (build/junit/<run>/); None for no run."""
    return root / "build" / "junit" / run if run else None


@dataclass
class Stage:
    name: str
    seconds: float
    status: int          # the command's exit code
    cores: int           # CPUs the run was allowed to use
    started: float       # epoch seconds
    run: str = ""        # the run (current_run) it belongs to; "" in records older than runs


def cores() -> int:
    return len(os.sched_getaffinity(0))


def run(name: str, command: list[str], record: Path = RECORD) -> int:
    """Run `command`, append its stage to `record`, return its exit code."""
    if not command:
        raise SystemExit(f"budl.stages: stage {name}: no command given")
    started = time.time()
    print(f"== stage {name}: {' '.join(command)}", flush=True)
    status = subprocess.call(command)
    stage = append(name, started, status, record)
    print(f"== stage {name}: {'passed' if status == 0 else f'FAILED (exit {status})'} in {stage.seconds:.0f} s",
          flush=True)
    return status


def append(name: str, started: float, status: int, record: Path = RECORD) -> Stage:
    """Record a stage that started at `started` (epoch seconds) and ends now."""
    stage = Stage(name, round(time.time() - started, 1), status, cores(), round(started, 1), current_run())
    append_line(record, asdict(stage))
    return stage


def append_line(record: Path, data: dict) -> None:
    """Append `data` to a JSON-lines record (build/stages.jsonl, build/calibration.jsonl)."""
    record.parent.mkdir(parents=True, exist_ok=True)
    with record.open("a") as out:
        out.write(json.dumps(data) + "\n")


def read_lines(record: Path, make: Callable[[dict], T], what: str) -> list[T]:
    """Every record of a JSON-lines file, in order, each made by `make` from
    its line; a line that is no JSON or that `make` refuses names the file
    and line as not `what`."""
    if not record.is_file():
        return []
    out = []
    for no, line in enumerate(record.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            out.append(make(json.loads(line)))
        except (ValueError, TypeError, KeyError) as exc:
            raise ValueError(f"{record}:{no}: not {what} ({exc})") from None
    return out


def _records(record: Path) -> list[Stage]:
    """Every stage record of the file, in order."""
    return read_lines(record, lambda data: Stage(**data), "a stage record")


def latest_run(record: Path = RECORD) -> str | None:
    """The run of the last stage recorded; None when nothing was recorded or
    the last record names no run (written before runs were recorded)."""
    records = _records(record)
    return (records[-1].run or None) if records else None


def of_latest_run(items: Iterable[T], run_of: Callable[[T], str | None], record: Path = RECORD) -> list[T]:
    """The items (stages, figure records, built cells, calibrations) whose run,
    run_of(item), is the latest run of `record`; none when it records no run."""
    run = latest_run(record)
    return [item for item in items if run is not None and run_of(item) == run]


def read(record: Path = RECORD) -> list[Stage]:
    """The stages of the latest run: for each name its last record in that
    run, in the order the names first appear.  Records of earlier runs are
    left out."""
    latest: dict[str, Stage] = {}
    for stage in of_latest_run(_records(record), lambda s: s.run, record):
        latest[stage.name] = stage
    return list(latest.values())


def junit_cases(folder: Path) -> list[tuple[str, str, float]]:
    """(node id, outcome, seconds) of every test case in the JUnit XML files
    of `folder` (one run's, junit_dir); outcome is passed, failed, error or
    skipped."""
    cases = []
    for path in sorted(folder.glob("*.xml")):
        try:
            tree = ET.parse(path)
        except ET.ParseError as exc:
            raise ValueError(f"{path}: not JUnit XML ({exc})") from None
        for case in tree.iter("testcase"):
            module = case.get("classname", "").replace(".", "/")
            outcome = "passed"
            for child in case:
                if child.tag in ("failure", "error", "skipped"):
                    outcome = "failed" if child.tag == "failure" else child.tag
            cases.append((f"{module}.py::{case.get('name')}", outcome, float(case.get("time") or 0.0)))
    return cases


def groups(cases: list[tuple[str, str, float]], folder: str = "tests/signoff/") -> dict[str, tuple[int, float]]:
    """Test file -> (test count, summed test seconds) for the files in `folder`."""
    out: dict[str, tuple[int, float]] = {}
    for node, _, seconds in cases:
        path = node.split("::", 1)[0]
        if path.startswith(folder):
            n, s = out.get(path, (0, 0.0))
            out[path] = (n + 1, s + seconds)
    return out


NO_CALIBRATION = ("No calibration in this run (build/calibration.jsonl holds none of it: `make calibrate`, which "
                  ".ci/run runs before `make test`): times in minutes only.")


def _units(value: float) -> str:
    return f"{value:.0f}" if value >= 10 else f"{value:.1f}"


def table(stages: list[Stage], cases: list[tuple[str, str, float]], calibration: Calibration | None = None) -> str:
    """The stages, each in minutes and, when the run has a calibration
    (budl.calibration), in calibration units beside them; the calibration
    figure above, or a line saying the run has none."""
    def result(s):
        return "passed" if s.status == 0 else f"FAILED ({s.status})"

    def row(name, outcome, seconds, cores, bold=""):
        units = [] if calibration is None else [f"{bold}{_units(calibration.units(seconds))}{bold}"]
        return "| " + " | ".join([name, outcome, f"{bold}{seconds / 60:.1f}{bold}", *units, cores]) + " |"

    columns = ["stage", "result", "minutes", *([] if calibration is None else ["calibration units"]), "cores"]
    lines = [NO_CALIBRATION if calibration is None else calibration.describe(), "",
             "| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    for s in stages:
        if s.name != WHOLE_RUN:
            lines.append(row(s.name, result(s), s.seconds, str(s.cores)))
    whole = next((s for s in stages if s.name == WHOLE_RUN), None)
    if whole:
        lines.append(row("**whole run**", result(whole), whole.seconds, str(whole.cores), bold="**"))
    else:
        lines.append(row("**all stages**", "", sum(s.seconds for s in stages), "", bold="**"))
    by_file = groups(cases)
    if by_file:
        lines += ["", "Sign-off groups (tests run in parallel: the sum of each file's test times, "
                      "not wall time):", "", "| group | tests | test minutes |", "|---|---|---|"]
        for path, (n, seconds) in sorted(by_file.items(), key=lambda kv: -kv[1][1]):
            lines.append(f"| {path} | {n} | {seconds / 60:.1f} |")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(prog="python -m budl.stages", description=__doc__.splitlines()[0])
    ap.add_argument("--root", type=Path, default=ROOT, help="the checkout whose build/stages.jsonl is meant")
    sub = ap.add_subparsers(dest="command", required=True)
    p = sub.add_parser("run", help="run a command as a timed stage: run NAME -- CMD...")
    p.add_argument("name")
    p.add_argument("cmd", nargs=argparse.REMAINDER)
    p = sub.add_parser("record", help="record a stage that ran outside: record NAME --started EPOCH --status N")
    p.add_argument("name")
    p.add_argument("--started", type=float, required=True, help="when it started, in epoch seconds")
    p.add_argument("--status", type=int, required=True, help="its exit code")
    sub.add_parser("table", help="the latest run's stages and sign-off groups")
    args = ap.parse_args(argv)
    record = args.root / "build" / "stages.jsonl"
    if args.command == "run":
        cmd = args.cmd[1:] if args.cmd[:1] == ["--"] else args.cmd
        return run(args.name, cmd, record)
    if args.command == "record":
        append(args.name, args.started, args.status, record)
        return 0
    from budl import calibration      # here: it imports this module
    latest = latest_run(record)
    print(table(read(record), junit_cases(junit_dir(args.root, latest)) if latest else [],
                calibration.read(args.root)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

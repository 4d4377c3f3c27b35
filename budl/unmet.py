"""The unmet list: every row of targets.toml that its evidence does not meet.

A row of targets.toml is a requirement or a figure of the specification
(../shared/specification.md) with the evidence that meets it:
  tests    pytest node ids (a prefix covers its parametrisations): each must
           have run in the latest run's JUnit XML (build/junit/<run>/) and
           passed;
  stages   stages of `make test` (build/stages.jsonl) that must have passed
           in the latest run;
  figures  measured figures (budl.figures) with a threshold each: `max` or
           `min` (inclusive), `below` or `above` (strict); all must hold, or
           one of them where the row says `either = true`;
  needs    what evidence is still missing: a row that says so stays unmet.
A row with no evidence is unmet.  The list is a record, not a gate: `make
unmet` prints it and exits 0; `make release` refuses while it holds a row.
Evidence is the latest run's only (budl.stages: one run per invocation of
make): the committed lib/ and lef/ are what a run compares against, never
evidence, and with no run recorded every row is unmet.

  python -m budl.unmet [--targets FILE]
"""
from __future__ import annotations

import argparse
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from budl import figures, stages

ROOT = Path(__file__).resolve().parent.parent
TARGETS = ROOT / "targets.toml"
COMPARATORS = {"max": lambda v, t: v <= t, "min": lambda v, t: v >= t,
               "below": lambda v, t: v < t, "above": lambda v, t: v > t}
ROW_KEYS = {"id", "what", "tests", "stages", "figures", "either", "needs"}
FIGURE_KEYS = {"name", "unit"} | set(COMPARATORS)


class TargetsError(Exception):
    pass


@dataclass
class Threshold:
    figure: str
    comparator: str
    limit: float
    unit: str = ""

    def holds(self, value: float) -> bool:
        return COMPARATORS[self.comparator](value, self.limit)

    def limit_text(self) -> str:
        sign = {"max": "<=", "min": ">=", "below": "<", "above": ">"}[self.comparator]
        return f"{sign} {self.limit:g}{' ' + self.unit if self.unit else ''}"


@dataclass
class Row:
    id: str
    what: str
    line: int
    tests: list[str] = field(default_factory=list)
    stages: list[str] = field(default_factory=list)
    figures: list[Threshold] = field(default_factory=list)
    either: bool = False
    needs: str = ""


@dataclass
class Verdict:
    row: Row
    met: bool
    measured: str
    why: str


@dataclass
class Evidence:
    """What this checkout's runs left: test outcomes, stage results, and a
    way to measure a figure."""
    tests: dict[str, str]                       # node id -> passed / failed / error / skipped
    stages: dict[str, int]                      # stage name -> exit code
    measure: object = figures.measure           # figure name -> figures.Figure

    @classmethod
    def of(cls, root: Path = ROOT) -> "Evidence":
        run = stages.latest_run(root / "build" / "stages.jsonl")
        cases = stages.junit_cases(stages.junit_dir(root, run)) if run else []
        return cls({node: outcome for node, outcome, _ in cases},
                   {s.name: s.status for s in stages.read(root / "build" / "stages.jsonl")},
                   lambda name: figures.measure(name, root))


def load(path: Path = TARGETS) -> list[Row]:
    """The rows of a targets file; an error names the file and the row's line.
    A missing file, or one without a row, is refused: it would list nothing
    unmet."""
    if not path.is_file():
        raise TargetsError(f"{path}: no such targets file")
    text = path.read_text()
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as exc:
        raise TargetsError(f"{path}: {exc}") from None
    lines = [no for no, line in enumerate(text.splitlines(), 1) if line.strip() == "[[row]]"]
    raw = data.get("row", [])
    if set(data) - {"row"} or len(lines) != len(raw):
        raise TargetsError(f"{path}: only [[row]] tables may appear at the top level")
    if not raw:
        raise TargetsError(f"{path}: holds no [[row]]")
    rows, seen = [], {}
    for line, entry in zip(lines, raw):
        where = f"{path}:{line}"
        unknown = set(entry) - ROW_KEYS
        if unknown:
            raise TargetsError(f"{where}: unknown key(s) {', '.join(sorted(unknown))} (keys: {', '.join(sorted(ROW_KEYS))})")
        for key in ("id", "what"):
            if not isinstance(entry.get(key), str) or not entry[key].strip():
                raise TargetsError(f"{where}: a row needs a non-empty {key}")
        if entry["id"] in seen:
            raise TargetsError(f"{where}: id {entry['id']} already at line {seen[entry['id']]}")
        seen[entry["id"]] = line
        for key in ("tests", "stages"):
            if not all(isinstance(t, str) and t for t in entry.get(key, [])):
                raise TargetsError(f"{where}: {key} must be a list of names")
        rows.append(Row(entry["id"], entry["what"], line, list(entry.get("tests", [])),
                        list(entry.get("stages", [])), [_threshold(f, where) for f in entry.get("figures", [])],
                        bool(entry.get("either", False)), entry.get("needs", "")))
    return rows


def _threshold(entry: dict, where: str) -> Threshold:
    unknown = set(entry) - FIGURE_KEYS
    if unknown:
        raise TargetsError(f"{where}: figure key(s) {', '.join(sorted(unknown))} unknown "
                           f"(keys: {', '.join(sorted(FIGURE_KEYS))})")
    name = entry.get("name", "")
    if not figures.known(name):
        raise TargetsError(f"{where}: figure {name!r} is of no known kind ({', '.join(figures.KINDS)})")
    given = [c for c in COMPARATORS if c in entry]
    if len(given) != 1 or not isinstance(entry[given[0]], (int, float)):
        raise TargetsError(f"{where}: figure {name} needs exactly one numeric threshold of {', '.join(COMPARATORS)}")
    return Threshold(name, given[0], float(entry[given[0]]), entry.get("unit", ""))


def _tests_verdict(row: Row, evidence: Evidence) -> str:
    """'' when every named test ran and passed, else why not."""
    for selector in row.tests:
        matched = {n: o for n, o in evidence.tests.items() if n == selector or n.startswith(selector + "[")}
        if not matched:
            return f"test did not run: {selector}"
        bad = sorted(n for n, o in matched.items() if o != "passed")
        if bad:
            return f"test {matched[bad[0]]}: {bad[0]}" + (f" and {len(bad) - 1} more" if len(bad) > 1 else "")
    return ""


def judge(row: Row, evidence: Evidence) -> Verdict:
    measured, shortfalls = [], []
    for t in row.figures:
        fig = evidence.measure(t.figure)
        named = f"{t.figure} " if len(row.figures) > 1 else ""
        measured.append(named + ("-" if fig.value is None else f"{fig.value:g}"))
        if fig.value is None:
            shortfalls.append(f"not measured: {fig.note}")
        elif not t.holds(fig.value):
            shortfalls.append(f"past target ({fig.note})" if fig.note else "past target")
    text = "; ".join(measured) or "-"
    if not (row.tests or row.stages or row.figures):
        return Verdict(row, False, text, f"no evidence: {row.needs}" if row.needs else "no evidence")
    why = _tests_verdict(row, evidence)
    for name in row.stages:
        if why:
            break
        if name not in evidence.stages:
            why = f"stage did not run: {name}"
        elif evidence.stages[name] != 0:
            why = f"stage failed: {name}"
    figures_hold = (len(shortfalls) < len(row.figures)) if row.either else not shortfalls
    if row.figures and not figures_hold:
        # Beside a failed test too: the figure's note says what is short (e.g. which cells).
        why = "; ".join(filter(None, [why, *shortfalls]))
    if not why and row.needs:
        why = f"evidence missing: {row.needs}"
    return Verdict(row, not why, text, why)


def unmet(rows: list[Row], evidence: Evidence) -> list[Verdict]:
    return [v for v in (judge(r, evidence) for r in rows) if not v.met]


def _cell(text: str) -> str:
    return text.replace("|", "/").replace("\n", " ")


def table(verdicts: list[Verdict], total: int) -> str:
    lines = [f"## Unmet: {len(verdicts)} of {total} rows (targets.toml)", ""]
    if not verdicts:
        return "\n".join(lines + ["Every row is met."])
    lines += ["| id | what | measured | threshold | why |", "|---|---|---|---|---|"]
    for v in verdicts:
        named = len(v.row.figures) > 1
        thresholds = ("; " if not v.row.either else " or ").join(
            (f"{t.figure} " if named else "") + t.limit_text() for t in v.row.figures) or "-"
        lines.append(f"| {v.row.id} | {_cell(v.row.what)} | {_cell(v.measured)} | {_cell(thresholds)} | {_cell(v.why)} |")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m budl.unmet", description=__doc__.splitlines()[0])
    ap.add_argument("--targets", type=Path, default=TARGETS)
    args = ap.parse_args(argv)
    try:
        rows = load(args.targets)
        print(table(unmet(rows, Evidence.of()), len(rows)))
        run = stages.latest_run()
        print(f"\nEvidence: the run {run}, the latest in build/stages.jsonl" if run else
              "\nEvidence: none (build/stages.jsonl records no run)")
    except (TargetsError, figures.FigureError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

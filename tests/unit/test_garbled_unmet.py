"""The unmet list (budl.unmet) on missing, empty and garbled evidence: a
targets.toml that is missing, empty or garbled; a JUnit XML that is missing
or cut short; a stages.jsonl line that is garbled.  Each must fail naming the
file (and line), or list the row as unmet, never leave a row met by default;
the same call on good input passes.  `make release` is refused while the
list holds a row, so an unmet list that read nothing would release."""
import json
import shutil
from pathlib import Path

import pytest

from budl import stages, unmet

CASES = Path(__file__).resolve().parents[1] / "cases" / "unmet"
TEST = "tests/signoff/test_alpha.py::test_passes"     # passed in tests/cases/unmet/junit.xml
TARGETS = f'[[row]]\nid = "A1"\nwhat = "a test passes"\ntests = ["{TEST}"]\nstages = ["unit"]\n'


@pytest.fixture
def root(tmp_path) -> Path:
    """A checkout whose latest run left the good evidence: the JUnit XML of
    tests/cases/unmet and a passing unit stage."""
    junit = stages.junit_dir(tmp_path, stages.current_run())
    junit.mkdir(parents=True)
    shutil.copyfile(CASES / "junit.xml", junit / "signoff.xml")
    stages.append("unit", 0.0, 0, tmp_path / "build" / "stages.jsonl")
    (tmp_path / "targets.toml").write_text(TARGETS)
    return tmp_path


def _unmet(root: Path) -> list[unmet.Verdict]:
    return unmet.unmet(unmet.load(root / "targets.toml"), unmet.Evidence.of(root))


def test_good_evidence_meets_the_row(root):
    assert _unmet(root) == []


def test_missing_targets_file_fails(root, capsys):
    """Deliberate test bug: the checkout's targets.toml removed."""
    (root / "targets.toml").unlink()
    with pytest.raises(unmet.TargetsError, match=f"{root / 'targets.toml'}: no such targets file"):
        _unmet(root)
    assert unmet.main(["--targets", str(root / "targets.toml")]) == 2
    assert "no such targets file" in capsys.readouterr().err


def test_empty_targets_file_fails(root):
    """Deliberate test bug: the checkout's targets.toml emptied."""
    (root / "targets.toml").write_text("")
    with pytest.raises(unmet.TargetsError, match=f"{root / 'targets.toml'}: holds no \\[\\[row\\]\\]"):
        _unmet(root)


def test_garbled_targets_line_fails_naming_the_line(root):
    """Deliberate test bug: the closing quote of line 3 of targets.toml left out."""
    (root / "targets.toml").write_text(TARGETS.replace('what = "a test passes"', 'what = "a test passes'))
    with pytest.raises(unmet.TargetsError, match=r"targets.toml: .*line 3"):
        _unmet(root)


def test_missing_junit_lists_the_row(root):
    """Deliberate test bug: the run's JUnit XML removed."""
    (stages.junit_dir(root, stages.current_run()) / "signoff.xml").unlink()
    [listed] = _unmet(root)
    assert listed.why == f"test did not run: {TEST}"


@pytest.mark.parametrize("keep", [0, 2, 4])
def test_cut_short_junit_fails_naming_file_and_line(root, keep):
    """Deliberate test bug: the JUnit XML cut after `keep` lines."""
    junit = stages.junit_dir(root, stages.current_run()) / "signoff.xml"
    junit.write_text("".join((CASES / "junit.xml").read_text().splitlines(keepends=True)[:keep]))
    with pytest.raises(ValueError, match=rf"{junit}: not JUnit XML \(.*line \d+"):
        _unmet(root)


def test_missing_stage_record_lists_the_row(root):
    """Deliberate test bug: the checkout's stage record removed.  With no stage
    recorded there is no run, so its JUnit XML is no evidence either."""
    (root / "build" / "stages.jsonl").unlink()
    [listed] = _unmet(root)
    assert listed.why == f"test did not run: {TEST}"


@pytest.mark.parametrize("garble", [
    lambda line: line[:len(line) // 2],                         # cut short
    lambda line: line.replace('"status"', '"stat"'),            # a field renamed
    lambda line: "garbled",
])
def test_garbled_stage_line_fails_naming_file_and_line(root, garble):
    """Deliberate test bug: the stage record's unit line, second after a good
    one, garbled by `garble`."""
    record = root / "build" / "stages.jsonl"
    good = record.read_text().strip()
    record.write_text(json.dumps(stages.Stage("cells", 1.0, 0, 2, 0.0, stages.current_run()).__dict__) + "\n"
                      + garble(good) + "\n")
    with pytest.raises(ValueError, match=rf"{record}:2: not a stage record"):
        _unmet(root)

"""The dynamic pass marks (budl.dynamic, M1 and M2) reading a simulation
result that lacks a measure, reports one as failed, or prints one garbled:
each must fail naming the deck and the measure, while the same mark on a
whole result passes.  ngspice is stood in for by a script that prints the
measures the test gives it, so the marks read ngspice's output as in a real
run, in a fraction of a second."""
import json
import stat
import sys
from pathlib import Path

import pytest

from budl import dynamic, spice

CELL = "budl_d3lqmux_1"
STAND_IN = '''#!{python}
"""Stands in for ngspice -b: prints, for each .meas card of the deck in the
order of the deck, the line the test gives for its name (none if it gives none)."""
import json, os, re, sys
lines = json.loads(open(os.environ["STAND_IN_MEASURES"]).read())
print("Measurements for Transient Analysis")
for name in re.findall(r"^\\.meas\\w*\\s+\\w+\\s+(\\w+)", open(sys.argv[-1]).read(), re.M | re.I):
    if name in lines:
        print(lines[name])
'''


@pytest.fixture
def ngspice(tmp_path, monkeypatch):
    """ngspice(lines) makes the stand-in print lines[name] for each measure."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    exe = bin_dir / "ngspice"
    exe.write_text(STAND_IN.format(python=sys.executable))
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_dir}:{Path(sys.executable).parent}:/usr/bin:/bin")

    def give(lines: dict[str, str]) -> None:
        (tmp_path / "measures.json").write_text(json.dumps(lines))
        monkeypatch.setenv("STAND_IN_MEASURES", str(tmp_path / "measures.json"))
    return give


def _full_rail_lines(corner: str = "tt") -> dict[str, str]:
    """A result in which the cell meets the full-rail mark: q at VDD after
    every precharge, F at its expected rail after every phase."""
    dut, vdd = dynamic.load_cell(dynamic.hand_cdl(CELL), CELL), dynamic.CORNERS[corner].vdd
    _, phases = dynamic.cycles(dut, dynamic.PHASE)
    out = {}
    for i, ph in enumerate(phases):
        out.update({f"q{i}": f"q{i} = {vdd:.6e}", f"f{i}": f"f{i} = {dut.output_value(ph.levels) * vdd:.6e}",
                    f"i{i}": f"i{i} = -1.000000e-12"})
    return out


def _mark(tmp_path):
    return dynamic.full_rail_mark(dynamic.hand_cdl(CELL), "tt", tmp_path / "run", cell=CELL)


def test_whole_result_passes(ngspice, tmp_path):
    ngspice(_full_rail_lines())
    result = _mark(tmp_path)
    assert result.passed, str(result)


def test_the_stand_in_can_fail_the_mark(ngspice, tmp_path):
    """The stand-in's numbers are judged: F a tenth of VDD off its rail fails."""
    lines = _full_rail_lines()
    lines["f0"] = f"f0 = {0.1 * dynamic.CORNERS['tt'].vdd:.6e}"
    ngspice(lines)
    assert not _mark(tmp_path).passed


@pytest.mark.parametrize("damage", [
    lambda lines: lines.pop("q3"),                         # a measure missing
    lambda lines: lines.update(f5="f5 = failed"),          # ngspice could not measure it
    lambda lines: lines.update(q0="q0 = 1.2.3e+00"),       # a garbled number
    lambda lines: lines.update(f1="f1 = nan"),
])
def test_result_missing_a_measure_fails_naming_deck_and_measure(ngspice, tmp_path, damage):
    lines = _full_rail_lines()
    damage(lines)
    ngspice(lines)
    missing = next(name for name, line in _full_rail_lines().items() if lines.get(name) != line)
    with pytest.raises(spice.SimulationError, match=rf"run/{CELL}_rail_tt.sp: no result for .measure .*\b{missing}\b"):
        _mark(tmp_path)


def test_result_with_no_measure_fails(ngspice, tmp_path):
    ngspice({})
    with pytest.raises(spice.SimulationError, match=rf"run/{CELL}_rail_tt.sp: ngspice exit code 0"):
        _mark(tmp_path)

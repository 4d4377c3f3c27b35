"""Liberty writer and reader: round trip, and the comparison catches a planted change."""
import numpy as np
import pytest

from budl import liberty

SLEWS = [0.02, 0.1, 0.5]
LOADS = [0.001, 0.01, 0.1]


def _cell(name="t_nand2") -> liberty.CellData:
    base = np.outer(np.arange(1, 4), np.arange(1, 4)) * 0.01
    tables = {k: base * (i + 1) for i, k in enumerate(liberty.TIMING_TABLES + liberty.POWER_TABLES)}
    arcs = [liberty.Arc("A", "negative_unate", "B", "B == 1'b1", tables),
            liberty.Arc("A", "negative_unate", None, None, {k: v * 1.1 for k, v in tables.items()})]
    inputs = [liberty.InputPin(p, 0.0021, 0.0019, (0.002, 0.0023), (0.0018, 0.002)) for p in ("A", "B")]
    leakage = [("!A&!B&Y", 10.0), ("A&B&!Y", 30.0)]
    return liberty.CellData(name, 3.6288, leakage, inputs, [liberty.OutputPin("Y", "!(A&B)", arcs)])


def _header() -> liberty.Header:
    th = {"input_threshold_pct_rise": 50, "slew_lower_threshold_pct_rise": 20,
          "slew_upper_threshold_pct_rise": 80, "slew_derate_from_library": 1}
    return liberty.Header("t_lib", 1.2, 25, 1, th, SLEWS, LOADS, comment="test")


def test_round_trip(tmp_path):
    path = liberty.write(tmp_path / "t.lib", _header(), [_cell()])
    lib = liberty.read(path)
    assert lib.name == "t_lib"
    assert float(lib.attrs["nom_voltage"]) == 1.2
    cell = lib.get("cell", "t_nand2")
    timing = cell.get("pin", "Y").all("timing")
    assert [t.attrs.get("when") for t in timing] == ["B", None]
    rise = next(g for g in timing[0].groups if g.kind == "cell_rise")
    assert liberty.index(rise, 1) == SLEWS and liberty.index(rise, 2) == LOADS
    np.testing.assert_allclose(liberty.table_values(rise), _cell().outputs[0].arcs[0].tables["cell_rise"])
    nums = liberty.numbers(lib)
    assert nums[("t_nand2", "A", "capacitance")] == pytest.approx(0.002)
    assert nums[("t_nand2", "cell_leakage_power")] == pytest.approx(20.0)
    assert liberty.compare(nums, liberty.numbers(liberty.read(path))) == []


def test_halved_delay_is_caught(tmp_path):
    good = liberty.numbers(liberty.read(liberty.write(tmp_path / "a.lib", _header(), [_cell()])))
    cell = _cell()
    cell.outputs[0].arcs[0].tables["cell_fall"][1, 2] /= 2
    bad = liberty.numbers(liberty.read(liberty.write(tmp_path / "b.lib", _header(), [cell])))
    problems = liberty.compare(bad, good)
    assert len(problems) == 1 and "cell_fall" in problems[0] and "(1, 2)" in problems[0]


def test_missing_cell_is_reported(tmp_path):
    one = liberty.numbers(liberty.read(liberty.write(tmp_path / "a.lib", _header(), [_cell()])))
    two = liberty.numbers(liberty.read(liberty.write(tmp_path / "b.lib", _header(), [_cell(), _cell("t_other")])))
    assert any("only in the second" in p and "t_other" in p for p in liberty.compare(one, two))


def test_reader_comments_and_errors():
    lib = liberty.parse('/* c */ library (x) { a : 1 ; /* multi\nline */ cell (c) { area : 2; } }')
    assert lib.get("cell", "c").attrs["area"] == "2"
    with pytest.raises(liberty.LibertyError, match=r"<text>:2"):
        liberty.parse("library (x) {\n cell (c) { area 2; } }")

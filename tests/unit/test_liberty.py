"""Liberty writer and reader: round trip, and the comparison catches a planted change."""
import numpy as np
import pytest

from budl import liberty

SLEWS = [0.02, 0.1, 0.5]
LOADS = [0.001, 0.01, 0.1]


def _cell(name="budl_tnand2_1") -> liberty.CellData:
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
    cell = lib.get("cell", "budl_tnand2_1")
    timing = cell.get("pin", "Y").all("timing")
    assert [t.attrs.get("when") for t in timing] == ["B", None]
    rise = next(g for g in timing[0].groups if g.kind == "cell_rise")
    assert liberty.index(rise, 1) == SLEWS and liberty.index(rise, 2) == LOADS
    np.testing.assert_allclose(liberty.table_values(rise), _cell().outputs[0].arcs[0].tables["cell_rise"])
    nums = liberty.numbers(lib)
    assert nums[("budl_tnand2_1", "A", "capacitance")] == pytest.approx(0.002)
    assert nums[("budl_tnand2_1", "cell_leakage_power")] == pytest.approx(20.0)
    assert liberty.compare(nums, liberty.numbers(liberty.read(path))) == []


def test_footprint_is_the_function_family(tmp_path):
    """Drives of one function share a footprint (in_place_swap_mode : match_footprint);
    the kit names its footprints without prefix and drive ("a22oi")."""
    assert [liberty.footprint(c) for c in ("budl_qmux_1", "budl_qmux_2", "budl_qmux_4")] == ["qmux"] * 3
    assert liberty.footprint("budl_d3lqmuxin_2") == "d3lqmuxin" != liberty.footprint("budl_d3lqmux_2")
    assert liberty.footprint("budl_sdfrbn_2") == "sdfrbn" != liberty.footprint("budl_sedfrbn_1")
    with pytest.raises(liberty.LibertyError, match="cell budl_qmux: not named budl_<function>_<drive>"):
        liberty.footprint("budl_qmux")
    lib = liberty.read(liberty.write(tmp_path / "t.lib", _header(), [_cell()]))
    assert lib.get("cell", "budl_tnand2_1").attrs["cell_footprint"] == "tnand2"


def test_halved_delay_is_caught(tmp_path):
    """Deliberate test bug: one point of a cell_fall table halved."""
    good = liberty.numbers(liberty.read(liberty.write(tmp_path / "a.lib", _header(), [_cell()])))
    cell = _cell()
    cell.outputs[0].arcs[0].tables["cell_fall"][1, 2] /= 2
    bad = liberty.numbers(liberty.read(liberty.write(tmp_path / "b.lib", _header(), [cell])))
    problems = liberty.compare(bad, good)
    assert len(problems) == 1 and "cell_fall" in problems[0] and "(1, 2)" in problems[0]


def test_missing_cell_is_reported(tmp_path):
    """Deliberate test bug: a second Liberty with one cell more than the first."""
    one = liberty.numbers(liberty.read(liberty.write(tmp_path / "a.lib", _header(), [_cell()])))
    two = liberty.numbers(liberty.read(liberty.write(tmp_path / "b.lib", _header(), [_cell(), _cell("budl_tother_1")])))
    assert any("only in the second" in p and "budl_tother_1" in p for p in liberty.compare(one, two))


def test_reader_comments_and_errors():
    lib = liberty.parse('/* c */ library (x) { a : 1 ; /* multi\nline */ cell (c) { area : 2; } }')
    assert lib.get("cell", "c").attrs["area"] == "2"
    with pytest.raises(liberty.LibertyError, match=r"<text>:2"):
        liberty.parse("library (x) {\n cell (c) { area 2; } }")


def test_committed_liberty_gives_every_cell_its_footprint():
    """Every cell of lib/ carries cell_footprint (the header declares match_footprint)."""
    from pathlib import Path
    for path in sorted((Path(__file__).resolve().parents[2] / "lib").glob("budl_*.lib")):
        lib = liberty.read(path)
        cells = lib.all("cell")
        assert cells, path
        for cell in cells:
            assert cell.attrs.get("cell_footprint") == liberty.footprint(cell.name), f"{path}: {cell.name}"

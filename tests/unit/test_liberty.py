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


def _two_points_moved(worse: tuple[int, int], lesser: tuple[int, int]) -> liberty.CellData:
    """Deliberate test bug: the cell with one point of a delay table halved and
    another of the same value made a third lower."""
    cell = _cell()
    table = cell.outputs[0].arcs[0].tables["cell_fall"]
    assert table[lesser] == table[worse]
    table[worse] /= 2
    table[lesser] *= 2 / 3
    return cell


@pytest.mark.parametrize("worse, lesser", [((0, 2), (2, 0)), ((2, 0), (0, 2))],
                         ids=["worse first", "worse last"])
def test_the_worst_of_two_differences_is_the_one_named(tmp_path, worse, lesser):
    """Two points of one table past the tolerance, the halved one first or
    last in the table: both counted, the halved one named as the worst."""
    good = liberty.numbers(liberty.read(liberty.write(tmp_path / "a.lib", _header(), [_cell()])))
    bad = liberty.numbers(liberty.read(liberty.write(tmp_path / "b.lib", _header(), [_two_points_moved(worse, lesser)])))
    reference = _cell().outputs[0].arcs[0].tables["cell_fall"][worse]
    key = ("budl_tnand2_1", "Y", "A", "B", "cell_fall")
    assert liberty.compare(bad, good) == [f"{key}: 2 value(s) differ, worst {reference / 2:.6g} against "
                                          f"{reference:.6g} at {worse}"]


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


# ---- the line a reader error names, in a small library garbled at a known line ----

def _small_library() -> list[str]:
    """The lines of a small Liberty file as liberty.write writes it, with a
    comment of three lines after its first: before the last cell_fall table
    and the last fall_capacitance, the reader counts lines through that
    comment and through the tables' backslash continuations."""
    lines = liberty.text(_header(), [_cell()]).splitlines(keepends=True)
    return lines[:1] + ["  /* a comment\n", "     of three\n", "     lines */\n"] + lines[1:]


def _last(lines: list[str], start: str) -> int:
    """The number (from 1) of the last line that starts with `start`."""
    return max(no for no, line in enumerate(lines, 1) if line.lstrip().startswith(start))


def _name_without_value(lines: list[str]) -> tuple[int, str]:
    """Deliberate test bug: the last fall_capacitance's ': value;' cut, its name
    left alone on its line; the reader finds the next line's word where the ':' should be."""
    at = _last(lines, "fall_capacitance :")
    lines[at - 1] = "      fall_capacitance\n"
    return at + 1, "expected ':' or '(' after 'fall_capacitance', found 'fall_capacitance_range'"


def _value_without_name(lines: list[str]) -> tuple[int, str]:
    """Deliberate test bug: the last fall_capacitance's name and ':' cut, its
    value left alone on its line; the reader finds the ';' where the ':' should be."""
    at = _last(lines, "fall_capacitance :")
    lines[at - 1] = "      0.0019;\n"
    return at, "expected ':' or '(' after '0.0019', found ';'"


def _word_in_a_table_opened_on_two_lines(lines: list[str]) -> tuple[int, str]:
    """Deliberate test bug: a number of the last cell_fall table made a word; the
    table's '{' moved to the line after its name, so the table's line is its name's."""
    at = _last(lines, "cell_fall (")
    lines[at - 1:at] = [lines[at - 1].replace(" {", ""), "        {\n"]
    first_row = next(k for k in range(at, len(lines)) if lines[k].lstrip().startswith('"'))
    lines[first_row] = lines[first_row].replace("0.", "0.x", 1)
    return at, "cell_fall values holds a word that is no number"


@pytest.mark.parametrize("garble", [_name_without_value, _value_without_name, _word_in_a_table_opened_on_two_lines],
                         ids=["name without value", "value without name", "word in a table"])
def test_reader_error_names_the_exact_line(tmp_path, garble):
    """The line is counted from the text, not from the reader, so a reader that
    counts lines wrongly (a comment's or a continuation's newlines lost, the
    token before or after the fault taken, a group's '{' for its name) fails."""
    lines = _small_library()
    line, message = garble(lines)
    path = tmp_path / "garbled.lib"
    path.write_text("".join(lines))
    with pytest.raises(liberty.LibertyError) as err:
        liberty.numbers(liberty.read(path))
    assert str(err.value).startswith(f"{path}:{line}: {message}"), str(err.value)


def test_committed_liberty_gives_every_cell_its_footprint():
    """Every cell of lib/ carries cell_footprint (the header declares match_footprint)."""
    from pathlib import Path
    for path in sorted((Path(__file__).resolve().parents[2] / "lib").glob("budl_*.lib")):
        lib = liberty.read(path)
        cells = lib.all("cell")
        assert cells, path
        for cell in cells:
            assert cell.attrs.get("cell_footprint") == liberty.footprint(cell.name), f"{path}: {cell.name}"


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_each_drive_takes_the_kits_load_grid_of_that_drive(corner):
    """A drive-N cell is characterised over the loads of the kit's sg13g2_inv_N, as the kit's
    own cells of that drive are: its flip-flops and the gates Budl's cells stand beside, x1
    to x4 (so an x2 flip-flop's clock-to-Q table spans sg13g2_sdfrbp_2's, rows ff-clk2q-*)."""
    from budl import characterize as ch
    cond = ch.conditions(corner)
    kit = ch.kit_library(cond.kit_lib)
    for name in ("sg13g2_inv_1", "sg13g2_a22oi_1", "sg13g2_sdfrbp_1", "sg13g2_sdfbbp_1", "sg13g2_dfrbp_2",
                 "sg13g2_sdfrbp_2", "sg13g2_inv_2", "sg13g2_buf_4", "sg13g2_inv_4"):
        own = {tuple(liberty.index(t, 2)) for pin in kit.get("cell", name).all("pin") for arc in pin.all("timing")
               for t in arc.groups if t.kind == "cell_rise"}
        assert own == {ch.drive_loads(cond, name)}, name
    assert ch.drive_loads(cond, "budl_sdfrbn_2") == ch.drive_loads(cond, "sg13g2_sdfrbp_2")
    assert max(ch.drive_loads(cond, "budl_qmux_1")) * 4 == pytest.approx(max(ch.drive_loads(cond, "budl_qmux_4")))


def test_a_drive_is_the_number_a_name_ends_in():
    assert [liberty.drive(n) for n in ("budl_qmux_2", "sg13g2_a22oi_1", "budl_d3lqmuxin_12")] == [2, 1, 12]
    for name in ("budl_qmux", "qmux_x2", "budl_qmux_2b"):
        with pytest.raises(liberty.LibertyError, match=f"cell {name}: its name does not end in _<drive>"):
            liberty.drive(name)
    with pytest.raises(Exception, match="no sg13g2_inv_3"):
        from budl import characterize as ch
        ch.drive_loads(ch.conditions("typ"), "budl_qmux_3")

"""The Liberty reader behind the re-simulation check (a committed table point
against a fresh simulation, V8, D5) and the committed-Liberty comparison
(liberty.numbers and liberty.compare, V7) on missing, empty, cut-short and
garbled Liberty: each must fail naming the file and line, while the same call
on the committed file passes.  The good input is lib/'s typ Liberty."""
import re
from pathlib import Path

import numpy as np
import pytest

from budl import liberty

COMMITTED = Path(__file__).resolve().parents[2] / "lib" / "budl_typ_1p20V_25C.lib"
CELL = "budl_qmux_1"


def resimulated_table(lib: liberty.Group) -> liberty.Group:
    """The table the re-simulation check reads: the first table of the first
    conditional arc of the cell's output (tests/signoff/test_extracted.py)."""
    cell = lib.get("cell", CELL)
    out = next(p for p in cell.all("pin") if p.attrs.get("direction") == "output")
    timing = next(g for g in out.all("timing") if "when" in g.attrs)
    return next(t for t in timing.groups if t.kind in ("cell_rise", "cell_fall"))


def point(lib: liberty.Group) -> float:
    """What the re-simulation check compares: the table's middle point."""
    table = resimulated_table(lib)
    slews, loads, values = liberty.index(table, 1), liberty.index(table, 2), liberty.table_values(table)
    return values[len(slews) // 2][len(loads) // 2]


def _doctored(tmp_path, edit) -> tuple[Path, int]:
    """Deliberate test bug: a copy of the committed Liberty with the
    re-simulated table's lines edited: edit(lines, first) changes the list in place, first being the
    index of the table's `index_1` line.  Returns the copy and the table's line."""
    text = COMMITTED.read_text()
    line = resimulated_table(liberty.parse(text, str(COMMITTED))).line
    lines = text.splitlines(keepends=True)
    edit(lines, line)
    path = tmp_path / "doctored.lib"
    path.write_text("".join(lines))
    return path, line


def test_committed_table_reads():
    assert point(liberty.read(COMMITTED)) > 0


def _garble_number(lines, first):
    """Deliberate test bug: an x after the first "0." of the table's first values row."""
    lines[first + 3] = lines[first + 3].replace("0.", "0.x", 1)


def _drop_a_value(lines, first):
    """Deliberate test bug: the first value of the table's first values row left out."""
    lines[first + 3] = re.sub(r'"[^,]+, ', '"', lines[first + 3], count=1)


def _drop_a_row(lines, first):
    """Deliberate test bug: the table's second values row left out."""
    del lines[first + 4]


def _empty_row(lines, first):
    """Deliberate test bug: the table's first values row emptied to ""."""
    lines[first + 3] = re.sub(r'"[^"]*"', '""', lines[first + 3], count=1)


def _garble_index(lines, first):
    """Deliberate test bug: the letter O for the first "0" of a "0." in the index_1 line."""
    lines[first] = lines[first].replace("0.", "O.", 1)


def _no_values(lines, first):
    """Deliberate test bug: the table's values group, to its ");", left out."""
    start = first + 2
    end = next(i for i in range(start, len(lines)) if lines[i].strip() == ");")
    del lines[start:end + 1]


@pytest.mark.parametrize("edit, message", [
    (_garble_number, "values holds a word that is no number"),
    (_drop_a_value, r"has rows of \[6, 7\] values"),
    (_drop_a_row, "is 6 x 7, its index is 7 x 7"),
    (_empty_row, "values is empty"),
    (_garble_index, "index_1 holds a word that is no number"),
    (_no_values, "has no values"),
])
def test_unreadable_table_fails_naming_file_and_line(tmp_path, edit, message):
    path, line = _doctored(tmp_path, edit)
    with pytest.raises(liberty.LibertyError, match=rf"{re.escape(str(path))}:{line}: .*{message}"):
        point(liberty.read(path))


# ---------------------------------------------------------------- the committed-Liberty comparison

def test_committed_liberty_equals_itself():
    numbers = liberty.numbers(liberty.read(COMMITTED))
    assert numbers and liberty.compare(numbers, numbers) == []


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match=f"{tmp_path / 'none.lib'}: no such file"):
        liberty.read(tmp_path / "none.lib")


def test_empty_liberty_fails(tmp_path):
    (tmp_path / "empty.lib").write_text("")
    with pytest.raises(liberty.LibertyError, match=f"{tmp_path / 'empty.lib'}: no library group"):
        liberty.read(tmp_path / "empty.lib")


def _first_past_the_middle(start: str) -> tuple[list[str], int]:
    """The committed Liberty's lines, and the index of the first past its middle that starts with `start`."""
    lines = COMMITTED.read_text().splitlines(keepends=True)
    return lines, next(k for k in range(len(lines) // 2, len(lines)) if lines[k].lstrip().startswith(start))


def test_cut_short_liberty_fails_naming_the_line(tmp_path):
    """Deliberate test bug: the file cut after the first cell group opened past its middle
    (a cut inside a quoted table is another error: test_cut_inside_a_table_fails_naming_the_line)."""
    lines, at = _first_past_the_middle("cell (")
    (tmp_path / "cut.lib").write_text("".join(lines[:at + 1]))
    with pytest.raises(liberty.LibertyError, match=rf"cut.lib:\d+: group \w+ \(.*\) is not closed"):
        liberty.read(tmp_path / "cut.lib")


def test_cut_inside_a_table_fails_naming_the_line(tmp_path):
    """Deliberate test bug: the file cut after the opening line of the first values group past its middle."""
    lines, at = _first_past_the_middle("values (")
    (tmp_path / "cut.lib").write_text("".join(lines[:at]) + lines[at][:lines[at].index("(") + 4])
    with pytest.raises(liberty.LibertyError, match=rf"cut.lib:{at + 1}: unclosed '\('"):
        liberty.read(tmp_path / "cut.lib")


def test_garbled_liberty_line_fails_naming_the_line(tmp_path):
    """Deliberate test bug: the colon of the first cell_footprint line left out."""
    lines = COMMITTED.read_text().splitlines(keepends=True)
    at = next(no for no, line in enumerate(lines, 1) if "cell_footprint" in line)
    lines[at - 1] = lines[at - 1].replace(" : ", " ", 1)
    (tmp_path / "garbled.lib").write_text("".join(lines))
    with pytest.raises(liberty.LibertyError, match=rf"garbled.lib:{at}: expected ':' or '\('"):
        liberty.read(tmp_path / "garbled.lib")


@pytest.mark.parametrize("find, replace, message", [
    ("area : ", "area : x", "area holds a word that is no number"),
    ("      capacitance : ", "      capacitance : 1 2 ", "pin capacitance is 3 numbers, not one"),
    ("      value : ", "      valeu : ", "leakage_power has no value"),
])
def test_garbled_number_fails_the_comparison_naming_file_and_line(tmp_path, find, replace, message):
    """Deliberate test bug: the first `find` of the committed Liberty garbled into `replace`."""
    text = COMMITTED.read_text()
    (tmp_path / "garbled.lib").write_text(text.replace(find, replace, 1))
    with pytest.raises(liberty.LibertyError, match=rf"garbled.lib:\d+: .*{message}"):
        liberty.numbers(liberty.read(tmp_path / "garbled.lib"))


def test_two_libraries_without_cells_compare_nothing_and_fail(tmp_path):
    (tmp_path / "bare.lib").write_text("library (bare) {\n  time_unit : \"1ns\";\n}\n")
    bare = liberty.numbers(liberty.read(tmp_path / "bare.lib"))
    assert liberty.compare(bare, bare) == ["nothing to compare: both sides hold no number"]


# ---------------------------------------------------------------- nan and inf, which float() reads

def _nan_first_entry(lines, first):
    """Deliberate test bug: the first number of the table's first row made nan, the others left as they are."""
    lines[first + 3] = re.sub(r'"[^,]+,', '"nan,', lines[first + 3], count=1)


def _inf_last_entry(lines, first):
    """Deliberate test bug: the last number of the table's last row made inf, the others left as they are."""
    last = next(i for i in range(first + 3, len(lines)) if lines[i + 1].strip() == ");")
    lines[last] = re.sub(r', [^,"]+"', ', inf"', lines[last], count=1)


def _nan_table(lines, first):
    """Deliberate test bug: every number of the table made nan."""
    k = first + 3
    while lines[k].strip() != ");":
        lines[k] = re.sub(r"[-+\d.eE]+(?=[,\"])", "nan", lines[k])
        k += 1


@pytest.mark.parametrize("edit, word", [(_nan_first_entry, "nan"), (_inf_last_entry, "inf"), (_nan_table, "nan")],
                         ids=["nan first of many", "inf last of many", "nan table"])
def test_a_table_value_that_is_not_finite_fails_naming_file_and_line(tmp_path, edit, word):
    path, line = _doctored(tmp_path, edit)
    with pytest.raises(liberty.LibertyError, match=rf"{re.escape(str(path))}:{line}: "
                                                   rf"cell_\w+ values holds '{word}', which is not a finite number"):
        liberty.numbers(liberty.read(path))


def test_a_capacitance_of_nan_fails_naming_file_and_line(tmp_path):
    """A pin's fall_capacitance written nan: refused at the pin group's line."""
    lines = COMMITTED.read_text().splitlines(keepends=True)
    at = next(no for no, text in enumerate(lines) if text.lstrip().startswith("fall_capacitance :"))
    pin = next(no for no in range(at, 0, -1) if lines[no].lstrip().startswith("pin ("))
    lines[at] = re.sub(r": .*;", ": nan;", lines[at])
    (tmp_path / "nan.lib").write_text("".join(lines))
    with pytest.raises(liberty.LibertyError, match=rf"nan.lib:{pin + 1}: pin fall_capacitance holds 'nan', "):
        liberty.numbers(liberty.read(tmp_path / "nan.lib"))


def _first_table_key(numbers: dict) -> tuple:
    return next(k for k, v in numbers.items() if k[0] == CELL and np.ndim(v) == 2)


def _spoil_one_entry(numbers: dict) -> tuple[tuple, str]:
    """Deliberate test bug: one entry in the middle of the cell's first table made nan."""
    key = _first_table_key(numbers)
    table = np.array(numbers[key], float)
    at = (table.shape[0] // 2, table.shape[1] // 2)
    table[at] = np.nan
    numbers[key] = table
    return key, f"1 value(s) in the {{side}} not a finite number, the first at {at}"


def _spoil_the_table(numbers: dict) -> tuple[tuple, str]:
    """Deliberate test bug: the cell's first table made nan throughout."""
    key = _first_table_key(numbers)
    numbers[key] = np.full(np.shape(numbers[key]), np.nan)
    return key, f"{numbers[key].size} value(s) in the {{side}} not a finite number, the first at (0, 0)"


def _spoil_a_capacitance(numbers: dict) -> tuple[tuple, str]:
    """Deliberate test bug: one pin's fall_capacitance made inf."""
    key = next(k for k in numbers if k[0] == CELL and k[-1] == "fall_capacitance")
    numbers[key] = np.inf
    return key, "1 value(s) in the {side} not a finite number"


@pytest.mark.parametrize("side", ["first", "second"])
@pytest.mark.parametrize("spoil", [_spoil_one_entry, _spoil_the_table, _spoil_a_capacitance],
                         ids=["nan among good entries", "nan table", "inf capacitance"])
def test_a_number_that_is_not_finite_fails_the_comparison_on_either_side(side, spoil):
    """Against nan every comparison is false, so a nan table would equal any
    table: the comparison names the key and the side that holds it."""
    good = liberty.numbers(liberty.read(COMMITTED))
    spoilt = dict(good)
    key, message = spoil(spoilt)
    problems = liberty.compare(spoilt, good) if side == "first" else liberty.compare(good, spoilt)
    assert problems == [f"{key}: {message.format(side=side)}"]

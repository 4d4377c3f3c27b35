"""Each array's slack in the routed dynamic design: OpenSTA's path groups, one per
array (budl.block_synth.sta_script, group_slacks), read from a real report
(tests/fixtures/sta/routed_dynamic_slow.log)."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from budl import block_synth

FIXTURE = Path(__file__).parents[1] / "fixtures" / "sta" / "routed_dynamic_slow.log"
ARRAYS = block_synth.DESIGNS["dynamic"]
SLACKS = {"d3l": -0.6458, "d3lin": -0.7229, "domino": -0.8619, "exerciser": -0.6291}


def _read(text: str) -> dict[str, float]:
    return block_synth.group_slacks(text, ARRAYS, FIXTURE)


def _with_slack(text: str, array: str, value: str) -> str:
    """The report with one group's worst slack written as value."""
    return re.sub(rf"(group {array}\n(?:.*\n)*?.*\s)-?[0-9.]+( \((?:MET|VIOLATED)\))", rf"\g<1>{value}\2", text, count=1)


def test_each_array_has_its_own_worst_slack():
    assert _read(FIXTURE.read_text()) == SLACKS


def test_the_script_groups_every_array_and_only_with_groups():
    grouped = block_synth.sta_script(Path("n.v"), [Path("a.lib")], "dynamic", groups=ARRAYS)
    assert grouped.count("group_path -name $array") == 1 and "foreach array {d3l d3lin domino exerciser}" in grouped
    assert "-format end" in grouped and grouped.index("-format end") < grouped.index("report_worst_slack")
    plain = block_synth.sta_script(Path("n.v"), [Path("a.lib")], "static")
    assert "group_path" not in plain and "-format end" not in plain


@pytest.mark.parametrize("first, second", [("d3l", "domino"), ("domino", "d3l")])
def test_the_slacks_follow_their_groups_in_either_order(first, second):
    """Two arrays' slacks exchanged: each array keeps the value under its own header."""
    text = FIXTURE.read_text()
    text = _with_slack(_with_slack(text, first, "-0.8619"), second, str(SLACKS[first]))
    read = _read(text)
    assert read[first] == -0.8619 and read[second] == SLACKS[first]


@pytest.mark.parametrize("worst, accepted", [("-0.8619", True), ("-0.8618", False), ("-0.8620", False),
                                             ("-0.6291", False)])
def test_the_designs_worst_must_be_the_least_of_the_arrays(worst, accepted):
    """The worst slack of the design is the least of the groups' (not the greatest, -0.6291;
    not 0.1 ps either side of the least)."""
    text = FIXTURE.read_text().replace("worst slack max -0.8619", f"worst slack max {worst}")
    if accepted:
        assert min(_read(text).values()) == float(worst)
    else:
        with pytest.raises(block_synth.BlockError, match="is not the least of the arrays"):
            _read(text)


@pytest.mark.parametrize("array", ARRAYS)
def test_an_array_with_no_path_is_refused(array):
    text = re.sub(rf"max_delay/setup group {array}\n(?:.*\n)*?.*\((?:MET|VIOLATED)\)\n", "", FIXTURE.read_text(),
                  count=1)
    with pytest.raises(block_synth.BlockError, match=rf"routed_dynamic_slow.log.*no path ends in {array}"):
        _read(text)


def test_a_path_outside_every_array_is_refused():
    text = FIXTURE.read_text().replace("group exerciser", "group asynchronous", 1)
    with pytest.raises(block_synth.BlockError, match="outside every array: asynchronous"):
        _read(text)


@pytest.mark.parametrize("garble", ["(VIOLATED)", "worst slack max -0.8619"])
def test_a_garbled_report_is_refused(garble):
    text = FIXTURE.read_text().replace(garble, "", 1)
    with pytest.raises(block_synth.BlockError, match="routed_dynamic_slow.log"):
        _read(text)


def test_no_report_is_refused():
    with pytest.raises(block_synth.BlockError, match="no path ends in d3l"):
        _read("")

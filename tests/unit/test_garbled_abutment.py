"""The all-with-all abutment array's report reader (budl.abutment.attribute,
V2) on a missing, empty, cut-short or garbled .lyrdb, or one on another
layout: each must fail naming the file (and line where KLayout gives one),
while the same call on a good report passes.  A reader that took such a
report for zero markers would pass the array."""
from pathlib import Path

import pytest

from budl import abutment, checks

GOOD = Path(__file__).resolve().parents[1] / "cases" / "checks" / "abutment_two_markers.lyrdb.xml"
HEIGHT = 3.78
PLACED = [abutment.Placed("budl_a_1", 0.0, 0, False, 2.88, (0.0, 0.0, 2.96, HEIGHT)),
          abutment.Placed("budl_b_1", 2.88, 0, True, 1.92, (2.88, 0.0, 4.8, HEIGHT))]


def _attribute(path: Path) -> list[dict]:
    return abutment.attribute(path, PLACED, 0.005)


def test_good_report_names_both_markers():
    assert _attribute(GOOD) == [{"rule": "M1.b", "cells": ["budl_a_1", "budl_b_1 MY"], "at": [2.975, 1.5]},
                                {"rule": "Gat.a", "cells": ["budl_b_1"], "at": None}]


def test_missing_report_fails(tmp_path):
    with pytest.raises(checks.CheckError, match=f"{tmp_path / 'none.lyrdb'}: no such DRC report"):
        _attribute(tmp_path / "none.lyrdb")


@pytest.mark.parametrize("keep", [0, 7, 12, 17, 19])
def test_cut_short_report_fails_naming_file(tmp_path, keep):
    """Deliberate test bug: the good report cut after `keep` lines: nothing,
    the header, the categories, one of the two items, both items but not the end."""
    path = tmp_path / "cut.lyrdb"
    path.write_text("".join(GOOD.read_text().splitlines(keepends=True)[:keep]))
    with pytest.raises(checks.CheckError, match=f"{path}: not a whole DRC report"):
        _attribute(path)


def test_garbled_marker_fails_naming_the_line(tmp_path):
    """Deliberate test bug: the good report with one marker's box cut off mid-number."""
    path = tmp_path / "garbled.lyrdb"
    path.write_text(GOOD.read_text().replace("box: (0.5,1;0.6,2)", "box: (0.5,1;0."))
    with pytest.raises(checks.CheckError, match=rf"{path}: not a whole DRC report \(.*line 18"):
        _attribute(path)


def test_report_on_another_layout_fails(tmp_path):
    """Deliberate test bug: the good report with its top cell renamed to the DRC array's."""
    path = tmp_path / "other.lyrdb"
    path.write_text(GOOD.read_text().replace("<top-cell>budl_abutment</top-cell>", "<top-cell>budl_drc_array</top-cell>"))
    with pytest.raises(checks.CheckError, match=f"{path}: a report on top cell budl_drc_array, not budl_abutment"):
        _attribute(path)

"""budl.build's choice between the engines' candidates, with the kit's checks
stood in for: the smallest candidate first (on a tie the engine listed
first), LVS and DRC only until one passes, a candidate that fails DRC
replaced by the next in another round, and a DRC marker in no cell fails
the build."""
from pathlib import Path

import klayout.db as db
import pytest

from budl import build, checks


class FakeEngine:
    def __init__(self, name):
        self.NAME = name


FIRST, SECOND = FakeEngine("first"), FakeEngine("second")
CELLS = ["budl_qmux_1", "budl_qmux_2"]


def _plant(monkeypatch, tmp_path, sites, lvs_fails=(), drc_fails=(), outside=0):
    """Deliberate test bug: the engines and the kit's checks stood in for, the
    checks refusing the candidates named in lvs_fails and drc_fails and
    putting `outside` markers in no cell.
    sites: (cell, engine) -> sites of its candidate; lvs_fails, drc_fails:
    the (cell, engine) candidates the kit's checks refuse.  Returns a
    function that reads back the checks run, as (check, cell, engine)
    (written to a file: LVS runs in the worker processes)."""
    record = tmp_path / "ran.txt"
    names = [e.NAME for e in (FIRST, SECOND)]

    def try_engine(engine, cell, tech, folder):
        # Each engine draws on its own datatype, so that the DRC array shows whose candidate it holds.
        gds = build._candidate_gds(folder, engine.NAME, cell.name)
        gds.parent.mkdir(parents=True, exist_ok=True)
        layout = db.Layout()
        top = layout.create_cell(cell.name)
        top.shapes(layout.layer(8, names.index(engine.NAME))).insert(db.DBox(0, 0, 1, 1))
        layout.write(str(gds))
        return build.Candidate(engine.NAME, sites=sites[(cell.name, engine.NAME)], seconds=0.0)

    def run_lvs(gds, cdl, topcell, run_dir):
        engine = Path(gds).parent.name
        with open(record, "a") as out:
            out.write(f"lvs {topcell} {engine}\n")
        match = (topcell, engine) not in lvs_fails
        return checks.LvsResult(match, [] if match else ["planted mismatch"], Path(run_dir), Path(run_dir), 0.0)

    def run_drc(gds, cells, run_dir, processes=None):
        layout = checks.read_layout(gds)
        per_cell, counts = {}, {}
        for cell in cells:
            top = layout.cell(cell)
            engine = next(names[layout.get_info(li).datatype] for li in layout.layer_indexes()
                          if not top.bbox_per_layer(li).empty())
            with open(record, "a") as out:
                out.write(f"drc {cell} {engine}\n")
            if (cell, engine) in drc_fails:
                per_cell[cell] = {"M1.b": 1}
        if outside:
            per_cell[checks.OUTSIDE_CELLS] = {"M1.b": outside}
        for rules in per_cell.values():
            for rule, n in rules.items():
                counts[rule] = counts.get(rule, 0) + n
        return checks.DrcResult(Path(run_dir) / "x.lyrdb", Path(run_dir) / "drc.log", 0.0, counts, per_cell)

    monkeypatch.setattr(build, "ENGINES", (FIRST, SECOND))
    monkeypatch.setattr(build, "_try_engine", try_engine)
    monkeypatch.setattr(checks, "run_lvs", run_lvs)
    monkeypatch.setattr(checks, "run_drc", run_drc)
    return lambda: [tuple(line.split()) for line in record.read_text().splitlines()] if record.exists() else []


def _choices(results):
    return {r.cell: (r.chosen, r.sites) for r in results}


@pytest.mark.parametrize("smaller", ["first", "second"])
def test_the_smaller_candidate_is_checked_and_kept_alone(monkeypatch, tmp_path, smaller):
    """In both orders: the engine with fewer sites is kept, the other is never checked."""
    other = "second" if smaller == "first" else "first"
    sites = {(c, smaller): 8 for c in CELLS} | {(c, other): 9 for c in CELLS}
    ran = _plant(monkeypatch, tmp_path, sites)
    results = build.build_cells(CELLS, tmp_path, jobs=1)
    assert _choices(results) == {c: (smaller, 8) for c in CELLS}
    assert sorted(ran()) == sorted([("lvs", c, smaller) for c in CELLS] + [("drc", c, smaller) for c in CELLS])
    for r in results:
        unchecked = next(c for c in r.candidates if c.engine == other)
        assert unchecked.drc_errors is None and unchecked.lvs_match is None
    assert (tmp_path / "gds" / "budl_qmux_1.gds").is_file()


def test_on_a_tie_the_engine_listed_first_is_kept(monkeypatch, tmp_path):
    ran = _plant(monkeypatch, tmp_path, {(c, e): 8 for c in CELLS for e in ("first", "second")})
    assert _choices(build.build_cells(CELLS, tmp_path, jobs=1)) == {c: ("first", 8) for c in CELLS}
    assert not [k for k in ran() if k[2] == "second"]


def test_a_candidate_refused_by_drc_gives_way_to_the_next(monkeypatch, tmp_path):
    """One cell's smaller candidate fails DRC in round 1: round 2 checks its other one;
    the other cell keeps its first choice."""
    sites = {(c, "first"): 8 for c in CELLS} | {(c, "second"): 9 for c in CELLS}
    ran = _plant(monkeypatch, tmp_path, sites, drc_fails={("budl_qmux_2", "first")})
    results = build.build_cells(CELLS, tmp_path, jobs=1)
    assert _choices(results) == {"budl_qmux_1": ("first", 8), "budl_qmux_2": ("second", 9)}
    refused = next(c for r in results if r.cell == "budl_qmux_2" for c in r.candidates if c.engine == "first")
    assert refused.drc_errors == 1 and not refused.clean
    assert ("lvs", "budl_qmux_2", "second") in ran() and ("drc", "budl_qmux_2", "second") in ran()
    assert ("lvs", "budl_qmux_1", "second") not in ran()


def test_a_candidate_refused_by_lvs_never_reaches_drc(monkeypatch, tmp_path):
    sites = {(c, "first"): 8 for c in CELLS} | {(c, "second"): 9 for c in CELLS}
    ran = _plant(monkeypatch, tmp_path, sites, lvs_fails={("budl_qmux_1", "first")})
    assert _choices(build.build_cells(CELLS, tmp_path, jobs=1))["budl_qmux_1"] == ("second", 9)
    assert ("drc", "budl_qmux_1", "first") not in ran()


def test_every_candidate_refused_fails_the_cell(monkeypatch, tmp_path):
    sites = {(c, e): 8 for c in CELLS for e in ("first", "second")}
    _plant(monkeypatch, tmp_path, sites, drc_fails={("budl_qmux_1", "first"), ("budl_qmux_1", "second")})
    results = build.build_cells(CELLS, tmp_path, jobs=1)
    assert _choices(results) == {"budl_qmux_1": (None, None), "budl_qmux_2": ("first", 8)}
    assert not (tmp_path / "gds" / "budl_qmux_1.gds").exists()


def test_a_drc_marker_in_no_cell_fails_the_build(monkeypatch, tmp_path):
    _plant(monkeypatch, tmp_path, {(c, e): 8 for c in CELLS for e in ("first", "second")}, outside=1)
    with pytest.raises(checks.CheckError, match="in no candidate cell"):
        build.build_cells(CELLS, tmp_path, jobs=1)

"""A *.COLUMNS floorplan record placed as written (budl.place.place_columns): its
columns in its order, each as near its neighbour as the rules allow, and a record
that cannot be placed refused naming its file and line."""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from budl import netlist, place, template
from budl import tech as techmod
from budl.engines import native

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "netlists"
TECH = techmod.load()


def _band():
    f = template.frame(TECH)
    return {"n": round(f.n_top - f.n_bottom, 3), "p": round(f.p_top - f.p_bottom, 3)}


def _record(placement: place.Placement, where: str) -> list[netlist.ColumnSpec]:
    def side(f):
        return None if f is None else netlist.FingerSpec(f.device.rsplit(".", 1)[0], f.left, f.right)
    return [netlist.ColumnSpec(side(c.p), side(c.n), where) for c in placement.columns]


def _sides(placement: place.Placement) -> list:
    return [tuple(None if f is None else (f.device.rsplit(".", 1)[0], f.left, f.gate, f.right) for f in (c.p, c.n))
            for c in placement.columns]


def test_the_small_record_stands_as_written():
    cell = netlist.read(CASES / "good_columns.cdl")
    placed = place.place_columns(cell, TECH, _band())
    assert _sides(placed) == [(("MP0", "VDD", "A", "Y"), ("MN0", "Y", "A", "n1")),
                              (("MP1", "Y", "B", "VDD"), ("MN1", "n1", "B", "VSS"))]
    # Both rows share their middle diffusion: the columns stand no further apart than the rules ask.
    sp = place.Spacing(TECH)
    a, b = placed.columns
    assert b.x - a.x == pytest.approx(max(sp.between(a.p, b.p, True, True), sp.between(a.n, b.n, True, False)))


@pytest.mark.parametrize("name", ["budl_sdfrbn_1", "budl_edfrbn_1"])
def test_the_searchs_own_placement_as_a_record_comes_back_the_same(name):
    """The record of the search's best placement gives that placement: same columns, same x."""
    cell = netlist.read(ROOT / "cells" / name / f"{name}.cdl")
    found = place.place(cell, TECH, _band(), **native.LARGE_PLACEMENT)[0]
    cell.columns = _record(found, f"{cell.path}:1")
    placed = place.place_columns(cell, TECH, _band(), **native.LARGE_PLACEMENT)
    assert _sides(placed) == _sides(found)
    assert [round(c.x, 4) for c in placed.columns] == [round(c.x, 4) for c in found.columns]
    assert placed.width == pytest.approx(found.width)


def test_a_device_in_more_columns_than_it_has_fingers_is_refused():
    cell = netlist.read(CASES / "bad_columns_twice.cdl")
    with pytest.raises(netlist.NetlistError, match=r"bad_columns_twice.cdl:4: \*.COLUMNS: column 2, VDD:MP0:Y/-: "
                                                   "no pMOS finger of MP0 is left to stand in it"):
        place.place_columns(cell, TECH, _band())


def test_a_folded_device_named_once_leaves_a_finger_unplaced():
    """budl_sdfrbn_1's MN15 is two fingers; a record naming it once is refused."""
    cell = netlist.read(ROOT / "cells" / "budl_sdfrbn_1" / "budl_sdfrbn_1.cdl")
    found = place.place(cell, TECH, _band(), **native.LARGE_PLACEMENT)[0]
    record = _record(found, f"{cell.path}:9")
    second = max(k for k, c in enumerate(record) if c.n is not None and c.n.device == "MN15")
    column = record[second]
    if column.p is None:
        del record[second]
    else:
        record[second] = netlist.ColumnSpec(column.p, None, column.where)
    cell.columns = record
    with pytest.raises(netlist.NetlistError, match="budl_sdfrbn_1.cdl:9: .*fingers are left unplaced: MN15.1$"):
        place.place_columns(cell, TECH, _band())


def test_a_column_of_two_devices_that_share_nothing_is_refused():
    """MP1 (gate B; Y, VDD) over MN0 (gate A; Y, n1) share Y: a split column is allowed;
    MP1 over MN1 (gate B) shares its gate; MP0 over MN1 shares neither."""
    cell = netlist.read(CASES / "good_columns.cdl")
    a, b = cell.columns
    cell.columns = [netlist.ColumnSpec(a.p, b.n, a.where), netlist.ColumnSpec(b.p, a.n, b.where)]
    with pytest.raises(netlist.NetlistError, match="good_columns.cdl:4: .*column 1, VDD:MP0:Y/n1:MN1:VSS: its devices "
                                                   "share neither their gate net nor a source/drain net"):
        place.place_columns(cell, TECH, _band())
    cell.columns = [netlist.ColumnSpec(b.p, a.n, a.where), netlist.ColumnSpec(a.p, b.n, b.where)]
    with pytest.raises(netlist.NetlistError, match="column 2, VDD:MP0:Y/n1:MN1:VSS"):
        place.place_columns(cell, TECH, _band())


def test_the_engine_takes_the_record_not_the_search():
    """native._large_placement (the flip-flops' path) gives the record's columns where the
    cell has one; the mirror image of the search's placement stays mirrored."""
    cell = netlist.read(ROOT / "cells" / "budl_sdfrbn_1" / "budl_sdfrbn_1.cdl")
    found = place.place(cell, TECH, _band(), **native.LARGE_PLACEMENT)[0]
    mirrored = [netlist.ColumnSpec(*(None if f is None else netlist.FingerSpec(f.device.rsplit(".", 1)[0], f.right,
                                                                                 f.left) for f in (c.p, c.n)),
                                   f"{cell.path}:9") for c in reversed(found.columns)]
    cell.columns = mirrored
    placed = native._large_placement(cell, TECH, native.METAL1_PLACEMENT)
    assert [(c.p and (c.p.device.rsplit(".", 1)[0], c.p.left, c.p.right),
             c.n and (c.n.device.rsplit(".", 1)[0], c.n.left, c.n.right)) for c in placed.columns] == \
        [(c.p and (c.p.device, c.p.left, c.p.right), c.n and (c.n.device, c.n.left, c.n.right)) for c in mirrored]


def test_a_record_on_a_small_cell_is_named_as_not_used(tmp_path):
    """A cell below LARGE_CELL devices is placed by the search; its build says that the
    record, by file and line, is not used."""
    cell = netlist.read(CASES / "good_columns.cdl")
    result = native.synthesize(cell, TECH, tmp_path / "t_nand2.gds", log=lambda *_: None)
    assert any(n.endswith("good_columns.cdl:4: *.COLUMNS is not used: t_nand2 has fewer than LARGE_CELL devices, "
                          "so its placement is searched") for n in result.notes), result.notes


# Each tried record (in tests/cases/finds/) with the sites it was tried at and the circuit it was
# written for: budl_sdfrbn_1's as it was before each latch got its own c1 (its record with local
# phases routes, cells/budl_sdfrbn_1), budl_edfrbn_1's own; the others carry their own variant of
# the cell's circuit (their headers say which).
FINDS = ROOT / "tests" / "cases" / "finds"
TRIED = {"budl_sdfrbn_1_columns.cdl": (38, ROOT / "tests" / "cases" / "flipflops" / "sdfrbn_one_c1.cdl"),
         "budl_edfrbn_1_columns.cdl": (38, ROOT / "cells" / "budl_edfrbn_1" / "budl_edfrbn_1.cdl"),
         "budl_edfrbn_1_local_c1.cdl": (38, None), "budl_sdfsbn_1_columns.cdl": (41, None),
         "budl_sedfrbn_1_columns.cdl": (43, None), "budl_edfrbn_2_columns.cdl": (43, None),
         "budl_sdfbbn_1_columns.cdl": (36, None)}


@pytest.mark.parametrize("name", sorted(TRIED))
def test_the_tried_records_place_within_their_sites(name):
    """The floorplans of rows find-ff-metal1-clock-crossing and find-ff-metal1-set-and-enable
    place, spread and opened by their *.METAL1 records, within the sites they were tried at,
    with every device of the circuit they were written for."""
    sites, circuit = TRIED[name]
    case = netlist.read(FINDS / name)
    if circuit is not None:
        own = netlist.read(circuit)
        assert [(d.name, d.d, d.g, d.s, d.w, d.l) for d in case.devices] == \
            [(d.name, d.d, d.g, d.s, d.w, d.l) for d in own.devices]
    base = native._large_placement(case, TECH, native.METAL1_PLACEMENT)
    spread_sites, openings = case.metal1
    placed = native._opened(base, spread_sites, openings, TECH)
    assert math.ceil(round(placed.width, 3) / template.frame(TECH).site - 1e-9) == sites


def test_a_column_after_every_finger_is_placed_is_refused():
    """The record's last column names MP0 again once every finger stands: refused, not
    left out of the placement."""
    cell = netlist.read(CASES / "bad_columns_extra.cdl")
    with pytest.raises(netlist.NetlistError, match=r"bad_columns_extra.cdl:5: \*.COLUMNS: column 3, VDD:MP0:Y/-: "
                                                   "no pMOS finger of MP0 is left to stand in it"):
        place.place_columns(cell, TECH, _band())

"""The CDL reader: good cells read, bad ones fail with file and line."""
from pathlib import Path

import pytest

from budl import netlist

CASES = Path(__file__).resolve().parent.parent / "cases" / "netlists"
CELLS = Path(__file__).resolve().parents[2] / "cells"


@pytest.mark.parametrize("cdl", sorted(CELLS.glob("*/*.cdl")), ids=lambda p: p.stem)
def test_every_library_cell_reads(cdl):
    cell = netlist.read(cdl)
    assert cell.name == cdl.stem
    assert cell.outputs and cell.inputs


@pytest.mark.parametrize("case, line, words", [
    ("bad_model.cdl", 3, "unknown device model 'sg13_hv_nmos'"),
    ("bad_width.cdl", 3, "below the kit minimum"),
    ("bad_length.cdl", 3, "length 0.100u is below the kit minimum"),
    ("bad_card.cdl", 3, "M card needs drain gate source bulk model"),
    ("bad_floating_gate.cdl", 3, "gate of MN0 is floating"),
    ("bad_dangling_net.cdl", 3, "net stray of MN0 connects nothing else"),
    ("bad_resistor.cdl", 3, "only M device cards are allowed"),
    ("bad_no_ends.cdl", 1, "has no .ENDS"),
    ("bad_spread.cdl", 3, "*.SPREAD takes one whole number of sites"),
    ("bad_metal1.cdl", 3, "*.METAL1 takes whole numbers"),
    ("bad_choice_key.cdl", 3, "the key '0123456789ABCDEF' is not 16 hex digits"),
    ("bad_choice_item.cdl", 3, "malformed item 'Y' (expected NET=ROUTE"),
    ("bad_choice_sweep.cdl", 3, "the sweep 'seven' is not a whole number"),
    ("bad_choice_short.cdl", 3, "*.CHOICE takes a sweep, a key of 16 hex digits and NET=ROUTE items"),
    ("bad_choice_net.cdl", 3, "*.CHOICE names Z, not a signal net of t_inv"),
    ("bad_choice_twice.cdl", 4, "second *.CHOICE of sweep 7 (the first is "),
    ("bad_choice_same_net.cdl", 3, "*.CHOICE names 'A' twice"),
    ("bad_columns_token.cdl", 4, "column 'VDD:MP0:Y|Y:MN0:n1' is not PMOS/NMOS"),
    ("bad_columns_side.cdl", 4, "'VDD:MP0' of column 'VDD:MP0/Y:MN0:n1' is not left:DEVICE:right or -"),
    ("bad_columns_device.cdl", 4, "names MP9, not a device of t_nand2"),
    ("bad_columns_kind.cdl", 4, "has MN0, a nMOS, on its pMOS side"),
    ("bad_columns_nets.cdl", 4, "MP0's diffusions are VDD and Y, not VDD and n1"),
    ("bad_columns_missing.cdl", 4, "*.COLUMNS leaves out MP0"),
    ("bad_columns_empty.cdl", 4, "*.COLUMNS names no column"),
    ("bad_columns_both_empty.cdl", 4, "column '-/-' is not PMOS/NMOS"),
    ("bad_columns_outside.cdl", 2, "*.COLUMNS outside a .SUBCKT"),
])
def test_bad_netlist_names_file_and_line(case, line, words):
    with pytest.raises(netlist.NetlistError) as err:
        netlist.read(CASES / case)
    assert f"{case}:{line}:" in str(err.value)
    assert words in str(err.value)


def test_folded_widths_add_up():
    cell = netlist.read(CELLS / "budl_qmux_4" / "budl_qmux_4.cdl")
    inverter_n = next(d for d in cell.devices if d.name == "MN4")
    assert inverter_n.fingers == 4 and abs(inverter_n.w - 2.96) < 1e-9


def test_spread_hint_is_read():
    assert netlist.read(CASES / "good_spread.cdl").spread == 8
    assert netlist.read(CASES / "good_inv.cdl").spread is None


def test_metal1_record_is_read():
    assert netlist.read(CASES / "good_metal1.cdl").metal1 == (6, (31, 0, 31))
    assert netlist.read(CASES / "good_inv.cdl").metal1 is None


def test_columns_record_is_read_over_its_lines():
    cell = netlist.read(CASES / "good_columns.cdl")
    assert [c.text() for c in cell.columns] == ["VDD:MP0:Y/Y:MN0:n1", "Y:MP1:VDD/n1:MN1:VSS"]
    assert cell.columns[1].where.endswith("good_columns.cdl:5") and cell.columns[1].p.device == "MP1"
    assert netlist.read(CASES / "good_inv.cdl").columns == []


def test_choice_records_are_read():
    choices = netlist.read(CASES / "good_choice.cdl").choices
    assert sorted(choices) == [7, 15]
    assert choices[15].key == "fedcba9876543210" and choices[15].routes == {"Y": 1, "A": 3}
    assert choices[15].where.endswith("good_choice.cdl:5")
    assert choices[7].line() == "*.CHOICE 7 0123456789abcdef A=0 Y=2"
    assert netlist.read(CASES / "good_inv.cdl").choices == {}

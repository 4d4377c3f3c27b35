"""Slow tests: the kit's DRC and LVS decks, Magic and klayout-pex, run through budl.checks
and budl.extract on kit cells (read from the kit at run time) and on faulty
run-time copies of them.  Each check is shown to pass and to fail."""
import re

import klayout.db as db
import pytest

from budl import abutment, checks, extract, netlist, spice
from budl import tech as techmod

KIT_GDS = techmod.kit_path(*checks.KIT_GDS)
KIT_CDL = techmod.kit_path(*checks.KIT_CDL)
CELL = "sg13g2_a22oi_1"


def _kit_subckt(name: str) -> str:
    text = KIT_CDL.read_text()
    match = re.search(rf"^\.SUBCKT {name} .*?^\.ENDS\s*$", text, re.M | re.S | re.I)
    assert match, f"{KIT_CDL}: no subckt {name}"
    return match.group(0) + "\n"


def _move_m1_box_left(layout, cell):
    """Deliberate test bug: the A2 input's Metal1 box (under its label)
    pushed 60 nm left, towards its neighbours: its gaps of 180 nm and 190 nm
    become 120 nm and 130 nm, under M1.b (180 nm)."""
    metal1 = layout.layer(*techmod.load().layer("Metal1"))
    box = db.Box(2270, 1330, 2720, 2070)
    shape = next(s for s in cell.shapes(metal1).each() if s.is_box() and s.box == box)
    shape.box = box.moved(-60, 0)


def test_kit_cell_passes_kit_drc(tmp_path):
    result = checks.run_drc(KIT_GDS, CELL, tmp_path)
    print(f"DRC single cell: {result.seconds:.1f} s")
    assert result.lyrdb.is_file()
    assert result.counts == {}, result.counts
    assert result.ok


def test_drc_of_many_cells_in_one_run_maps_violations_back(tmp_path):
    layout = checks.kit_layout()
    _move_m1_box_left(layout, layout.cell(CELL))
    layout.cell(CELL).name = "bad_a22oi"
    options = db.SaveLayoutOptions()
    options.clear_cells()
    for name in ("sg13g2_inv_1", "bad_a22oi", "sg13g2_nand2_1"):
        options.add_cell(layout.cell(name).cell_index())
    gds = tmp_path / "cells.gds"
    layout.write(str(gds), options)

    result = checks.run_drc(gds, ["sg13g2_inv_1", "bad_a22oi", "sg13g2_nand2_1"], tmp_path / "drc")
    print(f"DRC three cells: {result.seconds:.1f} s")
    assert result.errors("bad_a22oi").get("M1.b", 0) > 0, result.per_cell
    assert result.errors("sg13g2_inv_1") == {} and result.errors("sg13g2_nand2_1") == {}
    assert checks.OUTSIDE_CELLS not in result.per_cell
    assert not result.ok

    # Magic agrees on both.
    assert any("M1.b" in rule for rule in checks.magic_drc(gds, "bad_a22oi", tmp_path / "magic_bad"))
    assert checks.magic_drc(gds, "sg13g2_nand2_1", tmp_path / "magic_good") == {}


def test_abutment_with_kit_cells_is_clean(kit_copy, tmp_path):
    """The kit's nand2_1 under a library name, through the all-with-all array: clean."""
    gds = kit_copy("sg13g2_nand2_1", "budl_nand2_copy")
    result = abutment.run(gds, ["budl_nand2_copy"], tmp_path / "abut")
    print(f"DRC all-with-all array of one cell: {result.drc_seconds:.1f} s")
    assert result.markers == 0, result.pairs


@pytest.mark.long
def test_abutment_catches_drawing_outside_the_frame(kit_copy, tmp_path):
    """inv_1 with its prBoundary cut from 3 sites to 2: alone it is clean,
    abutted its output Metal1 comes within M1.b of the next cell."""
    def shrink_frame(layout, cell):
        """Deliberate test bug: the cell's 3-site prBoundary replaced by one of
        2 sites (0.96 um), so that its drawing runs a site past the frame."""
        frame = layout.layer(*techmod.load().layer("prBoundary.boundary"))
        cell.shapes(frame).clear()
        cell.shapes(frame).insert(db.DBox(0, 0, 0.96, 3.78))
    gds = kit_copy("sg13g2_inv_1", "budl_inv_narrow", shrink_frame)
    result = abutment.run(gds, ["budl_inv_narrow"], tmp_path / "abut")
    assert result.rules.get("M1.b", 0) > 0, result.rules
    # The markers name the narrow inverter (a few land in a shipped neighbour's own context).
    named = sum(n for pair, n in result.pairs.items() if "budl_inv_narrow" in pair)
    assert named > result.markers * 0.9, result.pairs


def test_kit_cell_matches_its_kit_cdl(tmp_path):
    result = checks.run_lvs(KIT_GDS, KIT_CDL, CELL, tmp_path)
    print(f"LVS: {result.seconds:.1f} s")
    assert result.match, result.reasons
    assert result.reasons == []


def test_lvs_catches_inputs_swapped_on_two_transistors(tmp_path):
    """Deliberate test bug: B1 and A2 swapped on the NMOS gates only (MN1 and
    MN3 of the kit's CDL): a different function."""
    lines = _kit_subckt(CELL).splitlines()
    swap = {"A2": "B1", "B1": "A2"}
    wrong = [" ".join(swap.get(w, w) for w in line.split()) if line.startswith("MN") else line for line in lines]
    assert wrong != lines
    cdl = tmp_path / "a22oi_swapped.cdl"
    cdl.write_text("\n".join(wrong) + "\n")
    result = checks.run_lvs(KIT_GDS, cdl, CELL, tmp_path / "lvs")
    assert not result.match
    assert any("device" in r or "net" in r for r in result.reasons), result.reasons


def test_lvs_catches_swapped_port_names(tmp_path):
    """Deliberate test bug: B1 and B2 renamed throughout the kit's CDL: same
    circuit, wrong ports."""
    text = _kit_subckt(CELL)
    cdl = tmp_path / "a22oi_ports.cdl"
    cdl.write_text(re.sub(r"\bB[12]\b", lambda m: {"B1": "B2", "B2": "B1"}[m.group(0)], text))
    result = checks.run_lvs(KIT_GDS, cdl, CELL, tmp_path / "lvs")
    assert not result.match
    assert any("layout port B1" in r for r in result.reasons), result.reasons


def test_lvs_catches_a_missing_port_label(kit_copy, tmp_path):
    def drop_b1_label(layout, cell):
        """Deliberate test bug: every text B1 of the cell erased, on any layer."""
        for index in layout.layer_indexes():
            for shape in list(cell.shapes(index).each()):
                if shape.is_text() and shape.text_string == "B1":
                    cell.shapes(index).erase(shape)
    gds = kit_copy(CELL, CELL, drop_b1_label)
    result = checks.run_lvs(gds, KIT_CDL, CELL, tmp_path / "lvs")
    assert not result.match
    assert any("port B1 has no layout pin" in r for r in result.reasons), result.reasons


def test_magic_extraction_of_a_kit_cell(extraction_cache):
    result = extract.extract_cached(KIT_GDS, CELL, extraction_cache)
    print(f"Magic extraction: {result.seconds:.2f} s")
    assert sorted(result.ports) == sorted(["Y", "A1", "A2", "B1", "B2", "VDD", "VSS"])
    text = result.spice.read_text()
    assert len(re.findall(r"^X\S* .* sg13_lv_[np]mos ", text, re.M)) == 8
    assert re.search(r"^C\d+ ", text, re.M), "no parasitic capacitance extracted"


def _extracted(spice_file) -> tuple[list[tuple[str, float, float]], dict[str, float]]:
    """(model, w um, l um) of each transistor, sorted, and the capacitance in fF on each net."""
    devices, caps = [], {}
    for no, line in spice.logical_lines(spice_file.read_text()):
        words, where = line.split(), f"{spice_file}:{no}"
        if len(words) > 5 and words[0][0] in "Xx" and words[5].startswith("sg13_lv_"):
            params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
            w, l = (round(netlist.number(params[k], where) * 1e6, 3) for k in ("w", "l"))
            devices.append((words[5], w, l))
        elif len(words) >= 4 and words[0][0] in "Cc":
            for net in words[1:3]:
                caps[net] = caps.get(net, 0.0) + netlist.number(words[3], where) * 1e15
    return sorted(devices), caps


def test_kpex_extraction(extraction_cache, tmp_path):
    """klayout-pex 2.5D (build/kpex-venv, `make kpex`) against Magic on the same kit cell:
    the same transistors, capacitance on every port, and the output's total within a
    factor of two of Magic's (measured: 0.49 fF against 0.79 fF)."""
    kpex = extract.extract(KIT_GDS, CELL, tmp_path / "kpex", engine="kpex")
    print(f"kpex extraction: {kpex.seconds:.2f} s")
    magic = extract.extract_cached(KIT_GDS, CELL, extraction_cache)
    assert sorted(kpex.ports) == sorted(["Y", "A1", "A2", "B1", "B2", "VDD", "VSS"])
    kpex_devices, kpex_caps = _extracted(kpex.spice)
    magic_devices, magic_caps = _extracted(magic.spice)
    assert len(kpex_devices) == 8 and kpex_devices == magic_devices, (kpex_devices, magic_devices)
    assert all(kpex_caps.get(port, 0.0) > 0 for port in kpex.ports), kpex_caps
    assert 0.5 < kpex_caps["Y"] / magic_caps["Y"] < 2, (kpex_caps["Y"], magic_caps["Y"])

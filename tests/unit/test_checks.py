"""Fast tests of budl.checks and budl.extract: report parsing, the XOR and the
DRC array.  No DRC or LVS run here (see tests/signoff/)."""
import os
import types
from pathlib import Path

import klayout.db as db
import pytest

from budl import checks, extract

CASES = Path(__file__).resolve().parents[1] / "cases" / "checks"
HEIGHT = 3.78


def test_count_violations_per_rule_and_per_cell():
    placed = {"cell_a": db.DBox(0, 0, 3, HEIGHT), "cell_b": db.DBox(38, 0, 41, HEIGHT)}
    members = {"cell_a": {"cell_a", "via_a"}, "cell_b": {"cell_b"}}
    counts, per_cell = checks.count_violations(CASES / "drc_two_cells.lyrdb.xml", placed, members)
    assert counts == {"M1.b": 3, "Gat.a": 1}
    assert per_cell == {"cell_a": {"M1.b": 2}, "cell_b": {"Gat.a": 1}, checks.OUTSIDE_CELLS: {"M1.b": 1}}


def test_judge_lvs_needs_log_and_xref():
    match_log = (CASES / "lvs_match.log").read_text()
    mismatch_log = (CASES / "lvs_mismatch.log").read_text()
    assert checks.judge_lvs(match_log, []) == (True, [])
    ok, reasons = checks.judge_lvs(mismatch_log, [])
    assert not ok and "Congratulations" in reasons[0]
    ok, reasons = checks.judge_lvs(match_log, ["circuit x: NoMatch"])
    assert not ok and reasons[-1] == "circuit x: NoMatch"
    assert not checks.judge_lvs(mismatch_log, ["circuit x: NoMatch"])[0]


def test_subckt_ports_follow_continuation_lines():
    assert extract.subckt_ports(CASES / "extracted_two_lines.spice", "budl_test_1") == ["Y", "A", "B", "VDD", "VSS"]
    with pytest.raises(extract.ExtractError, match="no .subckt missing"):
        extract.subckt_ports(CASES / "extracted_two_lines.spice", "missing")


def test_unknown_extraction_engine_is_refused(tmp_path):
    with pytest.raises(extract.ExtractError, match="unknown extraction engine"):
        extract.extract(tmp_path / "x.gds", "x", tmp_path, engine="calibre")


def test_missing_kpex_is_a_clear_error(kit_copy, tmp_path, monkeypatch):
    """Where klayout-pex is nowhere (its venv, $BUDL_KPEX, PATH), the error says how to install it."""
    monkeypatch.delenv("BUDL_KPEX", raising=False)
    monkeypatch.setattr(extract, "KPEX_VENV", tmp_path / "no-kpex-venv")
    monkeypatch.setenv("PATH", str(tmp_path))
    gds = kit_copy("sg13g2_inv_1", "sg13g2_inv_1")
    with pytest.raises(extract.ExtractError, match="klayout-pex is not installed") as error:
        extract.extract(gds, "sg13g2_inv_1", tmp_path / "kpex", engine="kpex")
    assert "make kpex" in str(error.value)


def test_xor_finds_a_renamed_kit_cell(kit_copy):
    gds = kit_copy("sg13g2_nand2_1", "budl_nand2_1")
    assert checks.xor_against_kit(gds, "budl_nand2_1") == ["sg13g2_nand2_1"]


def test_xor_finds_a_mirrored_kit_cell(kit_copy):
    def flip(layout, cell):
        """Deliberate test bug: the kit cell mirrored about its vertical axis, in its frame."""
        width = round(checks.boundary(cell).width() / layout.dbu)
        cell.transform(db.ICplxTrans(1, 180, True, width, 0))   # x -> width - x
    gds = kit_copy("sg13g2_nand2_1", "budl_nand2_1", flip)
    assert "sg13g2_nand2_1" in checks.xor_against_kit(gds, "budl_nand2_1")


def test_xor_passes_a_cell_that_differs(kit_copy):
    def move_input(layout, cell):
        """Deliberate test bug: the cell's first Metal1 box moved 10 nm up, so that it equals no kit cell."""
        shape = next(s for s in cell.shapes(layout.layer(8, 0)).each() if s.is_box())
        shape.box = shape.box.moved(0, 10)
    gds = kit_copy("sg13g2_nand2_1", "budl_nand2_1", move_input)
    assert checks.xor_against_kit(gds, "budl_nand2_1") == []


def test_drc_array_keeps_cells_apart(tmp_path):
    layout = checks.kit_layout()
    gds = tmp_path / "two.gds"
    options = db.SaveLayoutOptions()
    options.clear_cells()
    for name in ("sg13g2_inv_1", "sg13g2_a22oi_1"):
        options.add_cell(layout.cell(name).cell_index())
    layout.write(str(gds), options)
    boxes = checks.drc_array(gds, ["sg13g2_inv_1", "sg13g2_a22oi_1"], tmp_path / "array.gds")
    assert list(boxes) == ["sg13g2_inv_1", "sg13g2_a22oi_1"]
    # Farther apart than the latch-up tie distance, so no cell borrows a neighbour's tie.
    assert boxes["sg13g2_a22oi_1"].left - boxes["sg13g2_inv_1"].right > 20.0
    array = checks.read_layout(tmp_path / "array.gds")
    assert array.cell(checks.DRC_ARRAY_TOP).dbbox().width() == pytest.approx(
        boxes["sg13g2_a22oi_1"].right - boxes["sg13g2_inv_1"].left)


MAGIC_RULE = "Metal1 spacing < 0.18um (M1.b)"


def _magic_exiting(exit_code: int, tmp_path: Path, monkeypatch) -> None:
    """Deliberate test bug: a stand-in `magic`, first on PATH, that prints
    what budl's script asks for (both markers and two boxes of one rule) and
    then exits with exit_code, as Magic would on crashing after its report."""
    folder = tmp_path / "bin"
    folder.mkdir()
    magic = folder / "magic"
    magic.write_text("#!/bin/sh\n"
                     f"printf 'BUDL_DRC_BEGIN\\n2\\t{MAGIC_RULE}\\nBUDL_DRC_END\\n'\n"
                     f"exit {exit_code}\n")
    magic.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_magic_drc_reads_the_report_of_a_clean_exit(tmp_path, monkeypatch):
    _magic_exiting(0, tmp_path, monkeypatch)
    assert checks.magic_drc(tmp_path / "x.gds", "x", tmp_path / "run") == {MAGIC_RULE: 2}


def test_magic_drc_fails_a_non_zero_exit_after_a_whole_report(tmp_path, monkeypatch):
    _magic_exiting(1, tmp_path, monkeypatch)
    with pytest.raises(checks.CheckError, match="exited with 1") as error:
        checks.magic_drc(tmp_path / "x.gds", "x", tmp_path / "run")
    assert str(tmp_path / "run" / "magic_drc.log") in str(error.value)


def test_kit_drc_runs_on_one_thread(tmp_path):
    """KLayout 0.30.8's threaded maximal deck crashes now and then (signal 11):
    every kit DRC run is on one thread (run_drc.py's --density_thr sets all decks')."""
    cmd = checks.drc_command(tmp_path / "x.gds", "x", tmp_path)
    assert "--density_thr=1" in cmd and "--no_density" in cmd
    assert not [arg for arg in cmd if arg.startswith("--density_thr=") and arg != "--density_thr=1"]


def test_kit_drc_runs_one_process_unless_asked(tmp_path):
    """run_drc.py's --mp runs each rule table as a process of its own: only for a large
    layout (the abutment array), with the cores this process may use (CI has 2), never 1
    (with 1 the script ignores --run_dir)."""
    assert not [a for a in checks.drc_command(tmp_path / "x.gds", "x", tmp_path) if a.startswith("--mp")]
    cores = len(os.sched_getaffinity(0))
    assert checks.drc_workers() == max(2, cores)
    assert f"--mp={checks.drc_workers()}" in checks.drc_command(tmp_path / "x.gds", "x", tmp_path,
                                                                 checks.drc_workers())


def _flipflops(*q_n_used: bool) -> tuple[db.Netlist, db.Circuit]:
    """A schematic: circuit ff (ports Q, Q_N) placed once per entry; where an
    entry is True, that instance's Q_N drives an inverter's input.  The
    netlist is returned too: its circuits live only as long as it does."""
    netlist = db.Netlist()
    ff, top, inv = db.Circuit(), db.Circuit(), db.Circuit()
    ff.name, top.name, inv.name = "FF", "TOP", "INV"
    for circuit in (ff, top, inv):
        netlist.add(circuit)
    for name in ("Q", "Q_N"):
        ff.create_pin(name)
    inv.create_pin("A")
    for k, used in enumerate(q_n_used):
        x = top.create_subcircuit(ff, f"X{k}")
        for pin in ff.each_pin():
            net = top.create_net(f"{pin.name()}{k}")
            x.connect_pin(pin.id(), net)
        if used:
            top.create_subcircuit(inv, f"I{k}").connect_pin(0, top.net_by_name(f"Q_N{k}"))
    return netlist, ff


@pytest.mark.parametrize("used, open_", [((False,), True), ((False, False, False), True),
                                          ((True, False, False), False), ((False, False, True), False)],
                         ids=["one instance", "every instance open", "first used", "last used"])
def test_open_pin_is_open_only_if_every_instance_leaves_it(used, open_):
    """A cell pin with no layout partner (an unused output) is accepted only
    when no instance of the schematic connects it: one instance that does,
    first or last among open ones, makes it a pin that needs its partner."""
    netlist, ff = _flipflops(*used)
    q_n = next(p for p in ff.each_pin() if p.name() == "Q_N")
    assert checks.open_everywhere(ff, q_n) is open_


def test_a_circuit_no_instance_uses_has_no_open_pin():
    """The top circuit (no instance of it) needs a partner for every port."""
    netlist, _ = _flipflops(False)
    top = netlist.circuit_by_name("TOP")
    top.create_pin("P")
    assert not checks.open_everywhere(top, next(top.each_pin()))


def _cell_and_top() -> tuple[db.Netlist, db.DeviceClass, db.Circuit, db.Circuit]:
    """An empty netlist with a MOS class NMOS and two empty circuits, CELL and TOP."""
    netlist = db.Netlist()
    mos = db.DeviceClassMOS3Transistor()
    mos.name = "NMOS"
    netlist.add(mos)
    cell, top = db.Circuit(), db.Circuit()
    cell.name, top.name = "CELL", "TOP"
    netlist.add(cell)
    netlist.add(top)
    return netlist, mos, cell, top


def _net_on(*things: str) -> tuple[db.Netlist, db.Net]:
    """A net of circuit TOP with each of `things` on it: "subcircuit pin" (a
    pin of its own instance of circuit CELL), "terminal" (a MOS's gate) or
    "pin" (a port of TOP).  The netlist is returned too: its nets live only
    as long as it does."""
    netlist, mos, cell, top = _cell_and_top()
    cell.create_pin("A")
    net = top.create_net("N")
    for k, thing in enumerate(things):
        if thing == "subcircuit pin":
            top.create_subcircuit(cell, f"X{k}").connect_pin(0, net)
        elif thing == "terminal":
            top.create_device(mos, f"M{k}").connect_terminal("G", net)
        else:
            top.connect_pin(top.create_pin(f"P{k}"), net)
    return netlist, net


@pytest.mark.parametrize("things, open_", [
    (("subcircuit pin",), True), ((), False), (("subcircuit pin", "subcircuit pin"), False),
    (("subcircuit pin", "terminal"), False), (("terminal", "subcircuit pin"), False),
    (("subcircuit pin", "pin"), False), (("terminal",), False), (("pin",), False)],
    ids=lambda v: "+".join(v) or "nothing" if isinstance(v, tuple) else None)
def test_only_a_net_on_one_subcircuit_pin_alone_is_open(things, open_):
    """The cross-reference may leave out a net on one subcircuit pin and
    nothing else; a net with anything more on it, or on no subcircuit pin,
    must be listed."""
    netlist, net = _net_on(*things)
    assert checks._connections(net) == len(things)
    assert checks._open_net(net) is open_


def _unused_output(output_is_a_pin: bool) -> db.Netlist:
    """CELL, an nMOS with ports A (gate), VSS (source) and, where
    output_is_a_pin, Y (drain), placed once in TOP whose ports are A and VSS:
    an output no one uses, as a schematic has it (a port) and as an
    extraction has it (no pin, the net reaches no parent)."""
    netlist, mos, cell, top = _cell_and_top()
    device = cell.create_device(mos, "M1")
    for terminal, name in (("G", "A"), ("S", "VSS"), ("D", "Y")):
        net = cell.create_net(name)
        device.connect_terminal(terminal, net)
        if name != "Y" or output_is_a_pin:
            cell.connect_pin(cell.create_pin(name), net)
    x = top.create_subcircuit(cell, "X1")
    for pin in cell.each_pin():
        net = top.create_net(f"N{pin.name()}")
        x.connect_pin(pin.id(), net)
        if pin.name() != "Y":
            top.connect_pin(top.create_pin(pin.name()), net)
    return netlist


def test_the_unused_outputs_open_net_is_the_one_the_compare_leaves_out():
    """KLayout's compare leaves the schematic's open net NY out of the
    cross-reference: _unpaired accepts that one, and names it once something
    more is on it (a port of TOP, connected as if after the compare: the
    cross-reference then lacks a net it would have listed)."""
    layout, schematic = _unused_output(False), _unused_output(True)
    xref = db.NetlistCrossReference()
    assert db.NetlistComparer().compare(layout, schematic, xref)
    lvs = types.SimpleNamespace(netlist=lambda: layout, reference=schematic)
    assert checks._unpaired("t.lvsdb", lvs, xref) == []
    top = schematic.circuit_by_name("TOP")
    top.connect_pin(top.create_pin("Y"), top.net_by_name("NY"))
    reasons = checks._unpaired("t.lvsdb", lvs, xref)
    assert any("TOP: 1 of 3 nets are not in the cross-reference (NY)" in r for r in reasons), reasons

"""The routed-netlist and SPEF readers of budl.block_dynamic on small texts."""
from pathlib import Path

import pytest

from budl import block_dynamic as bd

# A routed block's SPEF in OpenRCX's form, cut to three nets.  Written into each test's own
# folder: extraction output is never committed, not even as a test input.
THREE_NETS_SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "sara_block"
*VENDOR "The OpenROAD Project"
*PROGRAM "OpenROAD"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 dyn_clk
*2 array.word\\[3\\]
*3 net7

*PORTS
dyn_clk I

*D_NET *1 0.0125
*CONN
*P dyn_clk I
*I *10:A I *D sg13g2_buf_16
*CAP
1 dyn_clk 0.0061
2 *10:A 0.0064
*RES
1 dyn_clk *10:A 12.5
*END

*D_NET *2 0.0031
*CONN
*I *11:X O *D sg13g2_buf_1
*I *12:In1 I *D budl_qmux_1
*CAP
1 *11:X 0.0015
2 *12:In1 0.0016
*RES
1 *11:X *12:In1 8.2
*END

*D_NET *3 0.00047
*CONN
*I *12:F O *D budl_qmux_1
*I *13:D I *D sg13g2_dfrbpq_1
*CAP
1 *12:F 0.00022
2 *13:D 0.00025
*RES
1 *12:F *13:D 3.1
*END
"""
# The routed nets of a deck (netlist name -> node), each with a *D_NET in THREE_NETS_SPEF.
NODES = {"dyn_clk": "n0", "array.word[3]": "n1", "net7": "n2"}


@pytest.fixture
def spef(tmp_path) -> Path:
    path = tmp_path / "three_nets.spef"
    path.write_text(THREE_NETS_SPEF)
    return path


def test_read_routed_escaped_names_and_assigns(tmp_path):
    v = tmp_path / "b.v"
    v.write_text("module sara_block (dyn_clk);\n input dyn_clk;\n wire \\array.word[3] ;\n"
                 " sg13g2_buf_1 \\array.g[0].b  (.A(dyn_clk),\n    .X(\\array.word[3] ));\n"
                 " sg13g2_fill_1 FILLER_0 ();\n assign a = \\array.word[3] ;\nendmodule\n")
    insts, assigns = bd.read_routed(v)
    buf = next(i for i in insts if i.cell == "sg13g2_buf_1")
    assert buf.name == "array.g[0].b" and buf.pins == {"A": "dyn_clk", "X": "array.word[3]"}
    assert assigns == {"a": "array.word[3]"}


def test_spef_caps_through_the_name_map(tmp_path):
    s = tmp_path / "b.spef"
    s.write_text("*C_UNIT 1 FF\n*NAME_MAP\n*1 array.word\\[3\\]\n*2 dyn_clk\n"
                 "*D_NET *1 2.5\n*CONN\n*END\n*D_NET *2 10\n*END\n")
    caps = bd.read_spef_caps(s)
    assert abs(caps["array.word[3]"] - 2.5e-15) < 1e-20 and abs(caps["dyn_clk"] - 10e-15) < 1e-20


def test_liberty_pin_cap_first_file_with_the_cell(tmp_path):
    a, b = tmp_path / "a.lib", tmp_path / "b.lib"
    a.write_text('library (a) { capacitive_load_unit (1,pf);\n'
                 'cell ("x") { pin ("D") { direction : input; capacitance : 0.002; } } }')
    b.write_text('library (b) { capacitive_load_unit (1,ff);\ncell ("y") { pin (D) { capacitance : 5; } } }')
    assert abs(bd.liberty_pin_cap([a, b], "y", "D") - 5e-15) < 1e-20
    assert abs(bd.liberty_pin_cap([a, b], "x", "D") - 2e-15) < 1e-20


def test_liberty_pin_cap_needs_the_files_unit(tmp_path):
    """A Liberty with no capacitive_load_unit is refused, not read as pF; so is a missing file."""
    a = tmp_path / "a.lib"
    a.write_text('library (a) { cell ("x") { pin ("D") { capacitance : 0.002; } } }')
    with pytest.raises(bd.BlockSpiceError, match=r"a.lib: no capacitive_load_unit line in PF or FF \(found: none\)"):
        bd.liberty_pin_cap([a], "x", "D")
    with pytest.raises(bd.BlockSpiceError, match=r"none.lib: no such Liberty file"):
        bd.liberty_pin_cap([tmp_path / "none.lib", a], "x", "D")


def test_clock_network_follows_buffers_from_the_port():
    """The port's net is looked up as the deck names it, like every other net."""
    ids = {}

    def net_of(name):
        return ids.setdefault(name, f"n{len(ids)}")

    insts = [bd.Instance("input23", "sg13g2_buf_1", {"A": "dyn_clk", "X": "net23"}),
             bd.Instance("tree", "sg13g2_buf_8", {"A": "net23", "X": "net153"}),
             bd.Instance("decode", "sg13g2_buf_1", {"A": "ctrl", "X": "sel"})]
    assert bd.clock_network(insts, net_of, "dyn_clk") == {"input23", "tree"}


def test_every_routed_net_gets_its_spef_capacitance(spef):
    assert bd.wire_caps(NODES, spef) == ["CW_n0 n0 0 1.25e-14", "CW_n1 n1 0 3.1e-15", "CW_n2 n2 0 4.7e-16"]


def _without_net(spef: Path, net: str, out: Path) -> Path:
    """Deliberate test bug: a copy of spef with the *D_NET section of the
    net mapped as `net` (from its *D_NET line to its *END) left out."""
    text = spef.read_text()
    [index] = [line.split()[0] for line in text.splitlines() if line.split()[1:] == [net]]
    start = text.index(f"*D_NET {index} ")
    end = text.index("*END\n", start) + len("*END\n")
    out.write_text(text[:start] + text[end:])
    return out


def test_a_routed_net_without_spef_capacitance_fails_naming_the_spef_and_the_net(spef, tmp_path):
    copy = _without_net(spef, "array.word\\[3\\]", tmp_path / "b.spef")
    assert set(bd.read_spef_caps(copy)) == set(NODES) - {"array.word[3]"}
    with pytest.raises(bd.BlockSpiceError) as error:
        bd.wire_caps(NODES, copy)
    assert str(error.value) == f"{copy}: no *D_NET for 1 net(s) of the routed netlist: array.word[3]"


def test_a_missing_spef_fails_naming_it(tmp_path):
    with pytest.raises(bd.BlockSpiceError, match="none.spef: no such SPEF file"):
        bd.wire_caps(NODES, tmp_path / "none.spef")


def _two_arrays() -> list[bd.Instance]:
    """Two arrays of a dynamic design, a and b, as ORFS names them: each a flip-flop fed from its
    port through an input buffer, with logic after it; clk through a clock buffer to both
    flip-flops; one tie cell that both arrays' logic uses."""
    return [bd.Instance("clkbuf_0_clk", "sg13g2_buf_8", {"A": "clk", "X": "clknet"}),
            bd.Instance("tie", "sg13g2_tielo", {"L_LO": "zero"}),
            bd.Instance("a.data_reg[0].r.ff", "sg13g2_dfrbpq_1", {"CLK": "clknet", "D": "net1", "Q": "a.q"}),
            bd.Instance("input1", "sg13g2_buf_1", {"A": "a_data_in[0]", "X": "net1"}),
            bd.Instance("_1_", "sg13g2_nand2_1", {"A": "a.q", "B": "zero", "Y": "a.n"}),
            bd.Instance("b.data_reg[0].r.ff", "sg13g2_dfrbpq_1", {"CLK": "clknet", "D": "net2", "Q": "b.q"}),
            bd.Instance("input2", "sg13g2_buf_1", {"A": "b_data_in[0]", "X": "net2"}),
            bd.Instance("_2_", "sg13g2_nand2_1", {"A": "b.q", "B": "zero", "Y": "b.n"})]


def test_an_array_is_its_flip_flops_and_what_they_and_its_ports_reach():
    """The shared clock tree and the other array stay out; the shared tie cell comes in, but
    leads no further."""
    flops, others = bd.array_instances(_two_arrays(), lambda n: n, "a")
    assert [f.name for f in flops] == ["a.data_reg[0].r.ff"]
    assert [i.name for i in others] == ["tie", "input1", "_1_"]


def cross_wired(insts: list[bd.Instance], pin: str, net: str) -> list[bd.Instance]:
    """Deliberate test bug: array a's logic (instance _1_) with its pin `pin` moved onto `net`."""
    return [bd.Instance(i.name, i.cell, {**i.pins, pin: net}) if i.name == "_1_" else i for i in insts]


@pytest.mark.parametrize("pin, net, error", [
    ("Y", "net2", r"array a: net net2 reaches b\.data_reg\[0\]\.r\.ff, a flip-flop of another array"),
    ("B", "clk", r"array a: _1_ reaches the shared port net clk"),
], ids=["another array's flip-flop", "a shared port"])
def test_an_array_that_reaches_beyond_itself_is_refused(pin, net, error):
    with pytest.raises(bd.BlockSpiceError, match=error):
        bd.array_instances(cross_wired(_two_arrays(), pin, net), lambda n: n, "a")

"""budl.spice text handling (no ngspice run) and budl.boolexpr."""
import pytest

from budl import boolexpr, spice

CDL = """* test
.SUBCKT t_inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n
+ l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
"""


def test_cdl_to_ngspice_makes_x_cards():
    text = spice.cdl_to_ngspice(CDL, "t_inv", "t.cdl")
    assert spice.subckt_ports(CDL, "t_inv", "t.cdl") == ["Y", "A", "VDD", "VSS"]
    cards = [line.split()[0] for line in text.splitlines() if line[:1] in "MX"]
    assert cards == ["XN0", "XP0"]
    spice.check_deck(text, "t.sp")


def test_check_deck_refuses_missing_l_and_tmax():
    with pytest.raises(spice.SimulationError, match="no l="):
        spice.check_deck("X1 d g s b sg13_lv_nmos w=1u\n", "t.sp")
    with pytest.raises(spice.SimulationError, match=r"t.sp:2: .tran"):
        spice.check_deck("* x\n.tran 1p 10n\n", "t.sp")


def test_parse_measures():
    out = "junk = 3\n  Measurements for Transient Analysis\n\nd1_0 = 1.5e-10 targ= 2e-9 trig= 1e-9\nbad = failed\n"
    assert spice.parse_measures(out) == {"d1_0": 1.5e-10}
    assert spice.measure_names(".measure tran D1_0 trig v(a) val=1\n.meas tran q integ i(v)") == ["d1_0", "q"]


@pytest.mark.parametrize("text,values,expected", [
    ("!((A1*A2)+(B1*B2))", {"A1": 1, "A2": 1, "B1": 0, "B2": 0}, 0),
    ("(Ci1&In1)|(Ci2&In2)", {"Ci1": 0, "In1": 1, "Ci2": 1, "In2": 1}, 1),
    ("A B'", {"A": 1, "B": 0}, 1),
    ("(A^B)", {"A": 1, "B": 1}, 0),
])
def test_boolexpr(text, values, expected):
    f = boolexpr.parse(text)
    assert f.eval(values) == expected
    assert boolexpr.parse(str(f)).eval(values) == expected

"""The hand CDL netlists of the dynamic qmux family read cleanly and have the
structure of Rafati et al. Figs. 5b-8 (specification rows C3a-C6).  No simulator: the logic is
checked with a switch-level model (a node is 1 when on-devices join it to VDD,
0 when they join it to VSS, and keeps its value when they join it to neither);
the keeper is a weak device: it only holds a node no strong device drives.
"""
import itertools
from collections import defaultdict

import pytest

from budl import dynamic, netlist

QMUX_CELLS = sorted(dynamic.PRECHARGE_INPUTS)
ALL_CELLS = QMUX_CELLS + ["budl_d3lif_1"]


def read(cell):
    return netlist.read(dynamic.hand_cdl(cell))


def _reach(devices, levels, rail):
    """Nets joined to `rail` through devices whose gates turn them on."""
    graph = defaultdict(set)
    for dev in devices:
        on = levels.get(dev.g) == (1 if dev.kind == "n" else 0)
        if on:
            graph[dev.d].add(dev.s)
            graph[dev.s].add(dev.d)
    seen, todo = {rail}, [rail]
    while todo:
        for nxt in graph[todo.pop()] - seen:
            seen.add(nxt)
            todo.append(nxt)
    return seen


def settle(cell, inputs, previous, weak=()):
    """Switch-level steady state; returns (levels, nets strongly joined to both rails)."""
    levels = dict(previous, VDD=1, VSS=0, **inputs)
    strong = [d for d in cell.devices if d not in weak]
    for _ in range(len(cell.devices) + 2):
        up, down = _reach(strong, levels, "VDD"), _reach(strong, levels, "VSS")
        weak_up, weak_down = _reach(cell.devices, levels, "VDD"), _reach(cell.devices, levels, "VSS")
        new = dict(levels)
        for net in cell.nets() - {"VDD", "VSS"} - set(inputs):
            if net in up or net in down:
                value = {(True, False): 1, (False, True): 0}.get((net in up, net in down))
            else:
                value = {(True, False): 1, (False, True): 0}.get((net in weak_up, net in weak_down))
            if value is not None:
                new[net] = value
        if new == levels:
            return levels, (up & down) - {"VDD", "VSS"}
        levels = new
    raise AssertionError(f"{cell.name}: no switch-level steady state for {inputs}")


def by_gate(cell, kind, gate):
    return [d for d in cell.devices if d.kind == kind and d.g == gate]


def keepers(cell):
    return [dynamic.keeper_device(cell)]


@pytest.mark.parametrize("cell", ALL_CELLS)
def test_reads_with_kit_conventions(cell):
    c = read(cell)
    assert c.name == cell
    assert c.ports[-2:] == ["VDD", "VSS"]
    assert c.functions, "needs a *.FUNCTION comment"
    assert all(d.l == 0.13 for d in c.devices)
    assert all(d.model in ("sg13_lv_nmos", "sg13_lv_pmos") for d in c.devices)


@pytest.mark.parametrize("cell", QMUX_CELLS)
def test_qmux_is_small_dynamic_with_keeper_and_inverter(cell):
    c = read(cell)
    assert c.outputs == ["F"] and len(c.devices) <= 9
    q = dynamic.find_q(dynamic.load_cell(dynamic.hand_cdl(cell)).subckt_text, "F", cell)
    keeper = keepers(c)
    assert len(keeper) == 1, "one keeper pMOS from VDD to q, gated by F"
    pull_down = [d for d in c.devices if d.kind == "n" and d.g != q]
    weakest_branch = min(d.w / d.l for d in pull_down) / 2  # two in series
    assert keeper[0].w / keeper[0].l < weakest_branch / 2, "keeper must be weak against one branch"


@pytest.mark.parametrize("cell", [c for c in QMUX_CELLS if len(dynamic.PRECHARGE_INPUTS[c]) == 2])
def test_d3l_series_precharge_and_no_footer(cell):
    c = read(cell)
    first, second = dynamic.PRECHARGE_INPUTS[cell]
    q = dynamic.find_q(dynamic.load_cell(dynamic.hand_cdl(cell)).subckt_text, "F", cell)
    (top,), (bottom,) = by_gate(c, "p", first), by_gate(c, "p", second)
    assert {top.d, top.s} - {"VDD"} == {bottom.d, bottom.s} - {q}, "series pMOS sharing the inner node s"
    assert "VDD" in (top.d, top.s) and q in (bottom.d, bottom.s)
    assert "CLK" not in c.ports
    assert len([d for d in c.devices if d.kind == "n"]) == 5  # 2 x 2 pull-down + inverter


def test_domino_has_clocked_precharge_and_footer():
    c = read("budl_dominoqmux_1")
    (pre,), (foot,) = by_gate(c, "p", "CLK"), by_gate(c, "n", "CLK")
    assert "VDD" in (pre.d, pre.s) and "VSS" in (foot.d, foot.s)


def test_interface_gates_both_selects_with_one_clock():
    c = read("budl_d3lif_1")
    assert c.inputs == ["Ci1", "Ci2", "CLK"] and c.outputs == ["Ci1o", "Ci2o"]
    assert len(c.devices) < 12, "shares structure between the two gated selects"
    state = {}
    for ci1, ci2, clk in itertools.product((0, 1), repeat=3):
        state, crowbar = settle(c, {"Ci1": ci1, "Ci2": ci2, "CLK": clk}, state)
        assert not crowbar
        assert (state["Ci1o"], state["Ci2o"]) == (ci1 & clk, ci2 & clk)


@pytest.mark.parametrize("cell", QMUX_CELLS)
def test_qmux_logic_over_precharge_evaluate_cycles(cell):
    """Every precharge state then every evaluate state: F as the function says, never a DC path."""
    c = read(cell)
    dut = dynamic.load_cell(dynamic.hand_cdl(cell))
    pre = list(dut.precharge_inputs)
    for values in itertools.product((0, 1), repeat=len(c.inputs)):
        levels = dict(zip(c.inputs, values))
        precharge = {**levels, **{p: 0 for p in pre}}
        state, crowbar = settle(c, precharge, {}, keepers(c))
        assert not crowbar and state["F"] == 0, f"precharge {precharge}"
        state, crowbar = settle(c, levels, state, keepers(c))
        assert not crowbar, f"{cell}: pull-up and pull-down both conduct at {levels}: {crowbar}"
        assert state["F"] == dut.output_value(levels), f"{cell}: F wrong at {levels}"


def test_a_cell_without_keeper_is_named_with_file_and_line(tmp_path):
    """Deliberate test bug: a copy of budl_d3lqmux_1's hand CDL without its keeper card (MPK)."""
    src = dynamic.hand_cdl("budl_d3lqmux_1").read_text()
    no_keeper = tmp_path / "budl_d3lqmux_1.cdl"
    no_keeper.write_text("\n".join(ln for ln in src.splitlines() if not ln.startswith("MPK")) + "\n")
    with pytest.raises(Exception, match=r"budl_d3lqmux_1\.cdl:\d+: expected one keeper pMOS"):
        dynamic.keeper_device(netlist.read(no_keeper))


def test_crowbar_mark_refuses_the_measured_netlist_as_its_reference(tmp_path):
    """Against itself the ratio is 1 by construction: the mark fails, naming the file."""
    hand = dynamic.hand_cdl("budl_d3lqmux_1")
    with pytest.raises(ValueError, match=f"{hand}: the crowbar mark needs a reference netlist other than"):
        dynamic.crowbar_mark(hand, "tt", tmp_path)

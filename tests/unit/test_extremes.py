"""Worst, least and greatest: each selection that reaches Liberty is fed
unequal values, in both orders, and read back from the written file, so that
a min written for a max, or the first state taken for the worst, fails.

The measurements are made up (no simulator): every state of every arc gets
its own value at each table point, and which state is the worst changes from
point to point."""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from budl import build, characterize, characterize_dynamic, liberty

SLEWS, LOADS = (0.1, 0.5), (0.001, 0.01)
SHAPES = (characterize.Shape((0.0, 1.0), (0.0, 1.0)), characterize.Shape((0.0, 1.0), (1.0, 0.0)))


def _measures(job, rank: int) -> dict[str, float]:
    """One run's measurements: the delay, slew, energy and input charge of
    each load grow with the run's rank among the states, shifted per load
    and slew so that a different state is the worst at each point."""
    if isinstance(job, characterize.LeakageJob):
        return {f"{kind}_{k}": -1e-9 * (k + 1) for k in range(len(job.states()))
                for kind in ("i", "ihi", "dd", "hi", "rise")}
    out = {}
    slew = SLEWS.index(job.slew)
    for k in range(len(job.loads)):
        order = (rank + k + 2 * slew) % 3            # which state is worst moves with the point
        for e in (1, 2):
            out[f"d{e}_{k}"] = (0.05 + 0.01 * order + 0.001 * e) * 1e-9
            out[f"s{e}_{k}"] = (0.04 + 0.01 * order) * 1e-9
            out[f"qdd{e}_{k}"] = -(1.0 + order) * 1e-15
            out[f"qss{e}_{k}"] = (1.0 + order) * 1e-15
        out[f"qin1_{k}"] = (1.0 + order + 0.1 * slew) * 1e-15
        out[f"qin2_{k}"] = -(2.0 + order + 0.1 * slew) * 1e-15
    return out


def _written(tmp_path: Path, reverse: bool, cell: str = "budl_qmux_1") -> tuple[dict, characterize.Conditions]:
    """A cell collected from made-up measurements, jobs in plan order or
    reversed, written to Liberty and read back as numbers; each arc run's
    rank is its state's place among the states of its pin."""
    spec = characterize.budl_cell_spec(build.cdl_path(cell))
    cond = characterize.conditions("typ")
    plan, collect = ((characterize_dynamic.plan_dynamic, characterize_dynamic.collect_dynamic) if spec.dynamic else
                     (characterize.plan_combinational, characterize.collect_combinational))
    jobs = plan(spec, cond, SHAPES, tmp_path, slews=SLEWS, loads=LOADS)
    arcs = [j for j in jobs if isinstance(j, characterize.ArcJob)]
    states = {pin: sorted({j.state for j in arcs if j.pin == pin}) for pin in spec.inputs}
    results = {j: _measures(j, states[j.pin].index(j.state) if j in arcs else 0) for j in jobs}
    jobs = jobs[::-1] if reverse else jobs
    cell_data = collect(spec, cond, jobs, results)
    path = characterize.write_library(tmp_path / "x.lib", "typ", [cell_data], slews=SLEWS, loads=LOADS)
    return liberty.numbers(liberty.read(path)), cond


def _default_is_worst(numbers: dict, cell: str, output: str, tables: tuple[str, ...]) -> int:
    """Every default table of the cell against its states' tables; how many pins had two states or more."""
    checked = 0
    for key, default in numbers.items():
        if len(key) != 5 or key[:2] != (cell, output) or key[3] or key[4] not in tables:
            continue
        _, _, related, _, table = key
        states = [v for k, v in numbers.items() if len(k) == 5 and k[:3] == (cell, output, related) and k[3]
                  and k[4] == table]
        assert states, (related, table)
        assert np.allclose(default, np.max(states, axis=0)), (related, table)
        if len(states) > 1:
            # Unequal inputs: no single state, and not the least, stands for the worst.
            assert not np.allclose(default, np.min(states, axis=0)), (related, table)
            assert all(not np.allclose(default, s) for s in states), (related, table)
            checked += 1
    return checked


@pytest.mark.parametrize("reverse", [False, True], ids=["plan order", "reversed"])
def test_default_arc_is_the_worst_state_at_every_point(tmp_path, reverse):
    numbers, _ = _written(tmp_path, reverse)
    tables = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    assert _default_is_worst(numbers, "budl_qmux_1", "F", tables) == 4 * len(tables)


@pytest.mark.parametrize("reverse", [False, True], ids=["plan order", "reversed"])
def test_dynamic_default_arc_is_the_worst_state_at_every_point(tmp_path, reverse):
    """budl_d3lqmux_1's evaluation and precharge arcs (characterize_dynamic)."""
    numbers, _ = _written(tmp_path, reverse, "budl_d3lqmux_1")
    assert _default_is_worst(numbers, "budl_d3lqmux_1", "F", ("cell_rise", "rise_transition", "cell_fall",
                                                             "fall_transition")) > 0


@pytest.mark.parametrize("reverse", [False, True], ids=["plan order", "reversed"])
def test_capacitance_range_is_least_and_greatest(tmp_path, reverse):
    """rise/fall_capacitance_range over every state, slew and load; the
    capacitance between them (the mean)."""
    _, cond = _written(tmp_path, reverse)
    lib = liberty.read(tmp_path / "x.lib")
    pin = lib.get("cell", "budl_qmux_1").get("pin", "Ci1")
    v = cond.voltage
    rise = [(1.0 + o + 0.1 * s) * 1e-15 / (cond.pct("input_threshold_pct_rise") * v) * 1e12
            for o in range(3) for s in range(2)]
    fall = [(2.0 + o + 0.1 * s) * 1e-15 / ((1 - cond.pct("input_threshold_pct_fall")) * v) * 1e12
            for o in range(3) for s in range(2)]
    for attr, values in (("rise_capacitance_range", rise), ("fall_capacitance_range", fall)):
        low, high = (float(x) for x in pin.complex_attr(attr))
        assert (low, high) == pytest.approx((min(values), max(values)), rel=1e-4), attr
        assert low < high


class _Made(dict):
    """Made-up measurements of one flip-flop run: set keys as given, any other a
    plausible small number (the selections under test read the set ones)."""
    def __missing__(self, key: str) -> float:
        return 1e-12 if key.startswith(("q", "i")) else 0.1e-9


def _flipflop_written(tmp_path: Path, clock_active_worse: bool, reverse: bool) -> liberty.Group:
    """budl_sdfrbn_1 collected from made-up measurements: RESET_B's minimum
    pulse width larger with the clock active or idle, each input's charge
    larger in one clock level than the other; written and read back."""
    from budl import seqliberty, sequential
    cdl = str(build.cdl_path("budl_sdfrbn_1"))
    ff = sequential.flipflop(cdl)
    spec = sequential.cell_spec(ff, cdl, None, 60.0)
    cond = characterize.conditions("typ")
    grid = sequential.templates("typ")
    jobs = sequential.plan(cdl, spec, cond, SHAPES, tmp_path, grid)
    results = {}
    for job in jobs:
        m = _Made()
        if isinstance(job, sequential.CapacitanceJob):
            for k, (pin, clock) in enumerate(job.cases()):
                scale = 1.0 + 0.5 * (clock == clock_active_worse)
                m[f"qrise_{k}"], m[f"qfall_{k}"] = -1e-15 * scale, 1.5e-15 * scale
        elif isinstance(job, sequential.ConstraintJob):
            worse = job.kind == "pulse_async" and job.clock_active == clock_active_worse
            m["value"] = 0.3 if worse else 0.2
        results[job] = m
    jobs = jobs[::-1] if reverse else jobs
    cell = sequential.collect(cdl, spec, cond, grid, jobs, results)
    path = characterize.write_library(tmp_path / "x.lib", "typ", [], slews=SLEWS, loads=LOADS)
    seqliberty.add_flipflops(path, grid, characterize.header("typ"), [cell])
    return liberty.read(path).get("cell", "budl_sdfrbn_1")


@pytest.mark.parametrize("clock_active_worse", [True, False], ids=["clock active worse", "clock idle worse"])
@pytest.mark.parametrize("reverse", [False, True], ids=["plan order", "reversed"])
def test_asynchronous_pulse_width_is_the_worse_clock_level(tmp_path, clock_active_worse, reverse):
    cell = _flipflop_written(tmp_path, clock_active_worse, reverse)
    widths = [t for t in cell.get("pin", "RESET_B").all("timing") if t.attrs.get("timing_type") == "min_pulse_width"]
    assert len(widths) == 1
    tables = [g for g in widths[0].groups if g.complex_attr("values") is not None]
    assert tables and all(np.allclose(liberty.table_values(g), 0.3) for g in tables)


@pytest.mark.parametrize("clock_active_worse", [True, False], ids=["clock high larger", "clock low larger"])
def test_flipflop_capacitance_range_is_least_and_greatest(tmp_path, clock_active_worse):
    cell = _flipflop_written(tmp_path, clock_active_worse, False)
    cond = characterize.conditions("typ")
    step_rise = cond.pct("input_threshold_pct_rise") * cond.voltage
    step_fall = (1 - cond.pct("input_threshold_pct_fall")) * cond.voltage
    pin = cell.get("pin", "D")
    for attr, charge, step in (("rise_capacitance_range", 1e-15, step_rise),
                               ("fall_capacitance_range", 1.5e-15, step_fall)):
        low, high = (float(x) for x in pin.complex_attr(attr))
        assert (low, high) == pytest.approx((charge / step * 1e12, 1.5 * charge / step * 1e12), rel=1e-4), attr


@pytest.mark.parametrize("reverse", [False, True], ids=["in order", "reversed"])
def test_characterisers_worst_error_is_the_largest_in_size(reverse):
    """The worst error is the largest in size whatever its sign (here a
    negative one), the median that of the sizes."""
    errors = [(0.02, "a"), (-0.09, "b"), (0.05, "c"), (0.01, "d")]
    median, worst, mean, points, where = characterize._stats(errors[::-1] if reverse else errors)
    assert (worst, where, points) == (pytest.approx(9.0), "b", 4)
    assert median == pytest.approx(3.5) and mean == pytest.approx(-0.25)


# ---- each output's capacitance range, and each input's transition limit, from the tables written ----

def _tables(slews: list[float], loads: list[float], kinds: tuple[str, ...]) -> dict[str, np.ndarray]:
    grid = np.add.outer(np.arange(len(slews)), np.arange(len(loads))) * 0.01 + 0.05
    return {kind: grid * (k + 1) for k, kind in enumerate(kinds)}


def _three_kinds_written(tmp_path: Path, slews: list[float], loads: list[float]) -> liberty.Group:
    """A static, a dynamic and a flip-flop cell written as `budl lib` writes a
    corner (liberty_dynamic.write, then seqliberty.add_flipflops), with slews
    and loads in the order given; read back."""
    from budl import liberty_dynamic, seqliberty
    thresholds = {"input_threshold_pct_rise": 50, "slew_lower_threshold_pct_rise": 20,
                  "slew_upper_threshold_pct_rise": 80, "slew_derate_from_library": 1}
    header = liberty.Header("t_lib", 1.2, 25, 1, thresholds, slews, loads)
    pin = liberty.InputPin
    inputs = [pin(p, 0.002, 0.002, (0.002, 0.002), (0.002, 0.002)) for p in ("A", "B")]
    static = liberty.CellData("budl_tand2_1", 3.0, [("A&B&Y", 10.0)], inputs, [liberty.OutputPin(
        "Y", "(A&B)", [liberty.Arc("A", "positive_unate", None, None,
                                   _tables(slews, loads, liberty.TIMING_TABLES + liberty.POWER_TABLES))])])
    ev = liberty_dynamic.EVALUATION
    evaluation = _tables(slews, loads, liberty_dynamic.EDGE_TABLES[ev] + (liberty_dynamic.EDGE_POWER[ev],))
    dynamic = liberty_dynamic.DynamicCellData("budl_tdyn_1", 5.0, "!A", [("A&B&F", 20.0)], inputs, [
        liberty_dynamic.DynamicOutputPin("F", "(A&B)", [
            liberty_dynamic.EdgeArc("B", ev, "positive_unate", None, None, evaluation)])])
    flipflop = seqliberty.FFCellData(
        "budl_tdff_1", 40.0, ("IQ", "IQN"), [("clocked_on", "CLK"), ("next_state", "D")], [("!CLK", 400.0)],
        [seqliberty.FFInput(pin("CLK", 0.002, 0.002, (0.002, 0.002), (0.002, 0.002)), clock=True),
         seqliberty.FFInput(pin("D", 0.003, 0.003, (0.003, 0.003), (0.003, 0.003)))],
        [seqliberty.FFOutput("Q", "IQ", [seqliberty.OutputArc("CLK", "rising_edge", "non_unate",
                                                              _tables(slews, loads, liberty.TIMING_TABLES))],
                             {"CLK": _tables(slews, loads, liberty.POWER_TABLES)})])
    path = liberty_dynamic.write(tmp_path / "x.lib", header, [static, dynamic])
    templates = seqliberty.Templates((0.1, 0.5), (0.1, 0.5), (0.1, 0.5))
    seqliberty.add_flipflops(path, templates, header, [flipflop])
    return liberty.read(path)


def _indexes(group: liberty.Group, n: int) -> list[float]:
    """index_n of every table below an output pin's timing and internal_power groups."""
    return [x for g in group.groups for t in g.groups if t.complex_attr(f"index_{n}") is not None
            for x in liberty.index(t, n)]


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_output_capacitance_range_is_the_least_and_greatest_load_of_its_tables(tmp_path, order):
    """min_capacitance and max_capacitance of every output (static, dynamic,
    flip-flop) against the loads of that output's own tables as written, and
    each input's max_transition against the cell's slews: loads and slews
    given in increasing and in decreasing order, so that a min written for a
    max, or the first or last load taken for either, fails."""
    slews, loads = [0.02, 0.1, 0.5], [0.001, 0.01, 0.1]
    if order == "descending":
        slews, loads = slews[::-1], loads[::-1]
    lib = _three_kinds_written(tmp_path, slews, loads)
    where = tmp_path / "x.lib"
    cells = lib.all("cell")
    assert sorted(c.name for c in cells) == ["budl_tand2_1", "budl_tdff_1", "budl_tdyn_1"]
    for cell in cells:
        outputs = [p for p in cell.all("pin") if p.attrs.get("direction") == "output"]
        assert outputs, f"{where}:{cell.line}: {cell.name} has no output"
        cell_slews = [x for p in outputs for x in _indexes(p, 1)]
        for p in outputs:
            own = _indexes(p, 2)
            assert own and min(own) < max(own), f"{where}:{p.line}: {cell.name} {p.name}: loads {own}"
            written = float(p.attrs["min_capacitance"]), float(p.attrs["max_capacitance"])
            assert written == (min(own), max(own)), f"{where}:{p.line}: {cell.name} {p.name}"
        for p in cell.all("pin"):
            if p.attrs.get("direction") == "input":
                assert float(p.attrs["max_transition"]) == max(cell_slews), f"{where}:{p.line}: {cell.name} {p.name}"
    template = lib.get("lu_table_template", liberty.DELAY_TEMPLATE)
    assert float(lib.attrs["default_max_capacitance"]) == max(liberty.index(template, 2))
    assert float(lib.attrs["default_max_transition"]) == max(liberty.index(template, 1))


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("inside", [True, False], ids=["just inside", "just past"])
def test_glitch_check_reads_the_far_side_from_the_rail(monkeypatch, level, inside):
    """Q held at `level` over two samples: the excursion that counts is the
    one away from that rail (the low of a held 1, the high of a held 0).  The
    other extreme sits on the rail itself, so a check that read it would
    pass the glitch just past the margin."""
    from budl import ffsim
    v, margin = 1.2, ffsim.LOGIC_MARGIN
    excursion = margin * v * (0.99 if inside else 1.01)
    towards = level * v + (-excursion if level else excursion)
    m = {"s0_0": level * v, "s1_0": level * v,
         "lo1_0": towards if level else 0.0, "hi1_0": v if level else towards}
    monkeypatch.setattr(ffsim, "deck", lambda *a, **k: "")
    monkeypatch.setattr(ffsim, "simulate", lambda *a, **k: m)
    ff = type("FF", (), {"inputs": ["D"]})()
    spec = type("Spec", (), {"outputs": ("Q",), "name": "ff"})()
    cond = type("Cond", (), {"voltage": v, "mos": "tt"})()
    run = ffsim.Functional(None, [1.0, 2.0], [{"Q": level}, {"Q": level}], [{"D": 0}, {"D": 0}])
    errors = ffsim.run_functional(ff, spec, cond, SHAPES, run, "/nonexistent")
    assert (errors == []) is inside, errors
    if not inside:
        assert "glitches" in errors[0] and f"should stay {level}" in errors[0]


# ---- the dynamic pass marks' reported figures (budl.dynamic), on made-up measurements ----

def _dynamic_cell():
    from budl import dynamic
    return dynamic, dynamic.load_cell(dynamic.hand_cdl("budl_dominoqmux_1"))


@pytest.mark.parametrize("worst_first", [True, False], ids=["worst first", "worst last"])
def test_full_rail_figures_are_the_lowest_q_and_the_largest_f_error(monkeypatch, worst_first):
    dynamic, dut = _dynamic_cell()
    vdd = dynamic.CORNERS["tt"].vdd
    _, phases = dynamic.cycles(dut, dynamic.PHASE)
    pre = [i for i, ph in enumerate(phases) if ph.precharge]
    q_at, f_at = (pre[0], 0) if worst_first else (pre[-1], len(phases) - 1)
    low_q, big_err = (1 - dynamic.FULL_RAIL / 2) * vdd, dynamic.FULL_RAIL / 2 * vdd
    m = {}
    for i, ph in enumerate(phases):
        target = dut.output_value(ph.levels) * vdd
        error = big_err if i == f_at else big_err / 4
        m[f"f{i}"] = target - error if target else target + error
        m[f"q{i}"] = low_q if i == q_at else vdd - 0.001
    monkeypatch.setattr(dynamic, "_run_cycles", lambda *a, **k: (phases, m))
    result = dynamic.full_rail_mark(dynamic.hand_cdl(dut.name), "tt", "/nonexistent")
    assert result.passed, result.failures
    assert result.numbers["q_min_precharged_V"] == pytest.approx(low_q)
    assert result.numbers["F_worst_error_V"] == pytest.approx(big_err)


@pytest.mark.parametrize("worst_first", [True, False], ids=["worst state first", "worst state last"])
@pytest.mark.parametrize("offset_side", ["above VDD", "below VDD"])
def test_keeper_hold_figures_are_the_worst_state(monkeypatch, worst_first, offset_side):
    """Droop, offset (over VDD or under it) and F's rise: each the largest over the hold states."""
    dynamic, dut = _dynamic_cell()
    vdd = dynamic.CORNERS["tt"].vdd
    states = dynamic.hold_states(dut)
    assert len(states) > 1
    worst = 0 if worst_first else len(states) - 1
    droop, offset, rise = dynamic.HOLD_DROOP * vdd / 2, dynamic.HOLD_RESTORE * vdd / 2, dynamic.FULL_RAIL * vdd / 2
    m = {}
    for i in range(len(states)):
        scale = 1.0 if i == worst else 0.25
        m[f"qmin{i}"], m[f"qend{i}"], m[f"fmax{i}"] = vdd - droop * scale, vdd, rise * scale
        m[f"qhi{i}"] = vdd + offset * scale if offset_side == "above VDD" else vdd
        m[f"qlo{i}"] = vdd - offset * scale if offset_side == "below VDD" else vdd
    monkeypatch.setattr(dynamic.spice, "simulate", lambda *a, **k: m)
    result = dynamic.keeper_hold_mark(dynamic.hand_cdl(dut.name), "tt", "/nonexistent")
    assert result.passed, result.failures
    assert result.numbers["q_droop_mV"] == pytest.approx(droop * 1e3)
    assert result.numbers["q_offset_after_settle_mV"] == pytest.approx(offset * 1e3)
    assert result.numbers["F_max_mV"] == pytest.approx(rise * 1e3)


@pytest.mark.parametrize("worst_first", [True, False], ids=["worst phase first", "worst phase last"])
def test_crowbar_figures_are_the_worst_ratio_and_the_leakage_range(monkeypatch, tmp_path, worst_first):
    """The worst current-to-leakage ratio over the phases, and the reference's
    least and greatest leakage, with the worst phase first or last."""
    dynamic, dut = _dynamic_cell()
    _, phases = dynamic.cycles(dut, dynamic.STATIC_PHASE)
    worst = 0 if worst_first else len(phases) - 1
    n = len(phases)
    # The reference's leakage, all unequal, its least and greatest inside the list (neither end).
    leak = {i: (1.0 + (i + n // 2) % n) * 1e-9 for i in range(n)}
    ratio = {i: (1.5 if i == worst else 1.1) for i in leak}          # the netlist's current over it
    reference = {f"i{i}": -leak[i] for i in leak}
    measured = {f"i{i}": -leak[i] * ratio[i] for i in leak}
    monkeypatch.setattr(dynamic, "_run_cycles", lambda cell, c, run_dir, name, static=False:
                        (phases, reference if "leakage" in name else measured))
    copy = tmp_path / "reference.cdl"
    copy.write_text(dynamic.hand_cdl(dut.name).read_text())
    result = dynamic.crowbar_mark(dynamic.hand_cdl(dut.name), "tt", tmp_path, reference=copy)
    assert result.passed, result.failures
    assert result.numbers["worst_ratio"] == pytest.approx(1.5)
    assert (result.numbers["leak_min_nA"], result.numbers["leak_max_nA"]) == \
        (pytest.approx(1.0), pytest.approx(float(len(phases))))


@pytest.mark.parametrize("slowest", [0, 15], ids=["bit 0 slowest", "bit 15 slowest"])
def test_routed_array_times_are_the_slowest_bit_and_powers_each_supply(monkeypatch, slowest):
    """budl.block_dynamic.simulate: precharge and evaluation times are the
    last of the 16 results to arrive, whichever bit it is (a different bit
    for each), and each supply's charge becomes its own power."""
    from budl import block_dynamic as bd, d3l_measure as dm
    other = 15 - slowest
    m = {f"t_eval_{b}": (300e-12 if b == slowest else 100e-12 + b * 1e-12) for b in range(16)}
    m.update({f"t_pre_{b}": (250e-12 if b == other else 90e-12 + b * 1e-12) for b in range(16)})
    charges = {s: -(k + 1) * 1e-13 for k, s in enumerate(bd.SUPPLIES)}
    m.update({f"q_{s}": q for s, q in charges.items()})
    monkeypatch.setattr(dm, "simulate_either", lambda *a, **k: m)
    case = bd.Case("d3l", bd.TIMING_WORD, next(iter(bd.CONTROLS)), dm.TIMING_FREQUENCY)
    out = bd.simulate(None, case, Path("/nonexistent"))
    assert (out["t_eval"], out["t_pre"]) == (pytest.approx(300e-12), pytest.approx(250e-12))
    v, window = 1.2, 2 / dm.TIMING_FREQUENCY
    for s, q in charges.items():
        assert out[f"P_{s}"] == pytest.approx(-q * v / window), s
    assert out["P_total"] == pytest.approx(sum(-q * v / window for q in charges.values()))


# ---- the D3L chains' largest time step (budl.d3l_measure.clocked_deck) ----

def _largest_step(frequency: float) -> float:
    """The fourth value of the deck's .tran line: ngspice's largest time step (s)."""
    from budl import d3l_measure as dm
    deck = dm.clocked_deck("tt", frequency, "clk", [], ("cell",))
    tran = [line.split() for line in deck.splitlines() if line.startswith(".tran ")]
    assert len(tran) == 1 and len(tran[0]) == 5, deck
    return float(tran[0][4])


@pytest.mark.parametrize("frequency, step", [
    (1e6, 1e-9),            # a 200th of the period is 5 ns: the 1 ns cap is the smaller
    (4.95e6, 1e-9),         # a 200th is 1.0101 ns, just past the cap
    (5.05e6, 0.990099e-9),  # a 200th is just inside the cap, and is the smaller
    (15e6, 0.333333e-9)])   # the fastest clock measured (FREQUENCIES)
def test_largest_time_step_is_the_smaller_of_1ns_and_a_200th_of_the_period(frequency, step):
    """The cap and the period's share each the smaller in turn, either side of
    5 MHz where they meet; the deck writes three digits, so 1 % either side
    is told apart from the edge."""
    assert _largest_step(frequency) == pytest.approx(step, rel=2e-3)


# ---- one item past its limit among many ----

# The comparison's limits, stated here and not read from budl.liberty, so that a change to one
# fails this test: 2 % of the second side's value, plus an absolute floor per quantity (ns, pF, pW).
RELATIVE_TOLERANCE = 0.02
FLOORS = {"cell_rise": 1e-4, "capacitance": 1e-5, "fall_capacitance": 1e-5, "leakage_power": 1.0}


def _three_cells() -> dict:
    """numbers() of three cells, each with a delay table, a capacitance, a
    fall_capacitance small enough that its floor is most of its allowance,
    and a leakage."""
    table = np.array([[0.10, 0.20], [0.30, 0.40]])
    out = {}
    for k, cell in enumerate(("budl_a", "budl_b", "budl_c")):
        out[(cell, "Y", "A", "", "cell_rise")] = table * (1 + k)
        out[(cell, "A", "capacitance")] = 0.002 * (1 + k)
        out[(cell, "A", "fall_capacitance")] = 0.0001 * (1 + k)
        out[(cell, "leakage_power", "")] = 100.0 * (1 + k)
    return out


def _moved(numbers: dict, key: tuple, at: tuple, value: float) -> dict:
    """Deliberate test bug: numbers with the one number at `key` (and table
    point `at`, where it is a table) set to `value`."""
    if at:
        table = np.array(numbers[key], float)
        table[at] = value
        value = table
    return {**numbers, key: value}


@pytest.mark.parametrize("cell", ["budl_a", "budl_c"], ids=["first cell", "last cell"])
@pytest.mark.parametrize("key_of, at", [
    (lambda c: (c, "Y", "A", "", "cell_rise"), (1, 1)), (lambda c: (c, "Y", "A", "", "cell_rise"), (0, 0)),
    (lambda c: (c, "A", "capacitance"), ()), (lambda c: (c, "A", "fall_capacitance"), ()),
    (lambda c: (c, "leakage_power", ""), ())],
    ids=["delay last point", "delay first point", "capacitance", "fall_capacitance", "leakage"])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("past", [True, False], ids=["just past", "just inside"])
def test_liberty_comparison_names_the_one_number_past_its_tolerance(cell, key_of, at, sign, past):
    """liberty.compare over three cells: one number moved to just past (or
    just inside) its allowance, above or below, in the first or the last cell."""
    ours, theirs = _three_cells(), _three_cells()
    key = key_of(cell)
    value = np.asarray(theirs[key], float)
    reference = float(value[at]) if at else float(value)
    allowed = FLOORS[next(k for k in reversed(key) if k in FLOORS)] + RELATIVE_TOLERANCE * abs(reference)
    problems = liberty.compare(_moved(ours, key, at, reference + sign * allowed * (1.001 if past else 0.999)),
                               theirs)
    if not past:
        assert problems == []
        return
    assert len(problems) == 1 and problems[0].startswith(f"{key}: 1 value(s) differ"), problems


@pytest.mark.parametrize("where", ["first", "last"])
@pytest.mark.parametrize("term", ["F high", "F low", "q"])
@pytest.mark.parametrize("past", [True, False], ids=["just past", "just inside"])
def test_full_rail_fails_on_one_phase_just_past(monkeypatch, where, term, past):
    """One phase's F (a 1 that falls short, a 0 that rises) or precharged q a
    hair past FULL_RAIL, every other phase well inside: the mark fails naming
    that phase; a hair inside, it passes."""
    dynamic, dut = _dynamic_cell()
    vdd = dynamic.CORNERS["tt"].vdd
    _, phases = dynamic.cycles(dut, dynamic.PHASE)
    level = {"F high": 1, "F low": 0}.get(term)
    pool = [i for i, ph in enumerate(phases)
            if (ph.precharge if term == "q" else dut.output_value(ph.levels) == level)]
    at = pool[0] if where == "first" else pool[-1]
    edge = dynamic.FULL_RAIL * vdd * (1.001 if past else 0.999)
    m = {}
    for i, ph in enumerate(phases):
        target = dut.output_value(ph.levels) * vdd
        off = edge if (i == at and term != "q") else 0.001
        m[f"f{i}"] = target - off if target else target + off
        m[f"q{i}"] = vdd - edge if (i == at and term == "q") else vdd - 0.001
    monkeypatch.setattr(dynamic, "_run_cycles", lambda *a, **k: (phases, m))
    result = dynamic.full_rail_mark(dynamic.hand_cdl(dut.name), "tt", "/nonexistent")
    assert result.passed is not past, result.failures
    if past:
        assert len(result.failures) == 1 and result.failures[0].startswith(phases[at].label + ":"), result.failures


@pytest.mark.parametrize("where", ["first", "last"])
@pytest.mark.parametrize("term", ["droop", "offset above", "offset below", "F rise"])
@pytest.mark.parametrize("past", [True, False], ids=["just past", "just inside"])
def test_keeper_hold_fails_on_one_state_just_past(monkeypatch, where, term, past):
    dynamic, dut = _dynamic_cell()
    vdd = dynamic.CORNERS["tt"].vdd
    states = dynamic.hold_states(dut)
    at = 0 if where == "first" else len(states) - 1
    limit = {"droop": dynamic.HOLD_DROOP, "offset above": dynamic.HOLD_RESTORE,
             "offset below": dynamic.HOLD_RESTORE, "F rise": dynamic.FULL_RAIL}[term] * vdd
    edge = limit * (1.001 if past else 0.999)
    m = {}
    for i in range(len(states)):
        mine = i == at
        m[f"qmin{i}"] = vdd - (edge if mine and term == "droop" else 0.001)
        m[f"qhi{i}"] = vdd + (edge if mine and term == "offset above" else 0.0001)
        m[f"qlo{i}"] = vdd - (edge if mine and term == "offset below" else 0.0001)
        m[f"qmin{i}"] = min(m[f"qmin{i}"], m[f"qlo{i}"])
        m[f"qend{i}"], m[f"fmax{i}"] = vdd, edge if mine and term == "F rise" else 0.001
    monkeypatch.setattr(dynamic.spice, "simulate", lambda *a, **k: m)
    result = dynamic.keeper_hold_mark(dynamic.hand_cdl(dut.name), "tt", "/nonexistent")
    assert result.passed is not past, result.failures
    if past:
        tag = " ".join(f"{k}={v}" for k, v in states[at].items())
        assert len(result.failures) == 1 and result.failures[0].startswith(tag + ":"), result.failures


@pytest.mark.parametrize("where", ["first", "last"])
@pytest.mark.parametrize("past", [True, False], ids=["just past", "just inside"])
def test_crowbar_fails_on_one_phase_just_past(monkeypatch, tmp_path, where, past):
    dynamic, dut = _dynamic_cell()
    _, phases = dynamic.cycles(dut, dynamic.STATIC_PHASE)
    at = 0 if where == "first" else len(phases) - 1
    leak = {i: (1.0 + i) * 1e-9 for i in range(len(phases))}
    factor = dynamic.CROWBAR_FACTOR * (1.001 if past else 0.999)
    reference = {f"i{i}": -leak[i] for i in leak}
    measured = {f"i{i}": -leak[i] * (factor if i == at else 1.0) for i in leak}
    monkeypatch.setattr(dynamic, "_run_cycles", lambda cell, c, run_dir, name, static=False:
                        (phases, reference if "leakage" in name else measured))
    copy = tmp_path / "reference.cdl"
    copy.write_text(dynamic.hand_cdl(dut.name).read_text())
    result = dynamic.crowbar_mark(dynamic.hand_cdl(dut.name), "tt", tmp_path, reference=copy)
    assert result.passed is not past, result.failures
    if past:
        assert result.failures[0].startswith(phases[at].label + ":")
        assert result.failures[-1] == f"worst state: {phases[at].label}"


@pytest.mark.parametrize("where", ["first", "last"])
@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("past", [True, False], ids=["just past", "just inside"])
def test_flipflop_check_names_the_one_sample_off_its_rail(monkeypatch, where, level, past):
    """Eight samples of Q alternating levels (so no glitch span applies), one
    of those expecting `level` just past (or inside) LOGIC_MARGIN from its
    rail: the check names that sample alone."""
    from budl import ffsim
    v, margin = 1.2, ffsim.LOGIC_MARGIN
    expected = [{"Q": k % 2} for k in range(8)]
    pool = [k for k, e in enumerate(expected) if e["Q"] == level]
    at = pool[0] if where == "first" else pool[-1]
    off = margin * v * (1.001 if past else 0.999)
    m = {}
    for k, e in enumerate(expected):
        shift = off if k == at else 0.01
        m[f"s{k}_0"] = e["Q"] * v + (-shift if e["Q"] else shift)
    monkeypatch.setattr(ffsim, "deck", lambda *a, **k: "")
    monkeypatch.setattr(ffsim, "simulate", lambda *a, **k: m)
    ff = type("FF", (), {"inputs": ["D"]})()
    spec = type("Spec", (), {"outputs": ("Q",), "name": "ff"})()
    cond = type("Cond", (), {"voltage": v, "mos": "tt"})()
    run = ffsim.Functional(None, [float(k + 1) for k in range(8)], expected, [{"D": e["Q"]} for e in expected])
    errors = ffsim.run_functional(ff, spec, cond, SHAPES, run, "/nonexistent")
    if not past:
        assert errors == []
        return
    assert len(errors) == 1 and errors[0].endswith(f"(step {at}: D={level})") and f"expected {level}" in errors[0]

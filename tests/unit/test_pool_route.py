"""budl.pool_route, the router of flip-flop-sized cells, on budl_qmux_1 (small
enough to run in a second): it routes without clashes, finds clashes when
they are there, and its CP-SAT choice avoids them when the pool allows."""

import klayout.db as db
import pytest

from budl import netlist
from budl.engines import native
from budl.pool_route import PoolRouter
from budl.route import M1, RoutingError

from conftest import qmux_grid


@pytest.fixture(scope="module")
def setup():
    # The second placement: the first leaves the pins too little room from the sides
    # (template.pin_side_clearance) for a clash-free plan at its width.
    return qmux_grid(1, native.LARGE_COLUMN_GAP)


def _pool_router(setup):
    tech, cell, geo, xs, ys = setup
    return PoolRouter(native._router(geo, tech, xs, ys, cell), native._requests(geo, cell, xs, ys))


def _drawn_qmux(setup):
    """(the router, its routes, the layout and its top cell) of budl_qmux_1 drawn."""
    tech, cell, geo, _, _ = setup
    pr = _pool_router(setup)
    routed = pr.solve(log=lambda *_: None)
    layout = db.Layout()
    layout.dbu = tech.rules["grid"] / 5
    top = layout.create_cell(cell.name)
    native.draw(geo, routed, cell, tech, top)
    return pr, routed, layout, top


def test_routes_qmux_on_metal1_without_clashes(setup):
    tech = setup[0]
    pr, routed, _, top = _drawn_qmux(setup)
    assert pr._clashes() == []
    assert not routed.metal2_nets
    assert native.self_check(top, tech) == []


def test_two_nets_on_one_step_clash(setup):
    pr = _pool_router(setup)
    step = ("edge", M1, (1, 3), (2, 3))
    pr.r._add_steps("a", [step])
    pr.r._add_steps("b", [step])
    assert ("a", "b", step) in pr._clashes()


def test_choice_over_the_pool_avoids_a_clash(setup):
    """Net a has a route on b's step and one far away: CP-SAT takes the far one."""
    pr = _pool_router(setup)
    near = (("edge", M1, (1, 3), (2, 3)),)
    far = (("edge", M1, (len(pr.r.xs) - 3, 3), (len(pr.r.xs) - 2, 3)),)
    pool = {"a": {near: 1.0, far: 5.0}, "b": {near: 1.0}}
    chosen = pr._select(pool, {"a": near, "b": near})
    assert chosen == {"a": far, "b": near}


def test_unroutable_net_is_refused(setup):
    """A net whose only terminal is walled in by fixed Metal1 has no route."""
    tech, cell, geo, xs, ys = setup
    pr = _pool_router(setup)
    for x in xs:
        for y in ys:
            pr.r.add_fixed(M1, (x - 0.1, y - 0.1, x + 0.1, y + 0.1), None)
    with pytest.raises(RoutingError):
        pr.solve(log=lambda *_: None)


def test_choice_is_held_to_work_not_time(setup, monkeypatch):
    """CP-SAT runs one seeded worker to a deterministic work limit, with no
    wall-clock limit: its choice cannot follow the machine's load."""
    from ortools.sat.python import cp_model

    from budl import pool_route
    used = []

    class Recording(cp_model.CpSolver):
        def Solve(self, model, *args, **kwargs):
            used.append(self.parameters)
            return super().Solve(model, *args, **kwargs)

    monkeypatch.setattr(pool_route.cp_model, "CpSolver", Recording)
    pr = _pool_router(setup)
    near = (("edge", M1, (1, 3), (2, 3)),)
    pr._select({"a": {near: 1.0}}, {"a": near})
    (params,) = used
    assert params.num_workers == 1 and params.random_seed == pool_route.SELECT_SEED
    assert params.max_deterministic_time == pool_route.SELECT_WORK
    assert params.max_time_in_seconds == float("inf")


def _one_choice(setup, monkeypatch, recorded=None):
    """(the router, the routes it laid) of budl_qmux_1 routed for one sweep,
    a CP-SAT choice over the first pool; the CP-SAT calls counted in
    router.solved."""
    from budl import pool_route
    monkeypatch.setattr(pool_route, "SELECT_EVERY", 1)
    monkeypatch.setattr(pool_route, "SWEEPS", 1)
    pr = _pool_router(setup)
    pr.solved = 0
    select = pr._select

    def counted(pool, hint):
        pr.solved += 1
        return select(pool, hint)

    pr._select = counted
    try:
        pr.solve(log=lambda *_: None, recorded=recorded)
    except RoutingError:
        pass   # clashes left after one sweep: the laid routes are what is compared
    return pr, pr.last_choice


def _records(pr, where="made_up.cdl:9") -> dict:
    return {sweep: netlist.Choice(sweep, key, dict(numbers), where) for sweep, key, numbers, _ in pr.choices}


def test_a_recorded_choice_is_taken_without_solving(setup, monkeypatch):
    """The record of a routing's choice routes the cell again with no CP-SAT
    run, to the same routes."""
    searched, routed = _one_choice(setup, monkeypatch)
    assert searched.solved == len(searched.choices) == 1
    again, rerouted = _one_choice(setup, monkeypatch, _records(searched))
    assert again.solved == 0 and again.stale == []
    assert all(recalled for _, _, _, recalled in again.choices)
    assert rerouted == routed
    assert again.record_lines() == searched.record_lines()


@pytest.mark.parametrize("damage", ["another route", "another key"])
def test_a_stale_record_gives_way_to_cp_sat(setup, monkeypatch, damage):
    """A record that does not seal the choice (one net's route number
    changed, or the key) is not taken: CP-SAT chooses, to the routes of a
    routing without the record, and the record's file and line are named."""
    searched, routed = _one_choice(setup, monkeypatch)
    records = _records(searched)
    first = records[min(records)]
    if damage == "another route":
        net = next(n for n, k in first.routes.items() if k > 0)
        first.routes[net] -= 1
    else:
        first.key = format(int(first.key, 16) ^ 1, "016x")
    again, rerouted = _one_choice(setup, monkeypatch, records)
    assert again.solved == len(again.choices) == 1
    assert rerouted == routed
    assert len(again.stale) == 1 and again.stale[0].startswith(f"made_up.cdl:9: *.CHOICE {first.sweep} ")
    assert "stale" in again.stale[0] and "CP-SAT chose instead" in again.stale[0]


def test_the_key_seals_the_pool_and_the_answer(setup):
    """The key changes with a route's cost, with the hint and with the answer."""
    from budl.pool_route import _sealed
    pr = _pool_router(setup)
    near = (("edge", M1, (1, 3), (2, 3)),)
    far = (("edge", M1, (len(pr.r.xs) - 3, 3), (len(pr.r.xs) - 2, 3)),)
    pool = {"a": {near: 1.0, far: 5.0}, "b": {near: 1.0}}
    key = _sealed(pr._choice_problem(pool, {"a": near, "b": near}), {"a": 1, "b": 0})
    assert key == _sealed(pr._choice_problem(pool, {"a": near, "b": near}), {"a": 1, "b": 0})
    assert key != _sealed(pr._choice_problem(pool, {"a": near, "b": near}), {"a": 0, "b": 0})
    assert key != _sealed(pr._choice_problem(pool, {"a": far, "b": near}), {"a": 1, "b": 0})
    cheaper = {"a": {near: 1.0, far: 4.0}, "b": {near: 1.0}}
    assert key != _sealed(pr._choice_problem(cheaper, {"a": near, "b": near}), {"a": 1, "b": 0})


@pytest.mark.parametrize("name, size, space", [("Cont", "Cnt.a", "Cnt.b"), ("Via1", "V1.a", "V1.b")])
@pytest.mark.parametrize("gap, reported", [("overlapping", "size"), ("touching", "size"),
                                           ("a grid step under the spacing", "space"), ("at the spacing", None)])
def test_self_check_holds_cuts_to_their_size_and_spacing(setup, name, size, space, gap, reported):
    """Two cuts beside the drawn qmux: overlapping or touching they merge into a
    bar (the kit's CntB.a1 on Cont), closer than the rule they break its spacing;
    only that rule is reported, once."""
    tech, geo = setup[0], setup[2]
    _, _, layout, top = _drawn_qmux(setup)
    a = tech.rule(size)
    um = {"overlapping": -a / 2, "touching": 0.0, "a grid step under the spacing": tech.rule(space) - tech.rules["grid"],
          "at the spacing": tech.rule(space)}[gap]
    x, y = geo.width + 5.0, 1.0
    for x1 in (x, x + a + um):
        top.shapes(layout.layer(*tech.layer(name))).insert(db.DBox(x1, y, x1 + a, y + a))
    found = [p for p in native.self_check(top, tech) if p.endswith((f" {size}", f" {space}"))]
    assert found == ([] if reported is None else [f"1 x {size if reported == 'size' else space}"])

"""budl.route's compiled tables and search (budl.route_kernels) against plain
Python written from the rules, on the grid of budl_qmux_1's first placement:
legality against the fixed geometry, which steps crowd which, and the
cheapest path with other nets laid, step for step."""
import heapq
import itertools
import math

import numpy as np
import pytest

from budl.engines import native
from budl.route import ACTIV, CONT, DIFF_CONT, KEY_CODES, M1, M2, PIN_NODE, POLY, VIA1

from conftest import qmux_grid


@pytest.fixture(scope="module")
def setup():
    return qmux_grid(0)


@pytest.fixture()
def router(setup):
    tech, cell, geo, xs, ys = setup
    return native._router(geo, tech, xs, ys, cell)


def _gap(a, b):
    dx = max(0.0, b[0] - a[2], a[0] - b[2])
    dy = max(0.0, b[1] - a[3], a[1] - b[3])
    return (dx * dx + dy * dy) ** 0.5


def _legal_by_the_rules(router, net, step) -> bool:
    """A step is legal for net when: a pin sits on a pin column; a pin's
    Metal1 keeps clear of the sides; every shape keeps its spacing from fixed
    shapes of other nets (cuts: from every other fixed cut); a Cont other than
    a diffusion contact keeps Cnt.e from Activ, GatPoly keeps Gat.d."""
    rules = router.rules
    if step[0] == "pin" and router.pin_columns is not None and step[1] not in router.pin_columns:
        return False
    shapes = router._shapes(step)
    if router.pin_side is not None and net in router.pin_side[0]:
        _, lo, hi = router.pin_side
        if any(key == M1 and (rect[0] < lo - 1e-6 or rect[2] > hi + 1e-6) for key, rect in shapes):
            return False
    for key, rect in shapes:
        space = router._space(key)
        close = [(r, n) for r, n in router.fixed[key] if _gap(r, rect) < space - 1e-6]
        if key in (CONT, VIA1):
            if any(r != rect for r, _ in close):
                return False
        elif any(n != net for _, n in close):
            return False
        if key == CONT and step[1] != DIFF_CONT and any(_gap(a, rect) < rules.cont_to_activ - 1e-6
                                                        for a in router.activ):
            return False
        if key == POLY and any(_gap(a, rect) < rules.poly_to_activ - 1e-6 for a in router.activ):
            return False
    return True


def _all_steps(router) -> list:
    """Every step of the grid, node by node: Cont, Via1, the pin, a diffusion
    contact where there is a diffusion, then the edges right and up on each layer."""
    steps = []
    for i in range(len(router.xs)):
        for j in range(len(router.ys)):
            steps += [("cut", CONT, i, j), ("cut", VIA1, i, j), ("pin", i, j)]
            if (i, j) in router.diff_nodes:
                steps.append(("cut", DIFF_CONT, i, j))
            for layer in (POLY, M1, M2):
                if i + 1 < len(router.xs):
                    steps.append(("edge", layer, (i, j), (i + 1, j)))
                if j + 1 < len(router.ys):
                    steps.append(("edge", layer, (i, j), (i, j + 1)))
    return steps


def _all_shapes(router):
    """(step, key, rect) of every step's shapes, in the order they are indexed."""
    return [(step, key, rect) for step in _all_steps(router) for key, rect in router._shapes(step)]


def test_grid_arrays_hold_every_steps_shapes_in_order(router):
    """The step tables' shapes are the router's own, number for number, in enumeration order."""
    grid = router._tables()
    shapes = _all_shapes(router)
    assert grid.rects.tolist() == [list(rect) for _, _, rect in shapes]
    assert grid.keys.tolist() == [KEY_CODES[key] for _, key, _ in shapes]
    assert [grid.step(o) for o in grid.owners.tolist()] == [step for step, _, _ in shapes]


def test_legal_table_follows_the_rules_for_every_step(router, setup):
    _, cell, _, _, _ = setup
    steps = _all_steps(router)
    nets = ["F", "VDD", "VSS", sorted(set(n for n in router.diff_nodes.values()) - {"F"})[0], "no_such_net"]
    assert "F" in cell.ports
    for net in nets:
        table = router.legal_table(net)
        expected = [_legal_by_the_rules(router, net, s) for s in steps]
        got = [bool(table[router.step_id(s)]) for s in steps]
        wrong = [s for s, e, g in zip(steps, expected, got) if e != g]
        assert not wrong, f"net {net}: {len(wrong)} steps judged otherwise, e.g. {wrong[:3]}"
        # Both verdicts occur, so that a table all true or all false cannot pass.
        assert any(expected) and not all(expected)


def test_crowd_lists_equal_a_search_over_every_shape(router):
    shapes = _all_shapes(router)
    steps = _all_steps(router)
    for step in steps[::37]:
        expected = []
        for key, rect in router._shapes(step):
            space = router._space(key)
            for other, okey, orect in shapes:
                if okey != key or other == step or _gap(rect, orect) >= space - 1e-6:
                    continue
                if key in (CONT, VIA1) and orect == rect:
                    continue
                expected.append((other, key in (CONT, VIA1)))
        assert router._crowded(step) == expected, step


def _neighbours(router, net, node, needs_pin, allow_metal2):
    """The moves of the grid, in the order the router takes them."""
    layer, i, j = node
    if layer == ACTIV:
        yield (M1, i, j), router.CUT_COST[DIFF_CONT], ("cut", DIFF_CONT, i, j)
        return
    if layer == M1 and needs_pin:
        yield PIN_NODE, router.PIN_COST, ("pin", i, j)
    xs, ys = router.xs, router.ys
    for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
        ni, nj = i + di, j + dj
        if 0 <= ni < len(xs) and 0 <= nj < len(ys):
            dist = abs(xs[ni] - xs[i]) + abs(ys[nj] - ys[j])
            ends = ((i, j), (ni, nj)) if (i, j) < (ni, nj) else ((ni, nj), (i, j))
            yield (layer, ni, nj), dist * router.COST[layer], ("edge", layer) + ends
    if layer == POLY:
        yield (M1, i, j), router.CUT_COST[CONT], ("cut", CONT, i, j)
    elif layer == M1:
        yield (POLY, i, j), router.CUT_COST[CONT], ("cut", CONT, i, j)
        if router.diff_nodes.get((i, j)) == net:
            yield (ACTIV, i, j), router.CUT_COST[DIFF_CONT], ("cut", DIFF_CONT, i, j)
        if allow_metal2:
            yield (M2, i, j), router.CUT_COST[VIA1], ("cut", VIA1, i, j)
    else:
        yield (M1, i, j), router.CUT_COST[VIA1], ("cut", VIA1, i, j)


def _direction(step):
    """How a step arrives: 0 along a row, 1 along a column, 2 through a cut or a pin."""
    if step[0] != "edge":
        return 2
    return 0 if step[2][1] == step[3][1] else 1


def _python_path(router, net, sources, targets, penalty, needs_pin, allow_metal2, bend=0.0):
    """Dijkstra with the heap ordered by (cost, push count), over (node,
    direction of arrival) when a turn costs `bend`."""
    arrival = _direction if bend else (lambda step: 2)
    best = {(s, 2): 0.0 for s in sources}
    back = {}
    counter = itertools.count()
    heap = [(0.0, next(counter), (s, 2)) for s in sources]
    heapq.heapify(heap)
    while heap:
        cost, _, state = heapq.heappop(heap)
        if cost > best.get(state, math.inf):
            continue
        node, came = state
        if node in targets:
            steps = []
            while state in back:
                state, step = back[state]
                steps.append(step)
            return steps
        if node == PIN_NODE:
            continue
        for nb, c, step in _neighbours(router, net, node, needs_pin, allow_metal2):
            if not router.legal(net, step):
                continue
            extra = router._history[router.step_id(step)]
            clash = router._conflicts(net, step)
            if clash:
                if penalty is None:
                    continue
                extra = penalty * len(clash)
            going = arrival(step)
            turn = bend if {came, going} == {0, 1} else 0.0
            nc = cost + c + turn + extra
            if nc < best.get((nb, going), math.inf):
                best[(nb, going)] = nc
                back[(nb, going)] = (state, step)
                heapq.heappush(heap, (nc, next(counter), (nb, going)))
    return None


def _turns(steps) -> int:
    """Turns in a path: consecutive edges on one layer, one along a row and one along a column."""
    edges = [s for s in steps if s[0] == "edge"]
    return sum(a[1] == b[1] and {_direction(a), _direction(b)} == {0, 1} for a, b in zip(edges, edges[1:]))


@pytest.mark.parametrize("penalty", [None, 25.0])
@pytest.mark.parametrize("needs_pin", [False, True])
@pytest.mark.parametrize("bend", [0.0, 0.3])
def test_cheapest_path_equals_a_python_dijkstra(router, setup, penalty, needs_pin, bend):
    """With two nets laid (so that some steps clash) and history on a few
    steps, every net's path from its first terminal to the others (or to a
    pin) is the same, step for step, and in the same order; with turns free
    and with turns charged (Router.bend_cost)."""
    tech, cell, geo, xs, ys = setup
    router.bend_cost = bend
    requests = native._requests(geo, cell, xs, ys)
    laid = [q for q in requests if len(q.terminals) > 1][:2]
    router.route(laid)   # leaves their routes laid
    assert router.steps, "nothing laid: the comparison would see no clash"
    for k, step in enumerate(_all_steps(router)[::101]):
        router.add_history(step, 0.5 * (k % 3))
    compared = found = 0
    for req in requests:
        if req in laid:
            continue
        # From each terminal to the others (or to a pin).
        for k, first in enumerate(req.terminals):
            sources = set(first.nodes)
            targets = {PIN_NODE} if needs_pin else \
                set().union(set(), *(set(t.nodes) for t in req.terminals if t is not first))
            if not targets:
                continue
            router.needs_pin = needs_pin
            expected = _python_path(router, req.name, sources, targets, penalty, needs_pin, router.allow_metal2,
                                    bend)
            assert router._path(req.name, sources, targets, penalty) == expected, (req.name, k)
            compared += 1
            found += expected is not None
    router.needs_pin = False
    assert compared >= 3 and found >= 1


def test_charged_turns_straighten_the_paths(router, setup):
    """Charging turns (Router.bend_cost) takes no path longer and, over every
    net's path between its terminals, fewer turns than free turns do."""
    tech, cell, geo, xs, ys = setup
    turns = {}
    for bend in (0.0, 0.3):
        router.bend_cost = bend
        found = []
        for req in native._requests(geo, cell, xs, ys):
            first, rest = req.terminals[0], req.terminals[1:]
            if rest:
                path = router._path(req.name, set(first.nodes), set().union(*(set(t.nodes) for t in rest)), None)
                found.append((_length(router, path), _turns(path)))
        turns[bend] = found
    assert all(a[0] == pytest.approx(b[0]) for a, b in zip(turns[0.0], turns[0.3]))
    assert sum(t for _, t in turns[0.3]) < sum(t for _, t in turns[0.0])


def _length(router, steps) -> float:
    """Length of a path's edges in um."""
    return sum(abs(router.xs[s[3][0]] - router.xs[s[2][0]]) + abs(router.ys[s[3][1]] - router.ys[s[2][1]])
               for s in steps if s[0] == "edge")


def test_marks_come_and_go_with_the_routes(router, setup):
    """Laying a net marks the steps its shapes crowd; ripping it up clears them."""
    tech, cell, geo, xs, ys = setup
    req = next(q for q in native._requests(geo, cell, xs, ys) if len(q.terminals) > 1)
    router.route([req])
    step = router.steps[req.name][0]
    crowded = [o for o, _ in router._crowded(step)]
    assert crowded and all(req.name in router._conflicts("other", o) for o in crowded)
    router._rip_up(req.name)
    assert all(not router._conflicts("other", o) for o in crowded)
    assert not np.any(router._counts)


def test_a_net_name_beyond_the_first_table_gets_its_own_marks(router):
    """Nets are counted in a table that grows: past its first size, nets keep their marks apart."""
    step = ("edge", M1, (2, 3), (3, 3))
    near = next(o for o, is_cut in router._crowded(step) if not is_cut)
    for k in range(20):
        router._add_steps(f"n{k}", [step])
    assert router._counts.shape[1] >= 20
    assert router._conflicts("n0", near) == {f"n{k}" for k in range(1, 20)}

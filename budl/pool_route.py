"""Router for cells too large for the rip-up router (the flip-flops):
negotiated congestion over a pool of whole routes, with the choice from the
pool made by CP-SAT.

Rip-up and reroute, one net at a time, settles on the flip-flops with a few
pairs of nets still crowding each other.  Here every route any net ever gets
is kept in a pool:
  - trunk-and-branch routes: one Metal1 trunk along a grid row, and from each
    terminal a branch that changes layer once and runs straight to the trunk
    (a gate's poly may first jog up to WINDOW columns sideways, to get its
    contact pad out of a neighbour's way), and a pin pad on the trunk;
  - each net's maze route alone, and its reroutes during negotiation
    (PathFinder: a rising price for crossing the others' routes, and a
    history cost on steps that stay contested), and the reroutes of each
    pair that still clash, together, in both orders.
Every SELECT_EVERY sweeps CP-SAT picks one route per net from the whole pool
with the fewest clashing pairs: it finds combinations that rerouting one net
at a time never reaches.  Steps are the maze router's (budl.route), so legality
against the fixed geometry and spacing between nets are its checks.

Nothing here reads the clock: the negotiation runs SWEEPS sweeps at most,
and CP-SAT is held to a deterministic work limit with one worker and a fixed
seed, so that a flip-flop comes out the same on any machine, however loaded.

So CP-SAT gives one answer to one model, and that answer can be recorded
(the cell's *.CHOICE lines, budl.netlist): each choice gets a key, a hash of
everything its model is made of (the pool, the hint, which steps crowd
which, the code that makes the model, the solver's version and settings)
and of the answer.  A record whose key is the one computed here for its
answer is CP-SAT's answer to this very model, and is taken instead of
solving the model again: the choices were most of a flip-flop's build
(docs/flipflops.md, Layout).  Any other record is stale; CP-SAT chooses.
"""
from __future__ import annotations

import hashlib
import heapq
import inspect
import itertools
import random

import numpy as np
import ortools
from ortools.sat.python import cp_model

from budl.netlist import CHOICE_KEY_DIGITS, Choice, choice_line
from budl.route import ACTIV, CONT, DIFF_CONT, M1, POLY, NetRequest, Router, RoutingError, Routed

WINDOW = 2                    # columns a branch may move sideways
MAX_COMBOS = 16               # landing combinations tried per trunk
PER_ROW = 4                   # trunk routes kept per row and net
TRUNK_GAP = 0.1               # um between rows that may carry a trunk
PIN_SITES = 3                 # trunk nodes tried for a port's pin
SWEEPS = 30                   # the negotiation's only bound (no clock)
SELECT_EVERY = 8              # every so many sweeps, CP-SAT chooses over the pool
SELECT_WORK = 20.0            # CP-SAT's deterministic time per choice
# CP-SAT with several workers races them against each other in wall time,
# so its answer would follow the machine's load: one worker, seeded.
SELECT_WORKERS = 1
SELECT_SEED = 1               # CP-SAT's default, kept so that the cells stay as they were
PRESENT_GROWTH = 0.3          # crossing price: RIP_COST x (1 + sweep x this)
HISTORY_COST = 0.5            # added per sweep to each step that stayed contested
CLASH_WEIGHT = 1_000_000      # a clashing pair outweighs any wire length


class PoolRouter:
    def __init__(self, router: Router, requests: list[NetRequest]):
        self.r = router
        self.requests = requests
        self._branch_cache: dict = {}
        self._by_name = {q.name: q for q in requests}
        self.sweeps = 0               # sweeps the last solve ran
        self.choices: list = []       # (sweep, key, {net: route number}, recalled) of the last solve's choices
        self.stale: list = []         # what was wrong with each record the last solve could not take

    # -- branches ------------------------------------------------------------
    def _legal(self, net, step) -> bool:
        return self.r.legal(net, step)

    def branches(self, net: str, nodes: tuple, i: int, row: int) -> dict:
        """Ways from a terminal to Metal1 on `row`, by landing column: the
        cheapest (cost, steps) of each.  A branch changes layer once and then
        runs straight up or down on Metal1: a source/drain contact in its own
        column, at whichever row of the diffusion is nearest; a gate's poly
        may first jog sideways up to WINDOW columns, so that its contact pad
        gets out of a neighbour's way."""
        key = (net, nodes, row)
        if key in self._branch_cache:
            return self._branch_cache[key]
        r = self.r
        found: dict = {}
        if nodes[0][0] == ACTIV:
            reach = {(i, j): (0.0, []) for _, _, j in nodes}
            cut = DIFF_CONT
        else:
            reach = self._poly_reach(net, nodes, i)
            cut = CONT
        for (c, j), (cost, steps) in reach.items():
            cut_step = ("cut", cut, c, j)
            if not self._legal(net, cut_step):
                continue
            vertical = self._vertical(net, c, j, row)
            if vertical is None:
                continue
            total = cost + r.CUT_COST[cut] + self._length(vertical)
            if c not in found or total < found[c][0]:
                found[c] = (total, steps + [cut_step] + vertical)
        self._branch_cache[key] = found
        return found

    def _poly_reach(self, net, nodes, i) -> dict:
        """(cost, steps) on GatPoly from a gate's end to every node within
        WINDOW columns."""
        r = self.r
        cols = range(max(0, i - WINDOW), min(len(r.xs), i + WINDOW + 1))
        best = {(n[1], n[2]): (0.0, []) for n in nodes}
        heap = [(0.0, k, (n[1], n[2])) for k, n in enumerate(nodes)]
        counter = itertools.count(len(nodes))
        while heap:
            cost, _, (ci, j) = heapq.heappop(heap)
            if cost > best[(ci, j)][0]:
                continue
            for ni, nj in ((ci, j - 1), (ci, j + 1), (ci - 1, j), (ci + 1, j)):
                if ni not in cols or not 0 <= nj < len(r.ys):
                    continue
                lo, hi = sorted(((ci, j), (ni, nj)))
                step = ("edge", POLY, lo, hi)
                if not self._legal(net, step):
                    continue
                nc = cost + (abs(r.ys[nj] - r.ys[j]) + abs(r.xs[ni] - r.xs[ci])) * r.COST[POLY]
                if nc < best.get((ni, nj), (float("inf"),))[0]:
                    best[(ni, nj)] = (nc, best[(ci, j)][1] + [step])
                    heapq.heappush(heap, (nc, next(counter), (ni, nj)))
        return best

    # -- candidate routes ----------------------------------------------------
    def _trunk(self, net, row, i1, i2):
        """Metal1 steps along `row` from column i1 to i2; None if illegal."""
        steps = []
        for i in range(min(i1, i2), max(i1, i2)):
            step = ("edge", M1, (i, row), (i + 1, row))
            if not self._legal(net, step):
                return None
            steps.append(step)
        return steps

    def _vertical(self, net, i, j1, j2):
        steps = []
        for j in range(min(j1, j2), max(j1, j2)):
            step = ("edge", M1, (i, j), (i, j + 1))
            if not self._legal(net, step):
                return None
            steps.append(step)
        return steps

    def _group(self, net, terms, row, join=None):
        """(cost, steps) of the ways to serve `terms` from one trunk on `row`
        (reaching column `join` too, where a dogleg turns): each terminal
        lands on the row in its own column or at a landing nearby."""
        options = []
        for nodes, i in terms:
            landings = self.branches(net, nodes, i, row)
            if not landings:
                return []
            options.append(sorted(landings.items(), key=lambda o: o[1][0]))
        combos = itertools.product(*options) if _count(options) <= MAX_COMBOS else \
            [tuple(o[0] for o in options)] + [tuple(o[k] if k < len(o) else o[0] for o in options) for k in range(1, 5)]
        out = []
        for combo in combos:
            cols = [c for c, _ in combo] + ([] if join is None else [join])
            trunk = self._trunk(net, row, min(cols), max(cols))
            if trunk is None:
                continue
            steps = list(trunk)
            cost = self._length(trunk)
            for _, (c, s) in combo:
                cost += c
                steps += s
            out.append((cost, steps))
        return out

    def _length(self, steps):
        r = self.r
        total = 0.0
        for step in steps:
            if step[0] == "edge":
                _, layer, (i1, j1), (i2, j2) = step
                total += (abs(r.xs[i2] - r.xs[i1]) + abs(r.ys[j2] - r.ys[j1])) * r.COST[layer]
        return total

    def candidates(self, req: NetRequest) -> list[tuple[float, list]]:
        r = self.r
        terms = []
        for t in req.terminals:
            cols = {n[1] for n in t.nodes}
            if len(cols) != 1:
                raise RoutingError(f"net {req.name}: a terminal spans several columns")
            terms.append((tuple(sorted(t.nodes)), cols.pop()))
        terms.sort(key=lambda t: t[1])
        rows = self.trunk_rows()
        routes = []
        for row in rows:
            routes += self._group(req.name, terms, row)
        routes = [(cost, _unique(steps)) for cost, steps in routes]
        routes = [rt for rt in routes if not self._crowds_itself(rt[1])]
        if req.pin:
            routes = [rt for route in routes for rt in self._with_pin(req.name, route)]
        # The cheapest few per trunk row: the pool grows by negotiation.
        by_row: dict = {}
        for cost, steps in sorted(routes, key=lambda rt: rt[0]):
            row = next((st[2][1] for st in steps if st[0] == "edge" and st[1] == M1 and st[2][1] == st[3][1]), None)
            kept = by_row.setdefault(row, [])
            if len(kept) < PER_ROW:
                kept.append((cost, steps))
        return [rt for kept in by_row.values() for rt in kept]

    def trunk_rows(self) -> list[int]:
        """Grid rows that may carry a trunk: the grid has rows closer than
        any two wires can run, so every row nearer than TRUNK_GAP to the
        last one kept is skipped."""
        rows, last = [], -1.0
        for j, y in enumerate(self.r.ys):
            if y - last >= TRUNK_GAP - 1e-9:
                rows.append(j)
                last = y
        return rows

    def _crowds_itself(self, steps) -> bool:
        """A route whose own cuts come too close to each other."""
        own = set(steps)
        return any(is_cut and other in own for step in steps if step[0] == "cut"
                   for other, is_cut in self.r._crowded(step))

    def _with_pin(self, net, route):
        cost, steps = route
        nodes = sorted({(i, j) for s in steps if s[0] == "edge" and s[1] == M1 for i, j in (s[2], s[3])})
        if not nodes:
            nodes = sorted({(s[2], s[3]) for s in steps if s[0] == "cut"})
        legal = [n for n in nodes if self._legal(net, ("pin",) + n)]
        if not legal:
            return self._pin_beside(net, route, nodes)
        pick = [legal[round(k * (len(legal) - 1) / max(1, PIN_SITES - 1))] for k in range(PIN_SITES)]
        return [(cost + self.r.PIN_COST, steps + [("pin",) + n]) for n in dict.fromkeys(pick)]

    def _pin_beside(self, net, route, nodes):
        """A route whose Metal1 passes no column a pin may sit on (the block
        router's tracks): its trunk run on along its row to the nearest such
        column on either side, and the pin there."""
        cost, steps = route
        columns = self.r.pin_columns or set()
        out = []
        for j in sorted({j for _, j in nodes}):
            row = [i for i, jj in nodes if jj == j]
            for end, towards in ((min(row), [c for c in columns if c < min(row)]),
                                 (max(row), [c for c in columns if c > max(row)])):
                if not towards:
                    continue
                to = min(towards, key=lambda c: abs(c - end))
                run = self._trunk(net, j, end, to)
                if run is not None and self._legal(net, ("pin", to, j)):
                    out.append((cost + self._length(run) + self.r.PIN_COST, steps + run + [("pin", to, j)]))
        return out

    # -- the plan ------------------------------------------------------------
    def solve(self, log=None, recorded: dict | None = None) -> Routed:
        """One route per net, no two nets crowding each other.

        Negotiated congestion (PathFinder): sweep over the nets, rerouting
        each around the others' current routes, crossing them at a price
        that rises every sweep, and on steps that stayed contested at a
        history cost that accumulates; then each pair of nets that still
        clash is rerouted together, in both orders.  Every route found joins
        a pool, which starts with the trunk-and-branch routes; every
        SELECT_EVERY sweeps CP-SAT remakes the choice over the whole pool,
        which finds combinations that rerouting one net at a time does not.
        RoutingError when SWEEPS sweeps end with clashes left; its hotspots
        are the places of the clashes of the plan that had fewest clashing
        pairs (the first such), where more room would help most.

        recorded: sweep -> budl.netlist.Choice, CP-SAT's answers recorded
        for the cell; a choice whose record holds (_choose) is taken from
        it."""
        r = self.r
        recorded = recorded or {}
        self.choices, self.stale = [], []
        pool: dict = {}
        r.clear_routes()
        for req in self.requests:
            pool[req.name] = {tuple(steps): cost for cost, steps in self.candidates(req)}
            alone = self._reroute(req, None)
            if alone:
                pool[req.name].setdefault(alone, self._cost(alone))
                r._rip_up(req.name)
            if not pool[req.name]:
                raise RoutingError(f"net {req.name}: no legal route", [])
        current = {net: min(routes, key=routes.get) for net, routes in pool.items()}
        self._lay(current)
        fewest = None     # (clashing pairs, their places) of the best plan so far
        for sweep in range(SWEEPS):
            if sweep % SELECT_EVERY == SELECT_EVERY - 1:
                current = self._choose(pool, current, sweep, recorded.get(sweep))
                self._lay(current)
                how = "recorded choice over the pool" if self.choices[-1][3] else "choice over the pool"
            else:
                penalty = r.RIP_COST * (1 + sweep * PRESENT_GROWTH)
                order = list(self.requests)
                random.Random(sweep).shuffle(order)
                for req in order:
                    self._improve(req, penalty, pool)
                for a, b in sorted({(a, b) for a, b, _ in self._clashes()}):
                    for first, second in ((a, b), (b, a)):
                        kept = {n: r.steps[n] for n in (a, b)}
                        r._rip_up(a)
                        r._rip_up(b)
                        for name in (first, second):
                            route = self._reroute(self._by_name[name], None) or \
                                self._reroute(self._by_name[name], penalty)
                            if route:
                                pool[name].setdefault(route, self._cost(route))
                        for n in (a, b):
                            r._rip_up(n)
                            r._add_steps(n, list(kept[n]))
                how = "sweep"
            clashes = self._clashes()
            self.last_choice = {n: tuple(st) for n, st in r.steps.items()}
            if log:
                pairs = sorted({(a, b) for a, b, _ in clashes})
                log(f"    {how} {sweep}: {sum(len(v) for v in pool.values())} routes in the pool, "
                    f"{len(pairs)} pairs of nets clash: {' '.join(a + '/' + b for a, b in pairs[:10])}")
            self.sweeps = sweep + 1
            if not clashes:
                return r._result()
            pairs = len({(a, b) for a, b, _ in clashes})
            if fewest is None or pairs < fewest[0]:
                fewest = (pairs, [r._step_x(step) for _, _, step in clashes])
            for a, b, step in clashes:
                for st in [step] + [o for o, _ in r._crowded(step)]:
                    r.add_history(st, HISTORY_COST)
        raise RoutingError("no plan without clashes", fewest[1])

    def _lay(self, routes: dict) -> None:
        """Make `routes` the router's current routes (and marks)."""
        self.r.clear_routes()
        for net, steps in routes.items():
            self.r._add_steps(net, list(steps))

    def _reroute(self, req: NetRequest, penalty: float | None):
        """Route one net (which has no route laid) around the laid ones;
        crossing them costs `penalty` a step, None forbids it.  The route
        is left laid; None when there is none."""
        r = self.r
        try:
            r._route_net(req, penalty)
        except RoutingError:
            r._rip_up(req.name)
            return None
        finally:
            r.needs_pin = False
        steps = _unique(r.steps[req.name])
        r.steps[req.name] = steps
        return tuple(steps)

    def _improve(self, req: NetRequest, penalty: float, pool: dict) -> None:
        """Reroute one net; keep its old route when no new one is found."""
        r = self.r
        old = r.steps.get(req.name, [])
        r._rip_up(req.name)
        route = self._reroute(req, None) or self._reroute(req, penalty)
        if route:
            pool[req.name].setdefault(route, self._cost(route))
        else:
            r._add_steps(req.name, list(old))

    def _cost(self, steps) -> float:
        r = self.r
        cost = self._length(steps)
        for step in steps:
            if step[0] == "cut":
                cost += r.CUT_COST[step[1]]
            elif step[0] == "pin":
                cost += r.PIN_COST
        return cost

    def _choose(self, pool: dict, hint: dict, sweep: int, record: Choice | None) -> dict:
        """The choice over the pool at `sweep`: the record's routes when its
        key is the key of this choice with them, CP-SAT's (_select)
        otherwise.  Either way the choice joins self.choices, and a record
        not taken joins self.stale, saying why."""
        problem = self._choice_problem(pool, hint)
        if record is not None:
            numbers = record.routes
            fits = set(numbers) == set(pool) and all(k < len(pool[net]) for net, k in numbers.items())
            if fits and _sealed(problem, numbers) == record.key:
                chosen = {net: list(routes)[numbers[net]] for net, routes in pool.items()}
                self.choices.append((sweep, record.key, dict(numbers), True))
                return chosen
            self.stale.append(f"{record.where}: *.CHOICE {sweep} {record.key} is stale: the choice at sweep "
                              f"{sweep} is not the one recorded (its pool, hint, crowding or model changed, or "
                              "the line was edited); CP-SAT chose instead")
        chosen = self._select(pool, hint)
        numbers = {net: list(routes).index(chosen[net]) for net, routes in pool.items()}
        self.choices.append((sweep, _sealed(problem, numbers), numbers, False))
        return chosen

    def record_lines(self) -> list[str]:
        """The *.CHOICE lines of the last solve's choices."""
        return [choice_line(sweep, key, numbers) for sweep, key, numbers, _ in self.choices]

    def _choice_problem(self, pool: dict, hint: dict):
        """A hash of everything the model of _select is made of: its code,
        the solver's version and settings, every route of the pool with its
        cost and whether it is the hint, and which of the pool's steps
        crowd which."""
        h = hashlib.sha256()
        h.update(repr((inspect.getsource(PoolRouter._select), CLASH_WEIGHT, ortools.__version__, SELECT_WORK,
                       SELECT_WORKERS, SELECT_SEED)).encode())
        for net, routes in pool.items():
            hinted = hint.get(net)
            h.update(repr((net, [(steps, cost, steps == hinted) for steps, cost in routes.items()])).encode())
        used = sorted({self.r.step_id(step) for routes in pool.values() for steps in routes for step in steps})
        crowds = self.r._tables().crowd(used)
        others = np.concatenate([other for other, _ in crowds]).astype(np.int64)
        owners = np.repeat(np.array(used, np.int64), [len(other) for other, _ in crowds])
        among = np.isin(others, np.array(used, np.int64))
        pairs = np.stack([owners[among], others[among]], axis=1)
        h.update(pairs[np.lexsort((pairs[:, 1], pairs[:, 0]))].astype("<i8").tobytes())   # one byte order anywhere
        return h

    def _select(self, pool: dict, hint: dict) -> dict:
        """CP-SAT: one route per net from the pool, fewest clashing pairs of
        nets, then least cost; `hint` (the current routes) to start from."""
        model = cp_model.CpModel()
        choice: dict = {}      # net -> list of (var, steps, cost)
        users: dict = {}       # step -> {net: [vars]}
        for net, routes in pool.items():
            vs = []
            for k, (steps, cost) in enumerate(routes.items()):
                v = model.NewBoolVar(f"{net}.{k}")
                vs.append((v, steps, cost))
                for step in steps:
                    users.setdefault(step, {}).setdefault(net, []).append(v)
            model.AddExactlyOne(v for v, _, _ in vs)
            choice[net] = vs
        not_occupied = {}      # (net, step) -> the literal "net does not use step"
        for step, nets in users.items():
            for net, vs in nets.items():
                o = model.NewBoolVar("")
                for v in vs:
                    model.AddImplication(v, o)
                not_occupied[(net, step)] = -o.Index() - 1   # a negated literal in the model's proto
        clash: dict = {}       # frozenset of two nets -> their clash variable
        clash_literal: dict = {}
        proto = model.Proto()

        def forbid(a, sa, b, sb):
            key = frozenset((a, b))
            if key not in clash:
                clash[key] = model.NewBoolVar("")
                clash_literal[key] = clash[key].Index()
            # AddBoolOr's constraint, written into the proto directly: the
            # model is the same, and the flip-flops add hundreds of thousands.
            proto.constraints.add().bool_or.literals.extend(
                (not_occupied[(a, sa)], not_occupied[(b, sb)], clash_literal[key]))

        seen = set()
        for step, nets in users.items():
            for a, b in itertools.combinations(nets, 2):
                forbid(a, step, b, step)
            for other, _ in self.r._crowded(step):
                pair = frozenset((step, other))
                if other not in users or pair in seen:
                    continue
                seen.add(pair)
                for a in nets:
                    for b in users[other]:
                        if a != b:
                            forbid(a, step, b, other)
        for net, vs in choice.items():
            for v, steps, _ in vs:
                model.AddHint(v, steps == hint.get(net))
        model.Minimize(CLASH_WEIGHT * sum(clash.values())
                       + sum(int(round(cost * 100)) * v for vs in choice.values() for v, _, cost in vs))
        solver = cp_model.CpSolver()
        # Deterministic time, one worker, a fixed seed and no wall-clock
        # limit, so that a cell comes out the same on any machine.
        solver.parameters.max_deterministic_time = SELECT_WORK
        solver.parameters.num_workers = SELECT_WORKERS
        solver.parameters.random_seed = SELECT_SEED
        status = solver.Solve(model)
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            raise RoutingError(f"route choice: {solver.StatusName(status)}", [])
        return {net: next(steps for v, steps, _ in vs if solver.Value(v)) for net, vs in choice.items()}

    def _clashes(self) -> list:
        """(net, net, step) for every laid step of one net that crowds a
        laid step of another (or is the same step)."""
        owners: dict = {}
        for net, steps in self.r.steps.items():
            for step in steps:
                owners.setdefault(step, set()).add(net)
        clashes = []
        for step, nets in owners.items():
            for net in nets:
                for other in [step] + [o for o, _ in self.r._crowded(step)]:
                    for b in owners.get(other, ()):
                        if b > net:
                            clashes.append((net, b, step))
        return clashes


def _sealed(problem, numbers: dict) -> str:
    """The key of a choice: the hash of its problem (_choice_problem) and of
    its answer, the number of each net's route."""
    h = problem.copy()
    h.update(repr(sorted(numbers.items())).encode())
    return h.hexdigest()[:CHOICE_KEY_DIGITS]


def _count(options) -> int:
    n = 1
    for o in options:
        n *= len(o)
    return n


def _unique(steps):
    return list(dict.fromkeys(steps))

"""Grid router for the native engine: GatPoly, Metal1 and (only where a net
cannot be finished otherwise) Metal2.

The grid is irregular: its x lines are the gate and diffusion columns of the
placement, its y lines the rows that fit between the rails.  Spacing is not
promised by the grid pitch (neighbouring columns are closer than the Metal1
pitch); instead every candidate wire, pad or cut is tested geometrically
against the shapes of the other nets, with the Euclidean distance that the
kit's deck measures.  Same-net shapes may touch; notches they leave are
filled when the layout is drawn.

A source/drain is a terminal of diffusion nodes (ACTIV): the router lands its
contact (DIFF_CONT) on whichever row of the diffusion suits the route.

Nets are routed one after another with rip-up and reroute: fixed geometry
(devices, rails, contact stubs) is a hard obstacle; a net that finds no free
path may run through other nets' wires at a high price, and the nets it
displaces go back in the queue, up to a limit of retries per net.  That
limit bounds the search (every rip-up counts against the net that failed):
no clock decides when it ends.
"""
from __future__ import annotations

import heapq
import itertools
from dataclasses import dataclass, field

import numpy as np

from budl.tech import Tech

POLY, M1, M2 = 0, 1, 2
# Diffusion nodes: where a contact may land on a source/drain.  They are not
# a routing layer (no wires run in Activ), only the lower end of a DIFF_CONT.
ACTIV = 3
LAYER_NAMES = {POLY: "GatPoly", M1: "Metal1", M2: "Metal2"}
CONT, VIA1 = "Cont", "Via1"
DIFF_CONT = "DiffCont"   # a Cont from a source/drain to Metal1, drawn on Cont
CUT_LAYERS = {CONT: (POLY, M1), VIA1: (M1, M2), DIFF_CONT: (ACTIV, M1)}
PIN_NODE = ("pin", -1, -1)  # the virtual node every pin pad leads to


@dataclass
class Rules:
    width: dict        # routing layer -> wire width
    space: dict        # routing layer -> spacing to other nets
    cut: dict          # cut name -> cut size
    cut_space: dict    # cut name -> spacing between cuts
    pad: dict          # (cut, layer) -> (width, height) of the pad on that layer
    poly_to_activ: float
    cont_to_activ: float
    v1_side: float
    m1_area: float

    @classmethod
    def from_tech(cls, tech: Tech) -> "Rules":
        r = tech.rule
        cont, via = r("Cnt.a"), r("V1.a")
        return cls(
            width={POLY: r("Gat.a"), M1: r("M1.a"), M2: r("M2.a")},
            space={POLY: r("Gat.b"), M1: r("M1.b"), M2: r("M2.b")},
            cut={CONT: cont, VIA1: via},
            cut_space={CONT: r("Cnt.b"), VIA1: r("V1.b")},
            # Pads carry the endcap enclosure on all four sides, so a pad
            # meets the enclosure rule whichever way its wires leave; Via1
            # pads are stretched upright to their layer's minimum area, as a
            # via between two wires on the other layer may stand alone.
            pad={(CONT, POLY): _pad(cont + 2 * r("Cnt.d")),
                 (CONT, M1): _pad(cont + 2 * r("M1.c1")),
                 (DIFF_CONT, M1): _pad(cont + 2 * r("M1.c1")),
                 (VIA1, M1): _pad(via + 2 * r("V1.c1"), r("M1.d")),
                 (VIA1, M2): _pad(via + 2 * r("M2.c1"), r("M2.d"))},
            poly_to_activ=r("Gat.d"),
            cont_to_activ=r("Cnt.e"),
            v1_side=r("V1.c"),
            m1_area=r("M1.d"),
        )


def _pad(side: float, min_area: float = 0.0) -> tuple:
    """(width, height) of a pad: square, or upright to reach min_area."""
    height = max(side, min_area / side)
    return side, round(-(-height // 0.01) * 0.01, 3)


def _pin_half(r: Rules) -> tuple:
    """Half width and half height of a pin pad: the Metal1 a block router
    lands a Via1 on, V1.c enclosure across (the kit's Via1_YY), and upright
    to M1.d of area on its own: an input's Metal1 may be no more than its
    pin and a poly contact's pad, overlapping."""
    half = (r.cut[VIA1] + 2 * r.v1_side) / 2
    half_h = max(r.pad[(VIA1, M1)][0] / 2, r.m1_area / (4 * half))
    return half, -(-half_h // 0.005) * 0.005


def _rect(x: float, y: float, half_w: float, half_h: float) -> tuple:
    return (round(x - half_w, 4), round(y - half_h, 4), round(x + half_w, 4), round(y + half_h, 4))


class ShapeSet:
    """Rectangles of one layer with their nets, for spacing queries."""

    def __init__(self):
        self.rects: list[tuple] = []
        self.nets: list = []
        self._array = None

    def add(self, rect: tuple, net) -> None:
        self.rects.append(rect)
        self.nets.append(net)
        self._array = None

    def remove_net(self, net) -> None:
        keep = [k for k, n in enumerate(self.nets) if n != net]
        self.rects = [self.rects[k] for k in keep]
        self.nets = [self.nets[k] for k in keep]
        self._array = None

    def near(self, rect: tuple, space: float) -> set:
        """Nets of the shapes closer than `space` to rect (None = obstacle)."""
        if not self.rects:
            return set()
        if self._array is None:
            self._array = (np.array(self.rects), np.array(self.nets, dtype=object))
        rects, nets = self._array
        dx = np.maximum(0.0, np.maximum(rects[:, 0] - rect[2], rect[0] - rects[:, 2]))
        dy = np.maximum(0.0, np.maximum(rects[:, 1] - rect[3], rect[1] - rects[:, 3]))
        close = np.hypot(dx, dy) < space - 1e-6
        return set(nets[close]) if close.any() else set()


@dataclass
class Terminal:
    """Grid nodes where a net can be joined (e.g. a contact stub, a gate end)."""
    nodes: list[tuple]  # (layer, i, j)


@dataclass
class NetRequest:
    name: str
    terminals: list[Terminal]
    pin: bool = False


@dataclass
class Routed:
    wires: dict = field(default_factory=dict)   # net -> list of (layer, rect)
    cuts: dict = field(default_factory=dict)    # net -> list of (cut name, x, y)
    pins: dict = field(default_factory=dict)    # net -> rect on Metal1
    metal2_nets: list = field(default_factory=list)


class RoutingError(Exception):
    """hotspots: x (um) of every place where nets had to be ripped up, so
    that a caller may widen the cell where the routing is crowded."""

    def __init__(self, message: str, hotspots: list | None = None):
        super().__init__(message)
        self.hotspots = hotspots or []


class Router:
    COST = {POLY: 3.0, M1: 1.0, M2: 8.0}
    CUT_COST = {CONT: 1.5, VIA1: 12.0, DIFF_CONT: 1.0}
    RETRIES = 4
    REACH = 0.6  # um: no step shape reaches further than this from its nodes, spacing included
    PIN_COST = 2.0
    RIP_COST = 25.0

    def __init__(self, tech: Tech, xs: list[float], ys: list[float], rules: Rules | None = None):
        self.rules = rules or Rules.from_tech(tech)
        self.xs, self.ys = xs, ys
        # Fixed geometry is a hard obstacle; routed geometry can be negotiated.
        self.fixed = {POLY: ShapeSet(), M1: ShapeSet(), M2: ShapeSet(), CONT: ShapeSet(), VIA1: ShapeSet()}
        # Routed geometry is kept as marks: step -> {(net, is_cut): count} of
        # the routed shapes that step would crowd.
        self.marks: dict = {}
        self._shape_cache: dict = {}
        self._crowd_cache: dict = {}
        self._index = None
        self.activ = ShapeSet()
        self.allow_metal2 = False
        self.steps: dict = {}      # net -> list of steps
        self.hard: dict = {}       # step -> legal against the fixed geometry
        self.needs_pin = False
        self.diff_nodes: dict = {}  # (i, j) -> net of the diffusion a contact there lands on
        # Columns a pin pad may be centred on (the block router's Via1 tracks); None: any.
        self.pin_columns: set | None = None
        # (nets, lowest x, highest x) of Metal1 a pin's net may draw; None: no limit.
        self.pin_side: tuple | None = None
        # Extra cost of steps that stayed contested (negotiated congestion).
        self.history: dict = {}
        self.pin_half = _pin_half(self.rules)

    @staticmethod
    def pin_pad_half_width(tech: Tech) -> float:
        return _pin_half(Rules.from_tech(tech))[0]

    # -- fixed geometry -------------------------------------------------
    def add_fixed(self, layer: int, rect: tuple, net: str | None) -> None:
        self.fixed[layer].add(tuple(round(v, 4) for v in rect), net)

    def add_fixed_cut(self, cut: str, x: float, y: float, net: str) -> None:
        a = self.rules.cut[cut] / 2
        self.fixed[cut].add(_rect(x, y, a, a), net)

    def add_diffusion_node(self, i: int, j: int, net: str) -> None:
        self.diff_nodes[(i, j)] = net

    def add_activ(self, rect: tuple) -> None:
        self.activ.add(tuple(round(v, 4) for v in rect), None)

    def keep_clear_of_sides(self, width: float, clearance: dict) -> None:
        """Obstacles beyond x = 0 and x = width, placed so that no routed
        shape on a layer (or cut) comes nearer a side than clearance[key] um."""
        far = 1e3
        for key, clear in clearance.items():
            out = round(clear - self._space(key), 4)   # the obstacle's edge, outside the cell
            self.fixed[key].add((-far, -far, out, far), None)
            self.fixed[key].add((round(width - out, 4), -far, far, far), None)

    def keep_pins_clear_of_sides(self, width: float, clearance: float, nets) -> None:
        """No Metal1 of the named nets (the cell's pins) nearer a side than clearance um."""
        self.pin_side = (frozenset(nets), round(clearance, 4), round(width - clearance, 4))

    # -- geometry of steps ------------------------------------------------
    def _edge_rect(self, layer, a, b):
        h = self.rules.width[layer] / 2
        (i1, j1), (i2, j2) = a, b
        x1, x2 = sorted((self.xs[i1], self.xs[i2]))
        y1, y2 = sorted((self.ys[j1], self.ys[j2]))
        return (round(x1 - h, 4), round(y1 - h, 4), round(x2 + h, 4), round(y2 + h, 4))

    def _shapes(self, step):
        """(layer or cut, rect) drawn by a step."""
        shapes = self._shape_cache.get(step)
        if shapes is None:
            shapes = self._shape_cache[step] = self._make_shapes(step)
        return shapes

    def _make_shapes(self, step):
        if step[0] == "pin":
            # The pin pad, and room on Metal2 above it for the block
            # router's Via1 pad: no Metal2 of the cell may crowd a pin.
            _, i, j = step
            pw, ph = self.rules.pad[(VIA1, M2)]
            return [(M1, _rect(self.xs[i], self.ys[j], *self.pin_half)),
                    (M2, _rect(self.xs[i], self.ys[j], pw / 2, ph / 2))]
        if step[0] == "edge":
            _, layer, a, b = step
            return [(layer, self._edge_rect(layer, a, b))]
        _, cut, i, j = step
        x, y = self.xs[i], self.ys[j]
        if cut == DIFF_CONT:
            a = self.rules.cut[CONT] / 2
            pw, ph = self.rules.pad[(DIFF_CONT, M1)]
            return [(CONT, _rect(x, y, a, a)), (M1, _rect(x, y, pw / 2, ph / 2))]
        a = self.rules.cut[cut] / 2
        out = [(cut, _rect(x, y, a, a))]
        for layer in CUT_LAYERS[cut]:
            pw, ph = self.rules.pad[(cut, layer)]
            out.append((layer, _rect(x, y, pw / 2, ph / 2)))
        return out

    def _space(self, key):
        return self.rules.cut_space[key] if key in (CONT, VIA1) else self.rules.space[key]

    def _hard_ok(self, net, step) -> bool:
        if step[0] == "pin" and self.pin_columns is not None and step[1] not in self.pin_columns:
            return False
        if self.pin_side is not None and net in self.pin_side[0]:
            _, lo, hi = self.pin_side
            if any(key == M1 and (rect[0] < lo - 1e-6 or rect[2] > hi + 1e-6) for key, rect in self._shapes(step)):
                return False
        for key, rect in self._shapes(step):
            space = self._space(key)
            near = self.fixed[key].near(rect, space)
            if key in (CONT, VIA1):
                # Cuts keep their spacing from every cut, of any net,
                # unless it is the very same cut.
                if any(r != rect for r, n in zip(self.fixed[key].rects, self.fixed[key].nets)
                       if n in near and _overlap_or_close(r, rect, space)):
                    return False
                if key == CONT and step[1] != DIFF_CONT:
                    if self.activ.near(rect, self.rules.cont_to_activ):
                        return False
            elif near - {net}:
                return False
            if key == POLY and self.activ.near(rect, self.rules.poly_to_activ):
                return False
        return True

    def _conflicts(self, net, step) -> set:
        """Other nets whose routed shapes this step would come too close to
        (and this net's own cuts, which keep their spacing too)."""
        marks = self.marks.get(step)
        if not marks:
            return set()
        return {n for (n, is_cut), count in marks.items() if count and (n != net or is_cut)}

    def _build_index(self):
        """Every step of the grid, its shapes grouped by layer, for the
        spacing queries of _mark."""
        by_key: dict = {}
        for i in range(len(self.xs)):
            for j in range(len(self.ys)):
                steps = [("cut", CONT, i, j), ("cut", VIA1, i, j), ("pin", i, j)]
                if (i, j) in self.diff_nodes:
                    steps.append(("cut", DIFF_CONT, i, j))
                for layer in (POLY, M1, M2):
                    if i + 1 < len(self.xs):
                        steps.append(("edge", layer, (i, j), (i + 1, j)))
                    if j + 1 < len(self.ys):
                        steps.append(("edge", layer, (i, j), (i, j + 1)))
                for step in steps:
                    for key, rect in self._shapes(step):
                        rects, owners = by_key.setdefault(key, ([], []))
                        rects.append(rect)
                        owners.append(step)
        self._index = {k: (np.array(r), o) for k, (r, o) in by_key.items()}

    def _crowded(self, step) -> list:
        """(other step, is_cut) for every step whose shapes the shapes of
        `step` come too close to.  It depends on the grid alone, so it is
        worked out once per step however often the step is laid and ripped."""
        found = self._crowd_cache.get(step)
        if found is not None:
            return found
        if self._index is None:
            self._build_index()
        found = []
        for key, rect in self._shapes(step):
            rects, owners = self._index[key]
            space = self._space(key)
            is_cut = key in (CONT, VIA1)
            dx = np.maximum(0.0, np.maximum(rects[:, 0] - rect[2], rect[0] - rects[:, 2]))
            dy = np.maximum(0.0, np.maximum(rects[:, 1] - rect[3], rect[1] - rects[:, 3]))
            close = np.hypot(dx, dy) < space - 1e-6
            if is_cut:
                # A cut does not crowd the very same cut.
                close &= ~np.all(rects == np.array(rect), axis=1)
            found += [(owners[k], is_cut) for k in np.flatnonzero(close) if owners[k] != step]
        self._crowd_cache[step] = found
        return found

    def _mark(self, net, step, sign):
        """Record (or forget) which steps the shapes of `step` now crowd."""
        for other, is_cut in self._crowded(step):
            counts = self.marks.setdefault(other, {})
            counts[(net, is_cut)] = counts.get((net, is_cut), 0) + sign

    # -- search -----------------------------------------------------------
    def _neighbours(self, net, node):
        layer, i, j = node
        if layer == ACTIV:
            yield (M1, i, j), self.CUT_COST[DIFF_CONT], ("cut", DIFF_CONT, i, j)
            return
        if layer == M1 and self.needs_pin:
            yield PIN_NODE, self.PIN_COST, ("pin", i, j)
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            ni, nj = i + di, j + dj
            if 0 <= ni < len(self.xs) and 0 <= nj < len(self.ys):
                dist = abs(self.xs[ni] - self.xs[i]) + abs(self.ys[nj] - self.ys[j])
                # Steps are canonical (lower node first) so they key the caches.
                ends = ((i, j), (ni, nj)) if (i, j) < (ni, nj) else ((ni, nj), (i, j))
                yield (layer, ni, nj), dist * self.COST[layer], ("edge", layer) + ends
        if layer == POLY:
            yield (M1, i, j), self.CUT_COST[CONT], ("cut", CONT, i, j)
        elif layer == M1:
            yield (POLY, i, j), self.CUT_COST[CONT], ("cut", CONT, i, j)
            if self.diff_nodes.get((i, j)) == net:
                yield (ACTIV, i, j), self.CUT_COST[DIFF_CONT], ("cut", DIFF_CONT, i, j)
            if self.allow_metal2:
                yield (M2, i, j), self.CUT_COST[VIA1], ("cut", VIA1, i, j)
        else:
            yield (M1, i, j), self.CUT_COST[VIA1], ("cut", VIA1, i, j)

    def _path(self, net, sources, targets, penalty):
        """Cheapest path; penalty None forbids crossing other nets' wires."""
        hard = self.hard
        best = {s: 0.0 for s in sources}
        back: dict = {}
        counter = itertools.count()
        heap = [(0.0, next(counter), s) for s in sources]
        heapq.heapify(heap)
        while heap:
            cost, _, node = heapq.heappop(heap)
            if cost > best.get(node, np.inf):
                continue
            if node in targets:
                steps = []
                while node in back:
                    node, step = back[node]
                    steps.append(step)
                return steps
            for nb, c, step in self._neighbours(net, node):
                if (net, step) not in hard:
                    hard[(net, step)] = self._hard_ok(net, step)
                if not hard[(net, step)]:
                    continue
                extra = self.history.get(step, 0.0)
                clash = self._conflicts(net, step)
                if clash:
                    if penalty is None:
                        continue
                    extra = penalty * len(clash)
                nc = cost + c + extra
                if nc < best.get(nb, np.inf):
                    best[nb] = nc
                    back[nb] = (node, step)
                    heapq.heappush(heap, (nc, next(counter), nb))
        return None

    def _add_steps(self, net, steps):
        for step in steps:
            self._mark(net, step, +1)
        self.steps.setdefault(net, []).extend(steps)

    def _rip_up(self, net):
        for step in self.steps.pop(net, []):
            self._mark(net, step, -1)

    def _route_net(self, req: NetRequest, penalty: float | None) -> set:
        terminals = [set(t.nodes) for t in req.terminals if t.nodes]
        if not terminals:
            raise RoutingError(f"net {req.name} has no reachable terminal")
        # The pin is one more terminal, joined last so that it lands where
        # the net already is.
        self.needs_pin = False
        tree = self._join(req, terminals, penalty)
        if req.pin:
            self.needs_pin = True
            steps = self._path(req.name, tree, {PIN_NODE}, penalty)
            self.needs_pin = False
            if steps is None:
                raise RoutingError(f"net {req.name}: no room for a Metal1 pin")
            self._add_steps(req.name, steps)
        return tree

    def _join(self, req: NetRequest, terminals: list, penalty: float | None) -> set:
        tree = set(terminals[0])
        pending = terminals[1:]
        while pending:
            steps = self._path(req.name, tree, set().union(*pending), penalty)
            if steps is None:
                raise RoutingError(f"net {req.name}: no path between its terminals")
            self._add_steps(req.name, steps)
            reached = _nodes(steps)
            for t in [t for t in pending if t & reached]:
                pending.remove(t)
                tree |= t
            tree |= reached
        return tree

    def route(self, requests: list[NetRequest], allow_metal2: bool = False) -> Routed:
        """Route every net; RoutingError when one cannot be finished within
        RETRIES rip-ups."""
        self.allow_metal2 = allow_metal2
        by_name = {r.name: r for r in requests}
        queue = [r.name for r in requests]
        tries: dict = {}
        hotspots: list = []
        while queue:
            name = queue.pop(0)
            req = by_name[name]
            try:
                self._route_net(req, None)
                continue
            except RoutingError:
                self._rip_up(name)
            tries[name] = tries.get(name, 0) + 1
            if tries[name] > self.RETRIES:
                raise RoutingError(f"net {name}: no path after {self.RETRIES} rip-ups", hotspots)
            try:
                self._route_net(req, self.RIP_COST)
            except RoutingError as e:
                # Fixed geometry alone stops the net: open the placement beside its terminals.
                raise RoutingError(str(e), hotspots + [self.xs[n[1]] for t in req.terminals for n in t.nodes]) from e
            victims = set()
            for step in self.steps.get(name, []):
                clash = self._conflicts(name, step)
                if clash:
                    victims |= clash
                    hotspots.append(self._step_x(step))
            for victim in sorted(victims):
                self._rip_up(victim)
                if victim not in queue:
                    queue.append(victim)
        return self._result()

    def _step_x(self, step) -> float:
        if step[0] == "edge":
            return (self.xs[step[2][0]] + self.xs[step[3][0]]) / 2
        return self.xs[step[-2]]

    def _result(self) -> Routed:
        out = Routed()
        for net, steps in self.steps.items():
            seen = set()
            for step in steps:
                if step in seen:
                    continue
                seen.add(step)
                shapes = self._shapes(step)
                if step[0] == "pin":
                    out.pins[net] = shapes[0][1]
                    shapes = shapes[:1]  # the Metal2 room stays empty
                for k, rect in shapes:
                    if k in (CONT, VIA1):
                        x, y = (rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2
                        out.cuts.setdefault(net, []).append((k, x, y))
                    else:
                        out.wires.setdefault(net, []).append((k, rect))
                        if k == M2 and net not in out.metal2_nets:
                            out.metal2_nets.append(net)
        return out


def _overlap_or_close(a, b, space):
    dx = max(0.0, b[0] - a[2], a[0] - b[2])
    dy = max(0.0, b[1] - a[3], a[1] - b[3])
    return (dx * dx + dy * dy) ** 0.5 < space - 1e-6


def _nodes(steps):
    nodes = set()
    for step in steps:
        if step[0] == "pin":
            continue
        if step[0] == "edge":
            _, layer, a, b = step
            nodes |= {(layer, a[0], a[1]), (layer, b[0], b[1])}
        else:
            _, cut, i, j = step
            lower, upper = CUT_LAYERS[cut]
            nodes |= {(lower, i, j), (upper, i, j)}
    return nodes

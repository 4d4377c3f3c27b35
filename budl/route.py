"""Grid router for the native engine: GatPoly, Metal1 and (only where a net
cannot be finished otherwise) Metal2.

The grid is irregular: its x lines are the gate and diffusion columns of the
placement, its y lines the rows that fit between the rails.  Spacing is not
promised by the grid pitch (neighbouring columns are closer than the Metal1
pitch); instead every candidate wire, pad or cut is tested geometrically
against the shapes of the other nets, with the Euclidean distance that the
kit's deck measures.  Same-net shapes may touch; notches they leave are
filled when the layout is drawn.
"""
from __future__ import annotations

import heapq
import itertools
from dataclasses import dataclass, field

import numpy as np

from budl.tech import Tech

POLY, M1, M2 = 0, 1, 2
LAYER_NAMES = {POLY: "GatPoly", M1: "Metal1", M2: "Metal2"}
CONT, VIA1 = "Cont", "Via1"


@dataclass
class Rules:
    width: dict        # routing layer -> wire width
    space: dict        # routing layer -> spacing to other nets
    cut: dict          # cut name -> cut size
    cut_space: dict    # cut name -> spacing between cuts
    pad: dict          # (cut, layer) -> square pad size on that layer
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


def _pad(side: float, min_area: float = 0.0) -> tuple:
    """(width, height) of a pad: square, or upright to reach min_area."""
    height = max(side, min_area / side)
    return side, round(-(-height // 0.01) * 0.01, 3)


def _rect(x: float, y: float, half_w: float, half_h: float) -> tuple:
    return (x - half_w, y - half_h, x + half_w, y + half_h)


def _distances(rect: tuple, rects: np.ndarray) -> np.ndarray:
    dx = np.maximum(0.0, np.maximum(rects[:, 0] - rect[2], rect[0] - rects[:, 2]))
    dy = np.maximum(0.0, np.maximum(rects[:, 1] - rect[3], rect[1] - rects[:, 3]))
    return np.hypot(dx, dy)


class ShapeSet:
    """Rectangles of one layer with their nets, for spacing queries."""

    def __init__(self):
        self.rects: list[tuple] = []
        self.nets: list[str | None] = []
        self._array = None

    def add(self, rect: tuple, net: str | None) -> None:
        self.rects.append(tuple(round(v, 4) for v in rect))
        self.nets.append(net)
        self._array = None

    def clear_from(self, n: int) -> None:
        del self.rects[n:], self.nets[n:]
        self._array = None

    def clear(self, rect: tuple, net: str | None, space: float) -> bool:
        """True when rect keeps `space` from every shape of another net."""
        if not self.rects:
            return True
        if self._array is None:
            self._array = (np.array(self.rects), np.array(self.nets, dtype=object))
        rects, nets = self._array
        close = _distances(rect, rects) < space - 1e-6
        if not close.any():
            return True
        return bool(np.all(nets[close] == net)) if net is not None else False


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
    pass


class Router:
    COST = {POLY: 3.0, M1: 1.0, M2: 4.0}
    CUT_COST = {CONT: 1.5, VIA1: 6.0}

    def __init__(self, tech: Tech, xs: list[float], ys: list[float], rules: Rules | None = None):
        self.rules = rules or Rules.from_tech(tech)
        self.xs, self.ys = xs, ys
        self.layers = {POLY: ShapeSet(), M1: ShapeSet(), M2: ShapeSet()}
        self.cut_shapes = {CONT: ShapeSet(), VIA1: ShapeSet()}
        self.activ = ShapeSet()   # obstacles to routed poly and to cuts on poly
        self.forbidden: dict = {}  # (layer, i, j) -> reason (e.g. poly over Activ)
        self.routed = Routed()

    # -- fixed geometry -------------------------------------------------
    def add_fixed(self, layer: int, rect: tuple, net: str | None) -> None:
        self.layers[layer].add(rect, net)

    def add_fixed_cut(self, cut: str, x: float, y: float, net: str) -> None:
        a = self.rules.cut[cut] / 2
        self.cut_shapes[cut].add(_rect(x, y, a, a), net)

    def add_activ(self, rect: tuple) -> None:
        self.activ.add(rect, None)

    # -- legality ---------------------------------------------------------
    def _node_rect(self, layer, i, j):
        h = self.rules.width[layer] / 2
        return _rect(self.xs[i], self.ys[j], h, h)

    def _edge_rect(self, layer, a, b):
        h = self.rules.width[layer] / 2
        (i1, j1), (i2, j2) = a, b
        x1, x2 = sorted((self.xs[i1], self.xs[i2]))
        y1, y2 = sorted((self.ys[j1], self.ys[j2]))
        return (x1 - h, y1 - h, x2 + h, y2 + h)

    def _wire_ok(self, layer, rect, net):
        if not self.layers[layer].clear(rect, net, self.rules.space[layer]):
            return False
        if layer == POLY and not self.activ.clear(rect, net, self.rules.poly_to_activ):
            return False
        return True

    def _cut_ok(self, cut, i, j, net):
        x, y = self.xs[i], self.ys[j]
        r = self.rules
        a = r.cut[cut] / 2
        # Cuts keep their spacing from every other cut, same net or not,
        # except a cut exactly here (that one is reused).
        rect = _rect(x, y, a, a)
        same = [k for k, c in enumerate(self.cut_shapes[cut].rects) if c == tuple(round(v, 4) for v in rect)]
        if not same and not self.cut_shapes[cut].clear(rect, None, r.cut_space[cut]):
            return False
        lower, upper = (POLY, M1) if cut == CONT else (M1, M2)
        for layer in (lower, upper):
            pw, ph = r.pad[(cut, layer)]
            if not self._wire_ok(layer, _rect(x, y, pw / 2, ph / 2), net):
                return False
        if cut == CONT:
            if not self.activ.clear(rect, None, r.cont_to_activ):
                return False
            pw, ph = r.pad[(cut, POLY)]
            if not self.activ.clear(_rect(x, y, pw / 2, ph / 2), None, r.poly_to_activ):
                return False
        return True

    # -- search -----------------------------------------------------------
    def _neighbours(self, node):
        layer, i, j = node
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            ni, nj = i + di, j + dj
            if 0 <= ni < len(self.xs) and 0 <= nj < len(self.ys):
                dist = abs(self.xs[ni] - self.xs[i]) + abs(self.ys[nj] - self.ys[j])
                yield (layer, ni, nj), dist * self.COST[layer], ("edge", layer, (i, j), (ni, nj))
        if layer == POLY:
            yield (M1, i, j), self.CUT_COST[CONT], ("cut", CONT, i, j)
        elif layer == M1:
            yield (POLY, i, j), self.CUT_COST[CONT], ("cut", CONT, i, j)
            if self.allow_metal2:
                yield (M2, i, j), self.CUT_COST[VIA1], ("cut", VIA1, i, j)
        else:
            yield (M1, i, j), self.CUT_COST[VIA1], ("cut", VIA1, i, j)

    def _step_ok(self, net, step, cache):
        if step in cache:
            return cache[step]
        if step[0] == "edge":
            _, layer, a, b = step
            ok = (layer, b[0], b[1]) not in self.forbidden and \
                self._wire_ok(layer, self._edge_rect(layer, a, b), net)
        else:
            _, cut, i, j = step
            ok = self._cut_ok(cut, i, j, net)
        cache[step] = ok
        return ok

    def _path(self, net, sources, targets):
        cache: dict = {}
        best = {s: 0.0 for s in sources}
        back: dict = {}
        counter = itertools.count()
        heap = [(0.0, next(counter), s) for s in sources]
        heapq.heapify(heap)
        targets = set(targets)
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
            for nb, c, step in self._neighbours(node):
                nc = cost + c
                if nc < best.get(nb, np.inf) and self._step_ok(net, step, cache):
                    best[nb] = nc
                    back[nb] = (node, step)
                    heapq.heappush(heap, (nc, next(counter), nb))
        return None

    def _commit(self, net, steps):
        for step in steps:
            if step[0] == "edge":
                _, layer, a, b = step
                rect = self._edge_rect(layer, a, b)
                self.layers[layer].add(rect, net)
                self.routed.wires.setdefault(net, []).append((layer, rect))
                if layer == M2 and net not in self.routed.metal2_nets:
                    self.routed.metal2_nets.append(net)
            else:
                _, cut, i, j = step
                x, y = self.xs[i], self.ys[j]
                a = self.rules.cut[cut] / 2
                rect = tuple(round(v, 4) for v in _rect(x, y, a, a))
                if rect in self.cut_shapes[cut].rects:
                    continue
                self.cut_shapes[cut].add(rect, net)
                self.routed.cuts.setdefault(net, []).append((cut, x, y))
                lower, upper = (POLY, M1) if cut == CONT else (M1, M2)
                for layer in (lower, upper):
                    pw, ph = self.rules.pad[(cut, layer)]
                    pad = _rect(x, y, pw / 2, ph / 2)
                    self.layers[layer].add(pad, net)
                    self.routed.wires.setdefault(net, []).append((layer, pad))

    def _tree_nodes(self, steps, start):
        nodes = set(start)
        for step in steps:
            if step[0] == "edge":
                _, layer, a, b = step
                nodes |= {(layer, a[0], a[1]), (layer, b[0], b[1])}
            else:
                _, cut, i, j = step
                lower, upper = (POLY, M1) if cut == CONT else (M1, M2)
                nodes |= {(lower, i, j), (upper, i, j)}
        return nodes

    def route_net(self, req: NetRequest) -> None:
        terminals = [set(t.nodes) for t in req.terminals if t.nodes]
        if not terminals:
            raise RoutingError(f"net {req.name} has no reachable terminal")
        tree = set(terminals[0])
        pending = terminals[1:]
        while pending:
            # Join the terminal that the current tree reaches most cheaply.
            target_all = set().union(*pending)
            steps = self._path(req.name, tree, target_all)
            if steps is None:
                raise RoutingError(f"net {req.name}: no path between its terminals")
            self._commit(req.name, steps)
            reached = self._tree_nodes(steps, ())
            hit = [t for t in pending if t & reached]
            for t in hit:
                pending.remove(t)
                tree |= t
            tree |= reached
        if req.pin:
            self._make_pin(req.name, tree)

    def _make_pin(self, net, tree, rows=1):
        """A Metal1 pad that a block router can land a Via1 on: V1.c
        enclosure across, the V1.c1 endcap along, and M1.d of area."""
        r = self.rules
        half = max(r.pad[(CONT, M1)][0], r.cut[VIA1] + 2 * r.v1_side) / 2
        half_h = max(half, r.pad[(VIA1, M1)][0] / 2, r.m1_area / (4 * half))
        half_h = -(-half_h // 0.005) * 0.005
        best = None
        for i in range(len(self.xs)):
            for j0 in range(0, len(self.ys) - rows + 1):
                span = range(j0, j0 + rows)
                on_m1 = [j for j in span if (M1, i, j) in tree]
                on_poly = [j for j in span if (POLY, i, j) in tree]
                if not on_m1 and not on_poly:
                    continue
                rect = (self.xs[i] - half, self.ys[j0] - half_h, self.xs[i] + half, self.ys[j0 + rows - 1] + half_h)
                if not self._wire_ok(M1, rect, net):
                    continue
                steps = []
                if not on_m1:
                    if not self._cut_ok(CONT, i, on_poly[0], net):
                        continue
                    steps.append(("cut", CONT, i, on_poly[0]))
                cost = len(steps) * 10 + abs(self.xs[i] - self.xs[len(self.xs) // 2]) * 0.01
                if best is None or cost < best[0]:
                    best = (cost, steps, rect)
        if best is None:
            raise RoutingError(f"net {net}: no room for a Metal1 pin")
        _, steps, rect = best
        self._commit(net, steps)
        self.layers[M1].add(rect, net)
        self.routed.wires.setdefault(net, []).append((M1, rect))
        self.routed.pins[net] = rect

    def route(self, requests: list[NetRequest], allow_metal2: bool = False) -> Routed:
        self.allow_metal2 = allow_metal2
        for req in requests:
            self.route_net(req)
        return self.routed

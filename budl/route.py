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

Steps and nodes have integer ids; the tables that depend only on the grid
and the fixed geometry (every step's shapes, which steps crowd which, which
steps the fixed geometry forbids to which net) are made once per router and
serve every net order tried on a placement.  The cheapest-path search, the
marks of routed nets and the tables run compiled (budl.route_kernels); the
plan (which net, which order, rip-up) stays here.
"""
from __future__ import annotations

import heapq
import itertools
from dataclasses import dataclass, field

import numpy as np

from budl import route_kernels as kernels
from budl.route_kernels import N_BLOCKS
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
# Shape keys (routing layers and cuts) and their codes in budl.route_kernels.
SHAPE_KEYS = (POLY, M1, M2, CONT, VIA1)
KEY_CODES = {key: code for code, key in enumerate(SHAPE_KEYS)}
CUT_BLOCKS = {CONT: kernels.CONT_BLOCK, VIA1: kernels.VIA1_BLOCK, DIFF_CONT: kernels.DIFF_BLOCK}
BLOCK_CUTS = {block: cut for cut, block in CUT_BLOCKS.items()}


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


def _grid_shapes(r: "Router") -> tuple:
    """Every step's shapes, in the order Router._shapes gives them, steps in
    the order of the grid (node by node; at each node Cont, Via1, the pin, a
    diffusion contact, then the edges to the right and up on each layer):
    rects, key codes, owner step ids, and the ids of the pin steps.

    Every coordinate is round(x +- half, 4) of one column or row, as
    Router._make_shapes rounds it, taken from per-column and per-row tables,
    so the arrays hold the very same numbers (cuts of one place compare
    equal)."""
    rules, xs, ys, cols, rows, p = r.rules, r.xs, r.ys, r._cols, r._rows, r._p
    a_cont, a_via = rules.cut[CONT] / 2, rules.cut[VIA1] / 2

    def half(pad):
        return pad[0] / 2, pad[1] / 2

    # (step block, [(key, half width, half height)]) of the steps centred on a node.
    point_steps = [
        (kernels.CONT_BLOCK, [(CONT, a_cont, a_cont), (POLY, *half(rules.pad[(CONT, POLY)])),
                              (M1, *half(rules.pad[(CONT, M1)]))]),
        (kernels.VIA1_BLOCK, [(VIA1, a_via, a_via), (M1, *half(rules.pad[(VIA1, M1)])),
                              (M2, *half(rules.pad[(VIA1, M2)]))]),
        (kernels.PIN_BLOCK, [(M1, *r.pin_half), (M2, *half(rules.pad[(VIA1, M2)]))]),
        (kernels.DIFF_BLOCK, [(CONT, a_cont, a_cont), (M1, *half(rules.pad[(DIFF_CONT, M1)]))]),
    ]
    x_at = lambda h: (np.array([round(x - h, 4) for x in xs]), np.array([round(x + h, 4) for x in xs]))
    y_at = lambda h: (np.array([round(y - h, 4) for y in ys]), np.array([round(y + h, 4) for y in ys]))
    ii, jj = np.meshgrid(np.arange(cols), np.arange(rows), indexing="ij")
    slots = []   # (rects (cols, rows, 4), key, block, present (cols, rows))
    for block, shapes in point_steps:
        present = np.ones((cols, rows), np.bool_)
        if block == kernels.DIFF_BLOCK:
            present[:] = False
            for i, j in r.diff_nodes:
                present[i, j] = True
        for key, hw, hh in shapes:
            (x1, x2), (y1, y2) = x_at(hw), y_at(hh)
            slots.append((np.stack([x1[ii], y1[jj], x2[ii], y2[jj]], axis=-1), key, block, present))
    last_i, last_j = np.minimum(ii + 1, cols - 1), np.minimum(jj + 1, rows - 1)
    for layer in (POLY, M1, M2):
        h = rules.width[layer] / 2
        (x1, x2), (y1, y2) = x_at(h), y_at(h)
        slots.append((np.stack([x1[ii], y1[jj], x2[last_i], y2[jj]], axis=-1), layer, kernels.H_EDGE + layer,
                      ii + 1 < cols))
        slots.append((np.stack([x1[ii], y1[jj], x2[ii], y2[last_j]], axis=-1), layer, kernels.V_EDGE + layer,
                      jj + 1 < rows))
    rects = np.stack([s[0] for s in slots], axis=2)                  # (cols, rows, slot, 4)
    present = np.stack([s[3] for s in slots], axis=2)
    keys = np.broadcast_to(np.array([KEY_CODES[s[1]] for s in slots]), present.shape)
    blocks = np.array([s[2] for s in slots])
    owners = blocks[None, None, :] * p + (ii * rows + jj)[:, :, None]
    pins = owners[:, :, [k for k, s in enumerate(slots) if s[2] == kernels.PIN_BLOCK][0]].ravel()
    return rects[present], keys[present], owners[present], pins.tolist()


class Grid:
    """A router's step tables, as arrays for budl.route_kernels: every step's
    shapes, which steps each one crowds, and what the fixed geometry
    forbids.  They depend on the grid and the fixed geometry alone, so one
    set serves every net order tried on a placement."""

    def __init__(self, router: "Router"):
        r = router
        n_steps = N_BLOCKS * r._p
        rects, keys, owners, pins = _grid_shapes(r)
        sids, first, count = np.unique(owners, return_index=True, return_counts=True)
        self.first = np.zeros(n_steps, np.int64)
        self.count = np.zeros(n_steps, np.int64)
        self.first[sids], self.count[sids] = first, count
        valid = np.zeros(n_steps, np.bool_)
        valid[sids] = True
        off_column = np.zeros(n_steps, np.bool_)
        if r.pin_columns is not None:
            off_column[[s for s in pins if (s % r._p) // r._rows not in r.pin_columns]] = True
        self.off_pin_side = np.zeros(n_steps, np.bool_)
        if r.pin_side is not None:
            _, lo, hi = r.pin_side
            metal1 = keys == KEY_CODES[M1]
            self.off_pin_side[owners[metal1 & ((rects[:, 0] < lo - 1e-6) | (rects[:, 2] > hi + 1e-6))]] = True
        self._steps: dict = {}     # step id -> step tuple, as they are asked for
        self.space = np.array([r._space(key) for key in SHAPE_KEYS])
        self.is_cut = np.array([key in (CONT, VIA1) for key in SHAPE_KEYS], np.int8)
        self.rects, self.keys, self.owners = rects, keys, owners
        self.windows = kernels.key_windows(rects, keys)
        self.crowds: dict = {}     # step id -> (other step ids, is_cut), made when first asked
        self.crowded_steps: dict = {}   # the same as step tuples, for budl.pool_route
        fixed = [(rect, KEY_CODES[key], net) for key in SHAPE_KEYS for rect, net in r.fixed[key]]
        self.fixed_net_ids: dict = {}
        for _, _, net in fixed:
            self.fixed_net_ids.setdefault(net, len(self.fixed_net_ids))
        diff = kernels.DIFF_BLOCK * r._p
        bad, self.near = kernels.fixed_clashes(
            rects, keys, owners, n_steps, diff, diff + r._p,
            np.array([f[0] for f in fixed], np.float64).reshape(-1, 4), np.array([f[1] for f in fixed], np.int64),
            np.array([self.fixed_net_ids[f[2]] for f in fixed], np.int64), max(1, len(self.fixed_net_ids)),
            self.space, self.is_cut, np.array(r.activ, np.float64).reshape(-1, 4),
            r.rules.cont_to_activ, r.rules.poly_to_activ)
        self.near_count = self.near.sum(axis=1)   # fixed nets each step crowds, counted once for every net
        self.allowed = valid & ~bad & ~off_column
        self.legal: dict = {}      # net -> legal[step id]
        self.xs = np.array(r.xs, np.float64)
        self.ys = np.array(r.ys, np.float64)
        self.layer_cost = np.array([r.COST[POLY], r.COST[M1], r.COST[M2], 0.0])
        self.p, self.rows = r._p, r._rows
        self.diff_net = np.full(r._p, -1, np.int64)
        for (i, j), net in r.diff_nodes.items():
            self.diff_net[i * r._rows + j] = r._net_id(net)

    def step(self, sid: int):
        """The step tuple of a step id."""
        found = self._steps.get(sid)
        if found is None:
            block, cell = divmod(sid, self.p)
            i, j = divmod(cell, self.rows)
            if block < kernels.V_EDGE:
                found = ("edge", block, (i, j), (i + 1, j))
            elif block < kernels.CONT_BLOCK:
                found = ("edge", block - kernels.V_EDGE, (i, j), (i, j + 1))
            elif block == kernels.PIN_BLOCK:
                found = ("pin", i, j)
            else:
                found = ("cut", BLOCK_CUTS[block], i, j)
            self._steps[sid] = found
        return found

    def crowd(self, sids) -> list:
        """(other step ids, is_cut) of each step id: the steps its shapes come too close to."""
        missing = np.array(sorted({s for s in sids if s not in self.crowds}), np.int64)
        if len(missing):
            ptr, other, cut = kernels.crowd_of(missing, self.rects, self.keys, self.owners, self.first, self.count,
                                               self.space, self.is_cut, *self.windows)
            for q, s in enumerate(missing):
                self.crowds[int(s)] = (other[ptr[q]:ptr[q + 1]], cut[ptr[q]:ptr[q + 1]])
        return [self.crowds[s] for s in sids]


class Router:
    COST = {POLY: 3.0, M1: 1.0, M2: 8.0}
    CUT_COST = {CONT: 1.5, VIA1: 12.0, DIFF_CONT: 1.0}
    RETRIES = 4
    PIN_COST = 2.0
    RIP_COST = 25.0

    def __init__(self, tech: Tech, xs: list[float], ys: list[float], rules: Rules | None = None):
        self.rules = rules or Rules.from_tech(tech)
        self.xs, self.ys = xs, ys
        self._cols, self._rows = len(xs), len(ys)
        self._p = self._cols * self._rows
        # Fixed geometry is a hard obstacle; routed geometry can be negotiated.
        self.fixed = {key: [] for key in SHAPE_KEYS}   # key -> [(rect, net)]
        self.activ: list[tuple] = []
        self._shape_cache: dict = {}
        self.diff_nodes: dict = {}  # (i, j) -> net of the diffusion a contact there lands on
        self._pin_columns: set | None = None
        self._pin_side: tuple | None = None
        self._grid = None           # the step tables, made when the first search needs them
        self._net_ids: dict = {}
        self._net_names: list = []
        self._counts = np.zeros((N_BLOCKS * self._p, 8, 2), np.int32)
        self.allow_metal2 = False
        # Cost of a turn in a wire (budl.route_kernels.cheapest_path); 0: turns are free.
        self.bend_cost = 0.0
        self.needs_pin = False
        self.steps: dict = {}      # net -> list of steps
        # Extra cost of steps that stayed contested (negotiated congestion).
        self._history = np.zeros(N_BLOCKS * self._p)
        self.pin_half = _pin_half(self.rules)

    @staticmethod
    def pin_pad_half_width(tech: Tech) -> float:
        return _pin_half(Rules.from_tech(tech))[0]

    # -- fixed geometry (any change drops the step tables) -----------------
    def add_fixed(self, layer: int, rect: tuple, net: str | None) -> None:
        self.fixed[layer].append((tuple(round(v, 4) for v in rect), net))
        self._grid = None

    def add_fixed_cut(self, cut: str, x: float, y: float, net: str) -> None:
        a = self.rules.cut[cut] / 2
        self.fixed[cut].append((_rect(x, y, a, a), net))
        self._grid = None

    def add_diffusion_node(self, i: int, j: int, net: str) -> None:
        self.diff_nodes[(i, j)] = net
        self._net_id(net)
        self._grid = None

    def add_activ(self, rect: tuple) -> None:
        self.activ.append(tuple(round(v, 4) for v in rect))
        self._grid = None

    @property
    def pin_columns(self) -> set | None:
        """Columns a pin pad may be centred on (the block router's Via1 tracks); None: any."""
        return self._pin_columns

    @pin_columns.setter
    def pin_columns(self, columns: set | None) -> None:
        self._pin_columns = columns
        self._grid = None

    @property
    def pin_side(self) -> tuple | None:
        """(nets, lowest x, highest x) of Metal1 a pin's net may draw; None: no limit."""
        return self._pin_side

    def keep_clear_of_sides(self, width: float, clearance: dict) -> None:
        """Obstacles beyond x = 0 and x = width, placed so that no routed
        shape on a layer (or cut) comes nearer a side than clearance[key] um."""
        far = 1e3
        for key, clear in clearance.items():
            out = round(clear - self._space(key), 4)   # the obstacle's edge, outside the cell
            self.fixed[key].append(((-far, -far, out, far), None))
            self.fixed[key].append(((round(width - out, 4), -far, far, far), None))
        self._grid = None

    def keep_pins_clear_of_sides(self, width: float, clearance: float, nets) -> None:
        """No Metal1 of the named nets (the cell's pins) nearer a side than clearance um."""
        self._pin_side = (frozenset(nets), round(clearance, 4), round(width - clearance, 4))
        self._grid = None

    # -- steps, their ids and shapes ----------------------------------------
    def step_id(self, step) -> int:
        rows, p = self._rows, self._p
        if step[0] == "edge":
            _, layer, (i, j), (i2, j2) = step
            block = (kernels.H_EDGE if j == j2 else kernels.V_EDGE) + layer
        elif step[0] == "cut":
            _, cut, i, j = step
            block = CUT_BLOCKS[cut]
        else:
            _, i, j = step
            block = kernels.PIN_BLOCK
        return block * p + i * rows + j

    def _node_id(self, node) -> int:
        if node == PIN_NODE:
            return 4 * self._p
        layer, i, j = node
        return layer * self._p + i * self._rows + j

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

    def _tables(self) -> "Grid":
        """The step tables: shapes, which steps crowd which, and which steps
        the fixed geometry forbids (per net, made when a net first asks)."""
        if self._grid is None:
            self._grid = Grid(self)
        return self._grid

    # -- legality against the fixed geometry ---------------------------------
    def legal_table(self, net) -> np.ndarray:
        """legal[step id]: the step keeps its spacing from every fixed shape of
        another net (and from every fixed cut), stays off Activ where it
        must, puts a pin only on a pin column, and keeps a pin's Metal1 clear
        of the sides."""
        grid = self._tables()
        table = grid.legal.get(net)
        if table is None:
            near_other = grid.near_count
            own = grid.fixed_net_ids.get(net)
            if own is not None:
                near_other = near_other - grid.near[:, own]
            table = grid.allowed & (near_other == 0)
            if self._pin_side is not None and net in self._pin_side[0]:
                table &= ~grid.off_pin_side
            grid.legal[net] = table
        return table

    def legal(self, net, step) -> bool:
        return bool(self.legal_table(net)[self.step_id(step)])

    # -- routed geometry ------------------------------------------------------
    def _net_id(self, net) -> int:
        nid = self._net_ids.get(net)
        if nid is None:
            nid = self._net_ids[net] = len(self._net_names)
            self._net_names.append(net)
            if nid >= self._counts.shape[1]:
                grown = np.zeros((self._counts.shape[0], 2 * self._counts.shape[1], 2), np.int32)
                grown[:, :self._counts.shape[1]] = self._counts
                self._counts = grown
        return nid

    def _crowded(self, step) -> list:
        """(other step, is_cut) for every step whose shapes the shapes of
        `step` come too close to.  It depends on the grid alone."""
        grid = self._tables()
        sid = self.step_id(step)
        found = grid.crowded_steps.get(sid)
        if found is None:
            (other, cut), = grid.crowd([sid])
            found = grid.crowded_steps[sid] = [(grid.step(o), c) for o, c in zip(other.tolist(), (cut != 0).tolist())]
        return found

    def _conflicts(self, net, step) -> set:
        """Other nets whose routed shapes this step would come too close to
        (and this net's own cuts, which keep their spacing too)."""
        row = self._counts[self.step_id(step)]
        own = self._net_ids.get(net)
        return {name for k, name in enumerate(self._net_names)
                if row[k, 1] or (k != own and row[k, 0])}

    def _mark(self, net, steps, sign):
        nid = self._net_id(net)   # first: a new net may grow the table of marks
        lists = self._tables().crowd([self.step_id(s) for s in steps])
        if lists:
            kernels.mark(self._counts, np.concatenate([o for o, _ in lists]), np.concatenate([c for _, c in lists]),
                         nid, sign)

    def add_history(self, step, amount: float) -> None:
        self._history[self.step_id(step)] += amount

    def clear_routes(self) -> None:
        """Forget every routed step (the history stays)."""
        self.steps = {}
        self._counts[:] = 0

    def reset(self) -> None:
        """As new: no routes, no history; the step tables stay, as they depend
        on the grid and the fixed geometry alone."""
        self.clear_routes()
        self._history[:] = 0.0
        self.needs_pin = False

    # -- search -----------------------------------------------------------
    def _path(self, net, sources, targets, penalty):
        """Cheapest path; penalty None forbids crossing other nets' wires."""
        nid = self._net_id(net)
        grid = self._tables()
        is_target = np.zeros(4 * self._p + 1, np.bool_)
        is_target[[self._node_id(t) for t in targets]] = True
        found = kernels.cheapest_path(
            self._cols, self._rows, grid.xs, grid.ys, grid.layer_cost, self.CUT_COST[CONT], self.CUT_COST[VIA1],
            self.CUT_COST[DIFF_CONT], self.PIN_COST, nid, self.needs_pin, self.allow_metal2, grid.diff_net,
            self.legal_table(net), self._history, self._counts, len(self._net_names),
            -1.0 if penalty is None else float(penalty),
            np.fromiter((self._node_id(s) for s in sources), np.int64), is_target, self.bend_cost)
        if len(found) and found[0] < 0:
            return None
        return [grid.step(s) for s in found.tolist()]

    def _add_steps(self, net, steps):
        self._mark(net, steps, +1)
        self.steps.setdefault(net, []).extend(steps)

    def _rip_up(self, net):
        steps = self.steps.pop(net, [])
        if steps:
            self._mark(net, steps, -1)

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

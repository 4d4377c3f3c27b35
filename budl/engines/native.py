"""Budl's own engine: placement by budl.place, routing by budl.route, drawn
with klayout.db into the Budl frame.

The two device rows sit against the rails (nMOS Activ from the band's bottom,
pMOS Activ down from the band's top) so that supply contacts drop straight
into the rails and the channel between the rows is left to the gates and the
router; a flip-flop routed on Metal1 alone stands them against the channel
instead, for GatPoly lanes beside the rails (Geometry, rail_lanes).
Source/drain contacts of signal nets are placed by the router, so that Metal1
crosses the diffusions as in the kit's cells.  Each placement
candidate is tried with several net orders; the first that routes wins, and
Metal2 (which a block router needs free) is allowed only when no placement
routes without it.
"""
from __future__ import annotations

import heapq
import itertools
import math
import random
from collections import Counter
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

from budl import template
from budl.engines import EngineError, LayoutResult
from budl.netlist import Cell, SUPPLIES
from budl.place import Column, Placement, Spacing, pin_shift, place, place_columns
from budl.pool_route import SWEEPS, PoolRouter
from budl.route import ACTIV, CONT, M1, M2, POLY, VIA1, LAYER_NAMES, NetRequest, Router, RoutingError, Terminal
from budl.tech import Tech

NAME = "native"
ORDERS_PER_PLACEMENT = 6
# Metal1-only attempts: the cheapest placements, each opened up by at most
# MAX_OPENINGS sites, first where its routing was crowded, then (once every
# such opening has failed) spread evenly, before any Metal2 is allowed.
M1_PLACEMENTS = 6
MAX_OPENINGS = 3
# Supply stubs are tried short first (one contact, as the kit's small cells
# have), then filling their diffusion.
SUPPLY_CONTACTS = (1, None)
# The search for a routable placement of one cell stops after this many
# placement tries (each with every supply stub and net order): a count, not
# a time, so that a cell comes out the same on any machine, and a cell that
# routes nowhere fails in bounded work.  Measured with `budl synth CELL.cdl
# --engine native` (its "routed on placement try" line): the library's
# cells route on try 1-3 (qmux), 12-13 (d3lqmux, d3lqmuxin, dominoqmux) and
# 33 (d3lif_1, its third placement opened from 9 sites to 12 in the even
# spreads, every opening at a crowded place having failed).  A failed try
# queues both openings of its placement (one at the crowded place, one
# spread evenly), so the Metal1 tries number M1_PLACEMENTS x (1 + 2 + 4 + 8)
# = 90 and the first Metal2 try is try 91 (counted with every route failing):
# at 56, a cell that routes in Metal1 nowhere fails before any Metal2 try,
# unless its failed tries name no crowded place (then 6 x 4 = 24 Metal1
# tries come first).
MAX_PLACEMENT_TRIES = 56
# Queue rank of an evenly spread placement: after every opening at a crowded place.
SPREAD_RANK = 1000
# Flip-flop-sized cells (budl.pool_route): placed for track demand, with
# lone gates dear (a pMOS and an nMOS of one gate share a column) and a
# transmission gate's two devices in one column of split gates; then spread
# by this many sites in turn, on a finer grid.
LARGE_CELL = 24
LARGE_PLACEMENT = dict(free_tracks=3, pad_room=True, split_cost=0.4, single_cost=2.0)
LARGE_SPREAD = (8, 12, 16, 20)
LARGE_COLUMN_GAP = 0.3
# A flip-flop laid out on Metal1 alone (*.METAL1): its pMOS/nMOS joins
# untangled (budl.place.crossings) and every net open across a drain wall
# dear (wall_cost 5, not 1), since no Metal2 passes over a wall.  Measured
# on budl_edfrbn_1 at 38 sites (even spread, turns charged as below): 5
# clashing pairs at the best choice over the pool instead of 8.  The search
# (metal1_search) moves one site of the spread at a time to where the router
# clashed, at most METAL1_ATTEMPTS routings.
METAL1_PLACEMENT = dict(LARGE_PLACEMENT, untangled=True, wall_cost=5.0)
METAL1_ATTEMPTS = 8
# Each turn of a Metal1-only wire costs as much as 0.3 um of Metal1
# (route_kernels.cheapest_path), so that wires run straight and leave whole
# rows to other nets.  Measured on budl_sdfrbn_1 at 38 sites (*.METAL1 6
# with four openings): 2, then 1 clashing pairs at the first two choices over
# the pool instead of 5 and 5.
METAL1_BEND_COST = 0.3


@dataclass
class Stub:
    """A contacted diffusion.  A supply diffusion is drawn here: its
    contacts and the Metal1 strip down to the rail.  Any other diffusion is
    flexible: the router lands its contact at one of `ys`, so that Metal1
    may pass over the rest of the diffusion as it does in the kit's cells."""
    net: str
    kind: str
    x: float
    ys: list
    rect: tuple   # Metal1 of a supply stub

    @property
    def flexible(self) -> bool:
        return self.net not in SUPPLIES


class Geometry:
    """Devices of one placement turned into rectangles (in um)."""

    def __init__(self, placement: Placement, tech: Tech, width: float, supply_contacts: int | None = None,
                 rail_lanes: bool = False):
        """supply_contacts caps the contacts of a supply diffusion, counted
        from the rail: a short stub leaves the rest of the diffusion to
        Metal1 that passes over it.  None fills the diffusion.

        rail_lanes: every device stands against the channel instead of its
        rail, so that beside the rails, under narrow devices, GatPoly can
        run along the cell (crossing the supply stubs, which no source/drain
        join between the rows does) and reach a gate at its rail-side end,
        as the kit's flip-flops run their clock lines."""
        self.tech, self.p, self.width = tech, placement, width
        self.supply_contacts = supply_contacts
        self.rail_lanes = rail_lanes
        self.frame = template.frame(tech)
        r = tech.rule
        self.sp = Spacing(tech)
        self.activ: list[tuple] = []
        self.poly: list[tuple] = []        # (rect, net)
        self.gate_ends: list[tuple] = []   # (x, y, net) channel end of each gate
        self.rail_ends: list[tuple] = []   # (x, y, net) rail-side end of each gate (rail_lanes)
        self.stubs: list[Stub] = []
        # Rows where a contact on a gate's poly keeps Cnt.e from its Activ.
        self.contact_rows: set = set()
        for kind in ("n", "p"):
            row = [(c.x, getattr(c, kind)) for c in placement.columns if getattr(c, kind) is not None]
            stub_x = {}  # k -> x of the contact right of finger k in a shared diffusion
            for k, (x, fin) in enumerate(row[:-1]):
                nx, nfin = row[k + 1]
                if nfin.left == fin.right and placement.contacted.get((kind, self._col(x), "right")):
                    # Midway, unless a dog-bone on either side needs more room.
                    mid = max((x + nx) / 2, self.sp.contact_x(x, fin, +1))
                    stub_x[k] = round(min(mid, self.sp.contact_x(nx, nfin, -1)) / 0.005) * 0.005
            reach = r("Cnt.a") / 2 + r("Cnt.c")
            for k, (x, fin) in enumerate(row):
                lo, hi = self._band(kind, fin.w)
                left = row[k - 1] if k > 0 and row[k - 1][1].right == fin.left else None
                right = row[k + 1] if k + 1 < len(row) and row[k + 1][1].left == fin.right else None
                # Each finger's Activ runs to the middle of a shared diffusion,
                # and over the whole contact there, so that a wider finger
                # keeps its full width for Act.c past the contact.
                x1 = (left[0] + x) / 2 if left else x - self.sp.end(fin)
                x2 = (right[0] + x) / 2 if right else x + self.sp.end(fin)
                if left and k - 1 in stub_x:
                    x1 = max(min(x1, stub_x[k - 1] - reach), left[0] + left[1].l / 2)
                if right and k in stub_x:
                    x2 = min(max(x2, stub_x[k] + reach), right[0] - right[1].l / 2)
                self.activ.append((x1, lo, x2, hi))
                ext = r("Gat.c")
                self.poly.append(((x - fin.l / 2, lo - ext, x + fin.l / 2, hi + ext), fin.gate))
                self.gate_ends.append((x, hi + ext if kind == "n" else lo - ext, fin.gate))
                to_row = r("Cnt.e") + r("Cnt.a") / 2
                self.contact_rows.add(round((hi + to_row if kind == "n" else lo - to_row) / 0.005) * 0.005)
                if rail_lanes:
                    self.rail_ends.append((x, lo - ext if kind == "n" else hi + ext, fin.gate))
                    self.contact_rows.add(round((lo - to_row if kind == "n" else hi + to_row) / 0.005) * 0.005)
                if not left:
                    self._stub(kind, fin.left, self.sp.contact_x(x, fin, -1), fin.w)
                if k in stub_x:
                    self._stub(kind, fin.right, stub_x[k], max(fin.w, right[1].w))
                if not right:
                    self._stub(kind, fin.right, self.sp.contact_x(x, fin, +1), fin.w)

        self._bridge_paired_gates()

    def _bridge_paired_gates(self):
        """A column holding a pMOS and an nMOS gate of one net gets one
        straight poly line across the channel; its gate ends become a single
        terminal that spans the channel."""
        ends: dict = {}
        for x, y, net in self.gate_ends:
            ends.setdefault((round(x, 4), net), []).append(y)
        self.gate_terminals = []   # (net, x, y_low, y_high)
        for (x, net), ys in ends.items():
            lo, hi = min(ys), max(ys)
            if len(ys) > 1:
                col = self.p.columns[self._col(x)]
                half = max(col.p.l, col.n.l) / 2
                self.poly.append(((x - half, lo, x + half, hi), net))
            self.gate_terminals.append((net, x, lo, hi))

    def _col(self, x):
        return next(i for i, c in enumerate(self.p.columns) if abs(c.x - x) < 1e-9)

    def _band(self, kind, w):
        f = self.frame
        if self.rail_lanes:
            if kind == "n":
                return round(f.n_top - w, 3), f.n_top
            return f.p_bottom, round(f.p_bottom + w, 3)
        if kind == "n":
            return f.n_bottom, round(f.n_bottom + w, 3)
        return round(f.p_top - w, 3), f.p_top

    def _stub(self, kind, net, x, w):
        r = self.tech.rule
        a, pitch = r("Cnt.a"), r("Cnt.a") + r("Cnt.b")
        # A diffusion narrower than a contact with its Cnt.c enclosure gets
        # a dog-bone: Activ widened around the contact only.
        w = max(w, a + 2 * r("Cnt.c"))
        lo, hi = self._band(kind, w)
        reach = a / 2 + r("Cnt.c")
        self.activ.append((x - reach, lo, x + reach, hi))
        first, last = lo + r("Cnt.c") + a / 2, hi - r("Cnt.c") - a / 2
        n = max(1, int((last - first) / pitch + 1e-9) + 1)
        if net in SUPPLIES and self.supply_contacts and n > self.supply_contacts:
            # A short stub: its contacts at the pitch, from the rail's end.
            n = self.supply_contacts
            if net == "VSS":
                ys = [round(first + k * pitch, 3) for k in range(n)]
            else:
                ys = [round(last - k * pitch, 3) for k in reversed(range(n))]
        elif n == 1:
            ys = [round((first + last) / 2, 3)]
        else:
            step = (last - first) / (n - 1)
            ys = [round(first + k * step, 3) for k in range(n)]
        ys = [round(y / 0.005) * 0.005 for y in ys]
        half = r("M1.a") / 2
        end = a / 2 + r("M1.c1")
        y1, y2 = ys[0] - end, ys[-1] + end
        if net == "VSS":
            y1 = 0.0
        if net == "VDD":
            y2 = self.frame.height
        self.stubs.append(Stub(net, kind, round(x, 4), ys, (x - half, y1, x + half, y2)))


def _grid(geo: Geometry, tech: Tech, column_gap: float | None = None) -> tuple[list, list]:
    """Grid columns at the placed columns and stubs, and between two more
    than 0.45 um apart their midpoint, or (column_gap) as many as keep them
    at most column_gap apart; rows as described below."""
    r = tech.rule
    f = geo.frame
    edge = r("M1.b") / 2 + r("M1.a") / 2
    xs = {round(c.x, 4) for c in geo.p.columns} | {s.x for s in geo.stubs}
    xs = sorted(x for x in xs if edge - 1e-9 <= x <= geo.width - edge + 1e-9)
    filled = []
    for a, b in zip(xs, xs[1:]):
        filled.append(a)
        if column_gap is None:
            if b - a > 0.45:
                filled.append(round((a + b) / 2 / 0.005) * 0.005)
            continue
        # Columns between placed columns, at most column_gap apart.
        extra = math.ceil((b - a) / column_gap - 1e-9) - 1
        for k in range(1, extra + 1):
            filled.append(round((a + (b - a) * k / (extra + 1)) / 0.005) * 0.005)
    filled.append(xs[-1])
    for extra in (edge, geo.width - edge):
        if all(abs(extra - x) > 0.2 for x in filled):
            filled.append(round(extra, 3))
    filled += [x for x in pin_tracks(geo.width, tech) if x not in filled]
    # Rows: half the Metal1 pitch apart, anchored on the first free track
    # beside each rail and on each side of the channel between the rows of
    # contact stubs, so that the full-pitch tracks there are usable.
    pitch = (r("M1.a") + r("M1.b")) / 2
    clear = r("M1.b") + r("M1.a") / 2
    y_lo = f.rail_half + clear
    y_hi = f.height - y_lo
    n_top = max((s.rect[3] for s in geo.stubs if s.kind == "n"), default=y_lo)
    p_bottom = min((s.rect[1] for s in geo.stubs if s.kind == "p"), default=y_hi)
    anchors = [(y_lo, 1), (n_top + clear, 1), (p_bottom - clear, -1), (y_hi, -1)]
    special = {round(y, 3) for (_, y, _) in geo.gate_ends + geo.rail_ends} | set(geo.contact_rows)
    for s in geo.stubs:
        special |= set(s.ys)
    if geo.rail_lanes:
        # Two GatPoly lanes beside each rail: the first Gat.d from the tie
        # Activ under the rail, the second at the GatPoly pitch from it.
        lane = round(math.ceil(round((f.tie_half + r("Gat.d") + r("Gat.a") / 2) / 0.005, 6)) * 0.005, 3)
        for y in (lane, round(lane + r("Gat.a") + r("Gat.b"), 3)):
            special |= {y, round(f.height - y, 3)}
        # Every device stands against the channel, so two GatPoly lines fit
        # along it, each Gat.d from its row's Activ: two nets can cross a
        # source/drain join there, one above the other.
        reach = r("Gat.d") + r("Gat.a") / 2
        special |= {round(f.n_top + reach, 3), round(f.p_bottom - reach, 3)}
        y_lo, y_hi = lane, round(f.height - lane, 3)
    ys = set(special)
    for start, direction in anchors:
        k = 0
        while y_lo - 1e-9 <= start + direction * k * pitch <= y_hi + 1e-9:
            y = round((start + direction * k * pitch) / 0.005) * 0.005
            if all(abs(y - other) > 0.04 for other in ys):
                ys.add(y)
            k += 1
    return sorted(round(x, 4) for x in filled), sorted(round(y, 4) for y in ys if y_lo - 1e-9 <= y <= y_hi + 1e-9)


def pin_tracks(width: float, tech: Tech) -> list[float]:
    """x (um) of the block router's Metal1 x-tracks inside a cell `width`
    wide, placed on the site grid, where a pin pad keeps the frame rule."""
    offset, pitch = tech.template["pin_track_offset"], tech.template["pin_track_pitch"]
    reach = Router.pin_pad_half_width(tech) + template.edge_clearance(tech)["Metal1"]
    first = math.ceil((reach - offset) / pitch - 1e-9)
    last = math.floor((width - reach - offset) / pitch + 1e-9)
    return [round(offset + k * pitch, 4) for k in range(first, last + 1)]


# Router keys of the layers the frame rule keeps off the cell's sides.
SIDE_KEYS = {POLY: "GatPoly", M1: "Metal1", M2: "Metal2", CONT: "Cont", VIA1: "Via1"}


def _router(geo: Geometry, tech: Tech, xs, ys, cell: Cell) -> Router:
    router = Router(tech, xs, ys)
    f = geo.frame
    r = tech.rule
    clear = template.edge_clearance(tech)
    router.keep_clear_of_sides(geo.width, {key: clear[name] for key, name in SIDE_KEYS.items()})
    router.keep_pins_clear_of_sides(geo.width, template.pin_side_clearance(tech), set(cell.ports) - set(SUPPLIES))
    tracks = set(pin_tracks(geo.width, tech))
    router.pin_columns = {i for i, x in enumerate(xs) if x in tracks}
    for rail_y, net in ((0.0, "VSS"), (f.height, "VDD")):
        router.add_fixed(M1, (0, rail_y - f.rail_half, geo.width, rail_y + f.rail_half), net)
        router.add_activ((0, rail_y - f.tie_half, geo.width, rail_y + f.tie_half))
        for k in range(round(geo.width / f.site)):
            router.add_fixed_cut(CONT, (k + 0.5) * f.site, rail_y, net)
    for rect in geo.activ:
        router.add_activ(rect)
    for rect, net in geo.poly:
        router.add_fixed(POLY, rect, net)
    xi = {x: i for i, x in enumerate(xs)}
    for s in geo.stubs:
        if s.flexible:
            for j in _contact_rows(s, ys):
                router.add_diffusion_node(xi[s.x], j, s.net)
            continue
        router.add_fixed(M1, s.rect, s.net)
        for y in s.ys:
            router.add_fixed_cut(CONT, s.x, y, s.net)
    return router


def _contact_rows(stub: Stub, ys) -> list[int]:
    """Grid rows where a contact fits on a flexible diffusion."""
    return [j for j, y in enumerate(ys) if stub.ys[0] - 1e-9 <= y <= stub.ys[-1] + 1e-9]


def _requests(geo: Geometry, cell: Cell, xs, ys) -> list[NetRequest]:
    xi = {x: i for i, x in enumerate(xs)}
    terms: dict[str, list[Terminal]] = {}
    for s in geo.stubs:
        if s.net in SUPPLIES:
            continue
        nodes = [(ACTIV, xi[s.x], j) for j in _contact_rows(s, ys)]
        terms.setdefault(s.net, []).append(Terminal(nodes))
    for net, x, lo, hi in geo.gate_terminals:
        ends = [round(y, 3) for ex, y, n in geo.rail_ends if n == net and abs(ex - x) < 1e-9]
        nodes = [(POLY, xi[round(x, 4)], j) for j, y in enumerate(ys)
                 if lo - 1e-9 <= y <= hi + 1e-9 or any(abs(y - e) < 1e-9 for e in ends)]
        terms.setdefault(net, []).append(Terminal(nodes))
    ports = set(cell.ports) - set(SUPPLIES)
    return [NetRequest(net, t, pin=net in ports) for net, t in terms.items()]


def _orders(requests: list[NetRequest], xs, count: int, seed: int = 1):
    def span(req):
        cols = [n[1] for t in req.terminals for n in t.nodes]
        return max(cols) - min(cols)
    base = sorted(requests, key=span)
    yield base
    yield sorted(base, key=lambda r: not r.pin)
    yield list(reversed(base))
    rng = random.Random(seed)
    for _ in range(count - 3):
        order = base[:]
        rng.shuffle(order)
        yield order


def route_placement(geo: Geometry, cell: Cell, tech: Tech, allow_m2: bool, log=print):
    """The drawn cell of the first net order that routes and passes
    self_check.  RoutingError, with the hotspots of every order tried, when
    none does."""
    xs, ys = _grid(geo, tech)
    requests = _requests(geo, cell, xs, ys)
    hotspots = []
    # One router for every order: its step tables depend on the placement alone.
    router = _router(geo, tech, xs, ys, cell)
    for order in _orders(requests, xs, ORDERS_PER_PLACEMENT):
        router.reset()
        try:
            routed = router.route(order, allow_metal2=allow_m2)
        except RoutingError as e:
            hotspots += e.hotspots
            continue
        layout, problems = _drawn(geo, routed, cell, tech)
        if problems:
            log(f"  {cell.name}: a route drawn with {', '.join(problems)}; trying another net order")
            continue
        return layout, routed
    raise RoutingError("no net order routes", hotspots)


def _drawn(geo: Geometry, routed, cell: Cell, tech: Tech) -> tuple[db.Layout, list[str]]:
    """The routed placement drawn, and what self_check finds in it."""
    layout = db.Layout()
    layout.dbu = tech.rules["grid"] / 5
    top = layout.create_cell(cell.name)
    draw(geo, routed, cell, tech, top)
    return layout, self_check(top, tech)


def widen(placement: Placement, hotspots: list, gap: float, side_gap: float) -> Placement:
    """The placement with `gap` um more between the two neighbouring columns
    nearest the most crowded place, so that wires can pass there; or, when
    that place is an end column, `side_gap` um more between it and the
    cell's side, so that a pin's contact there keeps the pin's clearance
    (template.pin_side_clearance)."""
    k = crowded_opening(placement, hotspots)
    return opened(placement, k, side_gap if k in (0, len(placement.columns)) else gap)


def crowded_opening(placement: Placement, hotspots: list) -> int:
    """Where the most hotspots (x, um) are: the index of the column an
    opening there goes before (0: the left side; the number of columns:
    the right side)."""
    xs = [c.x for c in placement.columns]
    if not hotspots:
        raise RoutingError("nowhere to widen")
    # Where to open: the sides first (x beyond the end columns), then between columns.
    bounds = [xs[0] - 1e-3, xs[-1] + 1e-3] + [(a + b) / 2 for a, b in zip(xs, xs[1:])]
    votes = Counter(min(range(len(bounds)), key=lambda k: abs(bounds[k] - x)) for x in hotspots)
    at = votes.most_common(1)[0][0]
    return {0: 0, 1: len(xs)}.get(at, at - 1)


def opened(placement: Placement, before: int, step: float) -> Placement:
    """The placement with `step` um more width before column `before` (its
    columns from there on move right; past the last column: at the right side)."""
    columns = [Column(c.p, c.n, round(c.x + step, 4)) if k >= before else c
               for k, c in enumerate(placement.columns)]
    return replace(placement, columns=columns, width=placement.width + step)


def draw(geo: Geometry, routed, cell: Cell, tech: Tech, top: db.Cell) -> None:
    r = tech.rule
    layout = top.layout()
    template.draw(top, tech, geo.width)

    def layer(name):
        return layout.layer(*tech.layer(name))

    def region(rects):
        reg = db.Region()
        for x1, y1, x2, y2 in rects:
            reg.insert(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
        return reg.merged()

    top.shapes(layer("Activ")).insert(region(geo.activ))
    cut = r("Cnt.a") / 2
    conts = [(s.x - cut, y - cut, s.x + cut, y + cut) for s in geo.stubs if not s.flexible for y in s.ys]
    vias = []
    metal = {POLY: {}, M1: {}, M2: {}}
    for rect, net in geo.poly:
        metal[POLY].setdefault(net, []).append(rect)
    for s in geo.stubs:
        if not s.flexible:
            metal[M1].setdefault(s.net, []).append(s.rect)
    for net, wires in routed.wires.items():
        for lyr, rect in wires:
            metal[lyr].setdefault(net, []).append(rect)
    for net, cuts in routed.cuts.items():
        for name, x, y in cuts:
            a = r("Cnt.a") / 2 if name == CONT else r("V1.a") / 2
            (conts if name == CONT else vias).append((x - a, y - a, x + a, y + a))
    top.shapes(layer("Cont")).insert(region(conts))
    if vias:
        top.shapes(layer("Via1")).insert(region(vias))
    space = {POLY: r("Gat.b"), M1: r("M1.b"), M2: r("M2.b")}
    for lyr, nets in metal.items():
        d = int(round(space[lyr] / 2 / layout.dbu))
        drawn = {net: region(rects) for net, rects in nets.items()}
        for net, reg in drawn.items():
            # Close the notches that same-net shapes leave between them, but
            # never with fill that would crowd another net.
            others = db.Region()
            for other, oreg in drawn.items():
                if other != net:
                    others += oreg
            fill = reg.sized(d, d, 5).sized(-d, -d, 5) - reg  # square corners fill diagonal gaps too
            fill -= others.sized(2 * d)
            top.shapes(layer(LAYER_NAMES[lyr])).insert((reg + fill).merged())
    pin, text = layer("Metal1.pin"), layer("Metal1.text")
    f = geo.frame
    for net, y in (("VSS", 0.0), ("VDD", f.height)):
        top.shapes(pin).insert(db.DBox(0, y - f.rail_half, geo.width, y + f.rail_half))
        top.shapes(text).insert(db.DText(net, db.DTrans(geo.width / 2, y)))
    for net, (x1, y1, x2, y2) in routed.pins.items():
        top.shapes(pin).insert(db.DBox(x1, y1, x2, y2))
        top.shapes(text).insert(db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def self_check(top: db.Cell, tech: Tech) -> list[str]:
    """Width, spacing and area on the routing layers, merged over all nets: the
    router keeps nets apart, but two pieces of one net that are not joined on
    a layer must keep their spacing too.  The kit DRC remains the sign-off."""
    layout = top.layout()
    r = tech.rule
    found = []
    for name, width, space, area in (("Metal1", "M1.a", "M1.b", "M1.d"), ("Metal2", "M2.a", "M2.b", "M2.d"),
                                     ("GatPoly", "Gat.a", "Gat.b", "Gat.e")):
        reg = db.Region(top.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()
        if reg.is_empty():
            continue
        narrow = reg.width_check(int(round(r(width) / layout.dbu)))
        if narrow.count():
            found.append(f"{narrow.count()} x {width}")
        gaps = reg.space_check(int(round(r(space) / layout.dbu)))
        if gaps.count():
            found.append(f"{gaps.count()} x {space}")
        small = reg.with_area(0, int(round(r(area) / layout.dbu ** 2)), False)
        if small.count():
            found.append(f"{small.count()} x {area}")
    # M1.e: a line beside a wide one (wider than M1.e_w) along a parallel
    # run longer than M1.e_cr keeps the wider spacing, measured as the kit's
    # deck does.
    metal1 = db.Region(top.begin_shapes_rec(layout.layer(*tech.layer("Metal1")))).merged()
    half = int(round(r("M1.e_w") / 2 / layout.dbu))
    wide = metal1.sized(-half).sized(half)
    near_wide = metal1.separation_check(wide, int(round(r("M1.e") / layout.dbu)), metrics=db.Metrics.Projection,
                                        min_projection=int(round((r("M1.e_cr") + 0.001) / layout.dbu)))
    if near_wide.count():
        found.append(f"{near_wide.count()} x M1.e")
    # Cuts of one net drawn side by side merge into a bar (CntB.a1 in the kit's
    # deck); every cut must stay a square of its size, at its spacing.
    for name, size, space in (("Cont", "Cnt.a", "Cnt.b"), ("Via1", "V1.a", "V1.b")):
        cuts = db.Region(top.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()
        side = int(round(r(size) / layout.dbu))
        odd = [p for p in cuts.each() if not (p.is_box() and p.bbox().width() == side and p.bbox().height() == side)]
        if odd:
            found.append(f"{len(odd)} x {size}")
        gaps = cuts.space_check(int(round(r(space) / layout.dbu)))
        if gaps.count():
            found.append(f"{gaps.count()} x {space}")
    poly = db.Region(top.begin_shapes_rec(layout.layer(*tech.layer("GatPoly"))))
    activ = db.Region(top.begin_shapes_rec(layout.layer(*tech.layer("Activ"))))
    near = (poly - activ).separation_check(activ, int(round(r("Gat.d") / layout.dbu))).with_distance(1, None, False)
    if near.count():
        found.append(f"{near.count()} x Gat.d")
    sides = template.edge_violations(top, tech)
    if sides:
        found.append(f"{len(sides)} x frame rule at the sides")
    return found


def synthesize(cell: Cell, tech: Tech, out_gds: Path, log=print,
               max_tries: int = MAX_PLACEMENT_TRIES) -> LayoutResult:
    if len(cell.devices) >= LARGE_CELL:
        return _synthesize_large(cell, tech, out_gds, log)
    f = template.frame(tech)
    band = {"n": round(f.n_top - f.n_bottom, 3), "p": round(f.p_top - f.p_bottom, 3)}
    placements = place(cell, tech, band)
    if not placements:
        raise EngineError(cell.name, NAME, "no placement found")
    # Metal1 only first, as the kit's cells are (a block router needs
    # Metal2 free): the cheapest placements, each opened up one site at a
    # time where its routing was crowded, narrowest candidate first.  Metal2
    # only if none routes.
    def sites_of(placement):
        return int(-(-round(placement.width, 3) // f.site))

    side_gap = pin_shift(tech)
    order = itertools.count()   # breaks ties in the queue, first pushed first
    queue = [(sites_of(p), k, 0, next(order), p, False) for k, p in enumerate(placements[:M1_PLACEMENTS])]
    queue += [(math.inf, k, 0, next(order), p, True) for k, p in enumerate(placements)]
    heapq.heapify(queue)
    tries = 0
    while queue:
        if tries == max_tries:
            raise EngineError(cell.name, NAME, f"no placement routed in {max_tries} placement tries "
                                               "(MAX_PLACEMENT_TRIES)")
        tries += 1
        _, k, opened, _, placement, allow_m2 = heapq.heappop(queue)
        sites = sites_of(placement)
        hotspots = []
        for supply_contacts in SUPPLY_CONTACTS:
            geo = Geometry(placement, tech, round(sites * f.site, 3), supply_contacts)
            try:
                layout, routed = route_placement(geo, cell, tech, allow_m2, log)
            except RoutingError as e:
                hotspots += e.hotspots
                continue
            _write(layout, out_gds)
            log(f"  {cell.name}: routed on placement try {tries} of at most {max_tries} "
                f"(placement {k + 1}, {opened} openings, {sites} sites)")
            if routed.metal2_nets:
                log(f"  {cell.name}: Metal2 used for {', '.join(routed.metal2_nets)}")
            unused = [f"{choice.where}: *.CHOICE {sweep} is not used: {cell.name} has fewer than LARGE_CELL devices, "
                      "so no CP-SAT choice routes it" for sweep, choice in sorted(cell.choices.items())]
            if cell.columns:
                unused.append(f"{cell.columns[0].where}: *.COLUMNS is not used: {cell.name} has fewer than "
                              "LARGE_CELL devices, so its placement is searched")
            return LayoutResult(cell.name, NAME, Path(out_gds), sites, unused)
        log(f"  {cell.name}: placement {k + 1}/{len(placements)} ({sites} sites, "
            f"{'Metal2 allowed' if allow_m2 else 'Metal1 only'}) does not route")
        if opened < MAX_OPENINGS and not allow_m2:
            evener = spread(placement, f.site)
            heapq.heappush(queue, (SPREAD_RANK + sites_of(evener), k, opened + 1, next(order), evener, False))
            try:
                wider = widen(placement, hotspots, f.site, side_gap)
            except RoutingError:
                continue
            heapq.heappush(queue, (sites_of(wider), k, opened + 1, next(order), wider, False))
    raise EngineError(cell.name, NAME, f"none of {len(placements)} placements routes, even with Metal2")


def spread(placement: Placement, gap: float) -> Placement:
    """The placement with `gap` um more width, shared evenly between its
    columns (on the 0.01 um grid), so that every column gets room for
    wires beside it."""
    n = len(placement.columns)
    columns = [Column(c.p, c.n, round((c.x + gap * (k + 0.5) / n) / 0.01) * 0.01)
               for k, c in enumerate(placement.columns)]
    return replace(placement, columns=columns, width=placement.width + gap)


def _synthesize_large(cell: Cell, tech: Tech, out_gds: Path, log=print) -> LayoutResult:
    """A flip-flop-sized cell: on Metal1 alone where its CDL records how
    (*.METAL1, see metal1_search); otherwise placed for track demand
    (budl.place), spread by the cell's *.SPREAD sites, then by LARGE_SPREAD
    sites in turn, and routed by budl.pool_route on a grid with a column at
    least every LARGE_COLUMN_GAP um, with Metal2 allowed from the start
    (docs/flipflops.md, Layout)."""
    if cell.metal1 is not None or cell.columns:
        # A floorplan record is laid out on Metal1 alone, spread by *.METAL1 if the cell has one.
        spread_sites, openings = cell.metal1 or (0, ())
        base = _large_placement(cell, tech, METAL1_PLACEMENT)
        result, problem = _route_large(cell, tech, _opened(base, spread_sites, openings, tech), False, out_gds, log)
        if problem:
            raise EngineError(cell.name, NAME, f"*.METAL1 {spread_sites} {' '.join(map(str, openings))}: {problem}")
        return result
    f = template.frame(tech)
    base = _large_placement(cell, tech, LARGE_PLACEMENT)
    tried = []
    spreads = ([cell.spread] if cell.spread is not None else []) + [s for s in LARGE_SPREAD if s != cell.spread]
    for extra in spreads:
        result, problem = _route_large(cell, tech, spread(base, extra * f.site), True, out_gds, log)
        if result:
            return result
        tried.append(problem)
    raise EngineError(cell.name, NAME, "; ".join(tried))


def _large_placement(cell: Cell, tech: Tech, options: dict) -> Placement:
    """The placement of the cell's *.COLUMNS record where it has one, else the search's best."""
    f = template.frame(tech)
    band = {"n": round(f.n_top - f.n_bottom, 3), "p": round(f.p_top - f.p_bottom, 3)}
    if cell.columns:
        return place_columns(cell, tech, band, **options)
    placements = place(cell, tech, band, **options)
    if not placements:
        raise EngineError(cell.name, NAME, "no placement found")
    return placements[0]


def _opened(base: Placement, spread_sites: int, openings, tech: Tech) -> Placement:
    """`base` spread evenly by spread_sites, then one site more before each
    column in `openings` (counted in `base`)."""
    site = template.frame(tech).site
    placement = spread(base, spread_sites * site)
    for before in openings:
        placement = opened(placement, before, site)
    return placement


def _route_large(cell: Cell, tech: Tech, placement: Placement, allow_m2: bool, out_gds: Path, log,
                 hotspots: list | None = None) -> tuple:
    """(LayoutResult, "") when budl.pool_route routes the placement and the
    drawing passes self_check (the GDS is then written); (None, what went
    wrong) otherwise, with the router's hotspots added to `hotspots`."""
    f = template.frame(tech)
    sites = int(-(-round(placement.width, 3) // f.site))
    geo = Geometry(placement, tech, round(sites * f.site, 3), supply_contacts=1, rail_lanes=not allow_m2)
    xs, ys = _grid(geo, tech, LARGE_COLUMN_GAP)
    router = _router(geo, tech, xs, ys, cell)
    router.allow_metal2 = allow_m2
    if not allow_m2:
        router.bend_cost = METAL1_BEND_COST
    log(f"  {cell.name}: {sites} sites, routing {len(geo.p.columns)} columns"
        f"{'' if allow_m2 else ' on Metal1 alone'}")
    pool_router = PoolRouter(router, _requests(geo, cell, xs, ys))
    try:
        routed = pool_router.solve(log=log, recorded=cell.choices)
    except RoutingError as e:
        if hotspots is not None:
            hotspots += e.hotspots
        return None, f"{sites} sites: {e}"
    layout, problems = _drawn(geo, routed, cell, tech)
    if problems:
        return None, f"{sites} sites: drawn with {', '.join(problems)}"
    _write(layout, out_gds)
    log(f"  {cell.name}: routed at {sites} sites after {pool_router.sweeps} of at most {SWEEPS} sweeps")
    if routed.metal2_nets:
        log(f"  {cell.name}: Metal2 used for {', '.join(routed.metal2_nets)}")
    notes = choice_notes(cell, pool_router)
    for note in notes:
        log(f"  {cell.name}: {note}")
    return LayoutResult(cell.name, NAME, Path(out_gds), sites, notes), ""


def choice_notes(cell: Cell, pool_router: PoolRouter) -> list[str]:
    """What the designer should know of the cell's *.CHOICE records after
    a routing: records that were stale or not used, and, where CP-SAT
    chose, the lines that take the next build straight to this result."""
    notes = list(pool_router.stale)
    made = {sweep for sweep, _, _, _ in pool_router.choices}
    notes += [f"{choice.where}: *.CHOICE {sweep} {choice.key} is stale: the router made no choice at sweep {sweep}"
              for sweep, choice in sorted(cell.choices.items()) if sweep not in made]
    solved = [str(sweep) for sweep, _, _, recalled in pool_router.choices if not recalled]
    lines = pool_router.record_lines()
    if solved:
        notes.append(f"CP-SAT chose at sweep {', '.join(solved)}; these *.CHOICE lines in {cell.path}, in place "
                     "of any there, take a build straight to this result:\n" + "\n".join(lines))
    elif notes and not lines:
        notes.append(f"this routing makes no choice: remove the *.CHOICE lines of {cell.path}")
    return notes


def metal1_search(cell: Cell, tech: Tech, sites: int, out_gds: Path, log=print) -> tuple:
    """The *.METAL1 record (sites spread, columns opened before) of a
    Metal1-only layout of a flip-flop-sized cell at most `sites` wide, and
    the LayoutResult of that layout, written to out_gds.  The placement
    (METAL1_PLACEMENT) is spread evenly as far as `sites` allows and routed
    on Metal1 alone; where that fails, one site of the even spread moves to
    where the router's clashes were (crowded_opening) and the cell is routed
    again, at most METAL1_ATTEMPTS routings in all.  EngineError when none
    routes."""
    f = template.frame(tech)
    base = _large_placement(cell, tech, METAL1_PLACEMENT)
    openings: list = []
    tried = []
    for _ in range(METAL1_ATTEMPTS):
        spread_sites = math.floor(sites - base.width / f.site + 1e-9) - len(openings)
        if spread_sites < 0:
            tried.append(f"no site left to open ({base.width / f.site:.1f} sites before spreading)")
            break
        hotspots: list = []
        placement = _opened(base, spread_sites, openings, tech)
        result, problem = _route_large(cell, tech, placement, False, out_gds, log, hotspots)
        if result:
            return (spread_sites, tuple(openings)), result
        tried.append(f"*.METAL1 {spread_sites} {' '.join(map(str, openings))}: {problem}")
        log(f"  {cell.name}: {tried[-1]}")
        if not hotspots:
            break
        openings.append(crowded_opening(placement, hotspots))
    raise EngineError(cell.name, NAME, "no Metal1-only layout: " + "; ".join(tried))


def _write(layout: db.Layout, out_gds: Path) -> None:
    """Write through a temporary file, so that no half-written GDS is left."""
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    tmp = out_gds.with_suffix(".tmp.gds")
    layout.write(str(tmp))
    tmp.replace(out_gds)

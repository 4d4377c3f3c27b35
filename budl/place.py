"""Transistor placement for the native engine: one pMOS row, one nMOS row.

Devices wider than their row's band are folded into parallel fingers.  A beam
search then orders the fingers of each row into diffusion-sharing chains (an
Euler-path ordering found by search rather than by graph theory, so that it
also handles the non-complementary networks of dynamic cells) and pairs a
pMOS and an nMOS finger per gate column.  A column's two gates carry one net
(one straight poly line across the channel), or, when the placer is given a
split_cost, different nets with their poly split in the channel, each gate
contacted on its own side, as the kit's flip-flops pair a transmission
gate's pMOS and nMOS.

The gate-to-gate spacing of a row follows from the rules:
  shared diffusion without contact:  Gat.b + L
  shared diffusion with contact:     L + 2 Cnt.f + Cnt.a
  diffusion break:                   two contacted ends and Act.b between them
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from budl import template
from budl.netlist import Cell, SUPPLIES
from budl.tech import Tech


@dataclass(frozen=True)
class Finger:
    device: str
    kind: str      # "n" or "p"
    gate: str
    left: str      # diffusion net on the left once placed
    right: str
    w: float
    l: float

    def flipped(self) -> "Finger":
        return Finger(self.device, self.kind, self.gate, self.right, self.left, self.w, self.l)


@dataclass
class Column:
    p: Finger | None
    n: Finger | None
    x: float = 0.0


@dataclass
class Placement:
    columns: list[Column]
    width: float            # um, before rounding to the site
    contacted: dict = field(default_factory=dict)  # (kind, column index, side) -> bool
    cost: float = 0.0


def fold(cell: Cell, band: dict[str, float]) -> list[Finger]:
    """Split each device into fingers no wider than its row's band."""
    fingers = []
    for dev in cell.devices:
        count = max(dev.fingers, math.ceil(dev.w / band[dev.kind] - 1e-9))
        w = round(dev.w / count / 0.005) * 0.005
        for i in range(count):
            # Alternate source and drain so that fingers share diffusion.
            d, s = (dev.d, dev.s) if i % 2 == 0 else (dev.s, dev.d)
            fingers.append(Finger(f"{dev.name}.{i}", dev.kind, dev.g, s, d, round(w, 3), dev.l))
    return fingers


class Spacing:
    """Gate-to-gate distances of one row, from the rules."""

    def __init__(self, tech: Tech):
        r = tech.rule
        self.cnt_f, self.cnt_a, self.cnt_c, self.cnt_d = r("Cnt.f"), r("Cnt.a"), r("Cnt.c"), r("Cnt.d")
        self.gat_d = r("Gat.d")
        self.gat_b, self.act_b = r("Gat.b"), r("Act.b")

    def contact_gap(self, f: Finger) -> float:
        """Gate edge to contact edge.  A finger narrower than a contact with
        its Activ enclosure gets a dog-bone of Activ around the contact, and
        that Activ must keep Gat.d from the gate's poly end cap."""
        if f.w < self.cnt_a + 2 * self.cnt_c - 1e-9:
            return max(self.cnt_f, self.gat_d + self.cnt_c)
        return self.cnt_f

    def contact_x(self, x: float, f: Finger, side: int) -> float:
        """Centre of the contact beside gate x on side -1 (left) or +1."""
        return x + side * (f.l / 2 + self.contact_gap(f) + self.cnt_a / 2)

    def end(self, f: Finger) -> float:
        """Gate centre to the edge of a contacted diffusion end."""
        return f.l / 2 + self.contact_gap(f) + self.cnt_a + self.cnt_c

    def pad_shift(self, f: Finger) -> float:
        """How far a gate's contact pad sits off the gate's centre line so
        that the pad's far edge stays in line with the poly: a neighbour at
        the Gat.b pitch on that side then keeps its spacing."""
        return self.cnt_a / 2 + self.cnt_d - f.l / 2

    def pad_clear(self, f: Finger, l_other: float) -> float:
        """Gate centre to the centre of the neighbour on the side a shifted
        pad (see pad_shift) leans to."""
        return self.pad_shift(f) + self.cnt_a / 2 + self.cnt_d + self.gat_b + l_other / 2

    def between(self, a: Finger, b: Finger, shared: bool, contacted: bool) -> float:
        if not shared:
            return self.end(a) + self.act_b + self.end(b)
        if contacted:
            return a.l / 2 + self.contact_gap(a) + self.cnt_a + self.contact_gap(b) + b.l / 2
        return a.l / 2 + self.gat_b + b.l / 2


def _needs_contact(net: str, fingers: list[Finger], ports: set[str]) -> bool:
    """A shared diffusion needs a contact unless the net lives only there."""
    if net in ports or net in SUPPLIES:
        return True
    diffusion_uses = sum((f.left == net) + (f.right == net) for f in fingers)
    gate_uses = sum(f.gate == net for f in fingers)
    return diffusion_uses > 2 or gate_uses > 0


@dataclass(frozen=True)
class _State:
    p_left: frozenset
    n_left: frozenset
    p_end: tuple   # (right net, finger) of the last pMOS, or None
    n_end: tuple
    columns: tuple
    xs: tuple      # gate x of each column
    x_p: float     # x of the last pMOS gate (or -inf)
    x_n: float
    cost: float
    spans: tuple = ()  # (net, x of its latest column)
    cramped: bool = False  # the last column is a lone gate with no pad room on its left


def lone_gate(col: Column) -> bool:
    """A column with one gate: its poly ends in the channel, where its
    contact pad goes."""
    return (col.p is None) != (col.n is None)


def split_gates(col: Column) -> bool:
    """A column whose pMOS and nMOS gates carry different nets: the poly is
    split in the channel and each gate has a pad on its own side."""
    return col.p is not None and col.n is not None and col.p.gate != col.n.gate


def pad_sides(col: Column) -> set:
    """The rows ("p", "n") whose gate in this column ends in the channel,
    where its contact pad goes."""
    if col.p is not None and col.n is not None and not split_gates(col):
        return set()
    return {kind for kind in ("p", "n") if getattr(col, kind) is not None}


def _blocks(neighbour: Column, col: Column) -> bool:
    """Whether the neighbour's poly runs where a pad of the column's gates
    would go: across the channel, or on a side where the column has a pad."""
    neighbour_sides = pad_sides(neighbour)
    if not neighbour_sides:
        return True
    return bool(neighbour_sides & pad_sides(col))


def _shares_diffusion(p: Finger, n: Finger) -> bool:
    """A pMOS and an nMOS finger with a signal source/drain net in common
    (a transmission gate, a clocked inverter's output)."""
    return bool({p.left, p.right} & {n.left, n.right} - set(SUPPLIES))


def pin_shift(tech: Tech) -> float:
    """How much further from a side than any other diffusion a pin's diffusion
    at the end of a row starts: its contact's pad (Cnt.a + 2 M1.c1 wide,
    centred Cnt.c + Cnt.a/2 inside the Activ's end, which keeps Act.b/2) then
    keeps template.pin_side_clearance."""
    r = tech.rule
    pad_edge = r("Act.b") / 2 + r("Cnt.c") - r("M1.c1")
    return round(max(0.0, template.pin_side_clearance(tech) - pad_edge), 4)


def place(cell: Cell, tech: Tech, band: dict[str, float], beam: int = 150,
          single_cost: float = 0.8, wire_weight: float = 0.3, keep: int = 12,
          free_tracks: int | None = None, track_cost: float = 1.0, wall_cost: float = 1.0,
          pad_room: bool = False, split_cost: float | None = None) -> list[Placement]:
    """Return up to `keep` placements, cheapest first.

    free_tracks: with Metal1 alone every net that is open across an x needs
    a track of its own there, and the frame has only so many.  When given,
    each column whose cut (nets placed on both of its sides) exceeds it costs
    track_cost um per net over, on top of the wire length, so that a latch's
    devices gather round the nets they share instead of packing by width.
    A column whose pMOS and nMOS share a source/drain net (an inverter's
    output) stands a Metal1 wall across the channel there, and every other
    net open across it must find its way round in poly: wall_cost um each.

    pad_room: every lone gate keeps, on one side at least, room for its
    contact pad beside its neighbour's poly; without it a gate hemmed in at
    the Gat.b pitch cannot be reached at all.

    split_cost: when given, a pMOS and an nMOS finger with a signal
    source/drain net in common may share a column although their gates
    differ (see split_gates), at this cost: one column instead of two lone
    gates, and the diffusion they share joins straight across the channel."""
    fingers = fold(cell, band)
    sp = Spacing(tech)
    ports = set(cell.ports)
    contact = {net: _needs_contact(net, fingers, ports) for f in fingers for net in (f.left, f.right)}
    margin = sp.act_b / 2  # each cell keeps half the Activ spacing from its boundary
    # A pin keeps its Metal1 further in than any other net (template.pin_side_clearance):
    # a pin's diffusion at the end of a row starts far enough in for its contact's pad to keep it.
    signal_ports, pin_margin = ports - set(SUPPLIES), margin + pin_shift(tech)

    def end_margin(outer: str) -> float:
        return pin_margin if outer in signal_ports else margin
    pmos = [f for f in fingers if f.kind == "p"]
    nmos = [f for f in fingers if f.kind == "n"]

    def options(pool):
        seen = set()
        for i, f in enumerate(pool):
            key = (f.gate, f.left, f.right, f.w, f.l)
            if key in seen:
                continue
            seen.add(key)
            yield i, f
            if f.left != f.right:
                yield i, f.flipped()

    def advance(end, x_last, f):
        """x of the next gate in a row and whether the diffusion is shared."""
        if f is None:
            return None
        if end is None:
            return end_margin(f.left) + sp.end(f)
        net, last = end
        shared = net == f.left
        # Fingers of different widths share only a contacted diffusion: the
        # wider one needs Act.c of full width past its gate.
        gap = sp.between(last, f, shared, shared and (contact[net] or last.w != f.w))
        return x_last + gap

    def signal(f):
        return frozenset(n for n in (f.gate, f.left, f.right) if n not in SUPPLIES)
    p_nets = [signal(f) for f in pmos]
    n_nets = [signal(f) for f in nmos]
    pending: dict = {}

    def pending_nets(p_left, n_left):
        """Nets of the fingers not yet placed."""
        key = (p_left, n_left)
        if key not in pending:
            pending[key] = frozenset().union(*(p_nets[i] for i in p_left), *(n_nets[i] for i in n_left))
        return pending[key]

    states = [_State(frozenset(range(len(pmos))), frozenset(range(len(nmos))), None, None, (), (),
                     -math.inf, -math.inf, 0.0)]
    done: list[Placement] = []
    while states:
        nxt: dict = {}
        for st in states:
            p_opts = [(i, f) for i, f in options([pmos[i] for i in sorted(st.p_left)])]
            n_opts = [(i, f) for i, f in options([nmos[i] for i in sorted(st.n_left)])]
            p_idx = sorted(st.p_left)
            n_idx = sorted(st.n_left)
            # A column pairs a pMOS and an nMOS gate of the same net (one
            # straight poly line), or split (see split_cost), or holds one
            # gate alone.
            candidates = [(pi, pf, ni, nf) for pi, pf in p_opts for ni, nf in n_opts
                          if pf.gate == nf.gate or (split_cost is not None and _shares_diffusion(pf, nf))]
            candidates += [(pi, pf, None, None) for pi, pf in p_opts]
            candidates += [(None, None, ni, nf) for ni, nf in n_opts]
            for pi, pf, ni, nf in candidates:
                xp = advance(st.p_end, st.x_p, pf)
                xn = advance(st.n_end, st.x_n, nf)
                # Poly lines of neighbouring columns keep Gat.b.
                floor = 0.0
                if st.xs:
                    prev = st.columns[-1]
                    l_prev = max(f.l for f in (prev.p, prev.n) if f is not None)
                    l_this = max(f.l for f in (pf, nf) if f is not None)
                    floor = st.xs[-1] + (l_prev + l_this) / 2 + sp.gat_b
                column = Column(pf, nf)
                if pad_room and st.cramped and _blocks(column, prev):
                    floor = max(floor, st.xs[-1] + sp.pad_clear(prev.p or prev.n, l_this))
                x = max(v for v in (xp, xn, floor) if v is not None)
                cramped = (pad_room and bool(pad_sides(column)) and bool(st.xs) and _blocks(prev, column)
                           and x - st.xs[-1] < sp.pad_clear(pf or nf, l_prev) - 1e-9)
                penalty = single_cost if lone_gate(column) else split_cost if split_gates(column) else 0.0
                # Wire length: how far each net of this column reaches back.
                spans = dict(st.spans)
                for fin in (pf, nf):
                    if fin is None:
                        continue
                    for net in (fin.gate, fin.left, fin.right):
                        if net in SUPPLIES:
                            continue
                        if net in spans:
                            penalty += wire_weight * (x - spans[net])
                        spans[net] = x
                p_left = st.p_left - {p_idx[pi]} if pf is not None else st.p_left
                n_left = st.n_left - {n_idx[ni]} if nf is not None else st.n_left
                if free_tracks is not None:
                    open_nets = pending_nets(p_left, n_left).intersection(spans)
                    penalty += track_cost * max(0, len(open_nets) - free_tracks)
                    if pf is not None and nf is not None and not split_gates(column):
                        walls = {pf.left, pf.right} & {nf.left, nf.right} - set(SUPPLIES)
                        if walls:
                            penalty += wall_cost * len(open_nets - walls - {pf.gate})
                new = _State(p_left, n_left,
                             (pf.right, pf) if pf is not None else st.p_end,
                             (nf.right, nf) if nf is not None else st.n_end,
                             st.columns + (column,), st.xs + (x,),
                             x if pf is not None else st.x_p, x if nf is not None else st.x_n,
                             st.cost + penalty, tuple(sorted(spans.items())), cramped)
                key = (p_left, n_left, new.p_end and new.p_end[0], new.n_end and new.n_end[0], cramped,
                       tuple((c.p and c.p.gate, c.n and c.n.gate) for c in new.columns[-2:]))
                score = x + new.cost
                if key not in nxt or nxt[key][0] > score:
                    nxt[key] = (score, new)
        states = []
        for score, st in sorted(nxt.values(), key=lambda t: t[0])[:beam]:
            if not st.p_left and not st.n_left:
                done.append(_finish(st, sp, end_margin, contact))
            else:
                states.append(st)
    done.sort(key=lambda p: p.width + p.cost)
    unique, seen = [], set()
    for p in done:
        sig = tuple((c.p and (c.p.gate, c.p.left, c.p.right), c.n and (c.n.gate, c.n.left, c.n.right))
                    for c in p.columns)
        if sig not in seen:
            seen.add(sig)
            unique.append(p)
    return unique[:keep]


def _finish(st: _State, sp: Spacing, end_margin, contact: dict) -> Placement:
    columns = [Column(c.p, c.n, x) for c, x in zip(st.columns, st.xs)]
    right = max(x + sp.end(f) + end_margin(f.right) for c, x in zip(st.columns, st.xs)
                for f in (c.p, c.n) if f is not None)
    placement = Placement(columns, right, cost=st.cost)
    for kind in ("p", "n"):
        row = [(i, getattr(c, kind)) for i, c in enumerate(columns) if getattr(c, kind) is not None]
        for (i, a), (j, b) in zip(row, row[1:]):
            shared = a.right == b.left
            contacted = (not shared) or contact[a.right] or a.w != b.w
            placement.contacted[(kind, i, "right")] = contacted
            placement.contacted[(kind, j, "left")] = contacted
        if row:
            placement.contacted[(kind, row[0][0], "left")] = True
            placement.contacted[(kind, row[-1][0], "right")] = True
    return placement

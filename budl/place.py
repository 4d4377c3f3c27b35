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
from dataclasses import dataclass, field, replace

from budl import template
from budl.netlist import Cell, ColumnSpec, FingerSpec, NetlistError, SUPPLIES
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


def _blocks(neighbour_sides: set, sides: set) -> bool:
    """Whether the neighbour's poly runs where a pad of the column's gates
    would go: across the channel (the neighbour has no pad side), or on a
    side where the column has a pad.  Both as pad_sides gives them."""
    return not neighbour_sides or bool(neighbour_sides & sides)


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


class _PerSubset(dict):
    """A function of a set of fingers (a bitmask), as a dict that works out
    each value on first use: the search asks for one for every candidate
    column, of few distinct sets."""

    def __init__(self, function):
        super().__init__()
        self.function = function

    def __missing__(self, left: int):
        value = self[left] = self.function(left)
        return value


class _Row:
    """The fingers of one row, each offered in both orientations ("options",
    numbered), with what the search asks of them worked out once per cell
    rather than for every state: the gate-to-gate distance between any two
    options, the x of an option that starts the row, and the signal nets
    (as bits of net_id) of any set of fingers."""

    def __init__(self, fingers: list[Finger], sp: Spacing, contact: dict, end_margin, net_id: dict):
        self.options: list[Finger] = []
        self.finger_of: list[int] = []       # option -> finger
        self.of_finger: list[list[int]] = []  # finger -> its options
        for i, f in enumerate(fingers):
            self.of_finger.append([])
            for option in (f, f.flipped()) if f.left != f.right else (f,):
                self.of_finger[i].append(len(self.options))
                self.options.append(option)
                self.finger_of.append(i)
        # Fingers alike (gate, diffusion nets, size) are interchangeable: of
        # those still to place only the first is offered.
        self.alike = [(f.gate, f.left, f.right, f.w, f.l) for f in fingers]
        self.signal_bits = [sum(1 << net_id[net] for net in {f.gate, f.left, f.right} - set(SUPPLIES))
                            for f in fingers]
        self.first_x = [end_margin(f.left) + sp.end(f) for f in self.options]
        # Fingers of different widths share only a contacted diffusion: the
        # wider one needs Act.c of full width past its gate.
        self.gap = [[sp.between(a, b, a.right == b.left, a.right == b.left and (contact[a.right] or a.w != b.w))
                     for b in self.options] for a in self.options]
        self.all = (1 << len(fingers)) - 1
        self.offered = _PerSubset(self._offered)
        self.pending = _PerSubset(self._pending)

    def _offered(self, left: int) -> list[int]:
        """The options open to the row's next gate while the fingers in the
        bitmask `left` remain."""
        seen, ids = set(), []
        for i, key in enumerate(self.alike):
            if left >> i & 1 and key not in seen:
                seen.add(key)
                ids += self.of_finger[i]
        return ids

    def _pending(self, left: int) -> int:
        """The signal nets of the fingers in the bitmask `left`."""
        bits = 0
        for i, net_bits in enumerate(self.signal_bits):
            if left >> i & 1:
                bits |= net_bits
        return bits

    def next_x(self, end: int | None, x_last: float, ids: list[int]) -> dict[int, float]:
        """x of the row's next gate for each option in ids, after the option
        `end` at x_last (None: the row is still empty)."""
        if end is None:
            return {o: self.first_x[o] for o in ids}
        gaps = self.gap[end]
        return {o: x_last + gaps[o] for o in ids}


class _ColumnKind:
    """A column the search may add, its pMOS and nMOS options (either may be
    absent), with everything the search asks of it that does not depend on
    where it goes, worked out once per cell."""
    __slots__ = ("p", "n", "po", "no", "p_bit", "n_bit", "penalty", "sides", "l", "gates", "pad_finger",
                 "nets", "net_bits", "walled")

    def __init__(self, p_row: _Row, po: int | None, n_row: _Row, no: int | None, net_id: dict,
                 single_cost: float, split_cost: float | None):
        p = p_row.options[po] if po is not None else None
        n = n_row.options[no] if no is not None else None
        col = Column(p, n)
        self.p, self.n, self.po, self.no = p, n, po, no
        self.p_bit = 1 << p_row.finger_of[po] if p is not None else 0
        self.n_bit = 1 << n_row.finger_of[no] if n is not None else 0
        self.penalty = single_cost if lone_gate(col) else split_cost if split_gates(col) else 0.0
        self.sides = frozenset(pad_sides(col))
        self.l = max(f.l for f in (p, n) if f is not None)
        self.gates = (p and p.gate, n and n.gate)
        self.pad_finger = p or n
        # Signal nets in the order the wire length adds them up; a net met
        # twice in the column adds nothing the second time (x - x).
        self.nets = tuple(dict.fromkeys(net_id[net] for f in (p, n) if f is not None
                                        for net in (f.gate, f.left, f.right) if net not in SUPPLIES))
        self.net_bits = sum(1 << k for k in self.nets)
        # A column whose pMOS and nMOS share a source/drain net stands a
        # Metal1 wall across the channel: every open net but the walls and
        # the gate net finds its way round (the bits not in `walled`).
        self.walled = None
        if p is not None and n is not None and not split_gates(col):
            walls = {p.left, p.right} & {n.left, n.right} - set(SUPPLIES)
            if walls:
                self.walled = sum(1 << net_id[net] for net in walls | {p.gate} - set(SUPPLIES))


@dataclass(frozen=True)
class _State:
    p_left: int        # bitmask of the pMOS fingers not yet placed
    n_left: int
    p_end: int | None  # option of the last pMOS, or None
    n_end: int | None
    columns: tuple     # _ColumnKind of each column
    xs: tuple          # gate x of each column
    x_p: float         # x of the last pMOS gate (or -inf)
    x_n: float
    cost: float
    spans: tuple       # x of each net's latest column (by net id), or None
    span_bits: int     # bitmask of the nets placed so far
    cramped: bool = False  # the last column is a lone gate with no pad room on its left

    def extended(self, kind: _ColumnKind, x: float, cost: float, cramped: bool) -> "_State":
        spans = list(self.spans)
        for net in kind.nets:
            spans[net] = x
        return _State(self.p_left ^ kind.p_bit, self.n_left ^ kind.n_bit,
                      kind.po if kind.p is not None else self.p_end, kind.no if kind.n is not None else self.n_end,
                      self.columns + (kind,), self.xs + (x,),
                      x if kind.p is not None else self.x_p, x if kind.n is not None else self.x_n,
                      cost, tuple(spans), self.span_bits | kind.net_bits, cramped)


def place(cell: Cell, tech: Tech, band: dict[str, float], beam: int = 150,
          single_cost: float = 0.8, wire_weight: float = 0.3, keep: int = 12,
          free_tracks: int | None = None, track_cost: float = 1.0, wall_cost: float = 1.0,
          pad_room: bool = False, split_cost: float | None = None, untangled: bool = False,
          order: list[ColumnSpec] | None = None) -> list[Placement]:
    """Return up to `keep` placements, cheapest first.

    order: the columns as a floorplan record gives them (place_columns): the
    search then only sets them where the rules let them stand.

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
    gates, and the diffusion they share joins straight across the channel.

    The search is a beam over columns added left to right; everything about
    a column that does not depend on the state it extends (_Row, _ColumnKind)
    is worked out once, and a candidate becomes a _State only if it stays in
    the beam."""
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
    net_id = {net: k for k, net in enumerate(dict.fromkeys(
        net for f in fingers for net in (f.gate, f.left, f.right) if net not in SUPPLIES))}
    p_row = _Row([f for f in fingers if f.kind == "p"], sp, contact, end_margin, net_id)
    n_row = _Row([f for f in fingers if f.kind == "n"], sp, contact, end_margin, net_id)

    def kind_of(po, no):
        return _ColumnKind(p_row, po, n_row, no, net_id, single_cost, split_cost)
    # A column pairs a pMOS and an nMOS gate of the same net (one straight
    # poly line), or split (see split_cost), or holds one gate alone.
    paired = [[kind_of(po, no) if pf.gate == nf.gate or (split_cost is not None and _shares_diffusion(pf, nf))
               else None for no, nf in enumerate(n_row.options)] for po, pf in enumerate(p_row.options)]
    p_alone = [kind_of(po, None) for po in range(len(p_row.options))]
    n_alone = [kind_of(None, no) for no in range(len(n_row.options))]

    states = [_State(p_row.all, n_row.all, None, None, (), (), -math.inf, -math.inf, 0.0,
                     (None,) * len(net_id), 0)]
    done: list[Placement] = []
    while states:
        nxt: dict = {}
        for st in states:
            p_opts, n_opts = p_row.offered[st.p_left], n_row.offered[st.n_left]
            xp = p_row.next_x(st.p_end, st.x_p, p_opts)
            xn = n_row.next_x(st.n_end, st.x_n, n_opts)
            candidates = [paired[po][no] for po in p_opts for no in n_opts if paired[po][no] is not None]
            candidates += [p_alone[po] for po in p_opts] + [n_alone[no] for no in n_opts]
            if order is not None:
                spec = order[len(st.columns)] if len(st.columns) < len(order) else None
                candidates = [k for k in candidates if spec is not None and _is(k.p, spec.p) and _is(k.n, spec.n)]
            prev = st.columns[-1] if st.columns else None
            x_prev = st.xs[-1] if st.xs else None
            p_net = p_row.options[st.p_end].right if st.p_end is not None else None
            n_net = n_row.options[st.n_end].right if st.n_end is not None else None
            for kind in candidates:
                # Poly lines of neighbouring columns keep Gat.b.
                x = 0.0
                if prev is not None:
                    x = x_prev + (prev.l + kind.l) / 2 + sp.gat_b
                    if pad_room and st.cramped and _blocks(kind.sides, prev.sides):
                        x = max(x, x_prev + sp.pad_clear(prev.pad_finger, kind.l))
                if kind.p is not None:
                    x = max(x, xp[kind.po])
                if kind.n is not None:
                    x = max(x, xn[kind.no])
                cramped = (pad_room and bool(kind.sides) and prev is not None and _blocks(prev.sides, kind.sides)
                           and x - x_prev < sp.pad_clear(kind.pad_finger, prev.l) - 1e-9)
                # Wire length: how far each net of this column reaches back.
                penalty = kind.penalty
                for net in kind.nets:
                    if st.spans[net] is not None:
                        penalty += wire_weight * (x - st.spans[net])
                p_left, n_left = st.p_left ^ kind.p_bit, st.n_left ^ kind.n_bit
                if free_tracks is not None:
                    open_nets = (p_row.pending[p_left] | n_row.pending[n_left]) & (st.span_bits | kind.net_bits)
                    penalty += track_cost * max(0, open_nets.bit_count() - free_tracks)
                    if kind.walled is not None:
                        penalty += wall_cost * (open_nets & ~kind.walled).bit_count()
                cost = st.cost + penalty
                # Of states alike in all that the rest of the search sees (fingers
                # left, diffusion ends, pad room, the last two columns' gates; every
                # state of one step has as many columns) only the cheapest goes on.
                key = (p_left, n_left, p_net if kind.p is None else kind.p.right,
                       n_net if kind.n is None else kind.n.right, cramped, prev and prev.gates, kind.gates)
                score = x + cost
                if key not in nxt or nxt[key][0] > score:
                    nxt[key] = (score, st, kind, x, cost, cramped)
        if order is not None and not nxt and states:
            raise NetlistError(_unplaceable(order, states[0], p_row, n_row))
        states = []
        for _, st, kind, x, cost, cramped in sorted(nxt.values(), key=lambda t: t[0])[:beam]:
            new = st.extended(kind, x, cost, cramped)
            if not new.p_left and not new.n_left:
                if order is not None and len(new.columns) < len(order):
                    raise NetlistError(_unplaceable(order, new, p_row, n_row))   # a column with no finger left
                done.append(_finish(new, sp, end_margin, contact))
            else:
                states.append(new)
    done.sort(key=lambda p: p.width + p.cost)
    unique, seen = [], set()
    for p in done:
        sig = tuple((c.p and (c.p.gate, c.p.left, c.p.right), c.n and (c.n.gate, c.n.left, c.n.right))
                    for c in p.columns)
        if sig not in seen:
            seen.add(sig)
            unique.append(p)
    if untangled:
        return [untangle(p, sp, contact) for p in unique[:keep]]
    return unique[:keep]


def _unplaceable(order: list[ColumnSpec], st: _State, p_row: _Row, n_row: _Row) -> str:
    """Why the column of `order` after state `st` cannot stand there."""
    step = len(st.columns)
    if step == len(order):
        left = {f.device for row, bits in ((p_row, st.p_left), (n_row, st.n_left))
                for k, f in enumerate(row.options) if bits >> row.finger_of[k] & 1}
        return f"{order[-1].where}: *.COLUMNS: after its {step} columns fingers are left unplaced: " + \
            ", ".join(sorted(left))
    spec = order[step]
    for name, row, bits, side in (("pMOS", p_row, st.p_left, spec.p), ("nMOS", n_row, st.n_left, spec.n)):
        if side is not None and not any(_is(row.options[o], side) for o in row.offered[bits]):
            return (f"{spec.where}: *.COLUMNS: column {step + 1}, {spec.text()}: no {name} finger of "
                    f"{side.device} is left to stand in it")
    return (f"{spec.where}: *.COLUMNS: column {step + 1}, {spec.text()}: its devices share neither their "
            "gate net nor a source/drain net, so no column holds both")


def _is(finger: Finger | None, spec: FingerSpec | None) -> bool:
    """The finger is the one a *.COLUMNS side names (a finger of that device, those nets on those sides)."""
    if finger is None or spec is None:
        return finger is None and spec is None
    return finger.device.rsplit(".", 1)[0] == spec.device and (finger.left, finger.right) == (spec.left, spec.right)


def place_columns(cell: Cell, tech: Tech, band: dict[str, float], **options) -> Placement:
    """The placement of the cell's *.COLUMNS record: its columns in its order, each as near
    its left neighbour as the rules allow (the spacing of place with these options)."""
    # Split gates wherever the record pairs them (split_cost only prices them in a search).
    options = {**options, "untangled": False, "split_cost": options.get("split_cost") or 0.0}
    placements = place(cell, tech, band, **options, order=cell.columns)
    if not placements:
        raise NetlistError(f"{cell.columns[-1].where}: *.COLUMNS: no placement of these columns")
    return placements[0]


def _finish(st: _State, sp: Spacing, end_margin, contact: dict) -> Placement:
    columns = [Column(kind.p, kind.n, x) for kind, x in zip(st.columns, st.xs)]
    right = max(x + sp.end(f) + end_margin(f.right) for c, x in zip(columns, st.xs)
                for f in (c.p, c.n) if f is not None)
    return Placement(columns, right, _contacted(columns, contact), cost=st.cost)


def _contacted(columns: list[Column], contact: dict) -> dict:
    """Placement.contacted of these columns: a diffusion is contacted at a
    row's ends, at a break, and where it is shared but needs a contact
    (_needs_contact) or its two fingers differ in width."""
    contacted = {}
    for kind in ("p", "n"):
        row = [(i, getattr(c, kind)) for i, c in enumerate(columns) if getattr(c, kind) is not None]
        for (i, a), (j, b) in zip(row, row[1:]):
            shared = a.right == b.left
            contacted[(kind, i, "right")] = contacted[(kind, j, "left")] = \
                (not shared) or contact[a.right] or a.w != b.w
        if row:
            contacted[(kind, row[0][0], "left")] = True
            contacted[(kind, row[-1][0], "right")] = True
    return contacted


def crossings(columns: list[Column]) -> int:
    """Pairs of signal nets whose source/drain joins from the pMOS row to
    the nMOS row cross each other: net a left of net b in one row and right
    of it in the other, over overlapping spans.  On Metal1 alone such a pair
    must cross somewhere else, round a contact, or through the poly."""
    def ends(kind):
        at: dict = {}
        for c in columns:
            f = getattr(c, kind)
            if f is not None:
                for net, x in ((f.left, c.x - f.l), (f.right, c.x + f.l)):
                    if net not in SUPPLIES:
                        at.setdefault(net, []).append(x)
        return at
    p_at, n_at = ends("p"), ends("n")
    # A net's joins: each of its diffusions in one row to its nearest one in the other.
    joins = []
    for net in sorted(p_at.keys() & n_at.keys()):
        pairs = {(xp, min(n_at[net], key=lambda xn: abs(xn - xp))) for xp in p_at[net]}
        pairs |= {(min(p_at[net], key=lambda xp: abs(xp - xn)), xn) for xn in n_at[net]}
        joins += [(net, pair) for pair in sorted(pairs)]
    crossed = set()
    for k, (a, (pa, na)) in enumerate(joins):
        for b, (pb, nb) in joins[k + 1:]:
            overlap = min(max(pa, na), max(pb, nb)) > max(min(pa, na), min(pb, nb))
            if a != b and overlap and (pa - pb) * (na - nb) < 0:
                crossed.add((a, b))
    return len(crossed)


def untangle(placement: Placement, sp: Spacing, contact: dict, moves: int = 8) -> Placement:
    """The placement with fewer crossings (see crossings), where moves in
    one row find them (see _moves): every column keeps its gates and its
    place, each pair of neighbours in the row stays as far apart as
    Spacing.between asks (sharing a diffusion or not), and the row's ends
    keep their nets.  At most `moves` moves, each the first found of those
    that remove most crossings."""
    columns = list(placement.columns)
    best = crossings(columns)
    for _ in range(moves):
        found = None
        for kind in ("n", "p"):
            row = [i for i, c in enumerate(columns) if getattr(c, kind) is not None]
            for fingers in _moves([getattr(columns[i], kind) for i in row]):
                trial = _moved(columns, kind, {row[k]: f for k, f in fingers.items()})
                if trial is None or not _keeps_row(columns, trial, kind, row, sp, contact):
                    continue
                count = crossings(trial)
                if count < (found[0] if found else best):
                    found = (count, trial)
        if found is None:
            break
        best, columns = found
    if columns == placement.columns:
        return placement
    return replace(placement, columns=columns, contacted=_contacted(columns, contact))


def _moves(row: list[Finger]):
    """Changes to a row, each as {position: finger}: two fingers with the
    same gate (and length) trade places, in either orientation, or one turns
    round; and a run of fingers whose gates read the same both ways is
    mirrored (reversed, each turned round)."""
    for a, fa in enumerate(row):
        for b in range(a, len(row)):
            fb = row[b]
            if fa.gate != fb.gate or fa.l != fb.l:
                continue
            for ga in (fb, fb.flipped()):
                for gb in (fa, fa.flipped()):
                    yield {a: ga, b: gb} if a != b else {a: ga}
            run = row[a:b + 1]
            if b - a >= 2 and [f.gate for f in run] == [f.gate for f in reversed(run)]:
                yield {a + k: f.flipped() for k, f in enumerate(reversed(run))}


def _moved(columns: list[Column], kind: str, fingers: dict) -> list[Column] | None:
    """The columns with fingers[i] in row `kind` of column i; None when a
    column of split gates would then share no diffusion (split_cost)."""
    out = list(columns)
    for i, f in fingers.items():
        c = columns[i]
        out[i] = Column(f, c.n, c.x) if kind == "p" else Column(c.p, f, c.x)
        if split_gates(out[i]) and not _shares_diffusion(out[i].p, out[i].n):
            return None
    return out


def _keeps_row(columns: list[Column], trial: list[Column], kind: str, row: list[int], sp: Spacing,
               contact: dict) -> bool:
    """Row `kind` of `trial` fits where its columns stand (each pair of
    neighbours, sharing a diffusion or not, no nearer than Spacing.between
    asks) and ends in the same nets, no further out."""
    old = [getattr(columns[i], kind) for i in row]
    new = [getattr(trial[i], kind) for i in row]
    if old == new or old[0].left != new[0].left or old[-1].right != new[-1].right:
        return False
    if sp.end(new[0]) > sp.end(old[0]) + 1e-9 or sp.end(new[-1]) > sp.end(old[-1]) + 1e-9:
        return False
    after = _contacted(trial, contact)
    for k, i in enumerate(row[:-1]):
        shared = new[k].right == new[k + 1].left
        gap = sp.between(new[k], new[k + 1], shared, after[(kind, i, "right")])
        if gap > trial[row[k + 1]].x - trial[i].x + 1e-9:
            return False
    return True

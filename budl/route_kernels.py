"""The grid router's inner loops, compiled with numba (budl.route keeps the
data and the plan; here only arrays of numbers).

Ids (budl.route.Grid): with P = columns x rows, a node is layer x P + i x rows
+ j (layers GatPoly 0, Metal1 1, Metal2 2, Activ 3; the pin node is 4 P); a
step is one of ten blocks of P: horizontal edges on the three routing layers,
vertical edges on them, then Cont, Via1, a diffusion contact and a pin pad at
(i, j).  Shapes carry a key: GatPoly 0, Metal1 1, Metal2 2, Cont 3, Via1 4.

Distances are the kit deck's Euclidean ones, tested against a spacing less
1e-6 um, as the scalar checks of budl.route do: coordinates sit on a 1e-4 um
grid, so no rounding of the last bit can move a shape across the limit.

Every function is deterministic: the search pops its heap by (cost, push
count), a total order, so it expands nodes in the order the Python heap
did, and its answer does not depend on how the heap is kept.
"""
from __future__ import annotations

import heapq
import math

import numpy as np
from numba import njit

KEY_POLY, KEY_M1, KEY_M2, KEY_CONT, KEY_VIA1 = 0, 1, 2, 3, 4
N_KEYS = 5
# Step blocks (in units of P).
H_EDGE, V_EDGE, CONT_BLOCK, VIA1_BLOCK, DIFF_BLOCK, PIN_BLOCK, N_BLOCKS = 0, 3, 6, 7, 8, 9, 10


@njit(cache=True)
def _gap(a, b):
    """Euclidean distance between rectangles a and b (0 where they touch or overlap)."""
    dx = max(0.0, max(b[0] - a[2], a[0] - b[2]))
    dy = max(0.0, max(b[1] - a[3], a[1] - b[3]))
    return math.hypot(dx, dy)


@njit(cache=True)
def _same(a, b):
    return a[0] == b[0] and a[1] == b[1] and a[2] == b[2] and a[3] == b[3]


def key_windows(rects, keys):
    """The shapes of each key sorted by their left edge (CSR by key), their
    left edges, and each key's widest shape: what crowd_of searches in."""
    order = np.argsort(rects[:, 0], kind="mergesort")
    members = [order[keys[order] == k] for k in range(N_KEYS)]
    ptr = np.cumsum([0] + [len(m) for m in members])
    widest = np.array([float((rects[m, 2] - rects[m, 0]).max()) if len(m) else 0.0 for m in members])
    flat = np.concatenate(members).astype(np.int64)
    return ptr, flat, rects[flat, 0].copy(), widest


@njit(cache=True)
def crowd_of(steps, rects, keys, owners, step_first, step_count, space, is_cut_key, key_ptr, members, left,
             widest):
    """For each of `steps`, the (other step, is_cut) pairs whose shapes its
    own come too close to, in the order of its shapes, then of the shapes'
    enumeration (a cut never crowds an identical cut).  Returns CSR arrays
    (ptr, other, is_cut) over `steps`."""
    found = np.empty(rects.shape[0], np.int64)
    ptr = np.zeros(steps.shape[0] + 1, np.int64)
    other = np.empty(1024, np.int64)
    cut = np.empty(1024, np.int8)
    total = 0
    for q in range(steps.shape[0]):
        s = steps[q]
        for g in range(step_first[s], step_first[s] + step_count[s]):
            k = keys[g]
            limit = space[k] - 1e-6
            window = left[key_ptr[k]:key_ptr[k + 1]]
            lo = key_ptr[k] + np.searchsorted(window, rects[g, 0] - space[k] - widest[k] - 1e-6)
            hi = key_ptr[k] + np.searchsorted(window, rects[g, 2] + space[k], side="right")
            n = 0
            for m in range(lo, hi):
                h = members[m]
                if owners[h] == s or _gap(rects[g], rects[h]) >= limit:
                    continue
                if is_cut_key[k] and _same(rects[g], rects[h]):
                    continue
                found[n] = h
                n += 1
            hits = np.sort(found[:n])
            if total + n > other.shape[0]:
                size = max(2 * other.shape[0], total + n)
                grown_other = np.empty(size, np.int64)
                grown_other[:total] = other[:total]
                grown_cut = np.empty(size, np.int8)
                grown_cut[:total] = cut[:total]
                other, cut = grown_other, grown_cut
            for h in hits:
                other[total] = owners[h]
                cut[total] = is_cut_key[k]
                total += 1
        ptr[q + 1] = total
    return ptr, other[:total].copy(), cut[:total].copy()


@njit(cache=True)
def fixed_clashes(rects, keys, owners, n_steps, diff_first, diff_last, fixed_rects, fixed_keys, fixed_net,
                  n_fixed_nets, space, is_cut_key, activ, cont_to_activ, poly_to_activ):
    """Against the fixed geometry: (bad, near) where bad[step] marks a step
    that no net may take (a cut too near another cut, a contact or gate too
    near Activ) and near[step, k] one that crowds fixed shapes of net k."""
    bad = np.zeros(n_steps, np.bool_)
    near = np.zeros((n_steps, n_fixed_nets), np.bool_)
    for g in range(rects.shape[0]):
        s, k = owners[g], keys[g]
        limit = space[k] - 1e-6
        for f in range(fixed_rects.shape[0]):
            if fixed_keys[f] != k or _gap(rects[g], fixed_rects[f]) >= limit:
                continue
            if is_cut_key[k]:
                if not _same(rects[g], fixed_rects[f]):
                    bad[s] = True
            else:
                near[s, fixed_net[f]] = True
        # A diffusion contact's Cont sits on its Activ by design.
        if k == KEY_CONT and not (diff_first <= s < diff_last):
            for a in range(activ.shape[0]):
                if _gap(rects[g], activ[a]) < cont_to_activ - 1e-6:
                    bad[s] = True
        if k == KEY_POLY:
            for a in range(activ.shape[0]):
                if _gap(rects[g], activ[a]) < poly_to_activ - 1e-6:
                    bad[s] = True
    return bad, near


@njit(cache=True)
def mark(counts, other, is_cut, net, sign):
    """Add sign to the marks that `net`'s shapes leave on the steps they crowd
    (other, is_cut: the crowd lists of its steps, one after another)."""
    for p in range(other.shape[0]):
        counts[other[p], net, is_cut[p]] += sign


@njit(cache=True)
def clash_count(counts, s, net, n_nets):
    """How many nets' routed shapes step s would crowd, for `net`: other nets'
    shapes of any kind, and the net's own cuts (which keep their spacing too)."""
    n = 0
    for m in range(n_nets):
        if m == net:
            if counts[s, m, 1] != 0:
                n += 1
        elif counts[s, m, 0] != 0 or counts[s, m, 1] != 0:
            n += 1
    return n


@njit(cache=True)
def cheapest_path(n_cols, n_rows, xs, ys, layer_cost, cont_cost, via1_cost, diff_cost, pin_cost,
                  net, needs_pin, allow_metal2, diff_net, legal, history, counts, n_nets, penalty,
                  sources, is_target, bend_cost=0.0):
    """Dijkstra from `sources` (in the order given) to any target node.
    penalty < 0 forbids steps that crowd other nets' routes.  Returns the
    path's steps from the target back to a source, or None-like (-1 first).

    bend_cost > 0 charges each turn of a wire on its layer (a horizontal edge
    after a vertical one, or the reverse): the search then runs over (node,
    direction of arrival) states, and among paths of one length prefers the
    one with fewest turns, so that wires run straight and leave whole rows
    and columns to other nets instead of stepping diagonally across them.
    With bend_cost 0 each node is one state, as the search has always run."""
    p_size = n_cols * n_rows
    n_nodes = 4 * p_size + 1
    pin_node = 4 * p_size
    # States: node x n_dirs + direction of arrival (0 along a row, 1 along a
    # column, 2 by a cut or from a source).
    n_dirs = 3 if bend_cost > 0 else 1
    n_states = n_nodes * n_dirs
    best = np.full(n_states, np.inf)
    back_state = np.full(n_states, -1, np.int64)
    back_step = np.full(n_states, -1, np.int64)
    heap = [(0.0, np.int64(0), np.int64(0))]
    heap.pop()
    pushed = np.int64(0)
    for s in sources:
        state = s * n_dirs + (n_dirs - 1)
        best[state] = 0.0
        heap.append((0.0, pushed, np.int64(state)))
        pushed += 1
    heapq.heapify(heap)
    neighbours = np.empty(8, np.int64)
    step_of = np.empty(8, np.int64)
    cost_of = np.empty(8, np.float64)
    dir_of = np.empty(8, np.int64)
    while heap:
        cost, _, state = heapq.heappop(heap)
        if cost > best[state]:
            continue
        node = state // n_dirs
        arrived = state % n_dirs
        if is_target[node]:
            n = 0
            walk = state
            while back_state[walk] != -1:
                n += 1
                walk = back_state[walk]
            steps = np.empty(n, np.int64)
            n = 0
            while back_state[state] != -1:
                steps[n] = back_step[state]
                state = back_state[state]
                n += 1
            return steps
        if node == pin_node:
            continue
        layer = node // p_size
        cell = node % p_size
        i = cell // n_rows
        j = cell % n_rows
        count = 0
        dir_of[:] = n_dirs - 1
        if layer == 3:
            neighbours[0] = p_size + cell
            step_of[0] = DIFF_BLOCK * p_size + cell
            cost_of[0] = diff_cost
            count = 1
        else:
            if layer == 1 and needs_pin:
                neighbours[count] = pin_node
                step_of[count] = PIN_BLOCK * p_size + cell
                cost_of[count] = pin_cost
                count += 1
            for d in range(4):
                ni, nj = i, j
                if d == 0:
                    ni = i + 1
                elif d == 1:
                    ni = i - 1
                elif d == 2:
                    nj = j + 1
                else:
                    nj = j - 1
                if ni < 0 or ni >= n_cols or nj < 0 or nj >= n_rows:
                    continue
                dist = abs(xs[ni] - xs[i]) + abs(ys[nj] - ys[j])
                neighbours[count] = layer * p_size + ni * n_rows + nj
                cost_of[count] = dist * layer_cost[layer]
                if nj == j:
                    step_of[count] = (H_EDGE + layer) * p_size + min(i, ni) * n_rows + j
                    if n_dirs > 1:
                        dir_of[count] = 0
                        if arrived == 1:
                            cost_of[count] += bend_cost
                else:
                    step_of[count] = (V_EDGE + layer) * p_size + i * n_rows + min(j, nj)
                    if n_dirs > 1:
                        dir_of[count] = 1
                        if arrived == 0:
                            cost_of[count] += bend_cost
                count += 1
            if layer == 0:
                neighbours[count] = p_size + cell
                step_of[count] = CONT_BLOCK * p_size + cell
                cost_of[count] = cont_cost
                count += 1
            elif layer == 1:
                neighbours[count] = cell
                step_of[count] = CONT_BLOCK * p_size + cell
                cost_of[count] = cont_cost
                count += 1
                if diff_net[cell] == net:
                    neighbours[count] = 3 * p_size + cell
                    step_of[count] = DIFF_BLOCK * p_size + cell
                    cost_of[count] = diff_cost
                    count += 1
                if allow_metal2:
                    neighbours[count] = 2 * p_size + cell
                    step_of[count] = VIA1_BLOCK * p_size + cell
                    cost_of[count] = via1_cost
                    count += 1
            else:
                neighbours[count] = p_size + cell
                step_of[count] = VIA1_BLOCK * p_size + cell
                cost_of[count] = via1_cost
                count += 1
        for k in range(count):
            s = step_of[k]
            if not legal[s]:
                continue
            extra = history[s]
            clash = clash_count(counts, s, net, n_nets)
            if clash:
                if penalty < 0:
                    continue
                extra = penalty * clash
            nc = cost + cost_of[k] + extra
            nb = neighbours[k] * n_dirs + dir_of[k]
            if nc < best[nb]:
                best[nb] = nc
                back_state[nb] = state
                back_step[nb] = s
                heapq.heappush(heap, (nc, pushed, nb))
                pushed += 1
    return np.full(1, -1, np.int64)

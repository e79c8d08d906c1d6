"""euler: one common gate order for the nfet and pfet rows, with the fewest breaks.

A row is a multigraph whose vertices are nets and whose edges are devices; a
chain of shared diffusion is a trail in it, so an ordering with no break in a
row is an Euler path.  ``euler_chains`` builds an order greedily from every
start and improves it with a bounded branch-and-bound; ``minimum`` runs the same
branch-and-bound over every ordering (every column sequence and every device
orientation) for the least width in sites, until it has finished or an order
meets the root's lower bound (proven) or its node budget runs out.  Both are
bounded by counts, never by time, so their results are the same on any machine.
Widths come from place.Sweep, so both price an order exactly as it will be drawn.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import networkx as nx

from .model import Device
from .place import Column, Pitch, Sweep, sites
from .rules import Template


@dataclass
class Ordering:
    columns: list[Column]
    width_du: int
    sites: int
    breaks: int
    proven: bool = False  # the least width in sites is proven: the search finished, or met `lower`
    visited: int = 0  # search nodes
    lower: int = 0  # a lower bound on the width in sites (the search's bound at the root)
    chains: dict[str, list[list[str]]] = field(default_factory=dict)


def _sig(d: Device) -> tuple:
    return (frozenset((d.d, d.s)), d.w, d.l)


def _orient(d: Device) -> list[Device]:
    return [d] if d.d == d.s else [d, d.flipped()]


class _Pool:
    """Devices still to place, grouped by gate net."""

    def __init__(self, pdn: list[Device], pun: list[Device]):
        self.by_gate: dict[str, tuple[list[Device], list[Device]]] = {}
        for d in pdn:
            self.by_gate.setdefault(d.g, ([], []))[0].append(d)
        for d in pun:
            self.by_gate.setdefault(d.g, ([], []))[1].append(d)

    def columns_left(self) -> int:
        return sum(max(len(n), len(p)) for n, p in self.by_gate.values())

    def moves(self):
        """Every distinct next column: (column, gate, n device used, p device used)."""
        for g, (ns, ps) in self.by_gate.items():
            if not ns and not ps:
                continue
            nchoices = _distinct(ns) if ns else [None]
            pchoices = _distinct(ps) if ps else [None]
            if ns and ps and not any(n.l == p.l for n in nchoices for p in pchoices):
                nchoices, pchoices = nchoices + [None], [None] + pchoices  # lengths differ: alone
            for n in nchoices:
                for p in pchoices:
                    if n is not None and p is not None and n.l != p.l:
                        continue  # a shared poly line has one length
                    if n is None and p is None:
                        continue
                    for no in (_orient(n) if n else [None]):
                        for po in (_orient(p) if p else [None]):
                            yield Column(g, no, po), g, n, p

    def take(self, g: str, n: Device | None, p: Device | None) -> None:
        ns, ps = self.by_gate[g]
        if n is not None:
            ns.remove(n)
        if p is not None:
            ps.remove(p)

    def give(self, g: str, n: Device | None, p: Device | None) -> None:
        ns, ps = self.by_gate[g]
        if n is not None:
            ns.append(n)
        if p is not None:
            ps.append(p)


def _distinct(devs: list[Device]) -> list[Device]:
    seen, out = set(), []
    for d in devs:
        s = _sig(d)
        if s not in seen:
            seen.add(s)
            out.append(d)
    return out


RAILS = ("VPWR", "VGND")


def congestion(cols) -> tuple[int, int]:
    """(density, span) of an order: the most signal nets whose terminals straddle one point of
    the row, and the summed extent of every signal net, on a half-column axis (contacts at even
    points, gates at odd).  Rails are left out: they reach their terminals from the rails."""
    ext: dict[str, list[int]] = {}

    def see(net: str, pos: int) -> None:
        if net in RAILS:
            return
        e = ext.setdefault(net, [pos, pos])
        e[0], e[1] = min(e[0], pos), max(e[1], pos)

    for i, c in enumerate(cols):
        see(c.gate, 2 * i + 1)
        for d in (c.n, c.p):
            if d is not None:
                see(d.s, 2 * i)
                see(d.d, 2 * i + 2)
    if not ext:
        return 0, 0
    n = 2 * len(cols) + 3
    cover = [0] * n
    for lo, hi in ext.values():
        for p in range(lo, hi):
            cover[p] += 1
    return max(cover), sum(hi - lo for lo, hi in ext.values())


def _key(s: Sweep, t: Template) -> tuple:
    density, span = congestion(s.cols)
    return (sites(s.width(), t), span, density, s.width(), s.breaks)


def _greedy(pdn, pun, t: Template, first) -> Sweep:
    pool = _Pool(pdn, pun)
    s = Sweep(Pitch.of(t))
    col, g, n, p = first
    pool.take(g, n, p)
    s = s.push(col)
    while pool.columns_left():
        best = None
        for col, g, n, p in pool.moves():
            nxt = s.push(col)
            same = 0 if s.cols and s.cols[-1].gate == col.gate else 1  # keep fingers together
            k = (nxt.xs[-1], same, congestion(nxt.cols)[1], nxt.breaks, nxt.width())
            if best is None or k < best[0]:
                best = (k, nxt, g, n, p)
        _, s, g, n, p = best
        pool.take(g, n, p)
    return s


# Effort is counted in search steps, not seconds, so that a cell comes out the same on any
# machine: one unit of effort is about a second of search on the development machine.
ITERATIONS_PER_EFFORT = 1500
NODES_PER_EFFORT = 8000
# The node budget of the brute-force minimum (evlas euler --minimum, evlas report euler,
# make reports).  With the stop at the lower bound every cell but dcvs_xor3 is proven within
# 1375 nodes (htbl_y0; a threshold gate 78); 30000 covers even the searches without that stop
# (dcvs_maj3 17753 nodes) and cuts dcvs_xor3, whose exhaustive search takes 562838 nodes.
MINIMUM_NODES = 30000


def _trails(devs) -> int:
    """Least number of trails covering a set of devices (odd vertices per component)."""
    parent: dict[str, str] = {}

    def find(a: str) -> str:
        while parent.setdefault(a, a) != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    deg: dict[str, int] = {}
    for d in devs:
        deg[d.s] = deg.get(d.s, 0) + 1
        deg[d.d] = deg.get(d.d, 0) + 1
        parent[find(d.s)] = find(d.d)
    odd: dict[str, int] = {}
    for v, k in deg.items():
        r = find(v)
        odd[r] = odd.get(r, 0) + (k % 2)
    return sum(max(1, o // 2) for o in odd.values())


class _Cut(Exception):
    """The node budget of a search ran out."""


class _Done(Exception):
    """A search found an order as narrow as its root's lower bound: nothing narrower exists."""


def _search(pdn, pun, t: Template, incumbent: Sweep | None, max_nodes: int | None,
            width_only: bool = False, stop_at_lower: bool = False):
    """Branch and bound over all column sequences, cut after max_nodes search nodes (None: no
    cut; without an incumbent, not before the first complete order); returns (best sweep,
    proven?, nodes visited, the root's lower bound in sites).

    The bound: every column still to place adds at least the shared pitch, and each row
    needs at least (trails of its remaining devices - 1) more breaks (breaks of the two
    rows may share a column boundary, so the larger count).  With width_only and
    stop_at_lower the search ends, proven, as soon as an order is as narrow in sites as the
    root's bound: no order can be narrower (exact; its width in database units may then not
    be the least of those sites)."""
    pool = _Pool(pdn, pun)
    pt = Pitch.of(t)
    key = (lambda s: (sites(s.width(), t), s.width())) if width_only else (lambda s: _key(s, t))
    best = [incumbent]
    best_key = [key(incumbent) if incumbent else None]
    nodes = [0]

    def bound_key(s: Sweep, left: int) -> tuple:
        more = 0
        for k in range(2):
            rest = [d for ns_ps in pool.by_gate.values() for d in ns_ps[k]]
            if rest:
                extra = _trails(rest) - 1
                end = s.last[k][1] if s.last[k] is not None else None
                if end is not None and not any(end in (d.s, d.d) for d in rest):
                    extra += 1  # the chain so far cannot go on: the next device breaks it
                more = max(more, extra)
        w = s.bound(left) + more * (pt.broken - pt.shared)
        if width_only:
            return (sites(w, t), w)
        density, span = congestion(s.cols)
        return (sites(w, t), span, density, w, s.breaks)

    def rec(s: Sweep, left: int):
        nodes[0] += 1
        if max_nodes is not None and nodes[0] > max_nodes and best[0] is not None:
            raise _Cut
        if left == 0:
            k = key(s)
            if best_key[0] is None or k < best_key[0]:
                best[0], best_key[0] = s, k
                if stop_at_lower and k[0] <= lower:
                    raise _Done
            return
        cands = []
        for col, g, n, p in list(pool.moves()):
            nxt = s.push(col)
            pool.take(g, n, p)
            bk = bound_key(nxt, left - 1)
            pool.give(g, n, p)
            if best_key[0] is not None and bk >= best_key[0]:
                continue
            cands.append((bk, nxt.xs[-1], nxt, g, n, p))
        cands.sort(key=lambda c: (c[1], c[0]))
        for bk, _, nxt, g, n, p in cands:
            if best_key[0] is not None and bk >= best_key[0]:
                continue
            pool.take(g, n, p)
            try:
                rec(nxt, left - 1)
            finally:
                pool.give(g, n, p)

    root = Sweep(Pitch.of(t), spread=())
    lower = bound_key(root, pool.columns_left())[0]
    if stop_at_lower and best_key[0] is not None and best_key[0][0] <= lower:
        return best[0], True, 0, lower
    try:
        rec(root, pool.columns_left())
    except _Cut:
        return best[0], False, nodes[0] - 1, lower
    except _Done:
        pass
    return best[0], True, nodes[0], lower


def _ordering(s: Sweep, t: Template, proven: bool, nodes: int) -> Ordering:
    o = Ordering(list(s.cols), s.width(), sites(s.width(), t), s.breaks, proven, nodes)
    o.chains = chains(o.columns)
    return o


def orient(cols: list[Column]) -> list[Column]:
    """Best device orientations for a column order: per row, a Viterbi pass that
    minimises the diffusion breaks (widths do not depend on orientation)."""
    out = list(cols)
    for row in "np":
        idx = [i for i, c in enumerate(cols) if c.dev(row) is not None]
        if not idx:
            continue
        opts = [_orient(cols[i].dev(row)) for i in idx]
        cost = [0] * len(opts[0])
        back: list[list[int]] = []
        for k in range(1, len(idx)):
            new, bk = [], []
            for cur in opts[k]:
                best = min(range(len(opts[k - 1])),
                           key=lambda j: cost[j] + (opts[k - 1][j].d != cur.s))
                new.append(cost[best] + (opts[k - 1][best].d != cur.s))
                bk.append(best)
            cost, back = new, back + [bk]
        j = min(range(len(cost)), key=lambda v: cost[v])
        choice = [j]
        for bk in reversed(back):
            j = bk[j]
            choice.append(j)
        choice.reverse()
        for k, i in enumerate(idx):
            d = opts[k][choice[k]]
            c = out[i]
            out[i] = Column(c.gate, d, c.p) if row == "n" else Column(c.gate, c.n, d)
    return out


def _evaluate(cols: list[Column], t: Template, compact: bool = False) -> tuple[tuple, Sweep]:
    s = Sweep(Pitch.of(t))
    for c in orient(cols):
        s = s.push(c)
    k = _key(s, t)
    if compact:  # wiring first: the summed net extent, then the width
        k = (k[1], k[0]) + k[2:]
    return k, s


def _improve(s: Sweep, t: Template, effort: float, seed: int = 1, compact: bool = False) -> Sweep:
    """Local search on the column order (moves, swaps, reversals, re-pairings), orientations by
    orient(); keeps the best order by (sites, span, density, width, breaks), or with
    compact=True by the summed net extent first."""
    import random
    rnd = random.Random(seed)
    cols = list(s.cols)
    n = len(cols)
    if n < 3:
        return s
    best_key, best = _evaluate(cols, t, compact)
    cur_key = best_key
    temp = 1.0
    for _ in range(int(effort * ITERATIONS_PER_EFFORT)):
        cand = list(cols)
        m = rnd.randrange(5)
        i, j = sorted(rnd.sample(range(n), 2))
        if m == 0:
            cand.insert(j, cand.pop(i))
        elif m == 4:
            ln = rnd.randint(2, 6)
            seg = cand[i:i + ln]
            del cand[i:i + ln]
            k = rnd.randrange(len(cand) + 1)
            cand[k:k] = seg
        elif m == 1:
            cand[i], cand[j] = cand[j], cand[i]
        elif m == 2:
            cand[i:j + 1] = reversed(cand[i:j + 1])
        else:
            a, b = cand[i], cand[j]
            if a.gate != b.gate or a.n is None or b.n is None:
                continue
            cand[i], cand[j] = Column(a.gate, b.n, a.p), Column(b.gate, a.n, b.p)
        k, sw = _evaluate(cand, t, compact)
        if k <= cur_key or rnd.random() < temp * 0.02:
            cols, cur_key = cand, k
            if k < best_key:
                best_key, best = k, sw
        temp *= 0.999
    return best


def _best_greedy(pdn, pun, t: Template, key) -> Sweep:
    """The greedy order from every possible first column; the best by key."""
    best = None
    for first in list(_Pool(pdn, pun).moves()):
        s = _greedy(pdn, pun, t, first)
        k = key(s)
        if best is None or k < best[0]:
            best = (k, s)
    return best[1]


def compact_chains(pdn: list[Device], pun: list[Device], template: Template,
                   effort: float = 0.3) -> Ordering:
    """An ordering for wiring rather than width: the least summed net extent (each net's
    terminals close together), found by the same local search; the fallback when the
    narrowest ordering cannot be routed."""
    if not pdn and not pun:
        return Ordering([], 0, 0, 0, True)
    best = _best_greedy(pdn, pun, template, lambda s: _evaluate(list(s.cols), template, True)[0])
    s = _improve(best, template, effort, compact=True)
    s = _evaluate(list(s.cols), template)[1]
    return _ordering(s, template, False, 0)


def euler_chains(pdn: list[Device], pun: list[Device], template: Template,
                 effort: float = 0.3) -> Ordering:
    """The synthesiser's ordering: greedy from every start, a local search on the best,
    then a bounded branch-and-bound seeded with it."""
    if not pdn and not pun:
        return Ordering([], 0, 0, 0, True)
    best = _best_greedy(pdn, pun, template, lambda s: _key(s, template))
    best = _improve(best, template, effort / 2)
    s, complete, nodes, lower = _search(pdn, pun, template, best,
                                        max_nodes=int(effort / 2 * NODES_PER_EFFORT))
    o = _ordering(s, template, complete, nodes)
    o.lower = lower
    return o


def alternatives(pdn: list[Device], pun: list[Device], template: Template,
                 effort: float = 0.3, seeds: int = 8) -> list[Ordering]:
    """Other narrow orderings, for a cell whose first orderings do not route: the local
    search of euler_chains from the best greedy order with seeds 1..seeds, distinct ones
    only, in seed order (deterministic)."""
    if not pdn and not pun:
        return []
    start = _best_greedy(pdn, pun, template, lambda s: _key(s, template))
    out, seen = [], set()
    for seed in range(1, seeds + 1):
        s = _improve(start, template, effort / 2, seed=seed)
        sig = tuple((c.gate, c.n and c.n.name, c.p and c.p.name) for c in s.cols)
        if sig not in seen:
            seen.add(sig)
            out.append(_ordering(s, template, False, 0))
    return out


def minimum(pdn: list[Device], pun: list[Device], template: Template,
            max_nodes: int | None = MINIMUM_NODES) -> Ordering:
    """The least width in sites over every ordering: the branch-and-bound without the synthesiser's
    seed, cut after max_nodes search nodes (None: no cut).  Proven when the search finished or
    an order reached the root's lower bound (Ordering.lower); cut, lower..sites brackets it."""
    if not pdn and not pun:
        return Ordering([], 0, 0, 0, True)
    s, proven, nodes, lower = _search(pdn, pun, template, None, max_nodes, width_only=True,
                                      stop_at_lower=True)
    o = _ordering(s, template, proven, nodes)
    o.lower = lower
    return o


def chains(columns: list[Column]) -> dict[str, list[list[str]]]:
    """The diffusion chains of each row as lists of nets, left to right."""
    out: dict[str, list[list[str]]] = {"n": [], "p": []}
    for row in "np":
        cur: list[str] = []
        for c in columns:
            d = c.dev(row)
            if d is None:
                continue
            if cur and cur[-1] == d.s:
                cur += [f"[{d.g}]", d.d]
            else:
                if cur:
                    out[row].append(cur)
                cur = [d.s, f"[{d.g}]", d.d]
        if cur:
            out[row].append(cur)
    return out


def min_trails(devs: list[Device]) -> int:
    """Least number of trails covering a row's diffusion graph (networkx)."""
    g = nx.MultiGraph()
    for d in devs:
        g.add_edge(d.s, d.d, key=d.name)
    total = 0
    for comp in nx.connected_components(g):
        odd = sum(1 for v in comp if g.degree(v) % 2)
        total += max(1, odd // 2)
    return total


def split(devs: list[Device]) -> tuple[list[Device], list[Device]]:
    return [d for d in devs if d.kind == "n"], [d for d in devs if d.kind == "p"]


"""mirror: a mirror-symmetric ordering for a cell made of two matched halves.

A differential cell (the threshold gates' latched comparator, a DCVS gate) decides by
the difference between its two sides, so the two sides must load their nets alike: the
same diffusion sharing, the same junction areas, the same distance to the centre.  The
CDL names the matched net pairs (``*.EVLAS mirror=Y:Y_N,NT:ND``); every device
touching a left net of a pair is matched with one touching the partner nets (same type,
W and L; the gate may differ, as a data device and a threshold device do).  euler orders
the left half; the right half is its mirror image, device for partner device, so that
the two sides meet in the centre of the cell.
"""
from __future__ import annotations

from .euler import Ordering, _ordering, compact_chains, congestion, euler_chains, orient
from .model import Device
from .place import Column, Pitch, Sweep, sites
from .rules import Template


class MirrorError(ValueError):
    pass


def parse_pairs(text: str) -> dict[str, str]:
    """'Y:Y_N,M0:M1' -> {Y: Y_N, Y_N: Y, M0: M1, M1: M0}."""
    out: dict[str, str] = {}
    for item in filter(None, text.split(",")):
        a, sep, b = item.partition(":")
        if not sep or not a or not b or a == b:
            raise MirrorError(f"bad mirror pair {item!r} (want NET:PARTNER)")
        if a in out or b in out:
            raise MirrorError(f"net in two mirror pairs: {item!r}")
        out[a], out[b] = b, a
    return out


def parse_rise(text: str) -> set[str]:
    """'NT,ND,Y,Y_N' (*.EVLAS rise=) -> the nets whose nfet contacts reach up past the gate
    contacts."""
    return {n for n in text.split(",") if n}


def _sigma(pairs: dict[str, str], net: str) -> str:
    return pairs.get(net, net)


def match(devices: list[Device], pairs: dict[str, str]) -> list[tuple[Device, Device]]:
    """(left, right) device pairs; left devices touch the first net of a pair."""
    left_nets = set(list(pairs)[::2])  # parse_pairs enters each pair left net first
    right_nets = {pairs[a] for a in left_nets}
    left, right, centre = [], [], []
    for d in devices:
        ends = {d.d, d.s}
        on_l, on_r = bool(ends & left_nets), bool(ends & right_nets)
        if on_l and on_r:
            raise MirrorError(f"device {d.name} ({d.s}, {d.d}) is on both sides")
        (left if on_l else right if on_r else centre).append(d)
    out = _twins(centre)
    free = list(right)
    for d in left:
        want = {_sigma(pairs, d.d), _sigma(pairs, d.s)}
        cands = [r for r in free if r.kind == d.kind and abs(r.w - d.w) < 1e-9
                 and abs(r.l - d.l) < 1e-9 and {r.d, r.s} == want]
        if not cands:
            raise MirrorError(f"device {d.name} has no mirror partner")
        best = next((r for r in cands if r.g == _sigma(pairs, d.g)), cands[0])
        free.remove(best)
        out.append((d, best))
    if free:
        raise MirrorError(f"device {free[0].name} has no mirror partner")
    return out


def _twins(devices: list[Device]) -> list[tuple[Device, Device]]:
    """Devices on neither side (a clocked foot shared by both halves, on self-symmetric
    nets) go one to each half: each is paired with an identical twin, such as another
    finger of the same device."""
    out, free = [], list(devices)
    while free:
        d = free.pop(0)
        twin = next((r for r in free if (r.kind, r.d, r.g, r.s, r.b) == (d.kind, d.d, d.g, d.s, d.b)
                     and abs(r.w - d.w) < 1e-9 and abs(r.l - d.l) < 1e-9), None)
        if twin is None:
            raise MirrorError(f"device {d.name} ({d.s}, {d.d}) is on neither side and has no identical "
                              f"twin to stand in the other half (give it an even number of fingers)")
        free.remove(twin)
        out.append((d, twin))
    return out


def _mirror_dev(d: Device | None, partner: dict[str, Device], pairs: dict[str, str]) -> Device | None:
    if d is None:
        return None
    r = partner[d.name]
    # the image keeps the diffusion order reversed: its left net is the image of d's right net
    return r if r.s == _sigma(pairs, d.d) else r.flipped()


def mirrored(cols: list[Column], partner: dict[str, Device], pairs: dict[str, str]) -> list[Column]:
    out = []
    for c in reversed(cols):
        n, p = _mirror_dev(c.n, partner, pairs), _mirror_dev(c.p, partner, pairs)
        gates = {x.g for x in (n, p) if x is not None}
        if len(gates) != 1:
            raise MirrorError(f"the mirror of column {c.gate} has two gates: {sorted(gates)}")
        out.append(Column(gates.pop(), n, p))
    return out


def reverse(cols: list[Column]) -> list[Column]:
    return [Column(c.gate, c.n.flipped() if c.n else None, c.p.flipped() if c.p else None)
            for c in reversed(cols)]


def mirror_chains(pdn: list[Device], pun: list[Device], template: Template, pairs: dict[str, str],
                  effort: float = 0.3, rise: set[str] = frozenset()) -> Ordering:
    """The first of mirror_orderings: the ordering synthesis tries first."""
    return mirror_orderings(pdn, pun, template, pairs, effort, rise)[0]


def mirror_orderings(pdn: list[Device], pun: list[Device], template: Template, pairs: dict[str, str],
                     effort: float = 0.3, rise: set[str] = frozenset()) -> list[Ordering]:
    """Orderings of a cell with matched halves, best first: the left half ordered by euler
    (and, for a small half, every order of its columns), its bank of two-finger units (see
    bank_chain) as one chain among them, the right half its mirror image.  Best: the latch
    in the two centre columns, the fewest nets to wire across the centre, the cross-coupled
    nets' terminals closest together (the latch's precharge next to it), the gates on
    matched nets nearest the centre, the narrowest, then the least wiring."""
    matched = match(pdn + pun, pairs)
    partner = {a.name: b for a, b in matched}
    half = [a for a, _ in matched]
    bank = bank_chain(half, partner, pairs, rise)
    in_bank = {c.n.name for c in bank}
    rest = [d for d in half if d.name not in in_bank]
    hn, hp = [d for d in rest if d.kind == "n"], [d for d in rest if d.kind == "p"]
    keyed = []
    for rest_cols in _rest_orders(hn, hp, template, effort):
        for left in _with_bank(bank, rest_cols):
            cols = left + mirrored(left, partner, pairs)
            s = Sweep(Pitch.of(template))
            for c in cols:
                s = s.push(c)
            density, span = congestion(cols)
            key = (not latch_in_centre(cols, pairs), crossings(cols), _pair_span(left, pairs),
                   _off_centre(left, pairs), sites(s.width(), template), span, density)
            keyed.append((key, len(keyed), s))
    keyed.sort(key=lambda k: k[:2])
    return [_ordering(s, template, False, 0) for _, _, s in keyed]


def _pair_span(left: list[Column], pairs: dict[str, str]) -> int:
    """How many columns of the left half the matched nets' devices spread over, outside the
    bank: the latch and its precharge belong together."""
    pos = [i for i, c in enumerate(left) if c.gate in pairs or
           any(d is not None and ({d.s, d.d} & set(pairs)) and c.gate not in ("VPWR", "VGND")
               and d.kind == "p" for d in (c.n, c.p))]
    return max(pos) - min(pos) if pos else 0


PERMUTE_UP_TO = 6  # columns: a half this small (besides its bank) is ordered by trying every order


def _rest_orders(hn: list[Device], hp: list[Device], template: Template, effort: float):
    """Orders of the half's devices outside its bank: euler's and the wiring-first one, each
    either way round, and for a few columns every order of them."""
    outs = [euler_chains(hn, hp, template, effort), compact_chains(hn, hp, template, effort)]
    seen = []
    for o in outs:
        for cols in (o.columns, reverse(o.columns)):
            if cols not in seen:
                seen.append(cols)
    if 0 < len(outs[0].columns) <= PERMUTE_UP_TO:
        from itertools import permutations
        for perm in permutations(outs[0].columns):
            cols = orient(list(perm))
            if cols not in seen:
                seen.append(cols)
    return seen


def latch_in_centre(cols: list[Column], pairs: dict[str, str]) -> bool:
    """Do the two centre columns hold the cross-coupled pair (gates on two matched nets)?
    Then the pair's wires cross between them, where no other net need pass."""
    n = len(cols) // 2
    if not n:
        return False
    a, b = cols[n - 1], cols[n]
    if a.gate not in pairs or pairs[a.gate] != b.gate:
        return False

    def nets(c: Column) -> set[str]:
        return {x for d in (c.n, c.p) if d is not None for x in (d.s, d.d)}
    # cross-coupled: each column's gate is a drain of the other (a matched pair of gates that
    # only drive outwards, such as output buffers, is not a latch)
    return b.gate in nets(a) and a.gate in nets(b)


def crossings(cols: list[Column]) -> int:
    """Nets that need a wire across the centre of a mirrored order: nets on both halves
    (gates and diffusion), less those the two centre columns join by themselves (one gate
    contact for both, or a shared contact).  The supplies reach every column from the rails."""
    n = len(cols) // 2
    def nets(half):
        out = set()
        for c in half:
            out.add(c.gate)
            for d in (c.n, c.p):
                if d is not None:
                    out |= {d.s, d.d}
        return out - {"VPWR", "VGND"}
    both = nets(cols[:n]) & nets(cols[n:])
    a, b = cols[n - 1], cols[n]
    joined = {a.gate} if a.gate == b.gate else set()
    for row in "np":
        da, db = a.dev(row), b.dev(row)
        if da is not None and db is not None and da.d == db.s:
            joined.add(da.d)
    return len(both - joined)


def _with_bank(bank: list[Column], rest: list[Column]) -> list[list[Column]]:
    """The half with its bank chain before, after or between the other columns, the other
    columns turned to share diffusion with it where they can.  A gate tied to ground reaches
    the rail past the nfet row only at the cell's edge, so the bank turns its ground-tied
    units outwards (either way round if it has none)."""
    if not bank:
        return [rest]
    ways = [bank, reverse(bank)]
    outward = [b for b in ways if b[0].gate == "VGND"] or ways
    out = []
    for k in range(len(rest) + 1):
        for b in outward:
            cols = orient(rest[:k] + b + rest[k:])
            out.append(cols if cols[k:k + len(b)] == b else rest[:k] + b + rest[k:])
    return out


def _base(name: str) -> str:
    """The CDL device a finger comes from: MND0.1 -> MND0, MNL0_f1 -> MNL0."""
    return name.split(".")[0].split("_f")[0]


def bank_chain(half: list[Device], partner: dict[str, Device], pairs: dict[str, str],
               rise: set[str] = frozenset()) -> list[Column]:
    """The left half's bank as one chain of units, or [] if it has none.

    A unit is two nfet fingers of the left half whose mirror partners are the two fingers of
    one right-half device (a data input of the threshold gate's data bank), both between
    the matched net X and one other net S (the bank's common source).  Each unit's fingers
    share the contact between their two gates, where the unit's gate contact can stand over
    it: that middle contact is on the net that does not rise past the gate contacts
    (*.EVLAS rise=), S unless S rises.  Units share their outer contacts, so the chain runs
    S X S ... S (or X S X ... X).  Units with the same gates stand together (one gate
    contact for the run), and a mixed unit turns its gate that matches its neighbour
    towards it."""
    units: dict[str, list[Device]] = {}
    for d in half:
        if d.kind == "n":
            units.setdefault(_base(partner[d.name].name), []).append(d)
    banks: dict[tuple, list[list[Device]]] = {}
    for devs in units.values():
        ends = {frozenset((d.d, d.s)) for d in devs}
        if len(devs) != 2 or len(ends) != 1:
            continue
        (a, b), = [tuple(sorted(e)) for e in ends]
        x, s = (a, b) if a in pairs and b not in pairs else (b, a) if b in pairs and a not in pairs else (None, None)
        if x is None:
            continue
        banks.setdefault((x, s), []).append(devs)
    if not banks:
        return []
    (x, s), group = max(banks.items(), key=lambda kv: len(kv[1]))
    if len(group) < 2:
        return []
    group.sort(key=lambda u: (sorted(d.g for d in u), [d.name for d in u]))
    mid, end = (x, s) if s in rise else (s, x)
    out: list[Column] = []
    last_gate = None
    for u in group:
        u = sorted(u, key=lambda d: (d.g != last_gate, d.name))
        first, second = u
        out.append(Column(first.g, first if first.s == end else first.flipped()))
        out.append(Column(second.g, second if second.s == mid else second.flipped()))
        last_gate = second.g
    return out


def _off_centre(left: list[Column], pairs: dict[str, str]) -> int:
    """How far (in columns) the gates on matched nets stand from the centre: the cross-coupled
    latch belongs next to its image, so that its crossing wires are short."""
    n = len(left)
    return sum(n - 1 - i for i, c in enumerate(left) if c.gate in pairs)

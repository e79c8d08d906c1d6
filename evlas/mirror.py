"""mirror: a mirror-symmetric ordering for a cell made of two matched halves.

A differential cell (the threshold gates' latched comparator, a DCVS gate) decides by
the difference between its two sides, so the two sides must load their nets alike: the
same diffusion sharing, the same junction areas, the same distance to the centre.  The
CDL names the matched net pairs (``*.EVLAS mirror=Y:Y_N,M0:M1,NT:ND``); every device
touching a left net of a pair is matched with one touching the partner nets (same type,
W and L; the gate may differ, as a data device and a threshold device do).  euler orders
the left half; the right half is its mirror image, device for partner device, so that
the two sides meet in the centre of the cell.
"""
from __future__ import annotations

from .euler import Ordering, _ordering, compact_chains, congestion, euler_chains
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


def _sigma(pairs: dict[str, str], net: str) -> str:
    return pairs.get(net, net)


def match(devices: list[Device], pairs: dict[str, str]) -> list[tuple[Device, Device]]:
    """(left, right) device pairs; left devices touch the first net of a pair."""
    left_nets = set(list(pairs)[::2])  # parse_pairs enters each pair left net first
    right_nets = {pairs[a] for a in left_nets}
    left, right = [], []
    for d in devices:
        ends = {d.d, d.s}
        on_l, on_r = bool(ends & left_nets), bool(ends & right_nets)
        if on_l == on_r:
            raise MirrorError(f"device {d.name} ({d.s}, {d.d}) is on neither side or on both")
        (left if on_l else right).append(d)
    out = []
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
                  effort: float = 0.3) -> Ordering:
    """Left half ordered by euler, right half its mirror; of the two ways to face the
    centre, the narrower, then the one with less wiring."""
    matched = match(pdn + pun, pairs)
    partner = {a.name: b for a, b in matched}
    half = [a for a, _ in matched]
    hn, hp = [d for d in half if d.kind == "n"], [d for d in half if d.kind == "p"]
    best = None
    for o in (euler_chains(hn, hp, template, effort), compact_chains(hn, hp, template, effort)):
        for left in (o.columns, reverse(o.columns)):
            cols = left + mirrored(left, partner, pairs)
            s = Sweep(Pitch.of(template))
            for c in cols:
                s = s.push(c)
            density, span = congestion(cols)
            key = (_off_centre(left, pairs), sites(s.width(), template), span, density)
            if best is None or key < best[0]:
                best = (key, s)
    return _ordering(best[1], template, False, 0)


def _off_centre(left: list[Column], pairs: dict[str, str]) -> int:
    """How far (in columns) the gates on matched nets stand from the centre: the cross-coupled
    latch belongs next to its image, so that its crossing wires are short."""
    n = len(left)
    return sum(n - 1 - i for i, c in enumerate(left) if c.gate in pairs)

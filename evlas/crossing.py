"""crossing: the wires of a latch's cross-coupled pair, drawn by construction.

In a mirrored cell (a threshold gate: two matched halves about a vertical centre line) the
cross-coupled pair Y / Y_N cannot be mirror images of each other: Y runs from its drain in
the left half to the gate of the right latch device, Y_N the other way, and the two must
cross.  A comparator decides on the difference between its halves: a wire of one net that
another net (the clock, the banks' common source) sees more of than its partner's, or a
net with more capacitance than its partner, moves the decision (0.04 fF of clock coupling
moves the decision of a seven-input gate by more than its half-unit step).

So the pair crosses in poly, under everything (evlas.place.latch_bands): each latch gate's
poly runs from its column across the centre, under the other net's drain contact, to a pad
beside its own net's drain contact, one run above the other.  Here each drain contact (the
"spine", li1) rises to the upper router level U, or to the latch pfet's drain above it,
and li1 joins it to its pad.  The two nets are images of each other but for the height of
their pad and poly run, and no metal of theirs crosses the centre.  The router connects
the rest of each net (its precharge and latch pfets), the second as the image of the
first.  All numbers are database units.
"""
from __future__ import annotations

from dataclasses import dataclass

from .geometry import Rect
from .mirror import latch_in_centre
from .place import Placed
from .rules import Rules, Template


@dataclass(frozen=True)
class Pair:
    """The cross-coupled pair: `a` drains into the left centre column, `b` into the right."""

    a: str
    b: str
    spine: int  # x of a's drain contact next to the centre (b's is its image)
    pad: int  # x of a's pad (the right latch device's gate; b's pad is its image)
    pad_y: tuple[int, int]  # heights of a's and b's pads


def centre_pair(pl: Placed, pairs: dict[str, str]) -> Pair | None:
    """The cross-coupled pair of a mirrored cell whose two centre columns are the latch
    (gates on two matched nets, each draining into the other's gate) with its gates' pads
    placed beside the drains (place.latch_bands), or None."""
    cols = pl.columns
    n = len(cols) // 2
    if not n or len(cols) % 2:
        return None
    left = cols[n - 1]
    if not latch_in_centre(cols, pairs) or left.n is None:
        return None
    a, b = left.n.d, left.gate  # the left latch device drains (inner side) into a, gated by b
    if pairs.get(a) != b or a not in pl.bands or b not in pl.bands:
        return None
    spine = [t for t in pl.terminals if t.net == a and t.row == "n" and t.kind == "diff"
             and t.rect.x1 <= pl.width // 2]
    pad = [p for g, lo, hi, p, _r in pl.pads if g == a and lo <= n <= hi]
    if not spine or not pad:
        return None
    x = max((t.rect.x0 + t.rect.x1) // 2 for t in spine)
    return Pair(a, b, x, pad[0], (pl.bands[a].pad_y, pl.bands[b].pad_y))


@dataclass(frozen=True)
class Dims:
    """The crossing's sizes, from the rule table (database units)."""

    li: int  # li1 half width
    m1: int  # met1 half width
    py: int  # half height of the met1 over an mcon (m1.5 enclosure)
    m1_space: int

    @classmethod
    def of(cls, r: Rules) -> "Dims":
        du = Rules.du
        return cls(du(r.li_width / 2), du(r.m1_width / 2), du(r.mcon / 2 + r.m1_mcon_enc1), du(r.m1_space))


def build(pl: Placed, t: Template, pair: Pair, levels: tuple[int, int]) -> dict[str, list[Rect]] | None:
    """The crossing's shapes per net, or None when the cell has no room for it.
    levels: (D, U), the pad level and the upper level, both router levels.

    Each net: its spine from the drain contact up to U (or on up to the latch pfet's drain
    above it), and li1 across from the spine to its pad at the pad's height."""
    d = Dims.of(t.rules)
    _D, U = levels
    W = pl.width
    a, b = pair.a, pair.b
    xs = pair.spine
    img = lambda x: W - x  # noqa: E731
    if not (xs < pair.pad < W // 2):
        return None
    strip = _contacts_at(pl, "n", (xs, img(xs)))
    if a not in strip or b not in strip:
        return None
    out: dict[str, list[Rect]] = {a: [], b: []}

    def wire(net, x0, y0, x1, y1):
        out[net].append(Rect("locali", min(x0, x1) - d.li, min(y0, y1) - d.li,
                             max(x0, x1) + d.li, max(y0, y1) + d.li, net))

    pstrip = _contacts_at(pl, "p", (xs, img(xs)))
    for net, x, pad, y in ((a, xs, pair.pad, pair.pad_y[0]), (b, img(xs), img(pair.pad), pair.pad_y[1])):
        top = pstrip[net].y0 + d.li if net in pstrip else U
        wire(net, x, strip[net].y1 - d.li, x, max(top, y))
        wire(net, x, y, pad, y)
    return out


def _contacts_at(pl: Placed, row: str, xs: tuple[int, ...]) -> dict[str, Rect]:
    """{net: contact strip} of the row's diffusion contacts centred on one of xs (1 du off
    allowed: centres rounded to the grid)."""
    return {t.net: t.rect for t in pl.terminals if t.kind == "diff" and t.row == row
            and min(abs((t.rect.x0 + t.rect.x1) // 2 - x) for x in xs) <= 1}


KEEP = "__crossing__"  # the net name of the crossing's keep-out


def keepout(pl: Placed, t: Template, pair: Pair, levels: tuple[int, int]) -> list[Rect]:
    """What other nets may not draw on between the spines: li1 from the pads' level to the
    upper level, and met1 from the ground rail's spacing up to the upper level.  A clock or
    source wire there would couple into one net of the pair more than the other (they are
    not images there); the clock crosses above, and the net that may cross below (the banks'
    common source, on the nfet contacts' level) is let through by the router."""
    d = Dims.of(t.rules)
    D, U = levels
    x0, x1 = pair.spine, pl.width - pair.spine
    lo, hi = D - d.py, U + d.py
    bottom = Rules.du(t.rail_width / 2 + t.rules.m1_space)  # clear of the ground rail
    return [Rect("locali", x0, lo, x1, hi, KEEP), Rect("metal1", x0, bottom, x1, hi, KEEP)]

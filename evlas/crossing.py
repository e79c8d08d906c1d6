"""crossing: the wires of a latch's cross-coupled pair, drawn by construction.

In a mirrored cell (a threshold gate: two matched halves about a vertical centre line) the
cross-coupled pair Y / Y_N cannot be mirror images of each other: Y runs from its drain in
the left half to the gate of the right latch device, Y_N the other way, and the two must
cross.  A comparator decides on the difference between its halves, and a wire of one side
that passes nearer a switching net (the clock, the banks' common source) than its partner
couples that net's edge into one side only (0.05 fF of clock coupling moves the decision
of a seven-input gate by more than its half-unit step).  So the pair is drawn here, not by
the maze router, with the latch's two devices in the two centre columns, their drains
facing each other, their gates' pads between the drains, and nothing else between the
drains but the latch pfets' supply contact:

* each drain contact (the "spine", on li1) rises to the upper level U;
* Y runs on met1 at U from its spine across the centre to above the pad of the right
  latch device (its gate) and drops onto it;
* Y_N runs on li1 at U from its spine across the centre, under Y, to above the pad of the
  left latch device and drops onto it.

The two are not images of each other between the drains, but there they meet no net but
each other and the supply, so no switching net couples into one more than the other.  The
router connects the rest of each net (its precharge and latch pfets), the second as the
image of the first.  All numbers are database units.
"""
from __future__ import annotations

from dataclasses import dataclass

from .geometry import Rect, box
from .mirror import latch_in_centre
from .place import Placed
from .rules import Rules, Template


@dataclass(frozen=True)
class Pair:
    """The cross-coupled pair: `a` drains into the left centre column, `b` into the right."""

    a: str
    b: str
    spine: int  # x of a's drain contact next to the centre (b's is its image)
    pad: int  # x of the left latch device's pad (gate b; a's pad is its image)


def centre_pair(pl: Placed, pairs: dict[str, str]) -> Pair | None:
    """The cross-coupled pair of a mirrored cell whose two centre columns are the latch
    (gates on two matched nets, each draining into the other's gate), or None."""
    cols = pl.columns
    n = len(cols) // 2
    if not n or len(cols) % 2:
        return None
    left = cols[n - 1]
    if not latch_in_centre(cols, pairs) or left.n is None:
        return None
    a, b = left.n.d, left.gate  # the left latch device drains (inner side) into a, gated by b
    if pairs.get(a) != b:
        return None
    spine = [t for t in pl.terminals if t.net == a and t.row == "n" and t.kind == "diff"
             and t.rect.x1 <= pl.width // 2]
    pad = [p for g, lo, hi, p, _r in pl.pads if g == b and lo <= n - 1 <= hi]
    if not spine or not pad:
        return None
    x = max((t.rect.x0 + t.rect.x1) // 2 for t in spine)
    return Pair(a, b, x, pad[0])


@dataclass(frozen=True)
class Dims:
    """The crossing's sizes, from the rule table (database units)."""

    li: int  # li1 half width
    m1: int  # met1 half width
    cut: int  # mcon half size
    px: int  # half width of the met1 over an mcon (m1.4 enclosure)
    py: int  # half height of it (m1.5 enclosure)
    li_space: int
    m1_space: int

    @classmethod
    def of(cls, r: Rules) -> "Dims":
        du = Rules.du
        return cls(du(r.li_width / 2), du(r.m1_width / 2), du(r.mcon / 2), du(r.mcon / 2 + r.m1_mcon_enc),
                   du(r.mcon / 2 + r.m1_mcon_enc1), du(r.li_space), du(r.m1_space))

    @property
    def li_pitch(self) -> int:
        """Centre to centre of two li1 lines of different nets."""
        return 2 * self.li + self.li_space


def room(t: Template, pair: Pair, width: int) -> int:
    """Extra width (du) the centre gap needs for the crossing: each spine keeps the li1
    spacing from the other net's drop onto its pad, and the two pads the poly spacing."""
    d = Dims.of(t.rules)
    r, du = t.rules, Rules.du
    half_pads = du(r.licon + 2 * r.poly_licon_enc + r.poly_space) // 2  # pad centre to the centre line
    need = half_pads + d.li_pitch
    have = width // 2 - pair.spine
    return max(0, 2 * (need - have))


def build(pl: Placed, t: Template, pair: Pair, levels: tuple[int, int]) -> dict[str, list[Rect]] | None:
    """The crossing's shapes per net, or None when the cell has no room for it.
    levels: (D, U), the pad level and the upper level, both router levels.

    a: from its spine up to U, across on met1 to above its pad on the right, down on met1.
    b: from its spine up to U, across on li1, under a, to above its pad on the left, down on
    li1.  Between the two spines there is nothing but the pair, its gates' pads and the
    latch pfets' supply contact."""
    d = Dims.of(t.rules)
    D, U = levels
    W = pl.width
    a, b = pair.a, pair.b
    xs, xp = pair.spine, pair.pad
    img = lambda x: W - x  # noqa: E731
    if not (xs + d.li_pitch <= xp < W // 2):
        return None
    strip = _contacts_at(pl, "n", (xs, img(xs)))
    if a not in strip or b not in strip:
        return None
    out: dict[str, list[Rect]] = {a: [], b: []}

    def wire(layer, net, x0, y0, x1, y1):
        h = d.li if layer == "locali" else d.m1
        out[net].append(Rect(layer, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h, net))

    def via(net, x, y):
        out[net] += [box("viali", x, y, 2 * d.cut, 2 * d.cut, net), box("metal1", x, y, 2 * d.px, 2 * d.py, net),
                     box("locali", x, y, 2 * d.cut, 2 * d.cut, net)]

    pstrip = _contacts_at(pl, "p", (xs, img(xs)))
    for net, x in ((a, xs), (b, img(xs))):  # the spines: drain contact up to U, and on up to
        top = pstrip[net].y0 + d.li if net in pstrip else U  # the latch pfet's drain above it
        wire("locali", net, x, strip[net].y1 - d.li, x, top)
    via(a, xs, U)
    wire("metal1", a, xs, U, img(xp), U)
    wire("metal1", a, img(xp), U, img(xp), D)
    via(a, img(xp), D)
    wire("locali", b, xp, U, img(xs), U)
    wire("locali", b, xp, U, xp, D)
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

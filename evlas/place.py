"""place: columns of gates on the contacted poly pitch, x positions and device geometry.

A column holds one gate net: an nfet, a pfet, or both sharing one vertical poly
line.  Neighbouring devices of a row share the diffusion (and its contact) when
they meet at the same net; otherwise the row breaks.  Consecutive columns on the
same gate net share one poly strap and one poly contact (the pad) in the band
between the rows.  Positions are the least that the rule table allows, found by
one left-to-right sweep; the same sweep prices the orderings that euler tries.
All numbers here are database units (5 nm).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .geometry import Rect, box
from .model import Cell, Device
from .rules import Rules, Template


@dataclass(frozen=True)
class Column:
    gate: str
    n: Device | None = None  # oriented: .s on the left, .d on the right
    p: Device | None = None

    def dev(self, row: str) -> Device | None:
        return self.n if row == "n" else self.p

    @property
    def lh(self) -> int:
        """Half the gate length, database units."""
        return Rules.du((self.n or self.p).l / 2)


@dataclass(frozen=True)
class Pitch:
    """The x distances of the template, in database units."""

    shared: int  # poly to poly across a shared contact
    step: int  # extra when the two devices differ in width (diffusion steps up or down)
    broken: int  # poly to poly across a diffusion break
    end: int  # cell edge to the first or last poly centre
    pad_slide: int  # how far a pad may sit off its poly line
    pad_half: int  # half a pad's width
    poly_half: int
    poly_space: int
    edge_poly: int  # poly to the cell edge

    @classmethod
    def of(cls, t: Template) -> "Pitch":
        r, du = t.rules, Rules.du
        contact = r.licon + 2 * r.licon_gate_space
        end_contact = r.licon_gate_space + r.licon + r.diff_licon_enc
        pad_w = r.licon + 2 * r.poly_licon_enc
        return cls(
            shared=du(r.poly_width + contact),
            step=du(r.poly_diff_space + r.diff_gate_ext) - du(contact),
            broken=du(r.poly_width + 2 * end_contact + r.diff_space),
            end=du(r.poly_width / 2 + end_contact + t.edge_diff),
            pad_slide=du((pad_w - r.poly_width) / 2),
            pad_half=du(pad_w / 2),
            poly_half=du(r.poly_width / 2),
            poly_space=du(r.poly_space),
            edge_poly=du(t.poly_edge),
        )


@dataclass(frozen=True)
class Sweep:
    """The state of the left-to-right placement after some columns."""

    pitch: Pitch
    xs: tuple = ()
    cols: tuple = ()
    last: tuple = (None, None)  # per row (n, p): (x, right net, W) of the last device
    groups: tuple = ()  # closed pad groups: (gate, first, last, pad x, right edge of band)
    open_group: tuple | None = None  # (gate, first column index, band right edge of previous group)
    breaks: int = 0
    spread: tuple = ()  # (column index, extra space before it): room the router asked for

    def push(self, col: Column) -> "Sweep":
        pt = self.pitch
        i = len(self.xs)
        lh = col.lh
        d = lh - pt.poly_half  # a longer gate widens every pitch around it
        lo = pt.end + d
        breaks = self.breaks
        last = list(self.last)
        for k, row in enumerate("np"):
            dev = col.dev(row)
            if dev is None:
                continue
            if last[k] is not None:
                lx, dl = last[k][0], last[k][3] - pt.poly_half
                if joins(last[k], dev):
                    lo = max(lo, lx + pt.shared + dl + d + (pt.step if dev.w != last[k][2] else 0))
                else:
                    lo = max(lo, lx + pt.broken + dl + d)
                    breaks += 1
        groups = self.groups
        og = self.open_group
        same = og is not None and og[0] == col.gate and i > 0
        if not same:
            if og is not None:
                groups = groups + (self._close(og),)
            prev_r = groups[-1][4] if groups else None
            if prev_r is not None:
                lo = max(lo, prev_r + pt.poly_space + lh)
            og = (col.gate, i, prev_r)
        else:
            lo = max(lo, self.xs[-1] + self.cols[-1].lh + lh + pt.poly_space)
        lo += dict(self.spread).get(i, 0)
        for k, row in enumerate("np"):
            dev = col.dev(row)
            if dev is not None:
                last[k] = (lo, dev.d, dev.w, lh)
        return Sweep(pt, self.xs + (lo,), self.cols + (col,), tuple(last), groups, og, breaks,
                     self.spread)

    def _close(self, og: tuple) -> tuple:
        pt = self.pitch
        gate, first, prev_r = og
        xa, xb = self.xs[first], self.xs[-1]
        pad = xa - pt.pad_slide
        if prev_r is not None:
            pad = max(pad, prev_r + pt.poly_space + pt.pad_half)
        right = max(xb + self.cols[-1].lh, pad + pt.pad_half)
        return (gate, first, len(self.xs) - 1, pad, right)

    def closed(self) -> tuple:
        """All pad groups, the open one closed."""
        if self.open_group is None:
            return self.groups
        return self.groups + (self._close(self.open_group),)

    def width(self) -> int:
        """Least cell width (database units) for the columns placed so far."""
        pt = self.pitch
        w = 0
        for k in range(2):
            if self.last[k] is not None:
                w = max(w, self.last[k][0] + pt.end + self.last[k][3] - pt.poly_half)
        g = self.closed()
        if g:
            w = max(w, g[-1][4] + pt.edge_poly)
        return w

    def bound(self, remaining: int) -> int:
        """A lower bound on the final width with `remaining` columns still to place."""
        if not self.xs:
            return 2 * self.pitch.end + max(0, remaining - 1) * self.pitch.shared
        return self.xs[-1] + remaining * self.pitch.shared + self.pitch.end


def joins(last: tuple, dev: Device) -> bool:
    """Does dev share diffusion with the last device of its row?  When they meet at one net."""
    return last[1] == dev.s


def sites(width_du: int, t: Template) -> int:
    s = Rules.du(t.site)
    return max(1, -(-width_du // s))


# ---------------------------------------------------------------------------
# Geometry of the placed devices
# ---------------------------------------------------------------------------

@dataclass
class Terminal:
    """A place a net must be reached: li1 over contacts, or a poly pad."""

    net: str
    rect: Rect  # the li1 shape
    kind: str  # "diff" or "pad"
    row: str = ""


@dataclass
class Placed:
    cell: Cell
    template: Template
    columns: list[Column]
    xs: list[int]
    pads: list[tuple]  # (gate, first, last, pad x, band right)
    width: int  # database units, a whole number of sites
    shapes: list[Rect] = field(default_factory=list)
    terminals: list[Terminal] = field(default_factory=list)
    breaks: int = 0
    implants: list[Rect] = field(default_factory=list)  # nsdm/psdm mask hints, whole-cell bands
    bands: dict = field(default_factory=dict)  # gate -> LatchBand: a latch gate's pad off the pad band

    @property
    def sites(self) -> int:
        return sites(self.width, self.template)


def sweep(columns: list[Column], t: Template, spread: tuple = ()) -> Sweep:
    s = Sweep(Pitch.of(t), spread=spread)
    for c in columns:
        s = s.push(c)
    return s


def place(cell: Cell, columns: list[Column], t: Template, spread: dict[int, int] | None = None) -> Placed:
    """Positions and device geometry for an ordered list of columns.

    spread: extra space (database units) before some columns, asked for by the router.
    A cell with matched halves (*.EVLAS mirror=) gets the same gaps on both sides.  In a
    cell that names nets whose nfet contacts must reach up past the gate contacts
    (*.EVLAS rise=NT,ND), every gate contact keeps the li1 spacing from those contacts'
    li1, and columns move apart where it cannot."""
    spread = dict(spread or {})
    from .mirror import parse_rise  # mirror builds on place
    rise = parse_rise(cell.attrs.get("rise", ""))
    latch = _latch_gates(cell, columns)
    bands = latch_bands(columns, t) if latch else None
    for _ in range(4 * len(columns) + 1):
        xs, pads, width, s = _positions(cell, columns, t, spread)
        short: dict[int, int] | list = pads
        if rise and columns:
            short = _pads_clear(pads, xs, columns, t, width, rise, latch)
        if isinstance(short, list) and bands:
            gap = _latch_gap(xs, columns, t)[1]  # room for the latch's two pads between its columns
            short = {len(columns) // 2: gap} if gap else short
        if isinstance(short, list):
            pads = short
            break
        for i, amount in short.items():
            spread[i] = spread.get(i, 0) + amount
    else:
        raise ValueError(f"{cell.name}: no room for the gate contacts beside the rising contacts of {sorted(rise)}")
    if "mirror" in cell.attrs and columns:
        pads = _mirror_pads(pads, xs, [c.lh for c in columns], width, Pitch.of(t))
    at = {}
    if bands:
        pads, at = _latch_pads(pads, xs, columns, t, width, bands)
    pl = Placed(cell, t, list(columns), xs, pads, width, breaks=s.breaks, bands=at)
    pl.implants = implant_bands(t, width)
    if columns:
        _draw_devices(pl)
    return pl


def _positions(cell: Cell, columns: list[Column], t: Template, spread: dict[int, int]):
    """(column x, pads on the site grid where they can be, cell width, sweep)."""
    s = sweep(columns, t, tuple(sorted(spread.items())))
    if "mirror" in cell.attrs:
        s = _symmetric(columns, t, spread, s)
    site = Rules.du(t.site)
    width = sites(s.width(), t) * site if columns else sites(1, t) * site
    shift = (width - s.width()) // 2 if columns else 0
    if "mirror" in cell.attrs and columns:
        # centre the columns themselves, not the pads: the halves are images about the middle
        lo, hi = s.xs[0], s.width() - s.xs[-1]
        width = sites(s.xs[-1] - s.xs[0] + 2 * max(lo, hi), t) * site
        shift = (width - s.xs[0] - s.xs[-1]) // 2
    xs = [x + shift for x in s.xs]
    pads = [(g, a, b, p + shift, r + shift) for g, a, b, p, r in s.closed()]
    pads = _pads_on_grid(pads, xs, [c.lh for c in columns], t, width)
    return xs, pads, width, s


def _latch_gates(cell: Cell, columns: list[Column]) -> set[str]:
    """The gates of the two centre columns of a mirrored cell when they are a matched pair
    (a latch's cross-coupled devices, drawn as _latch_pads says)."""
    from .mirror import latch_in_centre, parse_pairs  # mirror builds on place
    if "mirror" not in cell.attrs or not latch_in_centre(columns, parse_pairs(cell.attrs["mirror"])):
        return set()
    n = len(columns) // 2
    return {columns[n - 1].gate, columns[n].gate}


@dataclass(frozen=True)
class LatchBand:
    """Where a latch gate's pad and the poly that reaches it stand (database units)."""

    pad_y: int  # centre of the pad
    y0: int  # the poly run from the gate's column to the pad, bottom and top
    y1: int


def latch_bands(columns: list[Column], t: Template) -> tuple[LatchBand, LatchBand] | None:
    """(lower, upper) bands of a latch's two gates, or None when the rows leave no room.

    The cross-coupled pair of a latch in the centre columns (drain of the left device and
    gate of the right on one net, and the image) must cross.  Here they cross in poly: each
    gate's poly runs from its column across the centre, under the other net's drain contact,
    to a pad beside its own net's drain contact, where li1 joins them.  The two runs pass
    each other one above the other between the rows, no metal crosses, and the two nets are
    each other's image but for the height of their pad.  Lower: the pad on the pad band, its
    run just above the nfet diffusion (poly.4); upper: its pad the poly spacing (poly.2) above
    that run, its run the poly spacing above the lower pad, under the pfet diffusion
    (poly.4) and with the pad's contact clear of it (licon.9)."""
    r, du = t.rules, Rules.du
    n = len(columns) // 2
    centre = columns[n - 1:n + 1]
    rows = (du(t.nrow[0]), du(t.prow[1]))
    n_top = max(rows[0] + du(c.n.w) for c in centre if c.n is not None)
    p_bot = min(rows[1] - du(c.p.w) for c in centre if c.p is not None)
    poly, space, licon = du(r.poly_width), du(r.poly_space), du(r.licon)
    pad_h = licon + 2 * du(r.poly_licon_enc1)
    lo_run = n_top + du(r.poly_diff_space)
    lower = LatchBand(du(t.pad_y), lo_run, lo_run + poly)
    up_pad = lower.y1 + space + pad_h // 2
    up_run = lower.pad_y + pad_h // 2 + space
    upper = LatchBand(up_pad, up_run, up_run + poly)
    if (up_pad + licon // 2 + du(r.pcon_pdiff_space) > p_bot
            or upper.y1 + du(r.poly_diff_space) > p_bot or lower.pad_y - pad_h // 2 < lo_run):
        return None
    return lower, upper


def _latch_gap(xs: list[int], columns: list[Column], t: Template) -> tuple[int, int]:
    """(x of the lower pad, the gap it needs between the centre columns' poly beyond the
    gap there is): the two pads side by side between the columns, each the poly spacing
    from its neighbour column and from the other pad."""
    pt = Pitch.of(t)
    n = len(columns) // 2
    left = xs[n - 1] + columns[n - 1].lh
    right = xs[n] - columns[n].lh
    x = left + pt.poly_space + pt.pad_half
    need = 3 * pt.poly_space + 4 * pt.pad_half
    return x, max(0, need - (right - left))


def _latch_pads(pads: list[tuple], xs: list[int], columns: list[Column], t: Template,
                width: int, bands: tuple[LatchBand, LatchBand]) -> tuple[list[tuple], dict]:
    """The pads with the latch gates' pads moved beside the drains they join (latch_bands),
    and {gate: its LatchBand}; the pads unchanged and {} when the centre gap is too narrow."""
    x, short = _latch_gap(xs, columns, t)
    if short:
        return pads, {}
    n = len(columns) // 2
    pt = Pitch.of(t)
    right_gate, left_gate = columns[n].gate, columns[n - 1].gate
    at = {right_gate: (x, bands[0]), left_gate: (width - x, bands[1])}
    out = []
    for g, a, b, p, r in pads:
        if g in at and a == b and a in (n - 1, n):
            p = at[g][0]
            r = max(xs[b] + columns[b].lh, p + pt.pad_half)
        out.append((g, a, b, p, r))
    return out, {g: band for g, (_x, band) in at.items()}


def _pads_clear(pads: list[tuple], xs: list[int], columns: list[Column], t: Template, width: int,
                rise: set[str], inward: set[str] = frozenset()) -> list[tuple] | dict[int, int]:
    """Move each pad, within its legal range, to the nearest place that keeps the li1 spacing
    (li.3) from the li1 of every nfet contact on a rising net; the pads of `inward` gates (a
    latch in the centre columns) stay as they are, for _latch_pads to place.  Returns the pads, or,
    where a pad has no such place, {column index: extra space before it} for the gaps to
    open.  A pad may stand off its columns, joined to them by the poly of the band."""
    pt, r, du = Pitch.of(t), t.rules, Rules.du
    keep = du(r.li_width + r.li_space)  # pad li1 centre to stub li1 centre
    rising = sorted(x for run in diffusion_runs(columns, xs, t, "n")
                    for x, net, _w in run_contacts(run, columns, xs, t) if net in rise)
    lhs = [c.lh for c in columns]
    out: list[tuple] = []
    short: dict[int, int] = {}
    for k, (g, a, b, p, _r) in enumerate(pads):
        # the pad may stand off its columns, joined by the poly of the band, as far as the
        # neighbouring columns and pads allow
        lo = max(xs[a - 1] + lhs[a - 1] if a else 0, out[-1][4] if out else 0) + pt.poly_space + pt.pad_half
        lo = max(lo, pt.edge_poly + pt.pad_half)
        hi = min(xs[b] + lhs[b] + 10 ** 9 if b + 1 == len(xs) else xs[b + 1] - lhs[b + 1] - pt.poly_space - pt.pad_half,
                 width - pt.edge_poly - pt.pad_half)
        if k + 1 < len(pads):
            na, np_ = pads[k + 1][1], pads[k + 1][3]
            hi = min(hi, min(xs[na] - lhs[na], np_ - pt.pad_half) - pt.poly_space - pt.pad_half)
        near = [c for c in rising if lo - keep < c < hi + keep]
        if g in inward:
            out.append((g, a, b, p, _r))  # a latch gate: its pad is placed by _latch_pads
            continue
        if g == "VGND":
            # a gate tied to ground reaches the rail past the nfet row only at the cell's
            # edge: its pad stands as near the nearer edge as it can
            p = lo if xs[a] + xs[b] < width else hi
        elif g == "VPWR" and b > a:
            # gates tied high along a bank (a threshold gate's on units): the pad in the middle
            # of their poly band, which halves the band's resistance to the farthest gate
            # (the banks' common source couples into the gates through it as it falls)
            p = (xs[a] + xs[b]) // 2
        cands = {p, lo, hi} | {c + keep for c in near} | {c - keep for c in near}
        ok = sorted((c for c in cands if lo <= c <= hi and all(abs(c - x) >= keep for x in near)),
                    key=lambda c: (abs(c - p), c))
        if ok:
            q = ok[0]
            out.append((g, a, b, q, max(xs[b] + lhs[b], q + pt.pad_half)))
            continue
        # open the gap at the rising contact nearest where the pad would stand
        c = min(near, key=lambda x: abs(x - p))
        j = next((i for i, x in enumerate(xs) if x > c), len(xs) - 1)
        short[j] = short.get(j, 0) + 2 * du(0.02)
        out.append((g, a, b, p, _r))
    return short if short else out


def _symmetric(columns: list[Column], t: Template, spread: dict[int, int], s: Sweep) -> Sweep:
    """Widen each gap to the larger of itself and its mirror-image gap, until the column
    positions read the same from either end (the left-to-right sweep packs the two halves
    differently where their pads group differently)."""
    n = len(columns)
    for _ in range(2 * n):
        gaps = [b - a for a, b in zip(s.xs, s.xs[1:])]
        grown = False
        for i in range(len(gaps)):
            j = len(gaps) - 1 - i
            if gaps[i] < gaps[j]:
                spread[i + 1] = spread.get(i + 1, 0) + gaps[j] - gaps[i]
                grown = True
        if not grown:
            return s
        s = sweep(columns, t, tuple(sorted(spread.items())))
    return s


def _mirror_pads(pads: list[tuple], xs: list[int], lhs: list[int], width: int, pt: Pitch) -> list[tuple]:
    """Draw each right-half pad whose column group is the image of a left-half group as the
    image of that group's pad, so that matched gates are reached alike (the sweep leans
    every pad the same way).  Pads without an image move right if crowded; if one cannot,
    or the poly spacing would break, the pads stay as they were."""
    n = len(xs)
    out = list(pads)
    by_cols = {(a, b): k for k, (_g, a, b, _p, _r) in enumerate(pads)}
    images = set()
    for k, (_g, a, b, p, _r) in enumerate(pads):
        j = by_cols.get((n - 1 - b, n - 1 - a))
        if j is not None and j > k:
            g2, a2, b2, _p2, _r2 = pads[j]
            out[j] = (g2, a2, b2, width - p, max(xs[b2] + lhs[b2], width - p + pt.pad_half))
            images.add(j)
    for k in range(1, len(out)):
        g, a, b, p, _r = out[k]
        r1 = out[k - 1][4]
        if k not in images:
            p = max(p, r1 + pt.poly_space + pt.pad_half)
            if b + 1 < n and p + pt.pad_half + pt.poly_space > xs[b + 1] - lhs[b + 1]:
                return pads
            out[k] = (g, a, b, p, max(xs[b] + lhs[b], p + pt.pad_half))
        if min(xs[a] - lhs[a], p - pt.pad_half) - r1 < pt.poly_space:
            return pads
    return out


def _pads_on_grid(pads: list[tuple], xs: list[int], lhs: list[int], t: Template, width: int) -> list[tuple]:
    """Slide each pad, within its legal range, onto a site-grid x when one is in reach."""
    pt = Pitch.of(t)
    site, off = Rules.du(t.site), Rules.du(t.site / 2)
    out: list[tuple] = []
    for i, (g, a, b, p, _r) in enumerate(pads):
        lo = max(xs[a] - pt.pad_slide, pt.edge_poly + pt.pad_half)
        if out:
            lo = max(lo, out[-1][4] + pt.poly_space + pt.pad_half)
        hi = min(xs[b] + pt.pad_slide, width - pt.edge_poly - pt.pad_half)
        if i + 1 < len(pads):
            na, np_ = pads[i + 1][1], pads[i + 1][3]
            next_left = min(xs[na] - lhs[na], np_ - pt.pad_half)
            hi = min(hi, next_left - pt.poly_space - pt.pad_half)
        best = p
        k = round((p - off) / site)
        for gx in sorted((off + kk * site for kk in (k - 1, k, k + 1)), key=lambda v: abs(v - p)):
            if lo <= gx <= hi:
                best = gx
                break
        right = max(xs[b] + lhs[b], best + pt.pad_half)
        out.append((g, a, b, best, right))
    return out


def implant_bands(t: Template, width: int) -> list[Rect]:
    """n+ implant over the lower half, p+ over the upper half, edge to edge, meeting at the well edge."""
    H, mid = Rules.du(t.height), Rules.du(t.well_edge)
    return [Rect("NSDM", 0, 0, width, mid), Rect("PSDM", 0, mid, width, H)]


def _contact_ys(lo: int, hi: int, r: Rules) -> list[int]:
    """Centres of as many contacts as fit between lo and hi (licon edges)."""
    c, sp = Rules.du(r.licon), Rules.du(r.licon_space)
    n = max(1, (hi - lo + sp) // (c + sp))
    used = n * c + (n - 1) * sp
    start = lo + (hi - lo - used) // 2
    return [start + c // 2 + k * (c + sp) for k in range(n)]


def _split(columns: list[Column], xs: list[int], pt: Pitch, ia: int, ib: int) -> bool:
    """Do two devices that meet at one net stand so far apart (columns spread by the
    router, or aligned to the other row) that a diffusion break fits between them?
    Then each keeps its own contact and li1 joins them: a long shared diffusion would
    add junction capacitance to the net for nothing."""
    lhs = columns[ia].lh + columns[ib].lh
    return xs[ib] - xs[ia] >= pt.broken + lhs - 2 * pt.poly_half


def diffusion_runs(columns: list[Column], xs: list[int], t: Template, row: str) -> list[list[tuple]]:
    """The diffusion regions of a row: runs of (column index, device) meeting at shared nets."""
    pt = Pitch.of(t)
    devs = [(i, c.dev(row)) for i, c in enumerate(columns) if c.dev(row) is not None]
    runs: list[list[tuple]] = []
    for i, d in devs:
        if runs:
            ia, da = runs[-1][-1]
            if joins((0, da.d, da.w), d) and not _split(columns, xs, pt, ia, i):
                runs[-1].append((i, d))
                continue
        runs.append([(i, d)])
    return runs


def run_contacts(run: list[tuple], columns: list[Column], xs: list[int], t: Template) -> list[tuple]:
    """(x, net, W) of each contact of a diffusion run: its two ends and between its gates."""
    r, du = t.rules, Rules.du
    licon = du(r.licon)
    lhs = [c.lh for c in columns]
    i0, d0 = run[0]
    out = [(xs[i0] - lhs[i0] - du(r.licon_gate_space) - licon // 2, d0.s, du(d0.w))]
    for (ia, da), (ib, db) in zip(run, run[1:]):
        mid = (xs[ia] + lhs[ia] + xs[ib] - lhs[ib]) // 2
        out.append((mid, da.d, max(du(da.w), du(db.w))))
    il, dl = run[-1]
    out.append((xs[il] + lhs[il] + du(r.licon_gate_space) + licon // 2, dl.d, du(dl.w)))
    return out


def _draw_devices(pl: Placed) -> None:
    t, r, du = pl.template, pl.template.rules, Rules.du
    pt = Pitch.of(t)
    H = du(t.height)
    rows = {"n": tuple(map(du, t.nrow)), "p": tuple(map(du, t.prow))}
    pad_y = du(t.pad_y)
    licon, enc1 = du(r.licon), du(r.diff_licon_enc1)
    li_enc = du(r.li_licon_enc1)
    li_rail_half = du(t.li_rail_width / 2)
    li_sp = du(r.li_space)
    pad_li_h = licon + 2 * li_enc
    # li1 limits of the contact strips: clear of the pad li1 and, for signals, of the rails
    limits = {
        "n": (li_rail_half + li_sp, pad_y - pad_li_h // 2 - li_sp),
        "p": (pad_y + pad_li_h // 2 + li_sp, H - li_rail_half - li_sp),
    }
    shapes, terms = pl.shapes, pl.terminals
    via_y = dict(zip("np", map(du, t.via_y)))
    lhs = [c.lh for c in pl.columns]
    gate_ext = du(r.poly_gate_ext)
    for row in "np":
        lo_row, hi_row = rows[row]
        diff = "ndiff" if row == "n" else "pdiff"
        fet = "scnmos" if row == "n" else "scpmos"
        cont = "ndiffc" if row == "n" else "pdiffc"
        rail = "VGND" if row == "n" else "VPWR"
        for run in diffusion_runs(pl.columns, pl.xs, t, row):
            contacts = run_contacts(run, pl.columns, pl.xs, t)
            # diffusion: contact regions and gate regions
            def span(w: int) -> tuple[int, int]:
                return (lo_row, lo_row + w) if row == "n" else (hi_row - w, hi_row)
            x_left = contacts[0][0] - licon // 2 - du(r.diff_licon_enc)
            x_right = contacts[-1][0] + licon // 2 + du(r.diff_licon_enc)
            # contact region j spans from the previous gate's right edge to the next gate's left
            # edge; where the two gates differ in width, the taller part keeps the poly spacing
            # from the shorter gate (poly.4) and steps up only beyond it
            step_gap = du(r.poly_diff_space)
            for j, (cx, net, w) in enumerate(contacts):
                a = x_left if j == 0 else pl.xs[run[j - 1][0]] + lhs[run[j - 1][0]]
                b = x_right if j == len(contacts) - 1 else pl.xs[run[j][0]] - lhs[run[j][0]]
                wl = du(run[j - 1][1].w) if j > 0 else None
                wr = du(run[j][1].w) if j < len(run) else None
                ws = [v for v in (wl, wr) if v is not None]
                low = min(ws)
                y0, y1 = span(low)
                shapes.append(Rect(diff, a, y0, b, y1, net))
                if wl is not None and wr is not None and wl != wr:
                    ya, yb = span(max(ws))
                    if wr > wl:
                        shapes.append(Rect(diff, a + step_gap, ya, b, yb, net))
                    else:
                        shapes.append(Rect(diff, a, ya, b - step_gap, yb, net))
                contacts[j] = (cx, net, low)
            for i, d in run:
                y0, y1 = span(du(d.w))
                shapes.append(Rect(fet, pl.xs[i] - lhs[i], y0, pl.xs[i] + lhs[i], y1, None))
            # contacts and their li1
            for cx, net, w in contacts:
                y0, y1 = span(w)
                lo_li, hi_li = limits[row]
                c_lo = y0 + enc1 if net == rail and row == "n" else max(y0 + enc1, lo_li + li_enc)
                c_hi = y1 - enc1 if net == rail and row == "p" else min(y1 - enc1, hi_li - li_enc)
                if c_hi - c_lo < licon:
                    raise ValueError(f"{pl.cell.name}: no room for a contact at x={cx} on {net}")
                ys = _contact_ys(c_lo, c_hi, r)
                for cy in ys:
                    shapes.append(box(cont, cx, cy, licon, licon, net))
                # li1 over the contacts, reaching the row's mcon height, inside the limits
                vy = via_y[row]
                li0 = min(ys[0] - licon // 2 - li_enc, vy - licon // 2)
                li1 = max(ys[-1] + licon // 2 + li_enc, vy + licon // 2)
                li0, li1 = max(li0, lo_li), min(li1, hi_li)
                if net == rail and row == "n":
                    li0 = 0
                if net == rail and row == "p":
                    li1 = H
                strip = Rect("locali", cx - licon // 2, li0, cx + licon // 2, li1, net)
                terms.append(Terminal(net, strip, "diff", row))
                shapes.append(strip)
    # poly: a line per column from its lowest to highest device (and the pad band), straps, pads
    pad_h = licon + 2 * du(r.poly_licon_enc1)
    pad_w = licon + 2 * du(r.poly_licon_enc)
    band0, band1 = pad_y - pad_h // 2, pad_y + pad_h // 2
    centre = {len(pl.columns) // 2 - 1, len(pl.columns) // 2}
    for gate, a, b, px, right in pl.pads:
        # a latch gate's pad off the band (latch_bands): only the latch's own column, in the
        # centre; the same net may drive other gates elsewhere (an output buffer)
        lb = pl.bands.get(gate) if a == b and a in centre else None
        for i in range(a, b + 1):
            c = pl.columns[i]
            ys = [band0, band1]
            if lb is not None:
                ys += [lb.y0, lb.y1]
            if c.n is not None:
                ys.append(rows["n"][0] - gate_ext)
            if c.p is not None:
                ys.append(rows["p"][1] + gate_ext)
            shapes.append(Rect("poly", pl.xs[i] - lhs[i], min(ys), pl.xs[i] + lhs[i], max(ys), gate))
        x0 = min(pl.xs[a] - lhs[a], px - pad_w // 2)
        x1 = max(pl.xs[b] + lhs[b], px + pad_w // 2)
        py = pad_y
        if lb is not None:  # a latch gate: a thin run to a pad off the band
            py = lb.pad_y
            shapes.append(Rect("poly", x0, lb.y0, x1, lb.y1, gate))
            shapes.append(box("poly", px, py, pad_w, pad_h, gate))
        else:
            shapes.append(Rect("poly", x0, band0, x1, band1, gate))
        shapes.append(box("polycont", px, py, licon, licon, gate))
        pad_li = box("locali", px, py, licon, pad_li_h, gate)
        shapes.append(pad_li)
        terms.append(Terminal(gate, pad_li, "pad"))


def place_bare(cell: Cell, t: Template) -> Placed:
    """A cell without transistors: fill (SPACER) or well tap (WELLTAP, evlas.taps), `sites` wide."""
    from .taps import tap_geometry
    n = int(cell.attrs.get("sites", "1"))
    pl = Placed(cell, t, [], [], [], n * Rules.du(t.site))
    if cell.attrs.get("class") != "WELLTAP":
        pl.implants = implant_bands(t, pl.width)
        return pl
    pl.shapes, pl.implants = tap_geometry(t, 0, cell.name, n)
    return pl

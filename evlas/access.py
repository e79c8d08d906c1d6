"""access: points where a block router can reach each signal pin of a cell from met1.

OpenROAD's detailed router reaches an li1 pin only through an mcon on the pin with the
kit's L1M1_PR via (met1 0.29 x 0.23 um over the 0.17 um cut, or rotated, L1M1_PR_R) and
a met1 wire leaving it.  Where the cell's own met1 of another net covers the pin's li1
there is no such point (DRT-0073).

An access point stands on a vertical site-grid track (x = site/2 + k * site) where the cut
and one of its two met1 pads are legal: on the pin's own li1 if it can, else at the track
end of a short li1 stub from one of the pin's terminals (straight across, as pins_to_grid
draws, or an L up or down the terminal first).  `plan` picks one per signal pin against
the fixed shapes (devices, contacts, terminals, rails) and, given an earlier routing,
prefers points that routing leaves free.  `reservations` (and `keepouts`, the same for a
placed cell) are the cut, pad and stub on the pin's net: added to the router's fixed
shapes, its spacing check keeps other nets away from them while the pin's own net may run
over them; they are never drawn (a stub is drawn by the router, as any stub).
`route_with_access` routes a cell so that every signal pin keeps a point, rerouting only
when it must; `access_points` lists, after routing, every track point where the via is
legal against everything the cell draws.  Database units (5 nm).
"""
from __future__ import annotations

from dataclasses import dataclass, replace

from .geometry import Rect, box
from .rules import Rules, Template

SUPPLY = ("VPWR", "VGND", "VPB", "VNB")


@dataclass(frozen=True)
class ViaDims:
    """The L1M1 via of the kit, from the rule table, and the spacings it must keep."""

    cut: int  # mcon (ct.1)
    pad_long: int  # met1 pad: cut + 2 * m1.5 enclosure
    pad_short: int  # ... cut + 2 * m1.4 enclosure
    li: int  # li1 width (li.1): a stub's height
    space: dict  # layer -> spacing: li.3, m1.2, ct.2

    @classmethod
    def of(cls, r: Rules) -> "ViaDims":
        du = Rules.du
        return cls(du(r.mcon), du(r.mcon + 2 * r.m1_mcon_enc1), du(r.mcon + 2 * r.m1_mcon_enc),
                   du(r.li_width),
                   {"locali": du(r.li_space), "metal1": du(r.m1_space), "viali": du(r.mcon_space)})

    def cut_rect(self, x: int, y: int, net: str) -> Rect:
        return box("viali", x, y, self.cut, self.cut, net)

    def pads(self, x: int, y: int, net: str) -> list[Rect]:
        """The met1 of L1M1_PR (wide) and L1M1_PR_R (tall), in that order."""
        return [box("metal1", x, y, self.pad_long, self.pad_short, net),
                box("metal1", x, y, self.pad_short, self.pad_long, net)]


@dataclass(frozen=True)
class Access:
    """One access point of a pin: the mcon, its met1 pad and, off the pin's li1, the stub."""

    pin: str
    x: int
    y: int
    cut: Rect
    pad: Rect
    stub: tuple = ()  # li1 rects from a terminal to (x, y), when (x, y) is off the pin's li1
    free: bool = False  # legal against an earlier routing too (plan's avoid)

    @property
    def rects(self) -> list[Rect]:
        return [self.cut, self.pad, *self.stub]


@dataclass
class Shapes:
    """Shapes to check against, with the router's rule: a shape may touch its own net, keeps
    the spacing from every other net, and an mcon keeps the mcon spacing from every mcon but
    an identical one of its own net."""

    dims: ViaDims
    rects: list

    def legal(self, r: Rect) -> bool:
        s = self.dims.space[r.layer]
        for o in self.rects:
            if o.layer != r.layer or r.gap(o) >= s:
                continue
            if r.layer == "viali":
                if o.net == r.net and (o.x0, o.y0, o.x1, o.y1) == (r.x0, r.y0, r.x1, r.y1):
                    continue
                return False
            if o.net != r.net:
                return False
        return True

    def clashes(self, rects: list[Rect]) -> int:
        """How many of the shapes break a rule with the given rects."""
        return sum(not Shapes(self.dims, [o]).legal(r) for r in rects for o in self.rects
                   if o.layer == r.layer and r.gap(o) < self.dims.space[r.layer])


def signal_pins(pl) -> list[str]:
    return [p for p in pl.cell.pins if p not in SUPPLY]


def tracks(pl, t: Template) -> list[int]:
    site, off = Rules.du(t.site), Rules.du(t.site / 2)
    return [off + k * site for k in range(pl.width // site)]


def candidates(pl, t: Template, pin: str, ys: list[int]) -> list[tuple[tuple, int, int, tuple]]:
    """Every (preference, x, y, stub) for an access point of a pin, best first: on the pin's
    li1 (no stub), then at the track end of an li1 stub from a terminal, shortest first: a
    horizontal one at a routing level y across the terminal (as pins_to_grid draws), else an
    L: up or down the terminal's centre line to a level y, then across.  A stub is a tuple
    of li1 rects of the pin's net.  ys: the router's horizontal levels."""
    d = ViaDims.of(t.rules)
    ch, h = d.cut // 2, d.li // 2
    out = []
    for term in (q for q in pl.terminals if q.net == pin):
        r = term.rect
        cx, cy = (r.x0 + r.x1) // 2, (r.y0 + r.y1) // 2
        on = sorted(set(y for y in ys if r.y0 + ch <= y <= r.y1 - ch) | {cy})
        for x in tracks(pl, t):
            if r.x0 <= x - ch and x + ch <= r.x1:
                for y in on:
                    out.append(((0, 0, abs(y - cy)), x, y, ()))
                # off the routing levels, every 5 nm, after them
                for y in range(r.y0 + ch, r.y1 - ch + 1):
                    if y not in on:
                        out.append(((0, 1, abs(y - cy)), x, y, ()))
                continue
            across = Rect("locali", min(x, cx) - h, 0, max(x, cx) + h, 0, pin)
            for y in ys:
                run = Rect("locali", across.x0, y - h, across.x1, y + h, pin)
                if r.y0 + h <= y <= r.y1 - h:
                    out.append(((1, abs(x - cx), abs(y - cy)), x, y, (run,)))
                else:
                    up = Rect("locali", cx - h, min(y - h, cy), cx + h, max(y + h, cy), pin)
                    bend = max(0, r.y0 - y, y - r.y1)
                    out.append(((2, abs(x - cx) + bend, abs(y - cy)), x, y, (up, run)))
    out.sort(key=lambda c: (c[0], c[1], c[2]))
    return out


def _inside(pl, t: Template, r: Rect) -> bool:
    return 0 <= r.x0 and r.x1 <= pl.width and 0 <= r.y0 and r.y1 <= Rules.du(t.height)


def _try(pl, t: Template, board: Shapes, pin: str, x: int, y: int, stub: tuple = (),
         score: Shapes | None = None) -> Access | None:
    """The access point at (x, y) legal against board, or None; of the two pads the first
    legal one, or with score the one that clashes with fewest of score's shapes."""
    d = board.dims
    cut = d.cut_rect(x, y, pin)
    if not board.legal(cut) or not all(_inside(pl, t, s) and board.legal(s) for s in stub):
        return None
    pads = [p for p in d.pads(x, y, pin) if _inside(pl, t, p) and board.legal(p)]
    if score is not None:
        pads.sort(key=lambda p: score.clashes([p]))
    return Access(pin, x, y, cut, pads[0], stub) if pads else None


def fixed_shapes(pl, t: Template) -> list[Rect]:
    """What no router moves: the placed devices, contacts and terminals, the rails (with their
    mcons), as route.route draws them, and the keep-out of a latch's crossing (evlas.crossing):
    no pin is reached there."""
    from .route import crossing_keepout, rail_shapes
    return [r for r in pl.shapes + rail_shapes(pl.width, t) + crossing_keepout(pl, t) if r.layer in ("locali", "metal1", "viali")]


def plan(pl, t: Template, ys: list[int], avoid: list[Rect] = (), rank: int = 0) -> list[Access]:
    """One access point per signal pin that has one, legal against the fixed shapes and the
    points chosen before it (pins in CDL order).  ys: the router's horizontal levels
    (route.Grid(pl, t).ys).  avoid: the shapes of an earlier routing of the cell; a point
    legal against them too (Access.free) is taken before any other, so that the keep-outs
    ask the router for as little change as they can; a pin with no such point takes the
    point in conflict with the fewest of them (rank: the next best, and so on)."""
    d = ViaDims.of(t.rules)
    fixed = Shapes(d, fixed_shapes(pl, t))
    every = Shapes(d, fixed.rects + [r for r in avoid if r.layer in d.space])
    out = []
    for pin in signal_pins(pl):
        cands = candidates(pl, t, pin, ys)
        got = None
        if avoid:
            got = next((a for a in (_try(pl, t, every, pin, x, y, st) for _, x, y, st in cands)
                        if a is not None), None)
            if got is not None:
                got = replace(got, free=True)
        if got is None:
            legal = (a for a in (_try(pl, t, fixed, pin, x, y, st, every if avoid else None)
                                 for _, x, y, st in cands) if a is not None)
            if avoid:
                # the point that disturbs the earlier routing least: fewest shapes in conflict
                ranked = sorted(legal, key=lambda a: every.clashes(a.rects))
                got = ranked[min(rank, len(ranked) - 1)] if ranked else None
            else:
                got = next(legal, None)
        if got is not None:
            fixed.rects.extend(got.rects)
            every.rects.extend(got.rects)
            out.append(got)
    return out


def reservations(points: list[Access]) -> list[Rect]:
    """The shapes the in-cell router must treat as fixed for these points: each mcon, met1
    pad and li1 stub, on the pin's net.  Its spacing check then keeps other nets' met1 the
    m1.2 spacing from the pad (the spacing is the checker's, not part of the rect), every
    other mcon ct.2 from the cut (the pin's own net's too, unless it draws the same one) and
    other nets' li1 li.3 from the stub, while the pin's own net may run over pad and stub."""
    return [r for a in points for r in a.rects]


def keepouts(placed, template: Template | None = None, avoid: list[Rect] = ()) -> list[Rect]:
    """reservations(plan(...)) for a placed cell, at the router's levels: the met1 pad
    itself (m1.2 spacing around it is the router's check, not part of the rect), the cut
    and any li1 stub, one access point per signal pin."""
    from .route import Grid
    t = template or placed.template
    return reservations(plan(placed, t, Grid(placed, t).ys, avoid))


def route_with_access(pl, t: Template, route_fn, tries: int = 3):
    """Route so that every signal pin keeps an access point.

    Route freely first.  Then plan a point per pin against that routing: a point legal
    against it too (free) needs at most its li1 stub added, which is done without routing
    again.  Pins with no free point get their point reserved and the cell is routed again
    (if that fails, with the next best points, `tries` times, then the RouteError is raised
    with the points' x added to its hot_x, so that the caller makes room there), and the plan
    is made again against the new routing, up to `tries` reroutes.  route_fn(pl, t, plan=...)
    is route.route taking the reserved points: their reservations join the fixed shapes and
    their stubs are drawn in place of pins_to_grid's for those pins."""
    from .route import Grid, RouteError
    routed = route_fn(pl, t)
    if _reachable(routed, t):
        return routed
    ys = Grid(pl, t).ys
    reserved: dict[str, Access] = {}
    for k in range(tries + 1):
        points = plan(pl, t, ys, routed.shapes)
        missing = [a for a in points if not a.free]
        if not missing and len(points) == len(signal_pins(pl)):
            return _with_stubs(routed, [a for a in points if a.stub], Grid(pl, t))
        if k == tries:
            break
        for rank in range(tries):
            if rank:  # the reroute failed: the next best points for the pins without one
                missing = [a for a in plan(pl, t, ys, routed.shapes, rank) if not a.free]
            try:
                got = route_fn(pl, t, plan=list({**reserved, **{a.pin: a for a in missing}}.values()))
                break
            except RouteError as err:
                if rank == tries - 1:
                    # ask for room where the points are missing, as well as where nets clash
                    err.hot_x = sorted(err.hot_x + [a.x for a in missing])
                    raise
        reserved.update((a.pin, a) for a in missing)
        routed = got
    err = RouteError(f"{pl.cell.name}: pins {', '.join(a.pin for a in missing)} have no access "
                     f"point after {tries} reroutes", routed)
    err.hot_x = [a.x for a in missing]
    raise err


def _with_stubs(routed, points: list[Access], grid):
    """The routing with the stubs of free points added, and the notches they leave filled."""
    from .route import Routed, fill_notches
    stubs = [s for a in points for s in a.stub]
    if not stubs:
        return routed
    fills = fill_notches(grid, routed.shapes + stubs)
    return Routed(routed.placed, routed.wires + stubs + fills, routed.order, routed.attempts,
                  routed.stubs + stubs)


def _reachable(routed, t: Template) -> bool:
    return all(access_points(routed, t, first_only=True).values())


def access_points(routed, template: Template | None = None,
                  first_only: bool = False) -> dict[str, list[tuple[int, int]]]:
    """After routing: for each signal pin, every track point (x on a site-grid track, y on the
    5 nm grid) where an mcon lies inside one of the pin net's li1 shapes and it and one of
    the two met1 pads are legal against every shape of the cell.  first_only: stop at the
    first point of each pin."""
    pl = routed.placed
    t = template or pl.template
    d = ViaDims.of(t.rules)
    ch = d.cut // 2
    shapes = [r for r in routed.shapes if r.layer in ("locali", "metal1", "viali")]
    reach = d.pad_long + max(d.space.values())
    out: dict[str, list[tuple[int, int]]] = {}
    for pin in signal_pins(pl):
        pts = set()
        for r in (q for q in shapes if q.layer == "locali" and q.net == pin):
            if first_only and pts:
                break
            near = Rect(r.layer, r.x0 - reach, r.y0 - reach, r.x1 + reach, r.y1 + reach)
            board = Shapes(d, [o for o in shapes if o.gap(near) <= 0])
            for x in tracks(pl, t):
                if not (r.x0 <= x - ch and x + ch <= r.x1):
                    continue
                for y in range(r.y0 + ch, r.y1 - ch + 1):
                    if (x, y) not in pts and _try(pl, t, board, pin, x, y) is not None:
                        pts.add((x, y))
                        if first_only:
                            break
        out[pin] = sorted(pts)
    return out

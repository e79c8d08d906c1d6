"""route: connect each net's terminals on li1 and met1 inside the cell.

A maze router on a grid of routing points: x at every contact, pad, gate and
site-grid track, y at the template's levels.  Each point can carry li1, met1 and
an mcon between them.  Every shape a point or a step would draw is checked
against the shapes already drawn with the rule table's width and spacing (and
the mcon spacing, whatever the net): a shape may touch its own net, and must
keep the spacing from everything else, its own net included.  Nets are routed
one at a time, each as a tree grown by Dijkstra from its first terminal to the
nearest of the rest; a net that cannot be routed is moved to the front and all
nets are routed again.  met2 and above are never used.  Database units.
"""
from __future__ import annotations

import heapq
from dataclasses import dataclass, field

from . import access, crossing
from .mirror import parse_pairs
from .geometry import Rect, box
from .place import Placed
from .rules import Rules, Template


class RouteError(RuntimeError):
    """A cell that cannot be routed; .partial holds the last attempt, for inspection."""

    def __init__(self, msg: str, partial: "Routed | None" = None):
        super().__init__(msg)
        self.partial = partial
        self.hot_x: list[int] = []  # x of the shapes left in conflict


@dataclass
class Routed:
    placed: Placed
    wires: list[Rect] = field(default_factory=list)
    order: list[str] = field(default_factory=list)
    attempts: int = 1
    stubs: list[Rect] = field(default_factory=list)  # li1 that brings pins onto site-grid tracks

    @property
    def shapes(self) -> list[Rect]:
        return self.placed.shapes + self.wires


@dataclass(frozen=True)
class _Dims:
    li_half: int
    m1_half: int
    li_space: int
    m1_space: int
    mcon_half: int
    mcon_space: int
    patch_x: int  # half widths of the met1 over an mcon
    patch_y: int

    @classmethod
    def of(cls, r: Rules) -> "_Dims":
        du = Rules.du
        return cls(du(r.li_width / 2), du(r.li_width / 2), du(r.li_space), du(r.m1_space),
                   du(r.mcon / 2), du(r.mcon_space), du(r.mcon / 2 + r.m1_mcon_enc),
                   du(r.mcon / 2 + r.m1_mcon_enc1))


class _Board:
    """The shapes drawn so far, bucketed by x, per layer."""

    BUCKET = 100

    def __init__(self, dims: _Dims):
        self.d = dims
        self.layers: dict[str, dict[int, list[Rect]]] = {"locali": {}, "metal1": {}, "viali": {}}
        self.space = {"locali": dims.li_space, "metal1": dims.m1_space, "viali": dims.mcon_space}
        self.keep_ok: set[str] = set()  # nets that may draw on the latch crossing's keep-out

    def add(self, r: Rect) -> None:
        lay = self.layers[r.layer]
        for b in range(r.x0 // self.BUCKET, r.x1 // self.BUCKET + 1):
            lay.setdefault(b, []).append(r)

    def near(self, r: Rect, reach: int):
        lay = self.layers[r.layer]
        seen = set()
        for b in range((r.x0 - reach) // self.BUCKET, (r.x1 + reach) // self.BUCKET + 1):
            for o in lay.get(b, ()):
                if id(o) not in seen:
                    seen.add(id(o))
                    yield o

    def legal(self, r: Rect, net: str) -> bool:
        s = self.space[r.layer]
        for o in self.near(r, s):
            g = r.gap(o)
            if g >= s:
                continue
            if r.layer == "viali":
                if g < 0 and o.net == net and (o.x0, o.y0, o.x1, o.y1) == (r.x0, r.y0, r.x1, r.y1):
                    continue
                return False
            if o.net == net or (o.net == crossing.KEEP and net in self.keep_ok):
                continue  # gaps within a net are filled afterwards (fill_notches)
            return False
        return True

    def filled(self, a: Rect, b: Rect, net: str) -> bool:
        """Is the gap between two same-net shapes covered by that net's other shapes?"""
        gap = _between(a, b)
        pieces = [gap]
        for o in self.near(gap, 0):
            if o.net != net:
                continue
            pieces = [q for p in pieces for q in _subtract(p, o)]
            if not pieces:
                return True
            if len(pieces) > 64:
                return False  # too fragmented to tell: filling again is harmless
        return not pieces


def _between(a: Rect, b: Rect) -> Rect:
    """The rectangle between two disjoint rects (their spacing region)."""
    x0, x1 = sorted((max(a.x0, b.x0), min(a.x1, b.x1)))
    y0, y1 = sorted((max(a.y0, b.y0), min(a.y1, b.y1)))
    return Rect(a.layer, x0, y0, x1, y1, a.net)


def _subtract(p: Rect, o: Rect) -> list[Rect]:
    """p minus o, as up to four rects (empty when o covers p)."""
    if not p.overlaps(o):
        return [p]
    out = []
    if p.y0 < o.y0:
        out.append(Rect(p.layer, p.x0, p.y0, p.x1, o.y0, p.net))
    if o.y1 < p.y1:
        out.append(Rect(p.layer, p.x0, o.y1, p.x1, p.y1, p.net))
    y0, y1 = max(p.y0, o.y0), min(p.y1, o.y1)
    if p.x0 < o.x0:
        out.append(Rect(p.layer, p.x0, y0, o.x0, y1, p.net))
    if o.x1 < p.x1:
        out.append(Rect(p.layer, o.x1, y0, p.x1, y1, p.net))
    return [q for q in out if q.x1 > q.x0 and q.y1 > q.y0]


class Grid:
    """Routing points and the shapes each point and step would draw."""

    def __init__(self, pl: Placed, t: Template):
        du = Rules.du
        self.t = t
        self.d = _Dims.of(t.rules)
        H = du(t.height)
        xs = set(pl.xs)
        xs |= {term.rect.x0 + (term.rect.w // 2) for term in pl.terminals}
        site, off = du(t.site), du(t.site / 2)
        xs |= {off + k * site for k in range(pl.width // site)}
        xs = sorted(xs)
        # a point midway across every wide gap (diffusion breaks, empty columns)
        xs += [(a + b) // 2 for a, b in zip(xs, xs[1:]) if b - a >= du(0.3)]
        # keep every routed shape half a spacing inside the cell's side edges, so that cells
        # abut in any order (li.3, m1.2); the widest shape at a point is a via's met1
        edge = max(self.d.li_half + (self.d.li_space + 1) // 2, self.d.patch_x + (self.d.m1_space + 1) // 2)
        self.xs = sorted(x for x in set(xs) if edge <= x <= pl.width - edge)
        vn, vp = t.via_y
        levels = [0.0, 0.34, vn, 0.80, t.pad_y, 1.30, 1.47, 1.64, vp, 2.04, t.height]
        self.ys = sorted({du(v) for v in levels})
        self.xi = {x: i for i, x in enumerate(self.xs)}
        self.yi = {y: j for j, y in enumerate(self.ys)}
        self.H = H

    def node_rect(self, layer: str, x: int, y: int, net: str) -> Rect:
        h = self.d.li_half if layer == "locali" else self.d.m1_half
        return box(layer, x, y, 2 * h, 2 * h, net)

    def step_rect(self, layer: str, a: tuple, b: tuple, net: str) -> Rect:
        h = self.d.li_half if layer == "locali" else self.d.m1_half
        (x0, y0), (x1, y1) = a, b
        return Rect(layer, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h, net)

    def via_rects(self, x: int, y: int, net: str) -> list[Rect]:
        d = self.d
        return [box("viali", x, y, 2 * d.mcon_half, 2 * d.mcon_half, net),
                box("metal1", x, y, 2 * d.patch_x, 2 * d.patch_y, net),
                box("locali", x, y, 2 * d.mcon_half, 2 * d.mcon_half, net)]


LAYERS = ("locali", "metal1")
COST = {"locali": 3, "metal1": 2, "via": 60}
# a matched pair's nets (the banks' NT/ND of a threshold gate) carry the currents being
# compared: li1 (12.8 ohm/sq) along a bank would weaken its far devices, so they run along it
# on met1; a short li1 riser from a contact ("locali|": vertical steps) costs as usual
PREFER_PENALTY = 1  # per unit length of a step off the partner's image
COST_LOW_R = {"locali": 30, "locali|": 3, "metal1": 2, "via": 60}


def rail_shapes(W: int, t: Template) -> list[Rect]:
    """The li1 and met1 rails of a cell W wide, with an mcon every site."""
    du = Rules.du
    H = du(t.height)
    li, m1 = du(t.li_rail_width / 2), du(t.rail_width / 2)
    out = []
    for net, y in (("VGND", 0), ("VPWR", H)):
        out.append(Rect("locali", 0, y - li, W, y + li, net))
        out.append(Rect("metal1", 0, y - m1, W, y + m1, net))
        site, off = du(t.site), du(t.site / 2)
        half = du(t.rules.mcon / 2)
        for k in range(max(1, W // site)):
            out.append(box("viali", off + k * site, y, 2 * half, 2 * half, net))
    return out


def _net_terminals(pl: Placed) -> dict[str, list[Rect]]:
    nets: dict[str, list[Rect]] = {}
    for term in pl.terminals:
        nets.setdefault(term.net, []).append(term.rect)
    return nets


def route(pl: Placed, tracks: Template | None = None, max_iterations: int = 12,
          plan: list | None = None) -> Routed:
    """Route every net of a placed cell; raise RouteError naming the nets left in conflict.

    Negotiated congestion (PathFinder): every net is routed with the others in
    place, a shape that breaks spacing with another net costs a present penalty
    that grows each iteration plus a history penalty that remembers where
    conflicts were; iterations stop when no net conflicts with another.
    Spacing to the fixed shapes (devices, terminals, rails) is never broken.
    """
    t = tracks or pl.template
    grid = Grid(pl, t)
    rails = rail_shapes(pl.width, t)
    terms = _net_terminals(pl)
    todo: dict[str, list[Rect]] = {}
    for net, rects in terms.items():
        if net in ("VGND", "VPWR"):
            pads = [term.rect for term in pl.terminals if term.net == net and term.kind == "pad"]
            if pads:
                todo[net] = [r for r in rails if r.net == net and r.layer != "viali"] + pads
        elif len(rects) >= 2:
            todo[net] = rects
    pairs = parse_pairs(pl.cell.attrs.get("mirror", ""))
    images = _mirror_images(pl, todo, pairs)
    selfsym = _self_images(pl, todo, pairs) if pairs else set()
    fixed = _Board(grid.d)
    for r in pl.shapes + rails + access.reservations(plan or []):
        if r.layer in fixed.layers:
            fixed.add(r)
    # the latch's cross-coupled pair, drawn by construction where the cell has its latch in the
    # centre columns (evlas.crossing): the rest of the first net is routed, the second is its image
    pre, first = _crossing(pl, t, grid, fixed, pairs, todo)
    if first:
        images[first] = pairs[first]
    order = sorted((n for n in todo if n not in images.values()), key=lambda n: (_span(todo[n]), n))
    # pairs that cannot be drawn as images (the cross-coupled Y/Y_N of a latch, whose wires
    # cross the centre): the second is routed right after the first and prefers its image
    follows = {b: a for a, b in _crossing_pairs(todo, pairs, images).items()}
    for b, a in follows.items():
        order.remove(b)
        order.insert(order.index(a) + 1, b)
    # from the second iteration on the first of the pair also prefers the image of the
    # second's route, so that neither keeps the better path to itself
    partners = {**follows, **{a: b for b, a in follows.items()}}
    routes: dict[str, list[Rect]] = {}
    hist: dict = {}
    pres = 50
    fixed_cache: dict = {}
    history: list[int] = []
    node_sets = {net: _terminal_nodes(grid, rects) for net, rects in todo.items()}
    for net in selfsym:
        # routed over the left half's terminals and the right one nearest the centre (unless
        # one stands on the centre); the rest of the right half is the image
        rects = todo[net]
        keep = [i for i, r in enumerate(rects) if r.x0 + r.x1 <= pl.width]
        if not any(r.x0 < pl.width // 2 < r.x1 for r in rects):
            keep.append(min((i for i, r in enumerate(rects) if r.x0 + r.x1 > pl.width), key=lambda i: rects[i].x0))
        node_sets[net] = [node_sets[net][i] for i in keep] if node_sets[net] else None
    if first and node_sets[first]:
        # the crossing's first net: its left half's terminals, joined to the crossing, which is
        # one connected piece whatever grid nodes its shapes happen to cover
        keep = [g for g, r in zip(node_sets[first], todo[first]) if r.x0 + r.x1 <= pl.width]
        drawn = set().union(*(_covered(grid, r) for r in pre[first] if r.layer in LAYERS))
        node_sets[first] = _merge_groups([drawn] + keep)

    def route_one(net: str) -> None:
        image = net if net in selfsym else images.get(net)
        others = _Board(grid.d)
        for o, shapes in routes.items():
            if o not in (net, image):
                for r in shapes:
                    others.add(r)
        for r in pre.get(net, []) + pre.get(image, []):
            others.add(r)
        mirror = (lambda r: _mirror(r, pl.width, image)) if image else None
        prefer = None
        if net in partners and routes.get(partners[net]):
            prefer = {(r.layer, r.x0, r.y0, r.x1, r.y1)
                      for r in (_mirror(q, pl.width, net) for q in routes[partners[net]])}
        got = _route_net(grid, fixed, others, net, node_sets[net], hist, pres,
                         fixed_cache.setdefault(net, {}), mirror, prefer)
        if got is None:
            raise RouteError(f"{pl.cell.name}: net {net} has no legal route to all its terminals")
        routes[net] = got
        if image == net:
            routes[net] = got + [m for m in map(mirror, got) if m not in got]
        elif image:
            routes[image] = [mirror(r) for r in got]
        if net in pre:
            routes[net] = pre[net] + routes[net]
            routes[image] = pre[image] + routes[image]

    for it in range(1, max_iterations + 1):
        for net in order:
            route_one(net)
        conflicts = _conflicts(grid, routes)
        history.append(len(conflicts))
        if len(history) > 4 and min(history[-4:]) >= min(history[:-4]):
            break  # no progress for four iterations: let the caller make room
        if not conflicts:
            wires = [r for net in routes for r in routes[net]]
            wires += fill_notches(grid, pl.shapes + rails + wires)
            stubs = [s for a in plan or [] for s in a.stub]
            stubs += pins_to_grid(pl, t, grid, pl.shapes + rails + wires + stubs,
                                  skip={a.pin for a in plan or []})
            return Routed(pl, rails + wires + stubs, order, it, stubs)
        for key in conflicts:
            hist[key] = hist.get(key, 0) + 40
        pres = int(pres * 1.6) + 20
    clash = _conflicts(grid, routes, with_net=True)
    bad = sorted({k[0] for k in clash})
    partial = Routed(pl, rails + [r for net in routes for r in routes[net]], order, max_iterations)
    err = RouteError(f"{pl.cell.name}: nets {', '.join(bad)} still conflict after {max_iterations} iterations",
                     partial)
    err.hot_x = sorted((k[1][1] + k[1][3]) // 2 for k in clash)
    raise err


def _mirror(r: Rect, width: int, net: str) -> Rect:
    return Rect(r.layer, width - r.x1, r.y0, width - r.x0, r.y1, net)


def _crossing_pairs(todo: dict[str, list[Rect]], pairs: dict[str, str],
                    images: dict[str, str]) -> dict[str, str]:
    """The mirrored pairs of a mirrored cell that are not drawn as images: {first: second}."""
    done = set(images) | set(images.values())
    out: dict[str, str] = {}
    for a, b in pairs.items():
        if a in todo and b in todo and a not in done and b not in done and b not in out:
            out[a] = b
    return out


def _self_images(pl: Placed, todo: dict[str, list[Rect]], pairs: dict[str, str]) -> set[str]:
    """The nets of a mirrored cell that are their own mirror image (the clock of a threshold
    gate): terminals symmetric about the centre (contact centres rounded to the grid may be 1
    unit off).  They are routed as their own image, so that both halves see the same wires."""
    out = set()
    W = pl.width
    for net, rects in todo.items():
        if net in pairs or net in ("VPWR", "VGND"):
            continue
        have = sorted((r.layer, r.x0, r.y0, r.x1, r.y1) for r in rects)
        images = sorted((r.layer, r.x0, r.y0, r.x1, r.y1) for r in (_mirror(q, W, net) for q in rects))
        if all(p[0] == q[0] and p[2:5:2] == q[2:5:2] and abs(p[1] - q[1]) <= 1 and abs(p[3] - q[3]) <= 1
               for p, q in zip(images, have)):
            out.add(net)
    return out


def _crossing(pl: Placed, t: Template, grid: Grid, fixed: _Board, pairs: dict[str, str],
              todo: dict[str, list[Rect]]) -> tuple[dict[str, list[Rect]], str | None]:
    """The latch's cross-coupled pair drawn by construction (evlas.crossing), and its first
    net, when the cell has its latch in the centre columns and the shapes are legal against
    the fixed ones; else ({}, None).  Its keep-out joins the fixed shapes: only the pair and
    a net reached on the nfet contacts of both halves (the banks' common source, which
    crosses under the pair) may draw there."""
    site = _crossing_site(pl, t, grid, pairs)
    if site is None or site[0].a not in todo or site[0].b not in todo:
        return {}, None
    cp, levels = site
    got = crossing.build(pl, t, cp, levels)
    if not got or not all(fixed.legal(r, r.net) for rs in got.values() for r in rs):
        return {}, None
    for r in crossing.keepout(pl, t, cp, levels):
        fixed.add(r)
    below = {n for n in todo if n not in pairs and n not in ("VPWR", "VGND") and
             sum(1 for term in pl.terminals if term.net == n and term.kind == "diff" and term.row == "n") >= 2}
    fixed.keep_ok = {cp.a, cp.b} | below
    return got, cp.a


def crossing_keepout(pl: Placed, t: Template) -> list[Rect]:
    """The keep-out of the cell's latch crossing, if it has one (for the pin access plan)."""
    site = _crossing_site(pl, t, Grid(pl, t), parse_pairs(pl.cell.attrs.get("mirror", "")))
    return crossing.keepout(pl, t, *site) if site else []


def _crossing_site(pl: Placed, t: Template, grid: Grid, pairs: dict[str, str]):
    """(pair, (D, U)) of the cell's latch crossing, or None when it has none or no router
    level fits above its pads."""
    cp = crossing.centre_pair(pl, pairs) if pairs else None
    if cp is None:
        return None
    levels = _crossing_levels(t, grid)
    return (cp, levels) if levels[1] is not None else None


def _crossing_levels(t: Template, grid: Grid) -> tuple[int, int | None]:
    """(D, U): the pads' level and the first router level above it where a met1 line clears
    the met1 of an mcon on a pad."""
    d = crossing.Dims.of(t.rules)
    D = Rules.du(t.pad_y)
    return D, min((y for y in grid.ys if y >= D + d.py + d.m1_space + d.m1), default=None)


def _covered(grid: Grid, r: Rect) -> set:
    """The grid nodes a drawn shape covers, on its layer."""
    return {(r.layer, x, y) for x in grid.xs if r.x0 <= x <= r.x1 for y in grid.ys if r.y0 <= y <= r.y1}


def _merge_groups(groups: list[set]) -> list[set]:
    """Node groups merged where they share a node."""
    merged: list[set] = []
    for g in groups:
        for m in [m for m in merged if m & g]:
            merged.remove(m)
            g = g | m
        if g:
            merged.append(g)
    return merged


def _mirror_images(pl: Placed, todo: dict[str, list[Rect]], pairs: dict[str, str]) -> dict[str, str]:
    """{left net: its mirror partner} for the mirrored pairs of a mirrored cell whose
    terminals all stand in the left half and are the mirror image of the partner's:
    the partner's route is drawn as the image of the net's, wire for wire."""
    out = {}
    half = pl.width // 2
    for a, b in pairs.items():
        if a not in todo or b not in todo:
            continue
        ra, rb = todo[a], todo[b]
        images = sorted((r.layer, r.x0, r.y0, r.x1, r.y1) for r in (_mirror(q, pl.width, b) for q in ra))
        actual = sorted((r.layer, r.x0, r.y0, r.x1, r.y1) for r in rb)
        # contact centres are rounded down to the 5 nm grid, so an image may be 1 unit off
        if all(r.x1 < half for r in ra) and len(images) == len(actual) and all(
                p[0] == q[0] and p[2:5:2] == q[2:5:2] and abs(p[1] - q[1]) <= 1 and abs(p[3] - q[3]) <= 1
                for p, q in zip(images, actual)):
            out[a] = b
    return out


def pins_to_grid(pl: Placed, t: Template, grid: Grid, shapes: list[Rect],
                 skip: set = frozenset()) -> list[Rect]:
    """Give each signal pin li1 across a vertical site-grid track (x = site/2 + k * site).

    A pin whose li1 already spans a track is left alone; otherwise the nearest legal
    horizontal li1 stub from one of its terminals to a track is added.
    """
    du = Rules.du
    site, off, h = du(t.site), du(t.site / 2), grid.d.li_half
    board = _Board(grid.d)
    for r in shapes:
        if r.layer in board.layers:
            board.add(r)
    tracks = [off + k * site for k in range(pl.width // site)]
    stubs: list[Rect] = []
    for pin in pl.cell.pins:
        if pin in ("VPWR", "VGND", "VPB", "VNB") or pin in skip:
            continue
        terms = [term.rect for term in pl.terminals if term.net == pin]
        if any(r.x0 <= x - h and x + h <= r.x1 for r in terms for x in tracks):
            continue
        options = []
        for r in terms:
            cx = (r.x0 + r.x1) // 2
            for x in tracks:
                for y in grid.ys:
                    if r.y0 + h <= y <= r.y1 - h:
                        options.append((abs(x - cx), abs(y - (r.y0 + r.y1) // 2), x, y, cx))
        for _, _, x, y, cx in sorted(options):
            stub = Rect("locali", min(x, cx) - h, y - h, max(x, cx) + h, y + h, pin)
            if board.legal(stub, pin):
                board.add(stub)
                stubs.append(stub)
                break
    return stubs


def fill_notches(grid: Grid, shapes: list[Rect]) -> list[Rect]:
    """Fill every gap narrower than the spacing between facing edges of two shapes of one net
    (li1, met1).  Shapes that only face corner to corner are left alone: within one net that is
    the inside corner of a bend, which no spacing rule sees."""
    board = _Board(grid.d)
    for r in shapes:
        if r.layer in ("locali", "metal1") and r.net is not None:
            board.add(r)
    fills: list[Rect] = []
    for r in shapes:
        if r.layer not in ("locali", "metal1") or r.net is None:
            continue
        s = board.space[r.layer]
        for o in list(board.near(r, s)):
            if o is r or o.net != r.net:
                continue
            facing = (min(r.x1, o.x1) > max(r.x0, o.x0)) or (min(r.y1, o.y1) > max(r.y0, o.y0))
            g = r.gap(o)
            if facing and 0 < g < s and not board.filled(r, o, r.net):
                f = _between(r, o)
                board.add(f)
                fills.append(f)
    return fills


def _conflicts(grid: Grid, routes: dict[str, list[Rect]], with_net: bool = False) -> set:
    """Grid keys (or (net, key)) whose shapes break spacing with another net's route."""
    out = set()
    for net, shapes in routes.items():
        others = _Board(grid.d)
        for o, sh in routes.items():
            if o != net:
                for r in sh:
                    others.add(r)
        for r in shapes:
            if not others.legal(r, net):
                key = (r.layer, r.x0, r.y0, r.x1, r.y1)
                out.add((net, key) if with_net else key)
    return out


def _span(rects: list[Rect]) -> int:
    return max(r.x1 for r in rects) - min(r.x0 for r in rects)


def _inside(grid: Grid, layer: str, x: int, y: int, r: Rect) -> bool:
    n = grid.node_rect(layer, x, y, None)
    return r.layer == layer and r.x0 <= n.x0 and n.x1 <= r.x1 and r.y0 <= n.y0 and n.y1 <= r.y1


def _terminal_nodes(grid: Grid, targets: list[Rect]) -> list[set] | None:
    groups = []
    for r in targets:
        nodes = {(r.layer, x, y) for x in grid.xs if r.x0 < x < r.x1 for y in grid.ys
                 if r.y0 < y < r.y1 and _inside(grid, r.layer, x, y, r)}
        if not nodes:
            return None
        groups.append(nodes)
    return groups


def _route_net(grid: Grid, fixed: _Board, others: _Board, net: str, groups: list[set] | None,
               hist: dict, pres: int, fixed_cache: dict, mirror=None, prefer: set | None = None
               ) -> list[Rect] | None:
    """Grow a tree over the net's terminals (sets of grid nodes); return the shapes, or None.

    mirror: for a net whose partner is drawn as its mirror image, the function giving
    the image of a shape; each step must then be legal in both halves, and may not
    reach the centre line, where the net would meet its own image.
    prefer: shapes (layer, box) the net should follow where it can (the image of its
    partner's route); every other step costs its length once more."""
    if groups is None:
        return None
    tree = set(groups[0])
    left = [g for g in groups[1:] if not (g & tree)]
    drawn: list[Rect] = []
    cache: dict = {}
    local = _Board(grid.d)

    def price(key, rects):
        """Extra cost of drawing rects, or None when they break a hard rule."""
        if key not in cache:
            if mirror is not None:
                images = [mirror(r) for r in rects]
                gap = max(grid.d.li_space, grid.d.m1_space)
                if any(i.x0 - r.x1 < gap and i.net != net for r, i in zip(rects, images)):
                    cache[key] = None
                    return None
                rects = rects + images
            if key not in fixed_cache:
                fixed_cache[key] = all(fixed.legal(r, r.net) for r in rects)
            if not fixed_cache[key]:
                cache[key] = None
            else:
                extra = 0
                for r in rects:
                    if not others.legal(r, r.net):
                        extra += pres + hist.get((r.layer, r.x0, r.y0, r.x1, r.y1), 0)
                    else:
                        extra += hist.get((r.layer, r.x0, r.y0, r.x1, r.y1), 0) // 4
                cache[key] = extra
        if cache[key] is None:
            return None
        if not all(local.legal(r, net) for r in rects if r.layer == "viali"):
            return None
        if prefer is not None and not all((r.layer, r.x0, r.y0, r.x1, r.y1) in prefer for r in rects):
            return cache[key] + PREFER_PENALTY * _length(rects)
        return cache[key]

    while left:
        goal = set().union(*left)
        path = _dijkstra(grid, tree, goal, net, price, COST_LOW_R if mirror is not None else COST)
        if path is None:
            return None
        shapes = _draw_path(grid, path, net)
        for s in shapes:
            local.add(s)
        drawn.extend(shapes)
        tree |= set(path)
        for g in list(left):
            if g & tree:
                left.remove(g)
    return drawn


def _length(rects: list[Rect]) -> int:
    return max(max(r.w, r.h) for r in rects)


def _neighbours(grid: Grid, node: tuple, costs: dict = COST):
    lay, x, y = node
    i, j = grid.xi[x], grid.yi[y]
    for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
        ii, jj = i + di, j + dj
        if 0 <= ii < len(grid.xs) and 0 <= jj < len(grid.ys):
            nx_, ny = grid.xs[ii], grid.ys[jj]
            per = costs.get(lay + "|", costs[lay]) if di == 0 else costs[lay]
            yield (lay, nx_, ny), per * (abs(nx_ - x) + abs(ny - y)), "step"
    other = "metal1" if lay == "locali" else "locali"
    yield (other, x, y), costs["via"], "via"


def _dijkstra(grid: Grid, sources: set, goal: set, net: str, ok, costs: dict = COST):
    """A* from the tree to the nearest goal node (admissible: the cheapest layer's cost)."""
    gx = sorted({(n[1], n[2]) for n in goal})
    cheap = min(costs["locali"], costs["metal1"])

    def h(node) -> int:
        return cheap * min(abs(node[1] - x) + abs(node[2] - y) for x, y in gx)

    dist = {s: 0 for s in sources}
    prev: dict = {}
    heap = [(h(s), 0, s) for s in sources]
    heapq.heapify(heap)
    done = set()
    while heap:
        _, dcur, node = heapq.heappop(heap)
        if node in done:
            continue
        done.add(node)
        if node in goal:
            path = [node]
            while path[-1] in prev:
                path.append(prev[path[-1]])
            return path[::-1]
        for nb, cost, kind in _neighbours(grid, node, costs):
            if nb in done:
                continue
            if kind == "via":
                key = ("via", node[1], node[2])
                rects = grid.via_rects(node[1], node[2], net)
            else:
                a, b = (node[1], node[2]), (nb[1], nb[2])
                key = ("step", node[0], min(a, b), max(a, b))
                rects = [grid.step_rect(node[0], a, b, net)]
            extra = ok(key, rects)
            if extra is None:
                continue
            nd = dcur + cost + extra
            if nd < dist.get(nb, 1 << 60):
                dist[nb] = nd
                prev[nb] = node
                heapq.heappush(heap, (nd + h(nb), nd, nb))
    return None


def _draw_path(grid: Grid, path: list, net: str) -> list[Rect]:
    out: list[Rect] = []
    for a, b in zip(path, path[1:]):
        if a[0] != b[0]:
            out.extend(grid.via_rects(a[1], a[2], net))
        else:
            out.append(grid.step_rect(a[0], (a[1], a[2]), (b[1], b[2]), net))
    return out

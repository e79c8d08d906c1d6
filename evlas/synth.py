"""The synthesis pipeline: CDL -> Cell -> folded -> chains -> placed -> routed -> .mag."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import access, cdl, euler, mirror, taps
from .fold import fold
from .magwrite import write_mag
from .place import place, place_bare
from .route import RouteError, Routed, route
from .rules import Template


@dataclass
class Result:
    cell: str
    sites: int
    width_um: float
    area_um2: float
    breaks: int
    devices: int
    mag: Path | None
    routed: Routed
    ordering: euler.Ordering | None


def _route_spreading(pl, t: Template, tries: int = 10, mirror: bool = False) -> Routed:
    """Route; where nets stay in conflict, open the gap before the column nearest the
    conflicts by half a routing track, and place and route again.  In a mirrored cell
    the mirror-image gap opens with it, so that the two halves stay alike."""
    from collections import Counter
    from .rules import Rules
    step = Rules.du(t.rules.li_width + t.rules.li_space) // 2
    spread: dict[int, int] = {}
    for k in range(tries + 1):
        try:
            return access.route_with_access(pl, t, route)
        except RouteError as err:
            if k == tries or not pl.columns:
                raise
            votes = Counter()
            for x in err.hot_x:
                i = next((j for j, cx in enumerate(pl.xs) if cx > x), len(pl.xs) - 1)
                votes[max(1, i)] += 1
            for i, _ in votes.most_common(2):
                for j in {i, len(pl.xs) - i} if mirror else {i}:
                    spread[j] = spread.get(j, 0) + step
            pl = place(pl.cell, pl.columns, t, spread)
    raise AssertionError("unreachable")


def ordering(folded, t: Template, effort: float) -> euler.Ordering:
    """The first ordering synthesis tries: the mirror-symmetric one for a cell that names
    matched net pairs (*.EVLAS mirror=...), else euler's narrowest."""
    pdn, pun = euler.split(folded.devices)
    if "mirror" in folded.attrs:
        rise = mirror.parse_rise(folded.attrs.get("rise", ""))
        return mirror.mirror_chains(pdn, pun, t, mirror.parse_pairs(folded.attrs["mirror"]), effort, rise)
    return euler.euler_chains(pdn, pun, t, effort)


MIRROR_TRIES = 4  # orderings of a cell with matched halves tried, best first, until one routes


def _layout_mirrored(folded, t: Template, effort: float):
    """A cell with matched halves: its orderings best first (mirror.mirror_orderings), each
    placed (with the latch's pads beside its drains, place.latch_bands) and routed; the
    first that routes."""
    pdn, pun = euler.split(folded.devices)
    pairs = mirror.parse_pairs(folded.attrs["mirror"])
    rise = mirror.parse_rise(folded.attrs.get("rise", ""))
    err = None
    for o in mirror.mirror_orderings(pdn, pun, t, pairs, effort, rise)[:MIRROR_TRIES]:
        pl = place(folded, o.columns, t)
        try:
            return _route_spreading(pl, t, tries=3, mirror=True), o
        except RouteError as e:
            err = e
    raise err


def _layout(folded, t: Template, effort: float):
    """Order, place and route: the narrowest ordering first; if it needs room to route, also
    the ordering that keeps each net's terminals together, and keep the narrower result."""
    effort = max(effort, 0.02 * len(folded.devices))
    if "mirror" in folded.attrs:
        return _layout_mirrored(folded, t, effort)
    pdn, pun = euler.split(folded.devices)
    o = ordering(folded, t, effort)
    first = place(folded, o.columns, t)
    try:
        routed = _route_spreading(first, t)
        if routed.placed.width == first.width:
            return routed, o
    except RouteError:
        routed = None
    c = euler.compact_chains(pdn, pun, t, effort)
    try:
        other = _route_spreading(place(folded, c.columns, t), t)
    except RouteError:
        if routed is None:
            return _layout_fallback(folded, t, effort)
        return routed, o
    if routed is None or other.placed.width < routed.placed.width:
        return other, c
    return routed, o


FALLBACK_SEEDS = 8  # further local searches tried when neither ordering above routes


def _layout_fallback(folded, t: Template, effort: float):
    """Neither the narrowest nor the compact ordering routes (e.g. wide pfets whose contacts
    close the level above a gate pad that pin access needs): the orderings of the local
    search from other seeds (euler.alternatives), each placed and routed; the narrowest
    result, stopping at the first that routes at its ordering's own width."""
    pdn, pun = euler.split(folded.devices)
    best, err = None, None
    for o in euler.alternatives(pdn, pun, t, effort, FALLBACK_SEEDS):
        pl = place(folded, o.columns, t)
        try:
            r = _route_spreading(pl, t)
        except RouteError as e:
            err = e
            continue
        if best is None or r.placed.width < best[0].placed.width:
            best = (r, o)
        if r.placed.width == pl.width:
            break
    if best is None:
        raise err
    return best


def synth_cell(cell, t: Template, out_dir: Path | None, effort: float = 0.3) -> Result:
    if not cell.devices:
        pl = place_bare(cell, t)
        o = None
        routed = access.route_with_access(pl, t, route)
    else:
        folded = fold(cell, t.max_w, t.min_w)
        routed, o = _layout(folded, t, effort)
        if cell.own_taps:
            routed = taps.with_end_taps(routed, t)
        pl = routed.placed
    mag = write_mag(routed, out_dir, cell.lef_class) if out_dir is not None else None
    w = pl.width / 200
    return Result(cell.name, pl.sites, w, round(w * t.height, 4), pl.breaks,
                  len(pl.cell.devices), mag, routed, o)


def synth(path: str | Path, t: Template, out_dir: Path | None, effort: float = 0.3) -> list[Result]:
    return [synth_cell(c, t, out_dir, effort) for c in cdl.read(path)]


def _synth_file(args):
    path, t, out_dir, effort = args
    import time
    t0 = time.perf_counter()
    res = synth(path, t, out_dir, effort)
    return path, res, time.perf_counter() - t0


def synth_many(paths: list[Path], t: Template, out_dir: Path | None, effort: float = 0.3,
               jobs: int = 1):
    """synth() of several files in `jobs` processes; yields (path, results, seconds) as each ends."""
    if jobs <= 1:
        for p in paths:
            yield _synth_file((p, t, out_dir, effort))
        return
    from concurrent.futures import ProcessPoolExecutor, as_completed
    with ProcessPoolExecutor(jobs) as pool:
        futs = [pool.submit(_synth_file, (p, t, out_dir, effort)) for p in paths]
        for f in as_completed(futs):
            yield f.result()

"""The synthesis pipeline: CDL -> Cell -> folded -> chains -> placed -> routed -> .mag."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import cdl, euler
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


def _route_spreading(pl, t: Template, tries: int = 8) -> Routed:
    """Route; where nets stay in conflict, open the columns around the conflicts by one
    routing track (li1 pitch) and place and route again."""
    from collections import Counter
    from .rules import Rules
    step = Rules.du(t.rules.li_width + t.rules.li_space)
    spread: dict[int, int] = {}
    for k in range(tries + 1):
        try:
            return route(pl, t)
        except RouteError as err:
            if k == tries or not pl.columns:
                raise
            votes = Counter()
            for x in err.hot_x:
                i = next((j for j, cx in enumerate(pl.xs) if cx > x), len(pl.xs) - 1)
                votes[max(1, i)] += 1
            for i, _ in votes.most_common(3):
                spread[i] = spread.get(i, 0) + step
            pl = place(pl.cell, pl.columns, t, spread)
    raise AssertionError("unreachable")


def synth_cell(cell, t: Template, out_dir: Path | None, effort: float = 0.3) -> Result:
    if not cell.devices:
        pl = place_bare(cell, t)
        o = None
    else:
        folded = fold(cell, t.max_w, {"n": t.nfet_min_w, "p": t.rules.diff_width})
        pdn, pun = euler.split(folded.devices)
        o = euler.euler_chains(pdn, pun, t, effort)
        pl = place(folded, o.columns, t)
    routed = _route_spreading(pl, t)
    mag = write_mag(routed, out_dir, cell.lef_class) if out_dir is not None else None
    w = pl.width / 200
    return Result(cell.name, pl.sites, w, round(w * t.height, 4), pl.breaks,
                  len(pl.cell.devices), mag, routed, o)


def synth(path: str | Path, t: Template, out_dir: Path | None, effort: float = 0.3) -> list[Result]:
    return [synth_cell(c, t, out_dir, effort) for c in cdl.read(path)]

"""Pin access: every signal pin of every cell keeps a point where a block router can drop an
mcon with the kit's L1M1 via met1 pad (evlas.access): synthesis reserves the point against
the in-cell router's met1, draws the planned stubs, and never draws the reservations."""
from __future__ import annotations

from pathlib import Path

import pytest

from evlas import access, block, cdl, lef, route, rules, synth

CELLS = sorted((Path(__file__).parent.parent / "cells").glob("*.spice"))
T = rules.template("d7t")


def _cells():
    return [c for f in CELLS for c in cdl.read(f)]


def _macro(routed, width: float) -> str:
    """The routed cell as a LEF macro for block.pin_access: each signal pin's li1 and met1,
    everything else OBS (as Magic's lef write makes it)."""
    pins = set(access.signal_pins(routed.placed))
    own: dict[str, list[str]] = {p: [] for p in sorted(pins)}
    obs: list[str] = []
    for lay in ("locali", "metal1"):
        name = "li1" if lay == "locali" else "met1"
        for r in (q for q in routed.shapes if q.layer == lay):
            rect = f"        RECT {r.x0 / 200:.3f} {r.y0 / 200:.3f} {r.x1 / 200:.3f} {r.y1 / 200:.3f} ;"
            into = own[r.net] if r.net in pins else obs
            if f"      LAYER {name} ;" not in into:
                into.append(f"      LAYER {name} ;")
            into.append(rect)
    lines = [f"MACRO {routed.placed.cell.name}", f"  SIZE {width:.3f} BY 2.380 ;"]
    for p, body in own.items():
        lines += [f"  PIN {p}", "    USE SIGNAL ;", "    PORT", *body, "    END", f"  END {p}"]
    lines += ["  OBS", *obs, "  END", f"END {routed.placed.cell.name}", ""]
    return "\n".join(lines)


assert len(_cells()) == 24


@pytest.fixture(scope="module")
def library(library):
    """The session's synthesised library (tests/conftest.py): {cell name: synth.Result}."""
    return library[1]


@pytest.mark.parametrize("name", [c.name for c in _cells()])
def test_every_signal_pin_has_access(library, name):
    res = library[name]
    pts = access.access_points(res.routed, T)
    assert set(pts) == set(access.signal_pins(res.routed.placed))
    assert not [p for p, v in pts.items() if not v], f"{name}: pins without access {pts}"
    # the block checker's own criterion (any 5 nm point, Euclidean spacing) agrees
    got = block.pin_access(lef.read_macros(_macro(res.routed, res.width_um), name)[0])
    assert set(got) == set(pts) and all(got[p] > 0 for p in pts), got


@pytest.mark.parametrize("name", [c.name for c in _cells()])
def test_plan_is_legal_and_on_tracks(library, name):
    pl = library[name].routed.placed
    plan = access.plan(pl, T, route.Grid(pl, T).ys)
    tracks = set(access.tracks(pl, T))
    assert {a.pin for a in plan} == set(access.signal_pins(pl))
    for a in plan:
        assert a.x in tracks
        assert a.pad.x0 >= 0 and a.pad.x1 <= pl.width
        assert a.cut.x0 >= a.pad.x0 and a.cut.x1 <= a.pad.x1


def test_keepouts_never_reach_the_layout(library):
    """The keep-outs are reservations: after routing the placed shapes (which the .mag writer
    draws with the wires) hold no met1 or mcon again, as place() leaves them."""
    for res in library.values():
        assert not [r for r in res.routed.placed.shapes if r.layer in ("metal1", "viali")]


def test_routing_without_reservations_covers_the_inverter_input():
    """Why the reservations exist: routed freely, the inverter's Y met1 covers A."""
    inv = next(c for c in _cells() if c.short == "inv_1")
    from evlas.fold import fold
    from evlas.place import place
    folded = fold(inv, T.max_w, T.min_w)
    o = synth.ordering(folded, T, 0.3)
    free = route.route(place(folded, o.columns, T), T)
    assert not access.access_points(free, T)["A"]

"""Mirror-symmetric synthesis of cells with matched halves (evlas/mirror.py)."""
from __future__ import annotations

import pytest

from evlas import cdl, rules, synth
from evlas.mirror import MirrorError, parse_pairs

T = rules.template("d7t")


@pytest.fixture(scope="module")
def th4(library):
    """htbl_th4 as the session synthesised it (tests/conftest.py)."""
    return library[1]["evlas__htbl_th4"]


def _box(r):
    return (r.layer, r.x0, r.y0, r.x1, r.y1)


def test_threshold_gate_columns_are_mirror_images(th4):
    pl = th4.routed.placed
    pairs = parse_pairs(pl.cell.attrs["mirror"])
    n = len(pl.columns)
    for i, c in enumerate(pl.columns):
        assert pl.xs[i] + pl.xs[n - 1 - i] == pl.width
        m = pl.columns[n - 1 - i]
        for a, b in ((c.n, m.n), (c.p, m.p)):
            assert (a is None) == (b is None)
            if a is not None:
                assert (pairs.get(a.s, a.s), pairs.get(a.d, a.d), a.w) == (b.d, b.s, b.w)


def test_threshold_gate_bank_nets_are_routed_as_images(th4):
    W = th4.routed.placed.width
    nt = sorted(_box(r) for r in th4.routed.wires if r.net == "NT")
    nd = sorted((r.layer, W - r.x1, r.y0, W - r.x0, r.y1) for r in th4.routed.wires if r.net == "ND")
    assert nt and nt == nd


def test_threshold_gate_diffusion_is_alike_on_both_sides(th4):
    """Same junction area on each matched net: the sum of its diffusion shapes' areas."""
    area = {}
    for r in th4.routed.placed.shapes:
        if r.layer in ("ndiff", "pdiff") and r.net:
            area[r.net] = area.get(r.net, 0) + r.w * r.h
    for a, b in (("Y", "Y_N"), ("NT", "ND")):
        assert area[a] == area[b], (a, b)


def _zone(th):
    """The crossing's x range (between the latch drains) and its keep-out rects."""
    from evlas import crossing
    from evlas.route import crossing_keepout
    pl = th.routed.placed
    cp = crossing.centre_pair(pl, parse_pairs(pl.cell.attrs["mirror"]))
    return cp, crossing_keepout(pl, T)


def test_threshold_gate_has_its_latch_in_the_centre_columns(th4):
    cols = th4.routed.placed.columns
    n = len(cols) // 2
    assert (cols[n - 1].gate, cols[n].gate) == ("Y_N", "Y")


def test_only_the_cross_coupled_pair_wires_the_crossing_keep_out(th4):
    """Between the latch drains, from the pads' level up, li1 and met1 belong to Y and Y_N alone
    (the banks' common source may pass under them on met1, at the nfet contacts' level)."""
    cp, keep = _zone(th4)
    assert cp is not None and keep
    for r in th4.routed.wires:
        for k in keep:
            if r.layer == k.layer and r.overlaps(k) and r.net not in ("Y", "Y_N"):
                assert r.net == "VS" and r.layer == "metal1" and r.y1 <= T.via_y[0] * 200 + 30, r


def test_y_and_y_n_are_images_of_each_other_outside_the_crossing(th4):
    cp, keep = _zone(th4)
    W = th4.routed.placed.width
    x0, x1 = cp.spine - 30, W - cp.spine + 30  # the crossing, its spines and their vias
    y = {_box(r) for r in th4.routed.wires if r.net == "Y" and (r.x1 < x0 or r.x0 > x1)}
    yn = {(r.layer, W - r.x1, r.y0, W - r.x0, r.y1) for r in th4.routed.wires
          if r.net == "Y_N" and (r.x1 < x0 or r.x0 > x1)}
    assert y and y == yn


def test_the_clock_is_routed_as_its_own_mirror_image(th4):
    W = th4.routed.placed.width
    clk = {_box(r) for r in th4.routed.wires if r.net == "CLK" and r not in th4.routed.stubs}
    assert clk and clk == {(r[0], W - r[3], r[2], W - r[1], r[4]) for r in clk}


def test_gate_contacts_keep_clear_of_the_contacts_that_rise_past_them(th4):
    """rise=NT,ND,Y,Y_N: no pad's li1 within li.3 of an nfet contact strip of those nets, but
    the latch gates' pads, which stand beside their own net's drain contact and join it."""
    pl = th4.routed.placed
    space = round(T.rules.li_space * 200)
    rising = [term for term in pl.terminals if term.kind == "diff" and term.row == "n"
              and term.net in ("NT", "ND", "Y", "Y_N")]
    pads = [term for term in pl.terminals if term.kind == "pad"]
    assert {c.net for c in rising} == {"NT", "ND", "Y", "Y_N"}
    assert {p.net for p in pads} >= {f"A{i}" for i in range(7)} | {"CLK", "Y", "Y_N"}
    for p in pads:
        for c in rising:
            if p.net == c.net:
                continue
            gap = abs((p.rect.x0 + p.rect.x1) // 2 - (c.rect.x0 + c.rect.x1) // 2)
            assert gap >= p.rect.w // 2 + c.rect.w // 2 + space, (p, c)


def _area(shapes, layer):
    """Union area (du^2) of the shapes on one layer."""
    xs = sorted({x for r in shapes for x in (r.x0, r.x1)})
    total = 0
    for a, b in zip(xs, xs[1:]):
        spans = sorted((r.y0, r.y1) for r in shapes if r.layer == layer and r.x0 <= a and r.x1 >= b)
        y_end = None
        for y0, y1 in spans:
            if y_end is None or y0 > y_end:
                total += (b - a) * (y1 - y0)
                y_end = y1
            elif y1 > y_end:
                total += (b - a) * (y1 - y_end)
                y_end = y1
    return total


def test_the_latch_pair_crosses_in_poly_with_no_metal_across_the_centre(th4):
    """Each latch gate's poly runs across the centre to a pad beside its own net's drain; no
    li1 or met1 of Y or Y_N crosses the centre line, and neither has any met1 there."""
    W = th4.routed.placed.width
    for r in th4.routed.shapes:
        if r.net in ("Y", "Y_N") and r.layer in ("locali", "metal1"):
            assert not (r.x0 < W // 2 < r.x1), r
    polys = [r for r in th4.routed.placed.shapes if r.layer == "poly" and r.net in ("Y", "Y_N")
             and r.x0 < W // 2 < r.x1]
    assert {r.net for r in polys} == {"Y", "Y_N"}


def test_y_and_y_n_have_the_same_li1_met1_and_poly(th4):
    """Images but for the height of their pads: equal areas per layer."""
    shapes = th4.routed.shapes
    for layer in ("locali", "metal1", "poly"):
        y = [r for r in shapes if r.net == "Y" and r.layer == layer]
        yn = [r for r in shapes if r.net == "Y_N" and r.layer == layer]
        assert _area(y, layer) == _area(yn, layer), layer
        assert (_area(y, layer) > 0) == (layer != "metal1"), layer   # no met1 on the latch nodes


def test_gates_tied_high_along_the_threshold_bank_have_their_pad_mid_band(th4):
    """One pad for the on units' shared poly band, in its middle: the farthest gate is half
    the band away from the supply, not all of it."""
    pl = th4.routed.placed
    bands = [(a, b, p) for g, a, b, p, _r in pl.pads if g == "VPWR" and b > a]
    assert len(bands) == 1, pl.pads
    for a, b, p in bands:
        mid = (pl.xs[a] + pl.xs[b]) // 2
        assert abs(p - mid) <= (pl.xs[b] - pl.xs[a]) // 4, (a, b, p, mid)


def test_bank_units_keep_their_two_fingers_together_around_the_common_source(th4):
    """Each data input's two fingers stand side by side, sharing the VS contact between them,
    so that the input's one gate contact stands over it."""
    chains = th4.ordering.chains["n"]
    data = next(ch for ch in chains if "[A0]" in ch)
    for i in range(7):
        k = data.index(f"[A{i}]")
        assert data[k + 2] == f"[A{i}]" and data[k + 1] == "VS", data


def test_the_shared_tail_has_one_finger_in_each_half(th4):
    pl = th4.routed.placed
    n = len(pl.columns) // 2
    sides = [i < n for i, c in enumerate(pl.columns) if c.n is not None and c.n.g == "CLK"]
    assert sorted(sides) == [False, True]


def test_a_device_without_mirror_partner_is_refused():
    cell = cdl.read("tests/cases/mirror_unmatched.spice")[0]
    with pytest.raises(MirrorError, match="MN2"):
        synth.synth_cell(cell, T, None)


def test_a_bad_mirror_pair_is_refused():
    with pytest.raises(MirrorError, match="want NET:PARTNER"):
        parse_pairs("Y-Y_N")


def test_a_matched_pair_of_gates_in_the_centre_is_a_latch_only_when_cross_coupled():
    """latch_in_centre: the two centre columns must each drive the other's gate; a matched pair
    of inverters facing each other (each driving outwards) is not a latch."""
    from evlas.mirror import latch_in_centre
    from evlas.model import Device
    from evlas.place import Column
    pairs = parse_pairs("X:X_N,Y:Y_N")

    def col(gate, d, s):
        return Column(gate, Device(f"M{gate}", "n", d, gate, s, "VNB", 0.54, 0.15))
    latch = [col("X_N", "X", "NT"), col("X", "X_N", "ND")]
    buffers = [col("X", "Y", "VGND"), col("X_N", "Y_N", "VGND")]
    assert latch_in_centre(latch, pairs)
    assert not latch_in_centre(buffers, pairs)


def test_only_the_latch_columns_take_their_pads_off_the_pad_band():
    """A latch gate net that also drives a gate away from the centre (an output buffer) has
    that pad on the pad band: the latch's bands (place.latch_bands) are for its two columns."""
    from pathlib import Path
    from evlas.fold import fold
    from evlas.place import place
    from evlas.rules import Rules
    t = rules.template("d7t")
    c = cdl.read_cell(Path(__file__).parent / "cases" / "latch_buffered.spice")
    f = fold(c, t.max_w, t.min_w)
    pl = place(f, synth.ordering(f, t, 0.3).columns, t)
    n = len(pl.columns) // 2
    assert [col.gate for col in pl.columns] == ["X", "X_N", "X", "X_N"] and set(pl.bands) == {"X", "X_N"}
    for gate, a, b, px, _r in pl.pads:
        cont = next(s for s in pl.shapes if s.layer == "polycont" and s.net == gate and s.x0 <= px <= s.x1)
        y = (cont.y0 + cont.y1) // 2
        want = pl.bands[gate].pad_y if a == b and a in (n - 1, n) else Rules.du(t.pad_y)
        assert y == want, (gate, a, y, want)

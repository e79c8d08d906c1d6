"""Mirror-symmetric synthesis of cells with matched halves (evlas/mirror.py)."""
from __future__ import annotations

import pytest

from evlas import cdl, rules, synth
from evlas.mirror import MirrorError, parse_pairs

T = rules.template("d7t")


@pytest.fixture(scope="module")
def th4():
    return synth.synth_cell(cdl.read("cells/htbl_th4.spice")[0], T, None)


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
    for a, b in (("Y", "Y_N"), ("M0", "M1"), ("NT", "ND")):
        assert area[a] == area[b], (a, b)


def test_a_device_without_mirror_partner_is_refused():
    cell = cdl.read("tests/cases/mirror_unmatched.spice")[0]
    with pytest.raises(MirrorError, match="MN2"):
        synth.synth_cell(cell, T, None)


def test_a_bad_mirror_pair_is_refused():
    with pytest.raises(MirrorError, match="want NET:PARTNER"):
        parse_pairs("Y-Y_N")

"""The cells of the library, DRC- and LVS-checked in every placement (Magic, KLayout, netgen)."""
from pathlib import Path

import pytest

from evlas import cdl, check, magic
from evlas.rules import template
from evlas.synth import synth_cell

pytestmark = pytest.mark.tools
T = template("d7t")
CELLS = Path(__file__).parent.parent / "cells"
ALL = sorted(p.stem for p in CELLS.glob("*.spice"))
assert len(ALL) == 24


@pytest.fixture(scope="module")
def checked(checked_library):
    return checked_library


@pytest.mark.parametrize("cell", ALL)
def test_magic_drc_full_is_clean_in_every_placement(checked, cell):
    r = checked[f"evlas__{cell}"]
    assert r.magic == {"tapwrap": 0, "tworow": 0, "array": 0}, r.rules


@pytest.mark.parametrize("cell", ALL)
def test_klayout_kit_deck_is_clean_in_every_placement(checked, cell):
    r = checked[f"evlas__{cell}"]
    assert r.klayout == {"tapwrap": 0, "tworow": 0, "array": 0}, r.rules


@pytest.mark.parametrize("cell", ALL)
def test_lvs_matches_the_hand_cdl(checked, cell):
    r = checked[f"evlas__{cell}"]
    assert r.lvs is not None and r.lvs.passed, r.lvs


def test_array_puts_every_cell_beside_every_cell():
    names = ["a", "b", "c"]
    seq = check.pair_sequence(names)
    pairs = set(zip(seq, seq[1:]))
    assert pairs == {(x, y) for x in names for y in names}
    rows = check.array_rows(seq, {"a": 1.38, "b": 2.76, "c": 4.6, check.TAP: 0.92}, 6.0)
    kept = set()
    for r in rows[0::2]:  # content rows
        assert r[0] == check.TAP and r[-1] == check.TAP
        kept |= set(zip(r[1:-1], r[2:-1]))
    assert kept == pairs


def test_array_support_rows_keep_the_tap_pitch():
    for sites in (3, 61, 62, 130, 200):
        row = check.support_row(sites)
        x, taps = 0, []
        for c in row:
            if c == check.TAP:
                taps.append(x)
            x += check.TAP_SITES if c == check.TAP else int(c[-1])
        assert x == sites and taps[0] == 0
        assert all(b - a <= check.MAX_TAP_PITCH_SITES for a, b in zip(taps, taps[1:]))
        assert sites - taps[-1] <= check.MAX_TAP_PITCH_SITES


def test_lvs_catches_a_wrong_width(tmp_path):
    """The LVS step fails when the layout and the CDL differ (a W changed in the CDL)."""
    from evlas import netgen
    from evlas.spice import subckt
    c = cdl.read_cell(CELLS / "inv_1.spice")
    synth_cell(c, T, tmp_path)
    sp = magic.extract(tmp_path, c.name, tmp_path / "x")
    wrong = subckt(c).replace("w=0.77", "w=0.7")
    (tmp_path / "ref.spice").write_text(wrong)
    res = netgen.lvs(sp, c.name, tmp_path / "ref.spice", c.name, tmp_path / "x")
    assert not res.passed and res.property_errors

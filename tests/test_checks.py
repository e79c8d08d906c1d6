"""The cells of the library, DRC- and LVS-checked in every placement (Magic, KLayout, netgen)."""
from pathlib import Path

import pytest

from evlas import check, netgen

pytestmark = pytest.mark.tools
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
    assert r.lvs is not None and r.lvs.passed, r.lvs and r.lvs.reason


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


def _complete(lvs_passed: bool = True) -> check.CellCheck:
    """A CellCheck with every result, all clean (LVS as given)."""
    terms = {"netgen": "", "ports": "", "devices": "" if lvs_passed else "a device 2 % wide"}
    lvs = check.Lvs("evlas__x", Path("x_lvs.spice"), Path("x_ref.spice"), terms,
                    netgen.LvsResult("evlas__x", True, False, Path("x.out"), "circuits match uniquely"))
    return check.CellCheck("evlas__x", dict.fromkeys(check.PLACEMENTS, 0), dict.fromkeys(check.PLACEMENTS, 0),
                           lvs=lvs)


def test_cell_check_with_every_result_clean_is_clean():
    assert _complete().clean


@pytest.mark.parametrize("tool", ["magic", "klayout"])
@pytest.mark.parametrize("place", check.PLACEMENTS)
def test_cell_check_is_not_clean_with_one_drc_error_in_one_placement(tool, place):
    r = _complete()
    getattr(r, tool)[place] = 1
    assert not r.clean


def test_cell_check_is_not_clean_when_lvs_failed():
    assert not _complete(lvs_passed=False).clean


@pytest.mark.parametrize("tool", ["magic", "klayout"])
@pytest.mark.parametrize("place", check.PLACEMENTS)
def test_cell_check_without_one_placement_result_is_an_error_naming_it(tool, place):
    r = _complete()
    del getattr(r, tool)[place]
    with pytest.raises(check.CheckError, match=f"evlas__x: no result of .*DRC of {place}"):
        r.clean


def test_cell_check_without_any_drc_result_is_an_error_naming_each():
    r = check.CellCheck("evlas__x", lvs=_complete().lvs)
    with pytest.raises(check.CheckError) as err:
        r.clean
    assert all(f"{tool} DRC of {p}" in str(err.value) for tool in ("Magic", "KLayout") for p in check.PLACEMENTS)


def test_cell_check_without_lvs_result_is_an_error_naming_it():
    r = _complete()
    r.lvs = None
    with pytest.raises(check.CheckError, match="no result of LVS"):
        r.clean


def test_cell_check_with_a_placement_it_does_not_know_is_an_error():
    r = _complete()
    r.magic["elsewhere"] = 0
    with pytest.raises(check.CheckError, match="unknown placement 'elsewhere'"):
        r.clean


def test_lvs_verdict_without_one_of_its_terms_is_an_error_naming_it():
    r = _complete()
    del r.lvs.terms["ports"]
    with pytest.raises(check.CheckError, match="no ports term"):
        r.clean


def test_lvs_verdict_of_a_cell_with_devices_needs_netgen_even_without_its_result():
    r = _complete()
    del r.lvs.terms["netgen"]
    r.lvs.netgen_result = None
    with pytest.raises(check.CheckError, match="no netgen term"):
        r.clean

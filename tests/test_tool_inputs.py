"""Missing, empty and garbled inputs of the Magic and KLayout gates: each is refused with an
error that names the file and what is wrong, never counted as 0 errors.

Every broken file is a damaged copy, in tmp_path, of a good one in tests/cases:
evlas_inv_1.mag (an inverter as `evlas synth` writes it) and evlas_bad_m1_drc.lyrdb.xml (the kit
deck's report on evlas_bad_m1, its categories cut to three).
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from evlas import block, klayout, lef, magfile, magic, tools

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
GOOD = "evlas_inv_1"
LYRDB = CASES / "evlas_bad_m1_drc.lyrdb.xml"   # *.lyrdb is ignored by git


def _good() -> str:
    return (CASES / f"{GOOD}.mag").read_text()


def _first_rect_cut(text: str) -> str:
    return text.replace("rect 71 47 123 155\n", "rect 71 47 123\n", 1)


def _cut(text: str) -> str:
    lines = text.splitlines(keepends=True)
    return "".join(lines[:len(lines) // 2])


# fault name -> (damage to the good .mag, what the strict reading says, what the deck says)
BROKEN = {
    "empty": (lambda t: "", "empty file", "is not a Magic file"),
    "of_another_technology": (lambda t: t.replace("tech sky130A", "tech nokit"),
                              "tech line names 'nokit'", 'tech line "tech nokit"'),
    "without_a_tech_line": (lambda t: t.replace("tech sky130A\n", ""),
                            "second line must be 'tech sky130A'", 'not "tech sky130A"'),
    "with_a_garbled_line": (lambda t: t.replace("<< pdiff >>\n", "<< pdiff >>\nfoo bar baz\n"),
                            "unknown line 'foo bar baz'", 'Expected "use" line but saw: foo bar baz'),
    "with_a_rect_of_three_numbers": (_first_rect_cut, "rect needs 4 integers", None),
    "with_an_unknown_section": (lambda t: t.replace("<< pdiff >>", "<< nolayer >>"),
                                "unknown layer 'nolayer'", 'Unrecognized layer (type) name "nolayer"'),
    "cut_before_its_end": (_cut, "truncated: no '<< end >>' line", "contained format error"),
    "without_geometry": (lambda t: "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< end >>\n",
                         "no geometry", "has no geometry"),
    "whose_subcell_mag_is_missing": (
        lambda t: ("magic\ntech sky130A\ntimestamp 0\nuse evlas_nochild  r0_c0\ntimestamp 0\n"
                   "transform 1 0 0 0 1 0\nbox -19 -24 157 262\n<< end >>\n"),
        "subcell evlas_nochild: no evlas_nochild.mag", "evlas_nochild.mag couldn't be read"),
}


def _broken(tmp_path: Path, fault: str, cell: str = "evlas_broken") -> Path:
    """A folder holding `cell`.mag, the good inverter damaged by `fault`."""
    d = tmp_path / "mag"
    d.mkdir(exist_ok=True)
    (d / f"{cell}.mag").write_text(BROKEN[fault][0](_good()))
    return d


def _names(exc: pytest.ExceptionInfo, path: Path, fault: str) -> None:
    text = str(exc.value)
    assert str(path) in text, text
    assert fault in text, text


# ---- the strict reading of .mag files, before Magic runs -----------------------------------

@pytest.mark.parametrize("fault", sorted(BROKEN))
def test_magic_drc_refuses_a_broken_mag_before_magic_runs(tmp_path, fault):
    d = _broken(tmp_path, fault)
    with pytest.raises(magic.MagicError) as exc:
        magic.drc(d, ["evlas_broken"], tmp_path / "work")
    _names(exc, (d / "evlas_broken.mag").resolve(), BROKEN[fault][1])
    assert not list((tmp_path / "work").rglob("*.log"))    # Magic never ran


def _lef(d, work):
    return lef.cell_macros(d, ["evlas_broken"], work)


def _block_gds(d, work, monkeypatch):
    cells = work / "cells"
    cells.mkdir(parents=True)
    (cells / "broken.spice").write_text("* the cell list of a library of one cell\n")
    (d / f"{block.PFX}broken.mag").write_text((d / "evlas_broken.mag").read_text())
    monkeypatch.setattr(block, "CELLS_DIR", cells)
    return block.write_cell_gds(d, work / "gds")


ENTRY_POINTS = {
    "drc": lambda d, w, mp: magic.drc(d, ["evlas_broken"], w),
    "build_array": lambda d, w, mp: magic.build_array(d, "arr", [["evlas_broken", "evlas_broken"]], w),
    "write_gds": lambda d, w, mp: magic.write_gds(d, "evlas_broken", w / "x.gds"),
    "extract": lambda d, w, mp: magic.extract(d, "evlas_broken", w),
    "lef": lambda d, w, mp: _lef(d, w),
    "block_cell_gds": _block_gds,
}


@pytest.mark.parametrize("entry", sorted(ENTRY_POINTS))
def test_every_magic_entry_point_refuses_an_empty_mag(tmp_path, monkeypatch, entry):
    d = _broken(tmp_path, "empty")
    with pytest.raises(magic.MagicError) as exc:
        ENTRY_POINTS[entry](d, tmp_path / "work", monkeypatch)
    assert "empty file" in str(exc.value) and str(d.resolve()) in str(exc.value)


def test_the_strict_reading_passes_the_good_mag_and_every_kit_cell():
    layers = magfile.tech_layers(tools.pdk_file("libs.tech", "magic", "sky130A.tech"))
    mag = magfile.read(CASES / f"{GOOD}.mag", layers)
    assert mag.tech == "sky130A" and mag.has_geometry and mag.labels == 8
    assert mag.fixed_bbox == (0, 0, 276, 476) and mag.um_per_unit * 276 == pytest.approx(1.38)
    kit = sorted((tools.pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "mag").glob("*.mag"))
    assert len(kit) > 400
    for f in kit:
        magfile.read(f, layers)


def test_the_strict_reading_refuses_a_mask_hint_that_is_not_groups_of_four(tmp_path):
    f = tmp_path / "x.mag"
    f.write_text(_good().replace("string MASKHINTS_NSDM 0 0 276 238", "string MASKHINTS_NSDM 0 0 276"))
    layers = magfile.tech_layers(tools.pdk_file("libs.tech", "magic", "sky130A.tech"))
    with pytest.raises(magfile.MagFileError, match=re.escape(f"{f}:") + ".*groups of four"):
        magfile.read(f, layers)


# ---- the decks' own checks after Magic has read the file -----------------------------------

@pytest.mark.tools
@pytest.mark.parametrize("fault", sorted(f for f in BROKEN if BROKEN[f][2]))
def test_the_magic_deck_refuses_a_broken_mag_that_magic_read(tmp_path, fault):
    """The session has no .mag folder, so nothing is read before Magic: the deck's evlas_load
    alone must refuse.  (A rect of three numbers is left out: Magic takes the next line's first
    number for the fourth and prints nothing; only the strict reading catches it.)"""
    d = _broken(tmp_path, fault)
    s = magic.Session(tmp_path / "run", "deck", ["drc.tcl"],
                      [("path", f"evlas_addpath {magic._word(str(d.resolve()))}"),
                       ("evlas_broken", "evlas_drc evlas_broken")])
    with pytest.raises(magic.MagicError) as exc:
        magic._run(s, 120)
    _names(exc, (d / "evlas_broken.mag").resolve(), BROKEN[fault][2])
    assert "EVLAS_DRC_COUNT" not in (tmp_path / "run" / "deck.log").read_text()


@pytest.mark.tools
def test_magic_drc_reads_the_good_mag(tmp_path):
    res = magic.drc(CASES, [GOOD], tmp_path)[GOOD]
    # alone, without taps: the well-tap and latch-up rules, nothing else
    assert res.count > 0 and all(("nwell.4" in r or "LU." in r) for r in res.rules), res.rules


# ---- the DRC result lines of a Magic session ------------------------------------------------

LOG = Path("/x/drc_0.log")


def test_magic_drc_result_reads_its_count_and_rules():
    out = "EVLAS_DRC_COUNT c 3\nEVLAS_DRC_RULE c 2 a rule (x.1)\nEVLAS_DRC_RULE c 1 b\nEVLAS_DRC_END c\n"
    res = magic._parse_drc(out, "c", LOG)
    assert res.count == 3 and res.rules == {"a rule (x.1)": 2, "b": 1}


@pytest.mark.parametrize("out, fault", [
    ("EVLAS_DRC_END c\n", "no DRC count line"),
    ("EVLAS_DRC_COUNT c three\nEVLAS_DRC_END c\n", "garbled DRC count"),
    ("EVLAS_DRC_COUNT c -1\nEVLAS_DRC_END c\n", "garbled DRC count"),
    ("EVLAS_DRC_COUNT c 1\nEVLAS_DRC_COUNT c 1\nEVLAS_DRC_END c\n", "garbled DRC count"),
    ("EVLAS_DRC_COUNT c 1\n", "no DRC end line"),
    ("EVLAS_DRC_COUNT c 1\nEVLAS_DRC_RULE c x y\nEVLAS_DRC_END c\n", "garbled DRC rule line"),
], ids=["no_count", "word_count", "negative_count", "two_counts", "no_end", "garbled_rule"])
def test_magic_drc_result_refuses_a_session_output_without_a_clean_count(out, fault):
    with pytest.raises(magic.MagicError, match=fault) as exc:
        magic._parse_drc(out, "c", LOG)
    assert str(LOG) in str(exc.value)


# ---- KLayout: the GDS it is given and the report it writes ----------------------------------

@pytest.fixture(scope="module")
def bad_m1_gds(tmp_path_factory) -> Path:
    return magic.write_gds(CASES, "evlas_bad_m1", tmp_path_factory.mktemp("gds") / "bad_m1.gds")


@pytest.mark.tools
def test_klayout_refuses_a_missing_gds(tmp_path):
    with pytest.raises(klayout.KlayoutError, match=re.escape(f"GDS not found: {tmp_path / 'no.gds'}")):
        klayout.drc(tmp_path / "no.gds", "evlas_bad_m1", tmp_path)


@pytest.mark.tools
def test_klayout_refuses_an_empty_gds(tmp_path):
    (tmp_path / "e.gds").write_bytes(b"")
    with pytest.raises(klayout.KlayoutError, match=re.escape(f"GDS {tmp_path / 'e.gds'} is empty")):
        klayout.drc(tmp_path / "e.gds", "evlas_bad_m1", tmp_path)


@pytest.mark.tools
@pytest.mark.parametrize("damage, fault", [
    (lambda b: b[:100], "cut short"),
    (lambda b: b"not a gds file at all\n" * 4, "garbled or cut record"),
    (lambda b: b[:4] + b"\x00" * 4 + b[8:], "garbled or cut record"),
    (lambda b: b[:-4], "no ENDLIB"),
], ids=["cut", "text", "zero_length_record", "no_endlib"])
def test_klayout_refuses_a_garbled_gds(bad_m1_gds, tmp_path, damage, fault):
    g = tmp_path / "g.gds"
    g.write_bytes(damage(bad_m1_gds.read_bytes()))
    with pytest.raises(klayout.KlayoutError, match=re.escape(str(g)) + ".*" + fault):
        klayout.drc(g, "evlas_bad_m1", tmp_path)
    assert not list(tmp_path.glob("*.log"))     # KLayout never ran


@pytest.mark.tools
def test_klayout_refuses_a_gds_without_the_top_cell(bad_m1_gds, tmp_path):
    """The kit deck itself stops on a top cell it cannot find; the GDS is refused before."""
    with pytest.raises(klayout.KlayoutError,
                       match=re.escape(f"GDS {bad_m1_gds} has no cell nosuch (cells: evlas_bad_m1)")):
        klayout.drc(bad_m1_gds, "nosuch", tmp_path)


def test_klayout_report_reads_the_good_lyrdb():
    assert klayout.count_lyrdb(LYRDB, "evlas_bad_m1") == {"m1.2": 1}


def test_klayout_report_refuses_a_missing_report(tmp_path):
    with pytest.raises(klayout.KlayoutError, match=re.escape(f"DRC report not found: {tmp_path / 'r.lyrdb'}")):
        klayout.count_lyrdb(tmp_path / "r.lyrdb", "evlas_bad_m1")


LYRDB_DAMAGE = {
    "empty": (lambda t: "", "is empty"),
    "garbled": (lambda t: t[:len(t) // 2], "cannot read DRC report"),
    "not_a_report": (lambda t: t.replace("report-database>", "other>"), "is not a KLayout report"),
    "without_its_top_cell": (lambda t: re.sub(r" <top-cell>.*</top-cell>\n", "", t), "has no <top-cell>"),
    "of_another_top_cell": (lambda t: t.replace("<top-cell>evlas_bad_m1", "<top-cell>other"),
                            "is of top cell 'other', not 'evlas_bad_m1'"),
    "without_items": (lambda t: re.sub(r" <items>.*</items>\n", "", t, flags=re.S), "has no <items>"),
    "without_categories": (lambda t: re.sub(r" <categories>.*?\n </categories>\n", "", t, count=1, flags=re.S),
                           "has no <categories>"),
    "with_an_item_of_an_undeclared_category": (lambda t: t.replace("'m1.2'</category>", "'m9.9'</category>"),
                                               "item 1 has no declared category"),
    "with_an_item_of_an_undeclared_cell": (lambda t: t.replace("<cell>evlas_bad_m1</cell>", "<cell>x</cell>"),
                                           "item 1 has no declared cell"),
}


@pytest.mark.parametrize("damage", sorted(LYRDB_DAMAGE))
def test_klayout_report_refuses_a_broken_lyrdb(tmp_path, damage):
    r = tmp_path / "r.lyrdb"
    r.write_text(LYRDB_DAMAGE[damage][0](LYRDB.read_text()))
    with pytest.raises(klayout.KlayoutError) as exc:
        klayout.count_lyrdb(r, "evlas_bad_m1")
    _names(exc, r, LYRDB_DAMAGE[damage][1])


def test_evlas_check_names_an_empty_mag_and_what_is_wrong(tmp_path, capsys):
    """`evlas check` stops on an unreadable .mag naming the file, before any tool runs (not later
    on a missing FIXED_BBOX)."""
    from evlas import cli
    mag = tmp_path / "mag"
    mag.mkdir()
    shutil.copy(CASES / "evlas_inv_1.mag", mag / "evlas__inv_1.mag")
    (mag / "evlas__tap_2.mag").write_text("")
    with pytest.raises(SystemExit) as exc:
        cli.main(["check", str(ROOT / "cells" / "inv_1.spice"), "--mag", str(mag), "--work", str(tmp_path / "w")])
    assert "evlas__tap_2.mag" in str(exc.value) and "FIXED_BBOX" not in str(exc.value), exc.value
    assert "empty" in str(exc.value), exc.value

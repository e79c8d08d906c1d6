"""Synthesis results that need no external tool: widths, pins, the .mag file."""
from pathlib import Path

import pytest

from evlas import cdl
from evlas.rules import Rules, template
from evlas.synth import synth_cell

T = template("d7t")
CELLS = Path(__file__).parent.parent / "cells"
CORE = ["inv_1", "inv_2", "buf_2", "buf_4", "tie", "tap_2", "fill_1", "fill_2", "fill_4", "decap_3"]


@pytest.fixture(scope="module")
def results():
    return {c: synth_cell(cdl.read_cell(CELLS / f"{c}.spice"), T, None) for c in CORE}


def test_widths_in_sites(results):
    assert {c: r.sites for c, r in results.items()} == {
        "inv_1": 3, "inv_2": 3, "buf_2": 4, "buf_4": 6, "tie": 3, "tap_2": 2,
        "fill_1": 1, "fill_2": 2, "fill_4": 4, "decap_3": 3}


def test_cell_width_is_whole_sites_and_height_is_seven_tracks(results):
    for r in results.values():
        assert round(r.width_um / T.site, 6) == r.sites
    assert T.height == pytest.approx(7 * T.track_pitch)


def test_only_li1_and_met1_are_routed(results):
    for r in results.values():
        assert "locali" in {w.layer for w in r.routed.wires}   # every cell routes its rails' li1 at least
        assert {w.layer for w in r.routed.wires} <= {"locali", "metal1", "viali"}


def test_met1_rails_are_048_wide_centred_on_the_edges(results):
    H = Rules.du(T.height)
    for r in results.values():
        rails = [w for w in r.routed.wires if w.layer == "metal1" and w.net in ("VGND", "VPWR") and w.x0 == 0
                 and w.x1 == r.routed.placed.width]
        assert sorted((w.y0, w.y1) for w in rails) == [(-48, 48), (H - 48, H + 48)]


def test_every_signal_pin_has_li1_across_a_site_grid_track(results):
    from evlas.magwrite import pins
    site, off, h = Rules.du(T.site), Rules.du(T.site / 2), Rules.du(T.rules.li_width / 2)
    for name, r in results.items():
        pl = r.routed.placed
        shapes = pins(r.routed)
        tracks = [off + k * site for k in range(pl.width // site)]
        for pin in pl.cell.pins:
            if pin in ("VPWR", "VGND", "VPB", "VNB"):
                continue
            li = [s for s in shapes[pin] if s.layer == "locali"]
            assert any(_spans(li, x - h, x + h) for x in tracks), (name, pin)


def _spans(rects, x0, x1):
    """Does the union of rects cover [x0, x1] along some horizontal line?"""
    for y in {r.y0 for r in rects} | {r.y1 - 1 for r in rects}:
        cut = sorted((r.x0, r.x1) for r in rects if r.y0 <= y < r.y1)
        reach = x0
        for a, b in cut:
            if a <= reach:
                reach = max(reach, b)
        if reach >= x1:
            return True
    return False


def test_mag_has_ports_in_cdl_order_and_fixed_bbox(tmp_path):
    c = cdl.read_cell(CELLS / "buf_2.spice")
    r = synth_cell(c, T, tmp_path)
    text = r.mag.read_text()
    assert f"string FIXED_BBOX 0 0 {Rules.du(r.width_um)} {Rules.du(T.height)}" in text
    ports = {}
    lines = text.splitlines()
    for a, b in zip(lines, lines[1:]):
        if a.startswith("flabel") and b.startswith("port"):
            ports[a.split()[-1]] = (int(b.split()[1]), b.split()[3])
    assert {p: n for p, (n, _) in ports.items()} == {p: i for i, p in enumerate(c.pins, 1)}
    assert ports["VPWR"][1] == "power" and ports["VGND"][1] == "ground"
    assert ports["VPB"][1] == "power" and ports["VNB"][1] == "ground"
    assert ports["A"][1] == "signal"
    assert "<< scnmos >>" in text and "<< scpmos >>" in text


def test_bad_cdl_writes_nothing(tmp_path):
    from evlas.cli import main
    out = tmp_path / "mag"
    rc = main(["synth", str(Path(__file__).parent / "cases" / "bad_missing_w.spice"), "-o", str(out)])
    assert rc == 2
    assert not out.exists() or not any(out.iterdir())


def test_unknown_template_is_a_clear_error(capsys):
    from evlas.cli import main
    rc = main(["--template", "d9t", "synth", str(CELLS / "inv_1.spice"), "-o", "/tmp/unused"])
    assert rc == 2
    assert "unknown template 'd9t'" in capsys.readouterr().err


def test_a_cell_with_its_own_taps_has_a_well_tap_at_each_end_and_no_well_pins(tmp_path):
    """taps=ends (evlas/taps.py): the cell is its core between two taps of the tap cell's
    geometry, 2 sites each, and its wells carry no VNB/VPB label."""
    from evlas import taps
    plain = synth_cell(cdl.read_cell(CELLS / "inv_1.spice"), T, None)
    r = synth_cell(cdl.read_cell(Path(__file__).parent / "cases" / "inv_own_taps.spice"), T, tmp_path)
    assert r.sites == plain.sites + 2 * taps.SITES
    site = Rules.du(T.site)
    W = r.routed.placed.width
    for layer, net in (("psubdiff", "VGND"), ("nsubdiff", "VPWR")):
        xs = sorted((s.x0 + s.x1) // 2 for s in r.routed.shapes if s.layer == layer)
        assert xs == [taps.SITES * site // 2, W - taps.SITES * site // 2], layer
        assert all(s.net == net for s in r.routed.shapes if s.layer == layer)
    labels = [ln.split()[-1] for ln in r.mag.read_text().splitlines() if ln.startswith("flabel")]
    assert "VNB" not in labels and "VPB" not in labels and {"A", "Y", "VGND", "VPWR"} <= set(labels)

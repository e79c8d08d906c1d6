"""Tests of the external-tool drivers against the kit's own sky130_fd_sc_hd cells."""
from __future__ import annotations

import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from evlas import klayout, magic, netgen, tools

INV = "sky130_fd_sc_hd__inv_1"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
CASES = Path(__file__).parent / "cases"


def _kit(*parts: str) -> Path:
    return tools.pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / Path(*parts)


@pytest.fixture(scope="session")
def kit_mag() -> Path:
    return _kit("mag")


@pytest.fixture(scope="session")
def kit_spice() -> Path:
    return _kit("spice", "sky130_fd_sc_hd.spice")


@pytest.fixture(scope="session")
def tapwrap(tmp_path_factory, kit_mag) -> Path:
    """tap | inv_1 | tap built once per session; returns the .mag path."""
    work = tmp_path_factory.mktemp("array")
    return magic.build_array(kit_mag, "inv_1_tapwrap", [[TAP, INV, TAP]], work)


@pytest.fixture(scope="session")
def inv_lvs_spice(tmp_path_factory, kit_mag) -> Path:
    return magic.extract(kit_mag, INV, tmp_path_factory.mktemp("extract"))


def test_require_missing_tool(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(tools.ToolMissing) as info:
        tools.require("magic")
    assert "magic not found on PATH" in str(info.value)
    assert "apt-get install magic" in str(info.value)


def test_pdk_root_missing(monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()   # a made-up kit, not sky130A
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tools.PdkMissing, match="sky130A"):
        tools.pdk_root()


def test_scratch_dir_refuses_kit():
    with pytest.raises(ValueError, match="inside the PDK"):
        tools.scratch_dir(_kit("mag"))


def test_run_logs_and_fails(tmp_path):
    log = tmp_path / "x.log"
    assert "hello" in tools.run(["sh", "-c", "echo hello"], tmp_path, log, 10)
    assert "hello" in log.read_text()
    with pytest.raises(tools.ToolError, match="status 3"):
        tools.run(["sh", "-c", "echo oops; exit 3"], tmp_path, log, 10)


@pytest.mark.tools
def test_magic_drc_lone_cell_and_array(kit_mag, tapwrap, tmp_path):
    res = magic.drc(kit_mag, [INV], tmp_path / "lone")[INV]
    assert res.count > 0
    assert any("nwell.4" in r for r in res.rules)
    assert any("LU.2" in r for r in res.rules) and any("LU.3" in r for r in res.rules)
    wrap = magic.drc(tapwrap.parent, [tapwrap.stem], tmp_path / "wrap")[tapwrap.stem]
    assert wrap.count == 0 and wrap.rules == {}


@pytest.mark.tools
def test_magic_drc_several_cells_one_call(kit_mag, tmp_path):
    cells = [INV, TAP, "sky130_fd_sc_hd__fa_1"]
    res = magic.drc(kit_mag, cells, tmp_path, jobs=2)
    assert list(res) == cells
    assert res[INV].count == 3 and res["sky130_fd_sc_hd__fa_1"].count == 19


@pytest.mark.tools
def test_magic_drc_catches_spacing(tmp_path):
    res = magic.drc(CASES, ["evlas_bad_m1"], tmp_path)["evlas_bad_m1"]
    assert res.count > 0 and any("(met1.2)" in r for r in res.rules)


@pytest.mark.tools
def test_magic_missing_cell_is_an_error(kit_mag, tmp_path):
    with pytest.raises(magic.MagicError, match="no_such_cell"):
        magic.drc(kit_mag, ["no_such_cell"], tmp_path)


@pytest.mark.tools
def test_parallel_magic_drc_runs_each_worker_in_its_own_folder(tmp_path):
    cells = ["evlas_bad_m1", "evlas_inv_1"]
    res = magic.drc(CASES, cells, tmp_path, jobs=2)
    assert list(res) == cells
    runs = sorted((tmp_path / "run").iterdir())
    assert [r.name for r in runs] == ["drc_0", "drc_1"]
    for run, cell in zip(runs, cells):     # one cell each: chunk i holds cells[i::2]
        assert sorted(f.name for f in run.iterdir()) == [f"{run.name}.log", f"{run.name}.tcl"]
        script = (run / f"{run.name}.tcl").read_text()
        assert [c for c in cells if f"evlas_drc {c}" in script] == [cell]
    assert sorted(f.name for f in tmp_path.iterdir()) == ["run"]   # nothing in the shared folder


@pytest.mark.tools
def test_parallel_array_builds_run_in_their_own_folders_and_leave_the_mag_in_workdir(tmp_path):
    """As evlas/check.py does: the cells and the arrays in one folder, built from a pool."""
    shutil.copy(CASES / "evlas_inv_1.mag", tmp_path)
    rows = {"one_row": [["evlas_inv_1", "evlas_inv_1"]], "two_rows": [["evlas_inv_1"], ["evlas_inv_1"]]}
    with ThreadPoolExecutor(2) as pool:
        made = list(pool.map(lambda kv: magic.build_array(tmp_path, kv[0], kv[1], tmp_path), rows.items()))
    assert made == [tmp_path / "one_row.mag", tmp_path / "two_rows.mag"]
    for name in rows:
        run = tmp_path / "run" / f"array_{name}"
        assert sorted(f.name for f in run.iterdir()) == [f"array_{name}.log", f"array_{name}.tcl"]
    res = magic.drc(tmp_path, list(rows), tmp_path / "drc", jobs=2)   # the moved .mag files read back
    assert set(res) == set(rows)


@pytest.mark.tools
def test_build_array_two_rows(kit_mag, tmp_path):
    mag = magic.build_array(kit_mag, "two_rows", [[TAP, INV, TAP], [TAP, INV, INV, TAP]], tmp_path)
    text = mag.read_text()
    assert "transform 1 0 0 0 -1" in text          # row 1 is mirrored
    assert magic.drc(tmp_path, ["two_rows"], tmp_path / "drc")["two_rows"].count == 0


@pytest.mark.tools
def test_array_fixed_bbox_survives_reload(tapwrap, tmp_path):
    nest = magic.build_array(tapwrap.parent, "nest", [[tapwrap.stem, tapwrap.stem]], tmp_path)
    text = nest.read_text()
    # each tapwrap is 0.46 + 1.38 + 0.46 = 2.30 um wide: the second one starts there
    offset = 460 if "magscale 1 2" in text else 230   # file units: 5 nm or lambda (10 nm)
    assert f"transform 1 0 {offset} 0 1 0" in text
    assert magic.drc(tmp_path, ["nest"], tmp_path / "drc")["nest"].count == 0


@pytest.mark.tools
def test_extract_lvs_and_pex(kit_mag, inv_lvs_spice, tmp_path):
    text = inv_lvs_spice.read_text()
    assert f".subckt {INV} A VGND VNB VPB VPWR Y" in text
    assert "sky130_fd_pr__pfet_01v8_hvt" in text and "w=1 " in text
    pex = magic.extract(kit_mag, INV, tmp_path, pex=True)
    assert pex.name == f"{INV}_pex.spice"
    body = pex.read_text().splitlines()
    assert any(ln.startswith("R") for ln in body) and any(ln.startswith("C") for ln in body)
    assert not list(kit_mag.glob("*.ext"))       # nothing written into the kit


@pytest.mark.tools
def test_lvs_passes_against_kit(inv_lvs_spice, kit_spice, tmp_path):
    res = netgen.lvs(inv_lvs_spice, INV, kit_spice, INV, tmp_path)
    assert res.passed, res.reason
    assert res.match and not res.property_errors and res.report.is_file()


@pytest.mark.tools
def test_lvs_fails_on_wrong_width(inv_lvs_spice, tmp_path):
    wrong = CASES / f"{INV}_wrong_w.spice"
    res = netgen.lvs(inv_lvs_spice, INV, wrong, INV, tmp_path)
    assert not res.passed
    assert res.property_errors and "property" in res.reason


def test_lvs_takes_its_verdict_from_the_top_cells_final_result(tmp_path):
    top = {"name": ["a", "a"], "devices": [2, 2], "nets": [4, 4], "badnets": [], "badelements": [],
           "pins": [["A", "Y"], ["Y", "A"]]}
    good = "Subcircuit x: Circuits match uniquely.\nFinal result: Circuits match uniquely.\n"
    assert netgen._decide("a", good, top, tmp_path / "r").passed
    # a subcircuit's match line is not the top cells' verdict
    bad = "Subcircuit x: Circuits match uniquely.\nFinal result: Netlists do not match.\n"
    assert not netgen._decide("a", bad.replace("Netlists do not match", "Top cells differ"), top, tmp_path / "r").passed
    assert not netgen._decide("a", "Circuits match uniquely.\n", top, tmp_path / "r").passed
    (tmp_path / "r.json").write_text('[{"pins": []}, {"name": ["b", "b"], "pins": []}]')
    with pytest.raises(netgen.NetgenError, match="compares"):
        netgen._read_json(tmp_path / "r.json", ("a", "a"))


@pytest.mark.tools
def test_klayout_drc_of_magic_gds(tapwrap, tmp_path):
    gds = magic.write_gds(tapwrap.parent, tapwrap.stem, tmp_path / "wrap.gds")
    res = klayout.drc(gds, tapwrap.stem, tmp_path)
    assert res.count == 0, res.rules


@pytest.mark.tools
def test_klayout_drc_catches_a_front_end_spacing_just_below_its_rule(tmp_path):
    """poly.2 (0.21 um): two poly lines 0.20 um apart fail, the same 0.21 um apart pass."""
    gds = magic.write_gds(CASES, "evlas_bad_poly", tmp_path / "bad.gds")
    assert klayout.drc(gds, "evlas_bad_poly", tmp_path / "bad").rules == {"poly.2": 1}
    (tmp_path / "evlas_ok_poly.mag").write_text(
        (CASES / "evlas_bad_poly.mag").read_text().replace("rect 70 0 100 400", "rect 72 0 102 400"))
    gds = magic.write_gds(tmp_path, "evlas_ok_poly", tmp_path / "ok.gds")
    assert klayout.drc(gds, "evlas_ok_poly", tmp_path / "ok").count == 0


@pytest.mark.tools
def test_klayout_drc_catches_spacing(tmp_path):
    gds = magic.write_gds(CASES, "evlas_bad_m1", tmp_path / "bad.gds")
    res = klayout.drc(gds, "evlas_bad_m1", tmp_path)
    assert res.count > 0 and "m1.2" in res.rules

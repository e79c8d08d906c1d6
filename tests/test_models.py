"""The FET-only model library (evlas/models.py): written at run time from the kit's combined
library under $PDK_ROOT, it keeps the FET parameters and models of each section evlas loads,
stops on a missing kit file, and gives the same drain currents and the same mismatch draws as
the kit's combined library (ngspice, one thread a run)."""
from __future__ import annotations

import re
import string
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from evlas import models, sim, tools

CASES = Path(__file__).parent / "cases"
SPICEINIT = Path(__file__).parent.parent / "evlas" / "benches" / "spiceinit"
COMBINED = "libs.tech/combined"
NFET, SPECIAL_NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__pfet_01v8"
# (model, W um, L um): special_nfet_01v8 is the standard-cell nfet narrower than 0.42 um
DEVICES = ((NFET, 0.42, 0.15), (NFET, 1.0, 0.15), (SPECIAL_NFET, 0.36, 0.15), (PFET, 1.0, 0.15),
           (PFET, 0.42, 0.15))
# (|Vgs|, |Vds|) as fractions of VDD: saturation, half bias, linear, near threshold
BIASES = ((1.0, 1.0), (0.5, 0.5), (1.0, 0.05), (0.25, 1.0))
SEED = 17


def _kit_copy(tmp_path: Path, omit: str | None = None, lib_text: str | None = None) -> Path:
    """A PDK root in tmp_path that mirrors $PDK_ROOT's sky130A by symbolic links, without the
    file `omit` (relative to sky130A), with `lib_text` as its combined sky130.lib.spice."""
    src = tools.pdk_root() / "sky130A"
    root = tmp_path / "pdk"
    lib = Path(COMBINED) / "sky130.lib.spice"
    cut = {Path(omit)} if omit else set()
    if lib_text is not None:
        cut.add(lib)

    def mirror(rel: Path) -> None:
        dst = root / "sky130A" / rel
        if rel in cut:
            return
        if not any(rel in c.parents for c in cut):
            dst.parent.mkdir(parents=True, exist_ok=True)
            dst.symlink_to(src / rel)
            return
        dst.mkdir(parents=True, exist_ok=True)
        for child in sorted((src / rel).iterdir()):
            mirror(rel / child.name)

    for child in sorted(src.iterdir()):
        mirror(Path(child.name))
    if lib_text is not None:
        (root / "sky130A" / lib).write_text(lib_text)
    return root


def _kit_lib_text() -> str:
    return models.kit_library().read_text()


# --- what the library holds (no simulator) --------------------------------------------------

def test_fet_only_library_has_each_section_evlas_loads():
    text = models.library_text()
    for name in models.SECTIONS:
        assert re.search(rf"^\.lib {name}$.*?^\.endl {name}$", text, re.M | re.S), name
    assert {c.section for c in sim.CORNERS.values()} <= set(models.SECTIONS)


def test_fet_only_library_keeps_the_sections_params():
    assert ".param MC_MM_SWITCH=0" in models.section("tt").params
    assert ".param MC_MM_SWITCH=1" in models.section("tt_mm").params
    assert ".param MC_MM_SWITCH=1" in models.section("ss_mm").params
    assert ".param MC_PR_SWITCH=0" in models.section("ss_mm").params


def test_fet_only_library_includes_the_fet_parameters_and_models_of_the_corner():
    for name, corner in (("tt", "tt"), ("ss", "ss"), ("ff", "ff"), ("tt_mm", "tt"), ("ss_mm", "ss")):
        names = [p.name for p in models.section(name).includes]
        assert names[:5] == [f"parameters_fet_{corner}.spice", "parameters_res_nom.spice",
                             "parameters_cap_nom.spice", "models_global.spice", "models_fet.spice"], name
        assert names[5:] == [f"{SPECIAL_NFET}__{corner}.pm3.spice", f"{SPECIAL_NFET}__mismatch.corner.spice"], name


def test_fet_only_library_leaves_out_the_other_devices_and_the_legacy_files():
    text = models.library_text()
    for gone in ("models_bjt", "models_diodes", "models_resistors", "models_capacitors", "rescap/",
                 "specialized_cells", "/corners/", "special_pfet_01v8_hvt"):
        assert gone not in text, gone


def test_fet_only_library_names_absolute_kit_files():
    root = tools.pdk_root()
    for name in models.SECTIONS:
        for p in models.section(name).includes:
            assert p.is_absolute() and root in p.parents and p.is_file(), p


def test_fet_only_library_follows_the_kits_section(tmp_path, monkeypatch):
    # the kit's tt section edited in a copy: the library reads it, it holds no list of its own
    text = _kit_lib_text()
    tt = text.index(".lib tt\n")
    edited = text[:tt] + text[tt:].replace("parameters_fet_tt.spice", "parameters_fet_sf.spice", 1)
    monkeypatch.setenv("PDK_ROOT", str(_kit_copy(tmp_path, lib_text=edited)))
    assert models.section("tt").includes[0].name == "parameters_fet_sf.spice"
    assert models.section("tt_mm").includes[0].name == "parameters_fet_tt.spice"


@pytest.mark.parametrize("missing", [
    f"{COMBINED}/sky130.lib.spice",
    f"{COMBINED}/continuous/models_fet.spice",
    f"{COMBINED}/continuous/parameters_fet_ss.spice",
    f"{COMBINED}/corners/tt.spice",
    f"libs.ref/sky130_fd_pr/spice/{SPECIAL_NFET}__tt.pm3.spice",
])
def test_models_block_stops_on_a_missing_kit_file_naming_it(tmp_path, monkeypatch, missing):
    root = _kit_copy(tmp_path, omit=missing)
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(tools.PdkMissing, match=re.escape(str(root / "sky130A" / missing))):
        sim.models_block(tmp_path, sim.CORNERS["tt"])
    assert not (tmp_path / models.FILE_NAME).exists()


def test_models_block_stops_on_a_made_up_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(tools.PdkMissing, match=re.escape(str(tmp_path / "nokit" / "sky130A"))):
        sim.models_block(tmp_path, sim.CORNERS["tt"])


def test_fet_only_library_stops_on_an_include_it_does_not_know(tmp_path, monkeypatch):
    text = _kit_lib_text().replace("continuous/models_bjt.spice", "continuous/models_new.spice")
    monkeypatch.setenv("PDK_ROOT", str(_kit_copy(tmp_path, lib_text=text)))
    with pytest.raises(models.ModelsError, match="include continuous/models_new.spice"):
        models.library_text()


def test_fet_only_library_stops_when_the_kit_lacks_a_section(tmp_path, monkeypatch):
    text = _kit_lib_text().replace(".lib ss_mm\n", ".lib ss_xx\n").replace(".endl ss_mm\n", ".endl ss_xx\n")
    monkeypatch.setenv("PDK_ROOT", str(_kit_copy(tmp_path, lib_text=text)))
    with pytest.raises(models.ModelsError, match="no section 'ss_mm'"):
        models.library_text()


def test_fet_only_library_stops_when_no_file_defines_a_device_evlas_uses(tmp_path, monkeypatch):
    # the corner files' includes cut: nothing defines special_nfet_01v8
    text = _kit_lib_text().replace(".include corners/tt.spice\n", "")
    monkeypatch.setenv("PDK_ROOT", str(_kit_copy(tmp_path, lib_text=text)))
    with pytest.raises(models.ModelsError, match=f"section tt: no model of {SPECIAL_NFET}"):
        models.section("tt")


def test_models_block_refuses_a_corner_whose_section_the_library_lacks(tmp_path):
    with pytest.raises(ValueError, match="no model section 'sf'"):
        sim.models_block(tmp_path, sim.Corner("sf", "sf", 1.8, 25.0))


# --- the same currents and draws as the kit's combined library (ngspice) ---------------------

def _instances(vdd: float, biases, copies: int = 1) -> tuple[list[str], list[str]]:
    lines, currents = [], []
    for model, w, l in DEVICES:
        for vgs, vds in biases:
            for _ in range(copies):
                k = len(currents)
                if model == PFET:   # source and bulk at VDD
                    vg, vd, s, b = vdd * (1 - vgs), vdd * (1 - vds), "vdd", "vdd"
                else:
                    vg, vd, s, b = vdd * vgs, vdd * vds, "0", "0"
                lines += [f"X{k} d{k} g{k} {s} {b} {model} W={w:g} L={l:g}",
                          f"VG{k} g{k} 0 {vg:g}", f"VD{k} d{k} 0 {vd:g}"]
                currents.append(f"i(vd{k})")
    return lines, currents


def _work(path: Path) -> Path:
    path.mkdir(parents=True, exist_ok=True)
    return path


def _drain_currents(work: Path, models_text: str, c: sim.Corner, seed: int, biases, copies: int = 1) -> list[float]:
    """Drain current of each instance (A), in instance order."""
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT.read_text())
    lines, currents = _instances(c.vdd, biases, copies)
    bench = string.Template((CASES / "models_drain_bench.spice").read_text()).substitute(
        seed=seed, models=models_text, temp=f"{c.temp:g}", vdd=f"{c.vdd:g}",
        devices="\n".join(lines), currents=" ".join(currents))
    (work / "bench.spice").write_text(bench)
    out = subprocess.run([str(tools.require("ngspice")), "-b", "bench.spice"], cwd=work,
                         capture_output=True, text=True, timeout=300).stdout
    got = dict(re.findall(r"^(i\(vd\d+\)) = ([-+0-9.eE]+)$", out, re.M))
    assert sorted(got) == sorted(currents), out[-3000:]
    return [float(got[i]) for i in currents]


def _combined(c: sim.Corner) -> str:
    return f".lib {models.kit_library()} {c.section}"


def _same(a: list[float], b: list[float]) -> None:
    assert len(a) == len(b)
    for k, (x, y) in enumerate(zip(a, b)):
        assert abs(x - y) <= 1e-6 * max(abs(x), abs(y)), f"instance {k}: {x:.9e} A != {y:.9e} A"


@pytest.mark.sim
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_fet_only_library_gives_the_combined_librarys_drain_currents(tmp_path, corner):
    c = sim.CORNERS[corner]
    mine = _drain_currents(tmp_path / "fet_only", sim.models_block(_work(tmp_path / "fet_only"), c), c, SEED, BIASES)
    kit = _drain_currents(tmp_path / "combined", _combined(c), c, SEED, BIASES)
    assert all(abs(i) > 1e-12 for i in mine), mine
    _same(mine, kit)


MM_COPIES = 4   # instances of each device at one bias: their draws must differ


@pytest.mark.sim
@pytest.mark.parametrize("section", ["tt_mm", "ss_mm"])
def test_fet_only_library_gives_the_combined_librarys_mismatch_draws_for_a_seed(tmp_path, section):
    c = replace(sim.CORNERS[section.removesuffix("_mm")], name=section, section=section)
    mine = _drain_currents(tmp_path / "fet_only", sim.models_block(_work(tmp_path / "fet_only"), c), c, SEED,
                           BIASES[:1], MM_COPIES)
    kit = _drain_currents(tmp_path / "combined", _combined(c), c, SEED, BIASES[:1], MM_COPIES)
    _same(mine, kit)


@pytest.mark.sim
def test_mismatch_draws_differ_between_instances_and_between_seeds(tmp_path):
    c = replace(sim.CORNERS["tt"], name="tt_mm", section="tt_mm")
    block = sim.models_block(tmp_path, c)
    one = _drain_currents(tmp_path / "seed_a", block, c, SEED, BIASES[:1], MM_COPIES)
    two = _drain_currents(tmp_path / "seed_b", block, c, SEED + 1, BIASES[:1], MM_COPIES)
    again = _drain_currents(tmp_path / "seed_a_again", block, c, SEED, BIASES[:1], MM_COPIES)
    assert one == again
    nominal = _drain_currents(tmp_path / "tt", sim.models_block(tmp_path, sim.CORNERS["tt"]), c, SEED,
                              BIASES[:1], MM_COPIES)
    for d in range(len(DEVICES)):
        copies = slice(d * MM_COPIES, (d + 1) * MM_COPIES)
        assert len(set(one[copies])) == MM_COPIES, (DEVICES[d], one[copies])   # instance to instance
        assert len(set(nominal[copies])) == 1, (DEVICES[d], nominal[copies])   # none without mismatch
        for x, y in zip(one[copies], two[copies]):
            assert abs(x - y) > 1e-4 * abs(x), (DEVICES[d], x, y)               # seed to seed

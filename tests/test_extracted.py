"""The HTBL and DCVS cells after layout: Magic's extraction with parasitics (extresist),
simulated at tt and ss over every input vector, and the threshold gates' margins at ss.

The same benches as tests/test_sim.py (pre-layout), on the <cell>_pex.spice that Magic
extracts from the synthesised layout, so that a layout fault and a schematic fault can
be told apart: a cell that passes there and fails here is wrong in its layout.
"""
from __future__ import annotations

import itertools
import re
import string
import subprocess
from pathlib import Path

import pytest

from evlas import cdl, char, magic, sim, tools

pytestmark = [pytest.mark.tools, pytest.mark.sim]
TH = [f"htbl_th{t}" for t in range(1, 8)]
STAGE2 = ["htbl_y0", "htbl_y1", "htbl_y2"]
DCVS = ["dcvs_and2", "dcvs_xor2", "dcvs_xor3", "dcvs_maj3"]


@pytest.fixture(scope="session")
def pex(library, tmp_path_factory):
    """{cell: its extracted netlist with R and C}, extracted on demand and kept."""
    mag, _ = library
    work = tmp_path_factory.mktemp("pex")
    cache: dict[str, object] = {}

    def get(cell: str):
        if cell not in cache:
            cache[cell] = magic.extract(mag, f"evlas__{cell}", work / cell, pex=True)
        return cache[cell]
    return get


def test_extraction_has_parasitic_resistors_and_capacitors(pex):
    text = pex("htbl_th4").read_text()
    assert any(ln.startswith("R") for ln in text.splitlines())
    assert any(ln.startswith("C") for ln in text.splitlines())


# Known faults of the synthesised layouts, measured on the extraction (issue 3 stays open
# until they are fixed).  strict: a case that starts to pass fails, so that its entry goes.
# htbl_th1..7 decide every vector right at tt and ss; th1..6 pass the margin test.
KNOWN_LAYOUT_FAULTS = {
    ("htbl_th7", "margin"): "s = 7 decides as 6 when the seven inputs rise 150 ps before CLK (dV = -0.044 V "
                            "at 200 ps; s = 6: -0.054 V): ND's met1 runs over the data inputs' gate pads "
                            "(0.6 fF, extracted), NT's image over the static VPWR band; without that "
                            "coupling in the extracted netlist, or with the inputs 1 ns before CLK, s = 7 "
                            "is decided right",
    ("htbl_th7", "ss"): "every vector decided right, but the slowest 1 is at 1.509 V (94 % of VDD) at the "
                        "sample, 0.8 ns after CLK: s = 7 resolves slowly (small margin, see margin)",
    ("dcvs_maj3", "ss"): "a 1 reaches 1.27 V (80 % of VDD) at the sample time: the rising side charges its "
                         "internal node and wiring through one 0.42 um pfet once the falling side wins; "
                         "all nfets 1.08 um and pfets 0.55 um pass (1.557 V) but take 29 sites for 16, "
                         "not taken",
    ("dcvs_xor3", "tt"): "a 1 reaches 1.51 V (84 % of VDD) at the sample time: slow through the extracted wiring",
    ("dcvs_xor3", "ss"): "does not switch within the 0.8 ns sample after extraction at ss (9 of 130 samples "
                         "wrong): the three-high tree loses the ratioed fight against the 0.42 um pfet.  "
                         "On the extraction, without its C the cell switches (1.32 V), without R and C "
                         "1.50 V, without R, C and junctions 1.585 V (= pre-layout); B/C-level nfets "
                         "1.08 um give 0.93 V, L 0.18 / 0.2 um pfets 0.07 / 0.11 V",
}


def _known(cell: str, what: str, faults: dict | None = None):
    reason = (KNOWN_LAYOUT_FAULTS if faults is None else faults).get((cell, what))
    return [pytest.mark.xfail(strict=True, reason=reason)] if reason else []


def _vectors(cell: str, corner: str, in_counter: bool = False, faults: dict | None = None):
    """Every input vector of the extracted cell at a corner; in_counter: a threshold gate
    loaded as in the 7/3 counter (sim.counter_loads) instead of alike on Y and Y_N."""
    @pytest.mark.parametrize("case", [pytest.param(corner, marks=_known(cell, corner, faults))])
    def test(pex, tmp_path, case):
        r = sim.vectors(cell, corner, tmp_path, netlist=pex(cell), in_counter=in_counter)
        assert r.vectors == len(sim.behaviour.model(cell).domain())
        assert not r.mismatches, r.summary()
        assert r.min_high >= sim.HIGH_FRAC * r.vdd, r.summary()
        assert r.max_low <= sim.LOW_FRAC * r.vdd, r.summary()
    return test


for _cell, _corner in itertools.product(TH + STAGE2 + DCVS, ("tt", "ss")):
    globals()[f"test_{_cell}_every_vector_after_extraction_{_corner}"] = _vectors(_cell, _corner)


# --- the loads of the 7/3 counter --------------------------------------------------------------
# The same test with each threshold gate loaded as in the 7/3 counter (sim.counter_loads: the
# htbl_y* inputs named for its outputs), which is not alike on Y and Y_N.  The outputs are the
# latch nodes themselves, so the difference in load is read as signal (README, "Simulation").
UNEQUAL_LOAD = "Y and Y_N are the latch nodes and the counter loads them unequally (%s): %s"
COUNTER_LOAD_FAULTS = {
    ("htbl_th3", "tt"): UNEQUAL_LOAD % ("Y_N: y0.T3_N; Y: none", "182 wrong samples"),
    ("htbl_th3", "ss"): UNEQUAL_LOAD % ("Y_N: y0.T3_N; Y: none", "70 wrong samples"),
    ("htbl_th4", "tt"): UNEQUAL_LOAD % ("Y: y0.T4, y1.T4; Y_N: y2.T4_N", "12 wrong samples"),
    ("htbl_th5", "tt"): UNEQUAL_LOAD % ("Y_N: y0.T5_N; Y: none", "58 wrong samples"),
    ("htbl_th5", "ss"): UNEQUAL_LOAD % ("Y_N: y0.T5_N; Y: none", "58 wrong samples"),
    ("htbl_th7", "tt"): UNEQUAL_LOAD % ("Y_N: y0.T7_N; Y: none", "2 wrong samples"),
    ("htbl_th7", "ss"): UNEQUAL_LOAD % ("Y_N: y0.T7_N; Y: none", "2 wrong samples"),
}


for _cell, _corner in itertools.product(TH, ("tt", "ss")):
    globals()[f"test_{_cell}_every_vector_with_the_7_3_counter_loads_{_corner}"] = _vectors(
        _cell, _corner, in_counter=True, faults=COUNTER_LOAD_FAULTS)


def _margin(cell: str):
    @pytest.mark.parametrize("case", [pytest.param("ss", marks=_known(cell, "margin"))])
    def test(pex, tmp_path, case):
        r = sim.margin(cell, tmp_path, "ss", netlist=pex(cell))
        for row in r.rows:
            what = f"{cell} s={row.s} ({row.pattern}): dV = {row.diff:+.3f} V, t_res = {row.t_resolve}"
            assert row.t_resolve is not None, what
            assert row.resolved_to == row.expected, what
            assert (row.diff > 0) == bool(row.expected), what
    return test


for _t in range(1, 8):
    globals()[f"test_htbl_th{_t}_resolves_s_eq_{_t - 1}_and_{_t}_after_extraction_ss"] = _margin(f"htbl_th{_t}")


# --- the clock edge ---------------------------------------------------------------------------
# A threshold gate's decision at s = T-1 and s = T with the library's typical input transition
# (122 ps, 20-80 %) on CLK and 5 fF on each output: the edge a clock tree leaf gives.  Before the
# gates had taps of their own (evlas/taps.py), extracted alone they decided s = T wrong with
# slow edges (tt, 0.5 fF: th5 from 651 ps, th6 from 282 ps, th7 from 122 ps): their p-well,
# driven from one corner, gave the data side a body that bounced more than the threshold side's.
CLK_SLEW = 0.122474  # ns, 20-80 %


def _clk_slew(cell: str, corner: str):
    def test(pex, tmp_path):
        c = sim.corner(corner)
        netlist = pex(cell)
        name, pins = sim.subckt_header(netlist)
        beh = char.behaviour(cdl.read_cell(Path(__file__).parent.parent / "cells" / f"{cell}.spice"))
        ports = {}
        for tag, out in (("lose", "Y"), ("win", "Y_N")):
            nodes = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", "CLK": "clk",
                     "Y": f"{tag}_y", "Y_N": f"{tag}_yn"}
            nodes.update({p: "vdd" if b else "0" for p, b in char.clocked_pattern(beh, out).items()})
            ports[tag] = " ".join(nodes[p] for p in pins)
        (tmp_path / ".spiceinit").write_text(
            (Path(__file__).parent.parent / "evlas" / "benches" / "spiceinit").read_text())
        bench = string.Template((Path(__file__).parent / "cases" / "clk_slew_bench.spice").read_text()).substitute(
            models=sim.models_block(tmp_path, c), temp=f"{c.temp:g}", netlist=netlist, vdd=f"{c.vdd:g}",
            ramp=f"{CLK_SLEW / 0.6:.6f}", t1=f"{0.2 + CLK_SLEW / 0.6:.6f}n", cell=name,
            ports_lose=ports["lose"], ports_win=ports["win"], load="0.005p")
        (tmp_path / "bench.spice").write_text(bench)
        p = subprocess.run([str(tools.require("ngspice")), "-b", "bench.spice"], cwd=tmp_path,
                           capture_output=True, text=True, timeout=600)
        v = {k: float(x) for k, x in re.findall(r"^(lose_yn?|win_yn?)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M)}
        assert len(v) == 4, p.stdout[-2000:]
        hi, lo = 0.9 * c.vdd, 0.1 * c.vdd
        assert v["lose_y"] < lo and v["lose_yn"] > hi, f"s = T-1: Y {v['lose_y']:.3f} V, Y_N {v['lose_yn']:.3f} V"
        assert v["win_y"] > hi and v["win_yn"] < lo, f"s = T: Y {v['win_y']:.3f} V, Y_N {v['win_yn']:.3f} V"
    return test


for _cell, _corner in itertools.product(TH, ("tt", "ss")):
    globals()[f"test_{_cell}_decides_right_with_a_122_ps_clock_edge_{_corner}"] = _clk_slew(_cell, _corner)

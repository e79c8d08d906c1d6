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
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from evlas import cdl, char, magic, sim, tools
from evlas.progress import counted
from test_sim import check_vectors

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
    locks = {c: threading.Lock() for c in TH + STAGE2 + DCVS}

    def get(cell: str):
        with locks[cell]:   # the benches run in threads (fixture `ahead`)
            if cell not in cache:
                path = magic.extract(mag, f"evlas__{cell}", work / cell, pex=True)
                lines = path.read_text().splitlines()
                if not (any(ln.startswith("R") for ln in lines) and any(ln.startswith("C") for ln in lines)):
                    # an error of the input, not an assertion of a test's check (tests/unmet.py)
                    raise tools.ToolError(f"{path}: no parasitic R or C")
                cache[cell] = path
        return cache[cell]
    return get


# The benches of the tests below, by test name: each is one ngspice run on one core, so the
# fixture `ahead` runs those of the selected tests in a pool of as many workers as there are
# cores, in the file's order, and each test waits for its own and checks it.
BENCHES: dict[str, object] = {}


@pytest.fixture(scope="module")
def ahead(request, pex, tmp_path_factory, progress):
    names = [i.name for i in request.session.items if i.module is request.module and i.name in BENCHES]
    work = tmp_path_factory.mktemp("benches")
    count = counted(progress, len(names))

    def run(name: str):
        try:
            (work / name).mkdir()
            return BENCHES[name](pex, work / name)
        finally:
            count(f"bench of {name}")

    with ThreadPoolExecutor(tools.cores()) as pool:
        futures = {n: pool.submit(run, n) for n in names}
        yield lambda name: futures[name].result()
        for f in futures.values():
            f.cancel()


def test_extraction_has_parasitic_resistors_and_capacitors(pex):
    text = pex("htbl_th4").read_text()
    assert any(ln.startswith("R") for ln in text.splitlines())
    assert any(ln.startswith("C") for ln in text.splitlines())


def _vectors(cell: str, corner: str, in_counter: bool = False):
    """Every input vector of the extracted cell at a corner; in_counter: a threshold gate
    loaded as in the 7/3 counter (sim.counter_loads) instead of alike on Y and Y_N.  The cases
    that fail today are rows of UNMET.md."""
    def bench(pex, work: Path):
        return sim.vectors(cell, corner, work, netlist=pex(cell), in_counter=in_counter)

    def test(ahead, request):
        check_vectors(ahead(request.node.name))
    return bench, test


def _add(name: str, bench_and_test) -> None:
    BENCHES[name], globals()[name] = bench_and_test


for _cell, _corner in itertools.product(TH + STAGE2 + DCVS, ("tt", "ss")):
    _add(f"test_{_cell}_every_vector_after_extraction_{_corner}", _vectors(_cell, _corner))


# --- the loads of the 7/3 counter --------------------------------------------------------------
# The same test with each threshold gate loaded as in the 7/3 counter (sim.counter_loads: the
# htbl_y* inputs named for its outputs), which is not alike on Y and Y_N.  The outputs are the
# latch nodes themselves, so the difference in load is read as signal (README, "Simulation").
for _cell, _corner in itertools.product(TH, ("tt", "ss")):
    _add(f"test_{_cell}_every_vector_with_the_7_3_counter_loads_{_corner}", _vectors(_cell, _corner, in_counter=True))


def _margin(cell: str):
    def bench(pex, work: Path):
        return sim.margin(cell, work, "ss", netlist=pex(cell))

    def test(ahead, request):
        r = ahead(request.node.name)
        t = int(cell[-1])
        assert sorted((row.s, row.expected) for row in r.rows) == [(t - 1, 0), (t - 1, 0), (t, 1), (t, 1)]
        for row in r.rows:
            what = f"{cell} s={row.s} ({row.pattern}): dV = {row.diff:+.3f} V, t_res = {row.t_resolve}"
            assert row.t_resolve is not None, what
            assert row.t_resolve < sim.PERIOD_CLOCKED / 2 - sim.T_SAMPLE_PRE, what
            assert row.resolved_to == row.expected, what
            assert (row.diff > 0) == bool(row.expected), what
    return bench, test


for _t in range(1, 8):
    _add(f"test_htbl_th{_t}_resolves_s_eq_{_t - 1}_and_{_t}_after_extraction_ss", _margin(f"htbl_th{_t}"))


# --- the clock edge ---------------------------------------------------------------------------
# A threshold gate's decision at s = T-1 and s = T with the library's typical input transition
# (122 ps, 20-80 %) on CLK and 5 fF on each output: the edge a clock tree leaf gives.  Before the
# gates had taps of their own (evlas/taps.py), extracted alone they decided s = T wrong with
# slow edges (tt, 0.5 fF: th5 from 651 ps, th6 from 282 ps, th7 from 122 ps): their p-well,
# driven from one corner, gave the data side a body that bounced more than the threshold side's.
CLK_SLEW = 0.122474  # ns, 20-80 %


def _clk_slew(cell: str, corner: str):
    c = sim.corner(corner)

    def bench(pex, tmp_path: Path):
        tmp_path.mkdir(parents=True, exist_ok=True)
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
        return subprocess.run([str(tools.require("ngspice")), "-b", "bench.spice"], cwd=tmp_path,
                              capture_output=True, text=True, timeout=600).stdout

    def test(ahead, request):
        out = ahead(request.node.name)
        v = {k: float(x) for k, x in re.findall(r"^(lose_yn?|win_yn?)\s*=\s*([-+0-9.eE]+)", out, re.M)}
        assert len(v) == 4, out[-2000:]
        hi, lo = 0.9 * c.vdd, 0.1 * c.vdd
        assert v["lose_y"] < lo and v["lose_yn"] > hi, f"s = T-1: Y {v['lose_y']:.3f} V, Y_N {v['lose_yn']:.3f} V"
        assert v["win_y"] > hi and v["win_yn"] < lo, f"s = T: Y {v['win_y']:.3f} V, Y_N {v['win_yn']:.3f} V"
    return bench, test


for _cell, _corner in itertools.product(TH, ("tt", "ss")):
    _add(f"test_{_cell}_decides_right_with_a_122_ps_clock_edge_{_corner}", _clk_slew(_cell, _corner))

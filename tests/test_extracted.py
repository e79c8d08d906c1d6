"""The HTBL and DCVS cells after layout: Magic's extraction with parasitics (extresist),
simulated at tt and ss over every input vector, and the threshold gates' margins at ss.

The same benches as tests/test_sim.py (pre-layout), on the <cell>_pex.spice that Magic
extracts from the synthesised layout, so that a layout fault and a schematic fault can
be told apart: a cell that passes there and fails here is wrong in its layout.
"""
from __future__ import annotations

import itertools

import pytest

from evlas import magic, sim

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
    ("htbl_th7", "margin"): "s = 7 leaves dV = +0.010 V at 200 ps and does not resolve to 90 % in the "
                            "window: the clock's pin stub runs 2.5 um along ND on the data side only "
                            "(CLK-ND 0.284 fF against CLK-NT 0.193 fF, extracted); with that equalised in "
                            "the extracted netlist s = 6 / 7 give -0.026 / +0.026 V",
    ("htbl_y0", "ss"): "a 1 reaches 1.39 V (87 % of VDD) at the sample time: slow through the extracted wiring",
    ("dcvs_xor2", "ss"): "a 1 reaches 1.48 V (93 % of VDD) at the sample time: slow through the extracted wiring",
    ("dcvs_maj3", "ss"): "a 1 reaches 1.27 V (80 % of VDD) at the sample time: slow through the extracted wiring",
    ("dcvs_xor3", "tt"): "a 1 reaches 1.51 V (84 % of VDD) at the sample time: slow through the extracted wiring",
    ("dcvs_xor3", "ss"): "does not switch within the 0.8 ns sample after extraction at ss",
}


def _known(cell: str, what: str):
    reason = KNOWN_LAYOUT_FAULTS.get((cell, what))
    return [pytest.mark.xfail(strict=True, reason=reason)] if reason else []


def _vectors(cell: str, corner: str):
    @pytest.mark.parametrize("case", [pytest.param(corner, marks=_known(cell, corner))])
    def test(pex, tmp_path, case):
        r = sim.vectors(cell, corner, tmp_path, netlist=pex(cell))
        assert r.vectors == len(sim.behaviour.model(cell).domain())
        assert not r.mismatches, r.summary()
        assert r.min_high >= sim.HIGH_FRAC * r.vdd, r.summary()
        assert r.max_low <= sim.LOW_FRAC * r.vdd, r.summary()
    return test


for _cell, _corner in itertools.product(TH + STAGE2 + DCVS, ("tt", "ss")):
    globals()[f"test_{_cell}_every_vector_after_extraction_{_corner}"] = _vectors(_cell, _corner)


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

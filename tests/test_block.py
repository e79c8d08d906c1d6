"""The routed block: the netlist generator, the views for OpenROAD, and the results of
`make block` / `make block-smoke` (which fail until those are built and clean: rows
block-smoke and block-popcount48 of UNMET.md)."""
from __future__ import annotations

import random
import re
from pathlib import Path

import pytest

from evlas import block

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "block"
LIBRARY = sorted(block.PFX + p.stem for p in (ROOT / "cells").glob("*.spice"))
# added by the flow, not by the netlist: taps (tapcell), decap (insert_decap), fill
FLOW_CELLS = {"evlas__tap_2", "evlas__decap_3", "evlas__fill_1", "evlas__fill_2", "evlas__fill_4"}


def test_popcount_counts_ones():
    n = block.popcount()
    rng = random.Random(5)
    vectors = [[0] * 48, [1] * 48, [1] * 47 + [0]] + [[rng.randint(0, 1) for _ in range(48)]
                                                      for _ in range(300)]
    vectors += [[int(i < k) for i in range(48)] for k in range(49)]
    for bits in vectors:
        s = block.simulate(n, bits)
        assert sum(v << i for i, v in enumerate(s)) == sum(bits)


def test_popcount_uses_every_cell_with_the_flow():
    used = {i.cell for i in block.popcount().insts}
    assert used | FLOW_CELLS == set(LIBRARY)


def _counters(n):
    """counter tag -> (the nets its threshold gates read, the nets of its Y0..Y2)"""
    out = {}
    for i in n.insts:
        m = re.match(r"(\w+)_(th\d|yg\d)$", i.name)
        if not m:
            continue
        ins, outs = out.setdefault(m.group(1), (set(), set()))
        if m.group(2).startswith("th"):
            ins.update(v for p, v in i.pins.items() if re.fullmatch(r"A\d", p))
        else:
            outs.add(i.pins["Y"])
    return out


def test_every_first_level_counter_is_loaded_by_a_counter():
    counters = _counters(block.popcount())
    assert len(counters) == 10
    inputs = set().union(*(ins for ins, _ in counters.values()))
    first = [c for c in counters if c.startswith("c")]
    assert len(first) == 7
    for c in first:
        assert counters[c][1] <= inputs, c


def test_netlist_is_consistent():
    n = block.popcount()
    drivers = {}
    for i in n.insts:
        for p, net in i.pins.items():
            if p in ("Y", "Y_N", "X", "HI", "LO"):
                assert net not in drivers, net
                drivers[net] = i.name
    for i in n.insts:
        for p, net in i.pins.items():
            if p not in ("Y", "Y_N", "X", "HI", "LO"):
                assert net in drivers or net in n.inputs, (i.name, p, net)
    assert all(o in drivers for o in n.outputs)


def test_verilog_round_trip():
    n = block.popcount()
    top, ports, insts = block.read_verilog(block.verilog(n))
    assert top == n.top and ports == n.inputs + n.outputs
    assert [(c, name, pins) for c, name, pins in insts] == [(i.cell, i.name, i.pins) for i in n.insts]


def test_stub_liberty_threshold_function():
    # th3 next_state: every 3-subset of A0..A6
    f = block._threshold_fn(3)
    assert f.count("(") == 35 and "(A0 & A1 & A2)" in f


def test_pin_access_on_a_made_up_macro():
    # an li1 pin with free met1 above it, and one covered by another net's met1
    macro = """
  PIN A
    PORT
      LAYER li1 ;
        RECT 0.605 0.885 0.775 1.215 ;
    END
  END A
  PIN B
    PORT
      LAYER li1 ;
        RECT 1.525 0.885 1.695 1.215 ;
    END
  END B
  PIN Y
    PORT
      LAYER met1 ;
        RECT 1.495 0.380 1.725 1.785 ;
    END
  END Y
"""
    acc = block.pin_access(macro, 2.3)
    assert acc["A"] > 0 and acc["B"] == 0


def test_tap_gaps():
    d = ("UNITS DISTANCE MICRONS 1000 ;\n"
         "ROW ROW_0 d7t 0 0 N DO 100 BY 1 STEP 460 0 ;\n"
         "- t0 evlas__tap_2 + FIXED ( 0 0 ) N ;\n"
         "- t1 evlas__tap_2 + FIXED ( 27600 0 ) N ;\n"
         "- t2 evlas__tap_2 + FIXED ( 45080 0 ) N ;\n")
    gap, n = block.tap_gaps(d)
    assert n == 3 and gap == pytest.approx(27.6)


def test_tap_gaps_refuses_a_def_whose_rows_it_cannot_read():
    d = "UNITS DISTANCE MICRONS 1000 ;\n- t0 evlas__tap_2 + FIXED ( 0 0 ) N ;\n"
    with pytest.raises(ValueError, match="ROW"):
        block.tap_gaps(d)
    with pytest.raises(ValueError, match="ROW"):
        block.tap_gaps(d + "ROW ROW_0 d7t -460 0 N DO 100 BY 1 STEP 460 0 ;\n")


def _results(design):
    res = BUILD / f"orfs_{design}" / "results" / "evlas_d7t" / design / "base"
    assert (res / "6_final.gds").is_file(), f"{design} is not built: make block / make block-smoke"
    return res


@pytest.mark.parametrize("design", ["evlas_smoke", "popcount48"])
def test_built_block(design):
    res = _results(design)
    d = (res / "6_final.def").read_text()
    assert "sky130_fd_sc_hd" not in d
    gap, taps = block.tap_gaps(d)
    assert taps > 0 and gap <= 27.6 + 1e-9
    if design == "popcount48":
        used = {c for _, c in block.def_components(d)}
        assert used == set(LIBRARY)
    report = BUILD / f"check_{design}" / "report.md"
    assert report.is_file(), f"{design}: the checks of the merged GDS have not run"
    assert report.stat().st_mtime >= (res / "6_final.gds").stat().st_mtime, f"{report} is older than the GDS"
    text = report.read_text()
    assert "Magic DRC (full): 0 errors" in text
    assert "KLayout sky130A_mr.drc: 0 errors" in text
    assert "netgen LVS: match" in text

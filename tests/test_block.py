"""The routed block: the netlist generator, the views for OpenROAD, pin access on the cell LEF,
the reading of ORFS's logs, and the flow of `make block` / `make block-smoke` run by the test
itself (test_built_block; it fails until the flow runs to its end with clean checks: rows
block-smoke and block-popcount48 of UNMET.md)."""
from __future__ import annotations

import random
import re
from pathlib import Path

import pytest

from evlas import block, lef, orfs, tools

ROOT = Path(__file__).resolve().parent.parent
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
    text = """MACRO made_up
  SIZE 2.300 BY 2.380 ;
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
      LAYER li1 ;
        RECT 1.900 0.300 2.070 2.000 ;
      LAYER met1 ;
        RECT 1.495 0.380 1.725 1.785 ;
    END
  END Y
END made_up
"""
    acc = block.pin_access(lef.read_macros(text)[0])
    assert acc["A"] > 0 and acc["B"] == 0


# --- pin access refuses a LEF it cannot read (each damage on a copy of lib/evlas_d7t.lef) -------

GOOD_LEF = ROOT / "lib" / "evlas_d7t.lef"
INV_A = ("      LAYER li1 ;\n        RECT 0.605 0.885 0.775 1.215 ;\n    END\n  END A\n")


def _damaged(tmp_path, old: str, new: str) -> Path:
    """A copy of the committed cell LEF with `old` (found once, in evlas__inv_1) replaced."""
    text = GOOD_LEF.read_text()
    inv = text.index("MACRO evlas__inv_1\n")
    k = text.index(old, inv)
    assert k < text.index("END evlas__inv_1\n", inv)
    path = tmp_path / "damaged.lef"
    path.write_text(text[:k] + new + text[k + len(old):])
    return path


def _pinaccess(path: Path, capsys) -> tuple[int, str]:
    code = block.main(["pinaccess", str(path)])
    out = capsys.readouterr()
    assert "of 0 signal pins" not in out.out
    return code, out.err


def test_pin_access_passes_the_committed_lef(capsys):
    rows = block.pin_access_report(GOOD_LEF.read_text(), str(GOOD_LEF))
    assert {c for c, _, _ in rows} >= {"evlas__inv_1", "evlas__tie", "evlas__htbl_y0"}
    assert ("evlas__inv_1", "A") in {(c, p) for c, p, _ in rows}
    assert all(k > 0 for _, _, k in rows)
    assert block.main(["pinaccess", str(GOOD_LEF)]) == 0
    assert f"0 of {len(rows)} signal pins have no via access" in capsys.readouterr().out


def test_pin_access_refuses_an_empty_lef(tmp_path, capsys):
    path = tmp_path / "empty.lef"
    path.write_text("")
    with pytest.raises(lef.LefError, match="empty.lef: no MACRO .the file is empty"):
        block.pin_access_report(path.read_text(), str(path))
    code, err = _pinaccess(path, capsys)
    assert code == 2 and str(path) in err and "no MACRO" in err


def test_pin_access_refuses_a_lef_without_a_macro(tmp_path, capsys):
    path = tmp_path / "header.lef"
    path.write_text(lef.HEADER + "END LIBRARY\n")
    with pytest.raises(lef.LefError, match="header.lef: no MACRO$"):
        block.pin_access_report(path.read_text(), str(path))
    code, err = _pinaccess(path, capsys)
    assert code == 2 and f"{path}: no MACRO" in err


def test_pin_access_refuses_an_unknown_statement_in_a_macro(tmp_path, capsys):
    path = _damaged(tmp_path, "    USE SIGNAL ;\n", "    USE SIGNAL ;\n    WIBBLE 1 ;\n")
    code, err = _pinaccess(path, capsys)
    assert code == 2
    assert re.search(r"damaged.lef:\d+: evlas__inv_1: cannot read 'WIBBLE 1 ;' inside pin A", err), err


def test_pin_access_refuses_a_rect_of_three_numbers(tmp_path, capsys):
    path = _damaged(tmp_path, "RECT 0.605 0.885 0.775 1.215 ;", "RECT 0.605 0.885 0.775 ;")
    code, err = _pinaccess(path, capsys)
    assert code == 2
    assert re.search(r"damaged.lef:\d+: evlas__inv_1: cannot read 'RECT 0.605 0.885 0.775 ;'", err), err


def test_pin_access_refuses_a_rect_with_a_word_for_a_number(tmp_path, capsys):
    path = _damaged(tmp_path, "RECT 0.605 0.885 0.775 1.215 ;", "RECT 0.605 0.885 0.775 l.215 ;")
    code, err = _pinaccess(path, capsys)
    assert code == 2 and re.search(r"damaged.lef:\d+: evlas__inv_1: 'l.215' is not a number", err), err


def test_pin_access_refuses_a_macro_without_size(tmp_path, capsys):
    path = _damaged(tmp_path, "  SIZE 1.380 BY 2.380 ;\n", "")
    code, err = _pinaccess(path, capsys)
    assert code == 2 and re.search(r"damaged.lef:\d+: evlas__inv_1: the macro has no SIZE", err), err


def test_pin_access_refuses_a_macro_cut_before_its_end(tmp_path, capsys):
    text = GOOD_LEF.read_text()
    path = tmp_path / "cut.lef"
    path.write_text(text[:text.index("END evlas__inv_1\n")])
    code, err = _pinaccess(path, capsys)
    assert code == 2 and re.search(r"cut.lef:\d+: MACRO evlas__inv_1 has no END evlas__inv_1", err), err


def test_pin_access_refuses_a_signal_pin_without_li1(tmp_path, capsys):
    path = _damaged(tmp_path, INV_A, INV_A.replace("li1", "met1").replace("0.605", "0.545")
                    .replace("0.775", "0.835"))
    with pytest.raises(lef.LefError, match="evlas__inv_1: signal pin A has no li1 shape .only met1."):
        block.pin_access_report(path.read_text(), str(path))
    code, err = _pinaccess(path, capsys)
    assert code == 2 and str(path) in err and "signal pin A has no li1" in err


def test_pin_access_refuses_a_pin_without_a_shape(tmp_path, capsys):
    path = _damaged(tmp_path, "      LAYER li1 ;\n        RECT 0.605 0.885 0.775 1.215 ;\n", "")
    code, err = _pinaccess(path, capsys)
    assert code == 2 and re.search(r"damaged.lef:\d+: evlas__inv_1: pin A has no shape", err), err


def test_pin_access_refuses_a_missing_lef(tmp_path, capsys):
    code, err = _pinaccess(tmp_path / "none.lef", capsys)
    assert code == 2 and "none.lef" in err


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


# --- the flow: ORFS's logs read strictly, and the flow of each design run in the test ------------

CASES = Path(__file__).parent / "cases"


def _logs(tmp_path, step_log: str | None) -> Path:
    """An ORFS log folder holding 5_1_grt.log (text given), or none."""
    logs = tmp_path / "logs"
    logs.mkdir()
    if step_log is not None:
        (logs / "5_1_grt.log").write_text(step_log)
    return logs


def test_orfs_stop_names_the_step_and_its_errors(tmp_path):
    """tests/cases/orfs_smoke_*.txt: the ends of make's output and of the 5_1_grt log of the
    smoke block (paths shortened to /build/block)."""
    logs = _logs(tmp_path, (CASES / "orfs_smoke_5_1_grt.txt").read_text())
    stop = orfs.stop_of((CASES / "orfs_smoke_make.txt").read_text(), logs, "make.log")
    assert stop.step == "5_1_grt" and stop.what == "5_1_grt (global route)"
    assert stop.log == logs / "5_1_grt.log"
    assert stop.reason == "; ".join(f"[ERROR DRT-0073] No access point for g{k}/A6 (evlas__htbl_th{t})"
                                    for k, t in ((1, 7), (0, 1), (3, 7), (2, 1)))


def test_orfs_stop_reads_make_output_when_the_step_wrote_no_log(tmp_path):
    stop = orfs.stop_of((CASES / "orfs_smoke_make.txt").read_text(), _logs(tmp_path, None), "make.log")
    assert stop.step == "5_1_grt" and stop.log == Path("make.log") and stop.reason.count("DRT-0073") == 4


def test_orfs_stop_refuses_a_cut_make_output(tmp_path):
    make = (CASES / "orfs_smoke_make.txt").read_text()
    cut = make[:make.index("make[1]: ***")]
    with pytest.raises(orfs.OrfsLogError, match=r"make.log: make failed, but its output has no 'make: \*\*\* ...' line"):
        orfs.stop_of(cut, _logs(tmp_path, (CASES / "orfs_smoke_5_1_grt.txt").read_text()), "make.log")


def test_orfs_stop_refuses_a_step_log_without_a_reason(tmp_path):
    step = (CASES / "orfs_smoke_5_1_grt.txt").read_text()
    cut = step[:step.index("[ERROR")]
    with pytest.raises(orfs.OrfsLogError, match=r"make stopped at do-5_1_grt .Error 1., but .*5_1_grt.log names "
                                                 r"no \[ERROR ...\] line"):
        orfs.stop_of((CASES / "orfs_smoke_make.txt").read_text(), _logs(tmp_path, cut), "make.log")


def test_orfs_stop_names_a_tool_killed_by_a_signal(tmp_path):
    step = (CASES / "orfs_smoke_5_1_grt.txt").read_text()
    crashed = step[:step.index("[ERROR")] + "Command terminated by signal 11\n"
    stop = orfs.stop_of((CASES / "orfs_smoke_make.txt").read_text(), _logs(tmp_path, crashed), "make.log")
    assert stop.reason == "Command terminated by signal 11"


def test_orfs_stop_refuses_make_stopping_before_any_step(tmp_path):
    make = ("make: Entering directory '/opt/orfs/flow'\n"
            "make: *** No rule to make target '/build/block/x/evlas_d7t_cells.lef', needed by "
            "'/build/block/x/orfs/results/evlas_d7t/x/base/1_synth.odb'.  Stop.\n")
    with pytest.raises(tools.ToolError, match="before any ORFS step: No rule to make target"):
        orfs.stop_of(make, _logs(tmp_path, None), "make.log")


def test_block_flow_refuses_a_missing_orfs_before_any_work(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(tools.ToolMissing, match=r"\$FLOW_HOME is not set"):
        block.run_flow("evlas_smoke", tmp_path / "mag", tmp_path / "work")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    with pytest.raises(tools.ToolMissing, match=r"noflow has no Makefile"):
        block.run_flow("evlas_smoke", tmp_path / "mag", tmp_path / "work")
    assert not (tmp_path / "work").exists()


def test_block_flow_refuses_a_missing_mag_before_any_work(tmp_path, monkeypatch):
    (tmp_path / "flow").mkdir()
    (tmp_path / "flow" / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    monkeypatch.setattr(tools, "require", lambda name: Path("/bin/true"))
    with pytest.raises(FileNotFoundError, match=r"no .mag in .*mag for evlas__buf_2"):
        block.run_flow("evlas_smoke", tmp_path / "mag", tmp_path / "work")
    assert not (tmp_path / "work").exists()


def test_block_flow_refuses_an_unknown_design(tmp_path):
    with pytest.raises(ValueError, match="no design 'nosuch'"):
        block.run_flow("nosuch", tmp_path / "mag", tmp_path / "work")


def test_read_verilog_refuses_a_cut_or_garbled_netlist():
    text = block.verilog(block.smoke())
    with pytest.raises(ValueError, match="routed.v: no 'module NAME"):
        block.read_verilog(text[:text.index("endmodule")], "routed.v")
    with pytest.raises(ValueError, match="routed.v: evlas_smoke: cannot read the statement 'assign S0 = zero'"):
        block.read_verilog(text.replace("endmodule", "  assign S0 = zero;\nendmodule"), "routed.v")
    with pytest.raises(ValueError, match="cannot read the connections of g0"):
        block.read_verilog(text.replace(".CLK(CLK), ", ".CLK(CLK), junk, ", 1), "routed.v")


def test_def_components_refuses_a_def_without_its_components():
    d = "COMPONENTS 2 ;\n- a evlas__inv_1 + PLACED ( 0 0 ) N ;\n- b evlas__inv_2 + PLACED ( 0 0 ) N ;\nEND COMPONENTS\n"
    assert block.def_components(d) == [("a", "evlas__inv_1"), ("b", "evlas__inv_2")]
    with pytest.raises(ValueError, match="6_final.def: no 'COMPONENTS n"):
        block.def_components("VERSION 5.8 ;\n", "6_final.def")
    with pytest.raises(ValueError, match="6_final.def: COMPONENTS 3 declared, 2 read"):
        block.def_components(d.replace("COMPONENTS 2", "COMPONENTS 3"), "6_final.def")


@pytest.mark.tools
@pytest.mark.parametrize("design", ["evlas_smoke", "popcount48"])
def test_built_block(design, library, progress, tmp_path):
    """The flow `make block` / `make block-smoke` run (block.run_flow) on the session's
    synthesised cells, into tmp_path: every stage runs (ORFS to the merged GDS, taps in every
    row, evlas cells only, every library cell in popcount48) and the merged GDS is clean
    (Magic DRC, KLayout DRC, netgen LVS)."""
    mag, _ = library
    flow = block.run_flow(design, mag, tmp_path / design, progress=progress)
    assert flow.done, flow.summary()
    count, gap = flow.taps
    assert count > 0 and gap <= block.TAP_LIMIT + 1e-9
    assert all(c.startswith(block.PFX) for c in flow.used)
    if design == "popcount48":
        assert set(flow.used) == set(LIBRARY)
    assert [ln.split(":")[0] for ln in flow.checks] == ["Magic DRC (full)", "KLayout sky130A_mr.drc", "netgen LVS"]
    assert flow.checks[0].startswith("Magic DRC (full): 0 errors")
    assert flow.checks[1].startswith("KLayout sky130A_mr.drc: 0 errors")
    assert flow.checks[2].startswith("netgen LVS: match")


def test_tap_gaps_refuses_a_def_without_its_units_naming_it():
    d = "ROW ROW_0 d7t 0 0 N DO 100 BY 1 STEP 460 0 ;\n- t0 evlas__tap_2 + FIXED ( 0 0 ) N ;\n"
    with pytest.raises(ValueError, match=r"6_final\.def: no UNITS"):
        block.tap_gaps(d, where="6_final.def")


def test_stub_liberty_pins_come_from_the_pininfo_of_the_hand_cdl():
    assert block._pins("evlas__htbl_th4") == [("CLK", "I")] + [(f"A{i}", "I") for i in range(7)] + [
        ("VGND", "G"), ("VPWR", "P"), ("Y", "O"), ("Y_N", "O")]

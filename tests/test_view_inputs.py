"""The views refuse what they cannot build from or read: the Verilog models need the tt and the ss
characterisation (tt gives the min and typ delays, ss the max), a threshold gate's datasheet
needs the margin reports it quotes (evlas.verilog, evlas.datasheet), and the OpenSTA and
OpenROAD logs the view tests read are refused when cut or garbled (evlas.sta).  No tools."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from evlas import cdl, char, constraints, datasheet, sta, verilog
from evlas.model import Cell

ROOT = Path(__file__).resolve().parent.parent
REPORTS = ROOT / "reports"
INV, GATE = "inv_1", "htbl_th3"


def _flat(x: float, n: int = 7) -> list[list[float]]:
    return [[x] * n for _ in range(n)]


def _corner(name: str, delay: float, setup: float, hold: float) -> dict:
    """`evlas char`-shaped results of inv_1 and htbl_th3 with flat tables: every delay and
    transition `delay` ns, every setup `setup` ns and hold `hold` ns."""
    cells = {}
    for short in (INV, GATE):
        cell = cdl.read_cell(ROOT / "cells" / f"{short}.spice")
        beh = char.behaviour(cell)
        arcs = [{"pin": a.pin, "out": a.out, "sense": a.sense, "type": a.type, "comp": a.comp,
                 "index_1": list(char.SLEWS), "index_2": char.loads_for(cell, a.out),
                 **{k: _flat(delay) for k in ("cell_rise", "cell_fall", "rise_transition",
                                              "fall_transition")},
                 **{k: _flat(0.001) for k in ("rise_power", "fall_power")}}
                for a in char.arcs_for(cell, beh)]
        n = len(constraints.CONS_SLEWS)
        cons = [{"pin": p, "related": beh.clock, "type": typ, "index_1": list(constraints.CONS_SLEWS),
                 "index_2": list(constraints.CONS_SLEWS), "rise_constraint": _flat(val, n),
                 "fall_constraint": _flat(val, n)}
                for p in beh.inputs if beh.clock and p != beh.clock
                for typ, val in (("setup_rising", setup), ("hold_rising", hold))]
        cells[cell.name] = {
            "kind": "logic", "inputs": beh.inputs, "outputs": beh.outputs,
            "pg_pins": ["VGND", "VNB", "VPB", "VPWR"], "transistors": len(cell.devices),
            "width": 1.38, "height": 2.38, "area": 3.2844, "clock": beh.clock,
            "threshold": beh.threshold, "pairs": beh.pairs,
            "functions": {o: beh.expression(o) for o in beh.outputs} if not beh.clock else {},
            "arcs": arcs, "constraints": cons, "leakage_avg": 0.5,
            "pins": {p: {"capacitance": 0.002} for p in beh.inputs}}
    vdd, temp = {"tt": (1.8, 25.0), "ss": (1.6, 100.0)}[name]
    return {"cells": cells, "process": name, "vdd": vdd, "temp": temp}


# --- Verilog: tt is min and typ, ss is max ---------------------------------------------------

def test_verilog_refuses_the_tt_corner_alone():
    with pytest.raises(ValueError, match=r"ss \(max\) missing"):
        verilog.verilog_text({"tt": _corner("tt", 0.1, 0.05, 0.02)})


def test_verilog_refuses_the_ss_corner_alone():
    with pytest.raises(ValueError, match=r"tt \(min and typ\) missing"):
        verilog.verilog_text({"ss": _corner("ss", 0.3, 0.15, 0.06)})


def test_verilog_refuses_corners_of_other_cells():
    ss = _corner("ss", 0.3, 0.15, 0.06)
    del ss["cells"]["evlas__inv_1"]
    with pytest.raises(ValueError, match=r"only in tt \['evlas__inv_1'\]"):
        verilog.verilog_text({"tt": _corner("tt", 0.1, 0.05, 0.02), "ss": ss})


def test_verilog_refuses_corners_with_other_arcs():
    ss = _corner("ss", 0.3, 0.15, 0.06)
    ss["cells"]["evlas__htbl_th3"]["constraints"].pop()
    with pytest.raises(ValueError, match="evlas__htbl_th3: the constraints of the tt and ss"):
        verilog.verilog_text({"tt": _corner("tt", 0.1, 0.05, 0.02), "ss": ss})


@pytest.mark.parametrize("tt_first", [True, False], ids=["tt_then_ss", "ss_then_tt"])
@pytest.mark.parametrize("tt, ss", [((0.1, 0.05, 0.02), (0.3, 0.15, 0.06)),
                                    ((0.3, 0.15, 0.06), (0.1, 0.05, 0.02))],
                         ids=["ss_slower", "ss_faster"])
def test_verilog_writes_tt_as_min_and_typ_and_ss_as_max(tt, ss, tt_first):
    """Unequal corners, in either order in the results: (min:typ:max) = (tt:tt:ss) in every
    path delay and every setup and hold limit."""
    a, b = _corner("tt", *tt), _corner("ss", *ss)
    text = verilog.verilog_text({"tt": a, "ss": b} if tt_first else {"ss": b, "tt": a})
    d = f"{tt[0]:.4f}:{tt[0]:.4f}:{ss[0]:.4f}"
    inv = text[text.index("module evlas__inv_1 "):]
    assert f"(A => Y) = ({d}, {d});" in inv[:inv.index("endmodule")]
    th = text[text.index("module evlas__htbl_th3 "):]
    th = th[:th.index("endmodule")]
    assert f"(CLK => Y) = ({d}, {d});" in th and f"(CLK => Y_N) = ({d}, {d});" in th
    for i in range(7):
        assert f"$setup(A{i}, posedge CLK, {tt[1]:.4f}:{tt[1]:.4f}:{ss[1]:.4f});" in th
        assert f"$hold(posedge CLK, A{i}, {tt[2]:.4f}:{tt[2]:.4f}:{ss[2]:.4f});" in th
    assert len(re.findall(r"\(\w+ => \w+\) = ", text)) == 3


# --- datasheets: a threshold gate's margins come from the reports ---------------------------

def _gate() -> Cell:
    return cdl.read_cell(ROOT / "cells" / f"{GATE}.spice")


def _corners() -> dict[str, dict]:
    return {"tt": _corner("tt", 0.1, 0.05, 0.02), "ss": _corner("ss", 0.3, 0.15, 0.06)}


def _reports(tmp_path: Path) -> Path:
    """A copy of reports/margin.md and reports/extracted.md."""
    out = tmp_path / "reports"
    out.mkdir()
    for name in ("margin.md", "extracted.md"):
        shutil.copy(REPORTS / name, out / name)
    return out


def test_datasheet_of_a_threshold_gate_quotes_both_reports(tmp_path):
    text = datasheet.datasheet_text(_gate(), _corners(), None, _reports(tmp_path))
    margin = text[text.index("## Margin (ss corner)"):]
    assert "hand CDL (reports/margin.md):" in margin and "extracted layout (reports/extracted.md):" in margin
    assert len(re.findall(rf"^\| {GATE} \|", margin, re.M)) == 3   # one margin row, two extracted rows


@pytest.mark.parametrize("name", ["margin.md", "extracted.md"])
def test_datasheet_of_a_threshold_gate_refuses_a_missing_report(tmp_path, name):
    reports = _reports(tmp_path)
    (reports / name).unlink()
    with pytest.raises(datasheet.ReportError, match=rf"{re.escape(str(reports / name))} is missing: "
                                                    rf"the datasheet of {GATE}"):
        datasheet.datasheet_text(_gate(), _corners(), None, reports)


@pytest.mark.parametrize("name", ["margin.md", "extracted.md"])
def test_datasheet_of_a_threshold_gate_refuses_a_report_without_its_row(tmp_path, name):
    reports = _reports(tmp_path)
    path = reports / name
    path.write_text("".join(ln for ln in path.read_text().splitlines(keepends=True)
                            if not ln.startswith(f"| {GATE} |")))
    with pytest.raises(datasheet.ReportError, match=rf"{re.escape(str(path))} has no row for {GATE}"):
        datasheet.datasheet_text(_gate(), _corners(), None, reports)


def test_datasheets_stop_before_any_work_when_a_report_is_missing(tmp_path):
    """write_datasheets reads the reports before it renders a picture or writes a file."""
    reports = _reports(tmp_path)
    (reports / "margin.md").unlink()
    docs = tmp_path / "docs"
    with pytest.raises(datasheet.ReportError, match="margin.md is missing"):
        datasheet.write_datasheets([ROOT / "cells" / f"{GATE}.spice"], tmp_path / "no_mag", _corners(),
                                   docs, tmp_path / "png", progress=lambda m: None, reports=reports)
    assert not docs.exists() and not (tmp_path / "png").exists()


def test_datasheet_of_a_cell_without_a_clock_reads_no_report(tmp_path):
    inv = cdl.read_cell(ROOT / "cells" / f"{INV}.spice")
    text = datasheet.datasheet_text(inv, _corners(), None, tmp_path / "no_reports")
    assert "## Margin" not in text


# --- the OpenSTA and OpenROAD logs the view tests read (evlas.sta) ---------------------------
# tests/cases/sta_views_chain.txt: OpenSTA's max and min path through tests/cases/views_chain.v
# (lib/ at tt); sta_threshold_gate.txt: a setup, a clock-to-output and a hold path of a threshold
# gate (evlas/block.py's stub Liberty); openroad_lef.txt: OpenROAD reading the committed LEF pair
# (the script of tests/test_views.py, paths shortened to /repo).

CASES = Path(__file__).parent / "cases"
CHAIN = ["evlas__inv_1", "evlas__inv_2", "evlas__buf_2", "evlas__buf_4"]


def _log(name: str) -> str:
    return (CASES / name).read_text()


def test_opensta_log_gives_every_path_with_its_rows():
    paths = sta.read_paths(_log("sta_views_chain.txt"), "chain.log")
    assert [(p.kind, p.cells(), p.met) for p in paths] == [("max", CHAIN, True), ("min", CHAIN, True)]
    assert (paths[0].arrival, paths[0].required, paths[0].slack) == (0.3386, 10.0, 9.6614)
    assert paths[0].rows[4] == sta.Row(0.088, 0.088, "^", "u1/Y (evlas__inv_1)")


def test_opensta_log_of_a_threshold_gate_has_its_clock_pin_and_checks():
    setup, clk_to_y, hold = sta.read_paths(_log("sta_threshold_gate.txt"), "gate.log")
    assert sta.Row(None, 20.0, "^", "u0/CLK (evlas__htbl_th3)") in setup.rows
    assert setup.rows[-1].what == "library setup time" and hold.rows[-1].what == "library hold time"
    assert [r.pin for r in clk_to_y.rows if r.pin] == [("u0/CLK", "evlas__htbl_th3"), ("u0/Y", "evlas__htbl_th3")]


@pytest.mark.parametrize("name", ["sta_views_chain.txt", "sta_threshold_gate.txt"])
def test_opensta_log_cut_inside_a_path_is_refused(name):
    text = _log(name)
    slack = text.rindex("slack (MET)")
    cut = text[:text.rindex("\n", 0, slack) + 1]   # at the start of the last path's slack line
    with pytest.raises(sta.StaLogError, match=r"cut.log:\d+: path \d+ .*no slack line: the log is cut"):
        sta.read_paths(cut, "cut.log")
    with pytest.raises(sta.StaLogError, match=r"cut.log:\d+: path \d+: a row that is not"):
        sta.read_paths(text[:slack], "cut.log")          # inside the slack line
    head = text[:text.rindex("Path Type:")]
    with pytest.raises(sta.StaLogError, match=r"cut.log:\d+: path \d+: no 'Path Type:' line"):
        sta.read_paths(head, "cut.log")


def test_opensta_log_with_a_garbled_row_is_refused():
    text = _log("sta_views_chain.txt").replace("0.0880    0.0880 ^ u1/Y", "0.0880    0.08#0 ^ u1/Y", 1)
    with pytest.raises(sta.StaLogError, match=r"garbled.log:12: path 1: a row that is not .* \('0.0880    0.08#0"):
        sta.read_paths(text, "garbled.log")


def test_opensta_log_with_a_line_outside_any_path_is_refused():
    text = _log("sta_views_chain.txt").replace("\n\n\nStartpoint", "\n\nno paths found.\nStartpoint", 1)
    with pytest.raises(sta.StaLogError, match=r"odd.log:\d+: a line outside any path \('no paths found.'\)"):
        sta.read_paths(text, "odd.log")


def test_opensta_log_with_an_error_or_warning_is_refused():
    for line in ("Error: views_chain.v line 3, module evlas__inv_9 not found.",
                 "Warning: lib.lib line 12, default_max_transition is 0.0."):
        with pytest.raises(sta.StaLogError, match=r"sta.log:1: OpenSTA reports a problem"):
            sta.read_paths(line + "\n" + _log("sta_views_chain.txt"), "sta.log")


def test_opensta_log_without_a_path_is_refused():
    with pytest.raises(sta.StaLogError, match=r"empty.log: no path .no 'Startpoint:' line.; the log is empty"):
        sta.read_paths("", "empty.log")


def test_openroad_lef_log_gives_the_markers_and_the_files_read():
    text = _log("openroad_lef.txt")
    got = sta.lef_loaded(text, ["/repo/lib/evlas_d7t__nom.tlef", "/repo/lib/evlas_d7t.lef"], "lef.log")
    assert got["/repo/lib/evlas_d7t.lef"] == "15 library cells"
    assert sta.read_markers(text, "LIB", r"(\S+) (\d+)", "lef.log", last="TECH") == [
        ("evlas_d7t__nom", "0"), ("evlas_d7t", "15")]
    assert sta.read_markers(text, "TECH", r"(\d+)", "lef.log") == [("14",)]


def test_openroad_lef_log_cut_before_its_last_marker_is_refused():
    text = _log("openroad_lef.txt")
    cut = text[:text.index("EVLAS_TECH")]
    with pytest.raises(sta.StaLogError, match="cut.log: no EVLAS_TECH line after the EVLAS_LIB lines: the log is cut"):
        sta.read_markers(cut, "LIB", r"(\S+) (\d+)", "cut.log", last="TECH")
    with pytest.raises(sta.StaLogError, match="cut.log: no EVLAS_LIB line"):
        sta.read_markers(cut[:cut.index("EVLAS_LIB")], "LIB", r"(\S+) (\d+)", "cut.log")
    with pytest.raises(sta.StaLogError, match=r"cut.log: no 'LEF file: <file>, created ...' line for /repo/lib/evlas_d7t.lef"):
        sta.lef_loaded(cut[:cut.index("[INFO ODB-0227] LEF file: /repo/lib/evlas_d7t.lef")],
                       ["/repo/lib/evlas_d7t.lef"], "cut.log")


def test_openroad_lef_log_with_a_garbled_marker_or_an_error_is_refused():
    text = _log("openroad_lef.txt")
    with pytest.raises(sta.StaLogError, match=r"garbled.log:\d+: cannot read 'EVLAS_LIB evlas_d7t'"):
        sta.read_markers(text.replace("EVLAS_LIB evlas_d7t 15", "EVLAS_LIB evlas_d7t"), "LIB", r"(\S+) (\d+)",
                         "garbled.log")
    error = "[ERROR ODB-0429] duplicate MACRO evlas__inv_1\n"
    with pytest.raises(sta.StaLogError, match=r"garbled.log:1: \[ERROR ODB-0429\] duplicate MACRO"):
        sta.read_markers(error + text, "LIB", r"(\S+) (\d+)", "garbled.log")
    twice = text + "[WARNING ODB-0199] master evlas__inv_1 already exists\n"
    with pytest.raises(sta.StaLogError, match=r"twice.log:\d+: .*already exists"):
        sta.lef_loaded(twice, [], "twice.log")

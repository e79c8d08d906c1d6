"""What evlas reads back from ngspice fails loudly when it is garbled, cut or missing: the
wrdata waveform of the vector and margin benches (evlas.sim.read_wrdata), the answers of the
characteriser's interactive session (evlas.char.Session: an error line, no answer, an exit)
and its .measure results (evlas.char.parse_measures, collect).  Each broken case is made in a
copy (tmp_path) of a committed good input, or by a stand-in `ngspice` placed first on PATH."""
from __future__ import annotations

import os
import re
import stat
from pathlib import Path

import pytest

from evlas import cdl, char, sim, tools

CASES = Path(__file__).parent / "cases"
CELLS = Path(__file__).parent.parent / "cells"
# 26 rows of an ngspice wrdata file (every 40th of dcvs_and2's tt vector bench, and the last)
WRDATA = CASES / "wrdata_dcvs_and2_tt.txt"
WRDATA_TSTOP = 1.79e-8   # the bench's transient stop time (s)


def _lines() -> list[str]:
    return WRDATA.read_text().split("\n")


def _garbled(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "out.txt"
    path.write_text(text)
    return path


# --- the wrdata waveform ----------------------------------------------------------------

def test_wrdata_reads_the_committed_waveform():
    times, data = sim.read_wrdata(WRDATA, WRDATA_TSTOP)
    assert len(times) == 26 and sorted(data) == ["Y", "Y_N"]
    assert times[0] == 0.0 and times[-1] == pytest.approx(WRDATA_TSTOP)
    assert all(len(v) == 26 for v in data.values())


def _edit_line(k: int, fn) -> str:
    ls = _lines()
    ls[k] = fn(ls[k])
    return "\n".join(ls)


GARBLES = {
    # name: (garbled text, the line named, what the error says)
    "a_row_missing_a_column": (lambda: _edit_line(5, lambda ln: " ".join(ln.split()[:2])), 6, "2 columns, the header has 3"),
    "a_row_with_an_extra_column": (lambda: _edit_line(5, lambda ln: ln + " 1.0e+00"), 6, "4 columns, the header has 3"),
    "two_rows_run_together": (lambda: "\n".join(_lines()[:6] + [_lines()[6] + _lines()[7]] + _lines()[8:]), 7,
                              "6 columns, the header has 3"),
    "an_empty_row": (lambda: "\n".join(_lines()[:9] + [""] + _lines()[9:]), 10, "0 columns, the header has 3"),
    "a_token_that_is_not_a_number": (lambda: _edit_line(12, lambda ln: ln.replace("e-0", "x-0", 1)), 13,
                                     "is not a number"),
    "a_nan_value": (lambda: _edit_line(3, lambda ln: " ".join(ln.split()[:2] + ["nan"])), 4, "'nan' is not a number"),
    "a_value_cut_in_two": (lambda: _edit_line(20, lambda ln: ln.replace("e+00", "e+", 1)), 21, "is not a number"),
    "a_time_going_back": (lambda: "\n".join(_lines()[:4] + [_lines()[5], _lines()[4]] + _lines()[6:]), 6,
                          "is before the row above's"),
    "a_last_line_cut_short": (lambda: WRDATA.read_text()[:-20], 27, "cut short"),
    "a_header_that_is_not_time": (lambda: _edit_line(0, lambda ln: ln.replace("time", "v(A)")), 1,
                                  "is not a header"),
}


@pytest.mark.parametrize("case", sorted(GARBLES))
def test_wrdata_refuses_a_garbled_file_naming_file_and_line(tmp_path, case):
    make, line, what = GARBLES[case]
    path = _garbled(tmp_path, make())
    with pytest.raises(tools.ToolError, match=rf"^{re.escape(str(path))}: line {line}: .*{re.escape(what)}"):
        sim.read_wrdata(path, WRDATA_TSTOP)


def test_wrdata_refuses_rows_that_end_before_the_transient(tmp_path):
    path = _garbled(tmp_path, "\n".join(_lines()[:15]) + "\n")
    with pytest.raises(tools.ToolError, match=rf"^{re.escape(str(path))}: line 15: the rows end at .* the "
                                              rf"transient runs to 1.79e-08 s"):
        sim.read_wrdata(path, WRDATA_TSTOP)


@pytest.mark.parametrize("text", ["", _lines()[0] + "\n"], ids=["empty", "header_only"])
def test_wrdata_refuses_a_file_without_rows(tmp_path, text):
    path = _garbled(tmp_path, text)
    with pytest.raises(tools.ToolError, match=re.escape(str(path))):
        sim.read_wrdata(path)


# --- the characteriser's ngspice session --------------------------------------------------

def _fake_ngspice(tmp_path: Path, body: str) -> Path:
    """A stand-in `ngspice` (a shell script) first on PATH."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    exe = bin_dir / "ngspice"
    exe.write_text("#!/bin/sh\n" + body)
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR)
    return bin_dir


# answers every `echo` (the batch marker), `run` with the text RUN and `source` with SOURCE
ANSWERING = """while IFS= read -r line; do
  case "$line" in
    "echo "*) echo "${line#echo }" ;;
    run) printf '%s\\n' "$RUN" ;;
    "source "*) printf '%s\\n' "$SOURCE" ;;
    quit) exit 0 ;;
  esac
done
"""


def _session(tmp_path, monkeypatch, body: str, timeout: float = 60.0, **env) -> char.Session:
    monkeypatch.setenv("PATH", f"{_fake_ngspice(tmp_path, body)}{os.pathsep}{os.environ['PATH']}")
    for k, v in env.items():
        monkeypatch.setenv(k, v)
    return char.Session(tmp_path, tmp_path / "session.log", timeout=timeout)


def test_session_returns_the_answer_up_to_the_marker(tmp_path, monkeypatch):
    s = _session(tmp_path, monkeypatch, ANSWERING, RUN="a0d1                =  6.935638e-10 targ=  1.7e-09",
                 SOURCE="Circuit: * deck")
    try:
        s.load(tmp_path / "deck.spice")
        assert char.parse_measures(s.run()) == {"a0d1": 6.935638e-10}
    finally:
        s.close()


@pytest.mark.parametrize("line", [
    "Error on line 12 : xa0 a0in a0out nosuch_cell",
    "Error: unknown subckt: xa0 a0in a0out nosuch_cell",
    "Command 'source' failed:",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-20: trouble with node \"a0out\"",
])
def test_session_refuses_an_error_line_naming_the_log(tmp_path, monkeypatch, line):
    s = _session(tmp_path, monkeypatch, ANSWERING, RUN="", SOURCE=line)
    try:
        with pytest.raises(char.CharError, match=rf"ngspice failed \(log: {re.escape(str(tmp_path / 'session.log'))}\)"
                                                 rf":\n{re.escape(line)}"):
            s.load(tmp_path / "deck.spice")
    finally:
        s.close()


def test_session_refuses_no_answer_naming_the_log_and_stops_ngspice(tmp_path, monkeypatch):
    s = _session(tmp_path, monkeypatch, "exec sleep 600\n", timeout=0.5)
    try:
        with pytest.raises(char.CharError, match=rf"no answer in 0.5 s to run .*\(log: "
                                                 rf"{re.escape(str(tmp_path / 'session.log'))}\)"):
            s.run()
        assert s.proc.poll() is not None
    finally:
        s.close()
    assert "no answer" in (tmp_path / "session.log").read_text()


def test_session_refuses_an_ngspice_that_exits_naming_the_log(tmp_path, monkeypatch):
    s = _session(tmp_path, monkeypatch, "read line\necho 'Segmentation fault'\nexit 139\n")
    try:
        with pytest.raises(char.CharError, match=rf"ngspice exited \(log: {re.escape(str(tmp_path / 'session.log'))}\)"
                                                 rf":\nSegmentation fault"):
            s.run()
    finally:
        s.close()


# --- the .measure results ---------------------------------------------------------------

ANSWER = """  Measurements for Transient Analysis

a0d1                =  6.935638e-10 targ=  1.743564e-09 trig=  1.050000e-09
a0s0                =  1.543800e+00
a0e1                =   -1.54380e-12 from=  1.00000e-09 to=  3.00000e-09
"""


def test_measures_read_each_name_and_value():
    assert char.parse_measures(ANSWER) == {"a0d1": 6.935638e-10, "a0s0": 1.5438, "a0e1": -1.5438e-12}


@pytest.mark.parametrize("line", ["a0t1                =  failed", "a0t1                =  nan",
                                  "a0t1                =  -inf", "a0t1 = 1.2.3e-09"])
def test_measures_refuse_a_measure_line_without_a_number_naming_it(line):
    with pytest.raises(char.CharError, match=rf"session_tt.log: measure line '{re.escape(line.strip())}'"):
        char.parse_measures(ANSWER + line + "\n", "session_tt.log")


def test_measures_refuse_a_measure_given_twice():
    with pytest.raises(char.CharError, match="measure a0s0 given twice"):
        char.parse_measures(ANSWER + "a0s0 = 1.0\n")


def test_collect_names_a_measure_ngspice_did_not_give():
    cell = cdl.read_cell(CELLS / "inv_1.spice")
    beh = char.behaviour(cell)
    c = {"cell": cell, "kind": "logic", "behaviour": beh, "arcs": char.arcs_for(cell, beh),
         "pex": CELLS / "inv_1.spice", "ports": cell.pins, "width": 1.0, "height": 2.72, "area": 2.72,
         "loads": {o: char.loads_for(cell, o) for o in beh.outputs}}
    corner = char.CORNERS["tt"]
    _, points, leaks, _ = char.build_deck(corner, [c], "* no models: the deck is not run")
    vals = {f"{lk.id}i": -1e-12 for lk in leaks}
    vals |= {f"{lk.id}v0": lk.expect[lk.outputs[0]] * corner.vdd for lk in leaks}
    gone = f"{leaks[-1].id}v0"
    del vals[gone]
    with pytest.raises(char.CharError, match=rf"ngspice gave no value for {gone}\)"):
        char.collect(corner, [c], points, leaks, vals)

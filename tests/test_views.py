"""The library views: LEF, Liberty, Verilog (evlas.lef, evlas.char, evlas.liberty, evlas.verilog).

Tool tests (marker `tools`) build the library's cells afresh (synth, extraction, one ngspice
session per corner) and check the committed lib/ files against them: equal to the
regenerated ones but for the date line, read by OpenSTA with a path through every cell with
arcs, one arc per cell within 10 % of an independent ngspice run, the Verilog compiled and
checked by Icarus.
"""
from __future__ import annotations

import math
import re
import string
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from evlas import cdl, char, constraints, lef, liberty, magic, sim, sta, tools, verilog
from evlas.model import Cell
from evlas.tools import scratch_dir
from evlas.rules import template
from evlas.views import MANIFEST, library_cells

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
LIB = ROOT / "lib"
CORNERS = ("tt", "ss")
LIBS = {k: liberty.lib_path(LIB, char.lib_name(char.CORNERS[k])) for k in CORNERS}
CHAIN = ["evlas__inv_1", "evlas__inv_2", "evlas__buf_2", "evlas__buf_4"]   # tests/cases/views_chain.v
LOGIC = [c.name for f in library_cells() for c in cdl.read(f) if char.cell_kind(c) == "logic"]
assert len(LOGIC) == 9
TLEF, CLEF = lef.TECH_LEF, lef.CELL_LEF
ALL_CELLS = sorted(p.stem for p in (ROOT / "cells").glob("*.spice"))
assert len(ALL_CELLS) == 24
MAX_BYTES = 512 * 1024


# --- no tools --------------------------------------------------------------------------------

def test_sop_gives_minimal_sums_of_products():
    assert char.sop(["A"], [1, 0]) == "(!A)"
    assert char.sop(["A"], [0, 1]) == "(A)"
    assert char.sop(["A", "B"], [0, 0, 0, 1]) == "(A&B)"
    assert char.sop(["A", "B"], [0, 1, 1, 0]) == "(A&!B) | (!A&B)"
    assert char.sop(["A", "B", "C"], [0, 0, 0, 1, 0, 1, 1, 1]) == "(A&B) | (A&C) | (B&C)"
    assert char.sop(["A"], [1, 1]) == "1" and char.sop(["A"], [0, 0]) == "0"


def test_behaviour_from_transistors():
    inv = char.behaviour(cdl.read_cell(ROOT / "cells" / "inv_1.spice"))
    assert inv.expression("Y") == "(!A)" and inv.sense("A", "Y") == "negative_unate"
    buf = char.behaviour(cdl.read_cell(ROOT / "cells" / "buf_4.spice"))
    assert buf.expression("X") == "(A)" and buf.sense("A", "X") == "positive_unate"
    tie = char.behaviour(cdl.read_cell(ROOT / "cells" / "tie.spice"))
    assert (tie.expression("HI"), tie.expression("LO")) == ("1", "0")
    nand = char.behaviour(cdl.read_cell(CASES / "nand2.spice"))
    out = nand.outputs[0]
    assert all(nand.sense(p, out) == "negative_unate" for p in nand.inputs)
    assert nand.table[out] == [1, 1, 1, 0]


def test_non_unate_arcs_are_found_and_get_both_sensitisations():
    b = char.Behaviour("x", ["A", "B"], ["Y"], {"Y": [0, 1, 1, 0]})
    assert b.sense("A", "Y") == "non_unate"
    assert len(b.sensitising("A", "Y")) == 2


def test_physical_and_clocked_cells_are_classified():
    assert char.cell_kind(cdl.read_cell(ROOT / "cells" / "tap_2.spice")) == "physical"
    assert char.cell_kind(cdl.read_cell(ROOT / "cells" / "decap_3.spice")) == "physical"
    assert char.cell_kind(cdl.read_cell(ROOT / "cells" / "tie.spice")) == "tie"
    th = char.behaviour(cdl.read_cell(ROOT / "cells" / "htbl_th4.spice"))
    assert th.clock == "CLK" and th.threshold == 4 and th.functions == {}
    # precharge: both outputs high while CLK is low, whatever the data
    assert th.value("Y", {"CLK": 0, **{f"A{i}": 1 for i in range(7)}}) == 1
    assert th.value("Y_N", {"CLK": 0, **{f"A{i}": 1 for i in range(7)}}) == 1


def test_clocked_cells_get_clk_arcs_at_the_worst_pattern_only():
    cell = cdl.read_cell(ROOT / "cells" / "htbl_th4.spice")
    beh = char.behaviour(cell)
    arcs = char.arcs_for(cell, beh)
    assert [(a.pin, a.out, a.type) for a in arcs] == [("CLK", "Y", "clock"), ("CLK", "Y_N", "clock")]
    y, yn = arcs
    assert sum(y.sides[0].values()) == 3 and sum(yn.sides[0].values()) == 4   # s = T-1, s = T
    assert char.loads_for(cell, "Y")[-1] == char.CLOCKED_LOAD_MAX
    assert char.leak_states(beh) == [{"CLK": 0, **{f"A{i}": b for i in range(7)}} for b in (0, 1)]


def test_dual_rail_arcs_switch_the_pair_and_start_from_the_true_rail():
    cell = cdl.read_cell(ROOT / "cells" / "dcvs_and2.spice")
    beh = char.behaviour(cell)
    assert beh.pairs == {"A": "A_N", "B": "B_N"} and len(beh.vectors()) == 4
    assert beh.expression("Y") == "(A&B)"
    arcs = char.arcs_for(cell, beh)
    assert {(a.pin, a.out, a.sense, a.comp) for a in arcs} == {
        ("A", "Y", "positive_unate", "A_N"), ("B", "Y", "positive_unate", "B_N"),
        ("A", "Y_N", "negative_unate", "A_N"), ("B", "Y_N", "negative_unate", "B_N")}
    for a in arcs:   # every simulated vector is legal: the other pair complementary
        for side in a.sides:
            for b in (0, 1):
                assert beh.is_legal(beh.switched(side, a.pin, b))
    with pytest.raises(char.CharError, match="outside"):
        beh.value("Y", {"A": 1, "A_N": 1, "B": 1, "B_N": 0})
    xor3 = char.behaviour(cdl.read_cell(ROOT / "cells" / "dcvs_xor3.spice"))
    arcs = char.arcs_for(cdl.read_cell(ROOT / "cells" / "dcvs_xor3.spice"), xor3)
    assert len(arcs) == 6   # A, B, C to Y and Y_N
    assert all(len(a.sides) == 2 and a.sense == "non_unate" for a in arcs)


def test_and_or_gates_switch_between_threshold_codes_only():
    for name, n in (("htbl_y0", 7), ("htbl_y1", 3), ("htbl_y2", 1)):
        cell = cdl.read_cell(ROOT / "cells" / f"{name}.spice")
        beh = char.behaviour(cell)
        arcs = char.arcs_for(cell, beh)
        assert sorted(a.pin for a in arcs) == sorted(beh.inputs) and len(arcs) == n
        for a in arcs:
            assert a.sense == "negative_unate" and len(a.sides) == 1
            for b in (0, 1):
                assert beh.is_legal(beh.switched(a.sides[0], a.pin, b)), (name, a)


def test_constraint_deck_has_every_data_input_setup_and_hold():
    cell = cdl.read_cell(ROOT / "cells" / "htbl_th2.spice")
    beh = char.behaviour(cell)
    c = {"cell": cell, "behaviour": beh, "pex": Path("x.spice"), "ports": cell.pins}
    deck, points, tstop = constraints.build_cons_deck(char.CORNERS["tt"], [c], "* models")
    n = len(constraints.CONS_SLEWS) ** 2
    assert len(points) == 7 * 2 * 2 * n
    assert {(p.pin, p.kind, p.dir) for p in points} == {
        (f"A{i}", k, d) for i in range(7) for k in ("setup", "hold") for d in ("rise", "fall")}
    # setup: the data edge makes the decision right (rise -> s = T, Y = 1); hold: wrong
    assert {(p.kind, p.dir, p.expect) for p in points} == {
        ("setup", "rise", 1), ("setup", "fall", 0), ("hold", "rise", 0), ("hold", "fall", 1)}
    assert deck.count(".param ") == len(points) and "@" not in deck
    assert tstop > constraints.CONS_TC + constraints.CONS_READ


def test_constraints_are_bisected_to_the_passing_edge():
    class Fake:
        """A session whose instances pass when t >= 0.123 ns (setup) / 0.0456 ns (hold)."""
        log = Path("fake_session.log")   # the log a real session names in its errors

        def __init__(self, points):
            self.t = {p.id: p.hi for p in points}
            self.points = points
        def alter(self, params):
            self.t.update({k[:-1]: x for k, x in params.items()})
        def run(self):
            v = char.CORNERS["tt"].vdd
            lines = []
            for p in self.points:
                ok = self.t[p.id] >= (0.123 if p.kind == "setup" else 0.0456)
                y = p.expect if ok else 1 - p.expect
                lines += [f"{p.id}vy = {y * v}", f"{p.id}vn = {(1 - y) * v}", f"{p.id}q = -1e-15"]
            return "\n".join(lines)
    cell = cdl.read_cell(ROOT / "cells" / "htbl_th2.spice")
    c = {"cell": cell, "behaviour": char.behaviour(cell), "pex": Path("x"), "ports": cell.pins}
    _, points, _ = constraints.build_cons_deck(char.CORNERS["tt"], [c], "", select=lambda n, p: p == "A3")
    found, _ = constraints.bisect_constraints(Fake(points), char.CORNERS["tt"], points, lambda m: None, "tt")
    assert len(points) == 4 * len(constraints.CONS_SLEWS) ** 2   # setup, hold x rise, fall
    for p in points:
        want = 0.123 if p.kind == "setup" else 0.0456
        step = (p.hi - p.lo) / 2 ** constraints.CONS_STEPS
        assert want <= found[p.id] <= want + step, (p.desc, found[p.id])


def test_loads_scale_with_the_output_stage():
    inv1 = char.loads_for(cdl.read_cell(ROOT / "cells" / "inv_1.spice"), "Y")
    buf4 = char.loads_for(cdl.read_cell(ROOT / "cells" / "buf_4.spice"), "X")
    assert len(inv1) == 7 and inv1[0] == char.LOAD_MIN and inv1 == sorted(inv1)
    assert buf4[-1] == pytest.approx(4 * inv1[-1], rel=0.01)


def test_lookup_interpolates_and_extrapolates_bilinearly():
    i1, i2 = [0.0, 1.0, 3.0], [0.0, 2.0, 4.0]
    v = [[x + 10 * y for y in i2] for x in i1]   # linear: lookup must be exact
    for x, y in ((0.5, 1.0), (2.0, 3.5), (3.0, 4.0), (4.0, 5.0), (-1.0, 0.0)):
        assert liberty.lookup(i1, i2, v, x, y) == pytest.approx(x + 10 * y)


def test_liberty_splits_into_cell_groups_that_rebuild_the_file():
    text = LIBS["tt"].read_text()
    head, groups = liberty.split_cells(text)
    assert sorted(groups) == sorted(c.name for f in library_cells() for c in cdl.read(f))
    assert head + "\n\n".join(groups.values()) + "\n}\n" == text


@pytest.mark.tools
def test_liberty_tables_are_read_for_the_related_pin_asked():
    kit = tools.pdk_file("libs.ref", "sky130_fd_sc_hd", "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib").read_text()
    a = liberty.read_tables(kit, "sky130_fd_sc_hd__fa_1", "COUT", "A")
    b = liberty.read_tables(kit, "sky130_fd_sc_hd__fa_1", "COUT", "CIN")
    assert a["cell_rise"]["values"] != b["cell_rise"]["values"]
    with pytest.raises(KeyError):
        liberty.read_tables(kit, "sky130_fd_sc_hd__fa_1", "COUT", "X")


def test_a_missing_measurement_names_cell_arc_and_point():
    cell = cdl.read_cell(ROOT / "cells" / "inv_1.spice")
    beh = char.behaviour(cell)
    c = {"cell": cell, "kind": "logic", "behaviour": beh, "arcs": char.arcs_for(cell, beh),
         "pex": Path("x"), "ports": cell.pins, "width": 1.38, "height": 2.38, "area": 3.2844,
         "loads": {"Y": char.loads_for(cell, "Y")}}
    corner = char.CORNERS["tt"]
    _, points, leaks, _ = char.build_deck(corner, [c], ".lib models tt")
    assert len(points) == 49 and len(leaks) == 2
    vals = {}
    for lk in leaks:
        vals[f"{lk.id}i"] = -1e-12
        vals[f"{lk.id}v0"] = corner.vdd * (1 - lk.state["A"])
    p = points[17]
    with pytest.raises(char.CharError) as err:
        char.collect(corner, [c], points[17:18], leaks, vals)
    msg = str(err.value)
    assert "evlas__inv_1" in msg and "A->Y" in msg
    assert f"slew {char.SLEWS[p.slew]} ns" in msg and f"load {c['loads']['Y'][p.load]} pF" in msg


def test_a_wrong_output_level_is_refused():
    cell = cdl.read_cell(ROOT / "cells" / "inv_1.spice")
    beh = char.behaviour(cell)
    c = {"cell": cell, "kind": "logic", "behaviour": beh, "arcs": [], "pex": Path("x"),
         "ports": cell.pins, "width": 1.38, "height": 2.38, "area": 3.2844, "loads": {}}
    corner = char.CORNERS["tt"]
    _, points, leaks, _ = char.build_deck(corner, [c], ".lib models tt")
    vals = {f"{lk.id}i": -1e-12 for lk in leaks}
    vals.update({f"{lk.id}v0": corner.vdd * lk.state["A"] for lk in leaks})  # Y = A: wrong
    with pytest.raises(char.CharError, match="the function says"):
        char.collect(corner, [c], points, leaks, vals)


def test_lef_macro_check_refuses_off_site_sizes():
    good = ("MACRO c\n  CLASS CORE ;\n  SIZE 1.380 BY 2.380 ;\n  SITE d7t ;\n  PIN A\n"
            "    PORT\n      LAYER li1 ;\n        RECT 0 0 1 1 ;\n    END\n  END A\nEND c\n")
    lef._check_macro(good, "c")
    with pytest.raises(lef.LefError, match="sites"):
        lef._check_macro(good.replace("1.380 BY", "1.400 BY"), "c")
    with pytest.raises(lef.LefError, match="height"):
        lef._check_macro(good.replace("BY 2.380", "BY 2.720"), "c")
    with pytest.raises(lef.LefError, match="SITE"):
        lef._check_macro(good.replace("SITE d7t", "SITE unithd"), "c")
    with pytest.raises(lef.LefError, match="no shape"):
        lef._check_macro(good.replace("        RECT 0 0 1 1 ;\n", ""), "c")


def test_committed_views_are_small():
    for p in [LIB / CLEF, LIB / TLEF, *LIBS.values()]:
        assert p.is_file(), f"{p} is missing: make lef lib"
        assert p.stat().st_size < MAX_BYTES, f"{p} is {p.stat().st_size} bytes"


def test_committed_lef_has_every_library_cell_on_the_d7t_site():
    text = (LIB / CLEF).read_text()
    names = [c.name for f in library_cells() for c in cdl.read(f)]
    assert sorted(lef.macro_names(text)) == sorted(names)
    t = template("d7t")
    for n in names:
        m = re.search(rf"^MACRO {n}\n(.*?)^END {n}\n", text, re.S | re.M).group(1)
        assert "SITE d7t ;" in m and "SYMMETRY X Y ;" in m
        assert f"BY {t.height:.3f} ;" in m
    assert "CLASS CORE WELLTAP ;" in re.search(r"^MACRO evlas__tap_2\n(.*?)^END", text, re.S | re.M).group(1)
    tie = re.search(r"^MACRO evlas__tie\n(.*?)^END evlas__tie", text, re.S | re.M).group(1)
    assert "CLASS CORE ;" in tie and "PIN HI" in tie and "PIN LO" in tie
    tlef = (LIB / TLEF).read_text()
    assert re.search(r"^SITE d7t\n  SYMMETRY Y ;\n  CLASS CORE ;\n  SIZE 0.46 BY 2.38 ;\nEND d7t", tlef, re.M)
    assert "unithd" not in tlef and "LAYER met1" in tlef and "VIA M1M2_PR" in tlef


def test_committed_liberty_has_every_library_cell():
    names = sorted(c.name for f in library_cells() for c in cdl.read(f))
    for k, p in LIBS.items():
        text = p.read_text()
        assert sorted(re.findall(r'^    cell \("([^"]+)"\)', text, re.M)) == names
        for phys in ("evlas__tap_2", "evlas__fill_1", "evlas__decap_3"):
            body = text[text.index(f'cell ("{phys}")'):]
            body = body[:body.index("\n    }\n")]
            assert "dont_use : true;" in body and "dont_touch : true;" in body
            assert not re.search(r"^\s+pin \(", body, re.M) and 'pg_pin ("VPWR")' in body


@pytest.mark.parametrize("cell", ALL_CELLS)
def test_every_cell_has_all_its_views(cell):
    """Each cell of cells/ is in the library: listed in lib/evlas_d7t.cells, a MACRO in the LEF, a
    cell group in both Liberty files, a module in the Verilog and a datasheet."""
    name = f"evlas__{cell}"
    assert cell in [f.stem for f in library_cells()], f"{cell} is not in lib/evlas_d7t.cells"
    assert name in lef.macro_names((LIB / CLEF).read_text())
    for k, path in LIBS.items():
        assert f'    cell ("{name}")' in path.read_text(), f"{cell}: no cell in {path.name}"
    assert re.search(rf"^module {name} ", (LIB / "evlas_d7t.v").read_text(), re.M)
    assert (ROOT / "docs" / "cells" / f"{cell}.md").is_file()


DCVS = [n for n in ALL_CELLS if n.startswith("dcvs_")]


@pytest.mark.parametrize("cell", DCVS)
def test_every_input_of_a_dual_rail_cell_has_a_timing_arc(cell):
    """Each input, true and complement, is the related pin of a timing arc to every output it
    affects, in both corners' Liberty."""
    beh = char.behaviour(cdl.read_cell(ROOT / "cells" / f"{cell}.spice"))
    assert len(beh.pairs) >= 2 and len(beh.outputs) == 2
    for k, path in LIBS.items():
        text = path.read_text()
        assert f'cell ("evlas__{cell}")' in text, f"{cell}: not in {path.name}"
        body = text[text.index(f'cell ("evlas__{cell}")'):]
        body = body[:body.index("\n    }\n")]
        for out in beh.outputs:
            pin = body[body.index(f'pin ("{out}")'):]
            related = set(re.findall(r'related_pin : "(\w+)";', pin[:pin.index("\n        }\n")]))
            want = set(beh.pairs) | set(beh.pairs.values())
            assert related == want, f"{cell} {k} {out}: arcs from {sorted(related)}, inputs {sorted(want)}"


# --- with the tools --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def fresh(library, tmp_path_factory, progress):
    """Every cell of the library (synthesised once per session) extracted and characterised
    afresh, its Liberty and LEF regenerated."""
    mag, _ = library
    files = library_cells()
    names = [c.name for f in files for c in cdl.read(f)]
    work = tmp_path_factory.mktemp("work")
    out = tmp_path_factory.mktemp("out")
    paths = char.characterise(files, mag, out / "char", work, list(CORNERS), jobs=tools.cores(),
                              progress=progress)
    res = {k: char.load_results(p) for k, p in paths.items()}
    libs = {k: liberty.write_liberty(r, out) for k, r in res.items()}
    lef_path, tlef_path = lef.write_lef(mag, names, out / CLEF, out / TLEF, work / "lef")
    return {"mag": mag, "work": work, "res": res, "libs": libs, "lef": lef_path, "tlef": tlef_path}


@pytest.mark.tools
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_equals_regenerated(fresh, corner):
    new = fresh["libs"][corner].read_text()
    old = LIBS[corner].read_text()
    assert sum(ln.startswith(liberty.DATE_PREFIX) for ln in old.splitlines()) == 1
    old_head, old_cells = liberty.split_cells(old)
    new_head, new_cells = liberty.split_cells(new)
    assert sorted(new_cells) == sorted(old_cells) == sorted(c.name for f in library_cells() for c in cdl.read(f))
    stale = [name for name in new_cells if old_cells[name] != new_cells[name]]
    assert not stale, f"{LIBS[corner]}: {stale} are stale: regenerate them with `make lib`"
    assert liberty.strip_date(old) == liberty.strip_date(new), f"{LIBS[corner]}'s header is stale: `make lib`"


def _tool_ran(p: subprocess.CompletedProcess, output: str) -> None:
    """A tool that exits non-zero fails the test as a failure, never as an assertion of its
    check (tests/unmet.py counts only those as a row's expected failure)."""
    if p.returncode != 0:
        pytest.fail(f"{p.args[0]} exited with status {p.returncode}:\n{output[-3000:]}")


@pytest.mark.tools
def test_openroad_reads_the_committed_lef_pair_with_every_cell(tmp_path):
    """The tech LEF and the cell LEF load together: one library of all the cells, and the tech."""
    script = tmp_path / "lef.tcl"
    script.write_text(f"read_lef {LIB / TLEF}\nread_lef {LIB / CLEF}\n"
                      "foreach lib [[ord::get_db] getLibs] {\n"
                      "  puts \"EVLAS_LIB [$lib getName] [llength [$lib getMasters]]\"\n}\n"
                      "puts \"EVLAS_TECH [[[ord::get_db] getTech] getLayerCount]\"\nexit\n")
    p = subprocess.run([str(tools.require("openroad")), "-no_splash", "-no_init", "-exit", str(script)],
                       cwd=tmp_path, capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    _tool_ran(p, out)
    where = f"OpenROAD log of {script}"
    sta.lef_loaded(out, [str(LIB / TLEF), str(LIB / CLEF)], where)
    libs = dict(sta.read_markers(out, "LIB", r"(\S+) (\d+)", where, last="TECH"))
    names = [c.name for f in library_cells() for c in cdl.read(f)]
    assert libs == {Path(TLEF).stem: "0", Path(CLEF).stem: str(len(names))}, out
    (layers,), = sta.read_markers(out, "TECH", r"(\d+)", where)
    assert int(layers) > 10, out


@pytest.mark.tools
@pytest.mark.parametrize("name", [CLEF, TLEF])
def test_committed_lef_equals_regenerated(fresh, name):
    new = fresh["tlef" if name == TLEF else "lef"].read_text()
    assert (LIB / name).read_text() == new, f"lib/{name} is stale: regenerate it with `make lef`"


def _sta(lib: Path, tmp: Path) -> list[sta.TimingPath]:
    """OpenSTA on tests/cases/views_chain.v: the max and the min path (sta.read_paths: every
    line of the log read, a Warning or Error line refused)."""
    script = tmp / "sta.tcl"
    script.write_text("\n".join([
        f"read_liberty {lib}", f"read_verilog {CASES / 'views_chain.v'}", "link_design views_chain",
        "create_clock -name vclk -period 10", "set_input_delay 0 -clock vclk [get_ports a]",
        "set_output_delay 0 -clock vclk [get_ports y]", "set_input_transition 0.1 [all_inputs]",
        "set_load 0.005 [all_outputs]", "report_checks -path_delay max -digits 4",
        "report_checks -path_delay min -digits 4", ""]))
    p = subprocess.run([str(tools.require("sta")), "-no_splash", "-no_init", "-exit", str(script)],
                       cwd=tmp, capture_output=True, text=True, timeout=120)
    _tool_ran(p, p.stdout + p.stderr)
    return sta.read_paths(p.stdout + p.stderr, f"OpenSTA log of {script}")


@pytest.mark.tools
@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_times_a_path_through_every_cell(corner, tmp_path):
    paths = _sta(LIBS[corner], tmp_path)
    assert [p.kind for p in paths] == ["max", "min"]
    for path in paths:
        rows = [r for r in path.rows if r.pin]
        assert path.cells() == CHAIN, path.text
        assert all(0.005 < r.delay < 1.0 for r in rows), path.text
        assert path.met
        # the polarity alternates through the two inverters and holds through the buffers
        edges = [r.edge for r in rows]
        assert edges[0] != edges[1] == edges[2] == edges[3]


def _lib_cells(text: str) -> dict[str, dict]:
    """cell -> {"in": [pins], "out": [pins], "clock": pin or None, "arcs": bool} of a Liberty file."""
    cells = {}
    for block in text.split('\n    cell ("')[1:]:
        name = block[:block.index('"')]
        pins = re.findall(r'^        pin \("(\w+)"\) \{\n\s+direction : "(\w+)";(\n\s+clock : true;)?', block, re.M)
        cells[name] = {"in": [p for p, d, _ in pins if d == "input"], "out": [p for p, d, _ in pins if d == "output"],
                       "clock": next((p for p, _, c in pins if c), None), "arcs": "related_pin" in block}
    return cells


def _every_cell_netlist(cells: dict[str, dict]) -> str:
    """One instance of every cell with arcs, each input from its own port (clock pins from the
    clock port clk), each output to its own port: a path through every cell."""
    ports, body = ["clk"], []
    for k, (name, c) in enumerate(sorted((n, c) for n, c in cells.items() if c["arcs"])):
        conn = []
        for p in c["in"]:
            if p == c["clock"]:
                conn.append(f".{p}(clk)")
            else:
                ports.append(f"i{k}_{p}")
                conn.append(f".{p}(i{k}_{p})")
        for p in c["out"]:
            ports.append(f"o{k}_{p}")
            conn.append(f".{p}(o{k}_{p})")
        body.append(f"  {name} u{k} ({', '.join(conn)});")
    ins = [p for p in ports if not p.startswith("o")]
    outs = [p for p in ports if p.startswith("o")]
    return "\n".join([f"module every_cell ({', '.join(ports)});", f"  input {', '.join(ins)};",
                      f"  output {', '.join(outs)};", *body, "endmodule", ""])


def _sta_every_cell(corner: str, tmp_path: Path) -> tuple[dict[str, dict], list[sta.TimingPath]]:
    """OpenSTA on one instance of every cell with arcs (clock from port clk): the cells of the
    Liberty and the reported paths, max and min, every endpoint."""
    cells = _lib_cells(LIBS[corner].read_text())
    (tmp_path / "every.v").write_text(_every_cell_netlist(cells))
    script = tmp_path / "sta.tcl"
    script.write_text("\n".join([
        f"read_liberty {LIBS[corner]}", f"read_verilog {tmp_path / 'every.v'}", "link_design every_cell",
        "create_clock -name clk -period 20 [get_ports clk]",
        "set_input_delay 1 -clock clk [delete_from_list [all_inputs] [get_ports clk]]",
        "set_output_delay 0 -clock clk [all_outputs]", "set_input_transition 0.1 [all_inputs]",
        "set_load 0.005 [all_outputs]",
        "report_checks -path_delay max -group_path_count 1000 -endpoint_path_count 1 -digits 4",
        "report_checks -path_delay min -group_path_count 1000 -endpoint_path_count 1 -digits 4", ""]))
    p = subprocess.run([str(tools.require("sta")), "-no_splash", "-no_init", "-exit", str(script)],
                       cwd=tmp_path, capture_output=True, text=True, timeout=300)
    out = p.stdout + p.stderr
    _tool_ran(p, out)
    return cells, sta.read_paths(out, f"OpenSTA log of {script}")


@pytest.mark.tools
@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_times_a_path_through_every_cell_type(corner, tmp_path):
    """Every library cell with arcs stands on a reported path."""
    cells, paths = _sta_every_cell(corner, tmp_path)
    want = {n for n, c in cells.items() if c["arcs"]}
    assert len(want) == len(LOGIC)
    seen = {c for p in paths for c in p.cells()}
    assert want <= seen, f"no path through {sorted(want - seen)}"


@pytest.mark.tools
@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_launches_from_the_clock_and_checks_setup_and_hold_of_every_clocked_cell(corner, tmp_path):
    """Each clocked cell of cells/ (the threshold gates) in the Liberty: a path from its clock pin
    through Y, and a setup and a hold check at a data input."""
    cells, paths = _sta_every_cell(corner, tmp_path)
    clocked = sorted(f"evlas__{n}" for n in ALL_CELLS if char.behaviour(cdl.read_cell(ROOT / "cells" /
                                                                                        f"{n}.spice")).clock)
    assert len(clocked) == 7
    assert sorted(n for n, c in cells.items() if c["clock"]) == clocked
    order = sorted(n for n, x in cells.items() if x["arcs"])
    for name in clocked:
        k, clk = order.index(name), cells[name]["clock"]
        through = [{r.pin for r in p.rows if r.pin} for p in paths]
        assert any((f"u{k}/{clk}", name) in t and (f"u{k}/Y", name) in t for t in through), \
            f"{name}: no path from its clock through Y"
        for check in ("library setup time", "library hold time"):
            assert any(any(re.fullmatch(rf"u{k}/A\d", pin) and cell == name for pin, cell in t)
                       and any(r.what == check for r in p.rows) for p, t in zip(paths, through)), \
                f"{name}: no {check} check on a data input"


def _cross(ts, vs, level, rising, after=0.0):
    for k in range(1, len(ts)):
        if ts[k] <= after:
            continue
        a, b = vs[k - 1], vs[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return ts[k - 1] + (level - a) / (b - a) * (ts[k] - ts[k - 1])
    raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level} V")


def _wave_rows(path: Path, columns: int, tstop_ns: float) -> list[list[float]]:
    """The rows of the re-simulation's wrdata file (its own reader, no code of the
    characteriser's): every line `columns` numbers, up to the end of the transient."""
    lines = path.read_text().split("\n")
    if lines[-1]:
        raise ValueError(f"{path}: the last line is cut (no line end)")
    rows = []
    for k, ln in enumerate(lines[1:-1], 2):
        parts = ln.split()
        if len(parts) != columns:
            raise ValueError(f"{path}:{k}: {len(parts)} columns, not {columns}: {ln!r}")
        row = [float(x) for x in parts]
        if not all(math.isfinite(x) for x in row):
            raise ValueError(f"{path}:{k}: a value that is not a finite number: {ln!r}")
        rows.append(row)
    if not rows or rows[-1][0] * 1e9 < tstop_ns * (1 - 1e-4):
        raise ValueError(f"{path}: the rows end before the transient's {tstop_ns} ns")
    return rows


def test_the_resimulation_refuses_a_cut_or_garbled_waveform(tmp_path):
    good = "time v(in) v(o0y)\n0 0 1.8\n1e-9 1.8 0\n"
    f = tmp_path / "wave.txt"
    f.write_text(good)
    assert _wave_rows(f, 3, 1.0) == [[0, 0, 1.8], [1e-9, 1.8, 0]]
    for bad, why in ((good[:-1], "cut"), (good.replace("1.8 0\n", "1.8\n"), "columns"),
                     (good.replace("1.8 0\n", "1.8 x\n"), "could not convert"),
                     (good.replace("1e-9", "5e-10"), "end before"),
                     (good.replace("1.8 0\n", "1.8 nan\n"), "not a finite number")):
        f.write_text(bad)
        with pytest.raises(ValueError, match=why):
            _wave_rows(f, 3, 1.0)


def _resim(cell: Cell, mag: Path, corner: str, work: Path) -> dict:
    """One arc of `cell` (its first, every sensitising side vector as its own instance) at
    table point (slew 3, load 5), simulated alone: the delays and transitions measured in
    Python, the worst over the sides (as the characteriser merges them)."""
    c = sim.corner(corner)
    beh = char.behaviour(cell)
    arc = char.arcs_for(cell, beh)[0]
    si, li = 2, 4
    slew, load = char.SLEWS[si], char.loads_for(cell, arc.out)[li]
    pex = magic.extract(mag, cell.name, work / "pex", pex=True)
    name, pins = sim.subckt_header(pex)
    ramp = slew / 0.6
    half = {"tt": 4.0, "ss": 6.0}[corner]
    t1, t3 = 0.2, 0.2 + half
    insts, outs = [], []
    for k, side in enumerate(arc.sides):
        nodes = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", arc.pin: "in"}
        if arc.comp:
            nodes[arc.comp] = "inb"
        for p, b in side.items():
            nodes[p] = "vdd" if b else "0"
        for o in beh.outputs:
            nodes[o] = f"o{k}{o.lower()}"
            insts.append(f"C{k}{o} {nodes[o]} 0 {load}p")
        insts.append(f"X{k} {' '.join(nodes[p] for p in pins)} {name}")
        outs.append(f"v({nodes[arc.out]})")
    (work / ".spiceinit").write_text((ROOT / "evlas" / "benches" / "spiceinit").read_text())
    bench = string.Template((CASES / "views_arc_bench.spice").read_text()).substitute(
        models=sim.models_block(work, c), temp=f"{c.temp:g}", netlist=pex, vdd=f"{c.vdd:g}",
        t1=f"{t1}n", t2=f"{t1 + ramp}n", t3=f"{t3}n", t4=f"{t3 + ramp}n", instances="\n".join(insts),
        step="1p", tstop=f"{t3 + half}n", outfile="wave.txt", outs=" ".join(outs))
    (work / "bench.spice").write_text(bench)
    p = subprocess.run([str(tools.require("ngspice")), "-b", "bench.spice"], cwd=work,
                       capture_output=True, text=True, timeout=900)
    _tool_ran(p, p.stdout[-2000:])
    rows = _wave_rows(work / "wave.txt", 2 + len(arc.sides), t3 + half)
    ts = [x[0] * 1e9 for x in rows]
    vin = [x[1] for x in rows]
    v = c.vdd
    got: dict[str, float] = {}
    for k, side in enumerate(arc.sides):
        vout = [x[2 + k] for x in rows]
        follows = beh.value(arc.out, beh.switched(side, arc.pin, 1)) == 1
        for rising_in, after in ((True, 0.0), (False, t3 - 0.01)):
            rising_out = rising_in == follows
            tin = _cross(ts, vin, v / 2, rising_in, after)
            tout = _cross(ts, vout, v / 2, rising_out, after)
            lo, hi = _cross(ts, vout, 0.2 * v, rising_out, after), _cross(ts, vout, 0.8 * v, rising_out, after)
            kind = "rise" if rising_out else "fall"
            for key, x in ((f"cell_{kind}", tout - tin), (f"{kind}_transition", abs(hi - lo))):
                got[key] = max(got.get(key, 0.0), x)
    return {"pin": arc.pin, "out": arc.out, "si": si, "li": li, "got": got}


@pytest.fixture(scope="module")
def resimulated(library, tmp_path_factory):
    """(cell, corner) -> one arc re-simulated alone, every logic cell of the library, in
    parallel."""
    mag, _ = library
    cells = [c for f in library_cells() for c in cdl.read(f) if char.cell_kind(c) == "logic"]
    jobs = [(c, k) for c in cells for k in CORNERS]
    root = tmp_path_factory.mktemp("resim")
    with ThreadPoolExecutor(tools.cores()) as pool:
        out = pool.map(lambda ck: _resim(ck[0], mag, ck[1], scratch_dir(root / f"{ck[0].name}_{ck[1]}")), jobs)
        return {(c.name, k): r for (c, k), r in zip(jobs, out)}


@pytest.mark.tools
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", LOGIC)
def test_one_arc_resimulated_alone_lands_within_10_percent(resimulated, cell, corner):
    """An independent ngspice run (own bench, fixed 1 ps step, measured in Python) of the
    cell's first arc at table point (slew 3, load 5) against the committed Liberty table."""
    r = resimulated[(cell, corner)]
    tabs = liberty.read_tables(LIBS[corner].read_text(), cell, r["out"], r["pin"])
    assert set(r["got"]) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}, r["got"]
    for k, x in r["got"].items():
        want = tabs[k]["values"][r["si"]][r["li"]]
        assert x == pytest.approx(want, rel=0.10), \
            f"{cell} {corner} {r['pin']}->{r['out']} {k}: alone {x:.4f} ns, table {want:.4f} ns"


@pytest.mark.tools
def test_icarus_compiles_the_verilog_and_checks_every_function(tmp_path):
    iverilog = tools.require("iverilog")
    vvp = tools.require("vvp")
    sim_out = tmp_path / "tb.vvp"
    p = subprocess.run([str(iverilog), "-gspecify", "-Ttyp", "-o", str(sim_out), str(LIB / "evlas_d7t.v"),
                        str(CASES / "views_tb.v")], capture_output=True, text=True, timeout=120)
    _tool_ran(p, p.stdout + p.stderr)
    p = subprocess.run([str(vvp), "-n", str(sim_out)], capture_output=True, text=True, timeout=120)
    assert "PASS" in p.stdout and "FAIL" not in p.stdout, p.stdout


@pytest.mark.tools
def test_yosys_reads_the_verilog(tmp_path):
    yosys = tools.require("yosys")
    p = subprocess.run([str(yosys), "-q", "-p", f"read_verilog {LIB / 'evlas_d7t.v'}; "
                        f"read_verilog {CASES / 'views_chain.v'}; hierarchy -check -top views_chain"],
                       capture_output=True, text=True, timeout=120)
    _tool_ran(p, p.stdout + p.stderr)


def test_committed_verilog_matches_the_committed_liberty_functions():
    text = (LIB / "evlas_d7t.v").read_text()
    lib = LIBS["tt"].read_text()
    seen = 0
    for block in lib.split('\n    cell ("')[1:]:
        cell = block[:block.index('"')]
        mod = text[text.index(f"module {cell} "):]
        mod = mod[:mod.index("endmodule")]
        for pin, fn in re.findall(r'pin \("(\w+)"\) \{\n\s+direction : "output";\n\s+function : "([^"]+)"', block):
            want = {"1": "1'b1", "0": "1'b0"}.get(fn, fn.replace("!", "~"))
            assert f"assign {pin} = {want};" in mod, (cell, pin, fn)
            seen += 1
    assert seen == len(re.findall(r'direction : "output";', lib)) >= 13


def test_manifest_lists_existing_cells():
    assert MANIFEST.is_file()
    assert len(library_cells()) >= 10


def test_verilog_typical_point_is_a_slew_index_point():
    assert verilog.TYPICAL_SLEW in [round(s, 6) for s in char.SLEWS]


def _synthetic(names: list[str]) -> dict[str, dict]:
    """`evlas char`-shaped results with flat tables (0.1 ns, setup 0.05, hold 0.02 ns) for
    the Verilog writer: the models, not the numbers, are under test."""
    out = {}
    for corner in CORNERS:
        cells = {}
        for n in names:
            cell = cdl.read_cell(ROOT / "cells" / f"{n}.spice")
            beh = char.behaviour(cell)
            flat = [[0.1] * 7 for _ in range(7)]
            arcs = [{"pin": a.pin, "out": a.out, "sense": a.sense, "type": a.type, "comp": a.comp,
                     "index_1": list(char.SLEWS), "index_2": char.loads_for(cell, a.out),
                     **{k: flat for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                          "rise_power", "fall_power")}} for a in char.arcs_for(cell, beh)]
            cons = []
            for p in (x for x in beh.inputs if beh.clock and x != beh.clock):
                for typ, val in (("setup_rising", 0.05), ("hold_rising", 0.02)):
                    t = [[val] * len(constraints.CONS_SLEWS) for _ in constraints.CONS_SLEWS]
                    cons.append({"pin": p, "related": beh.clock, "type": typ, "index_1": list(constraints.CONS_SLEWS),
                                 "index_2": list(constraints.CONS_SLEWS), "rise_constraint": t, "fall_constraint": t})
            cells[cell.name] = {"kind": "logic", "inputs": beh.inputs, "outputs": beh.outputs,
                                "pg_pins": ["VGND", "VNB", "VPB", "VPWR"], "transistors": len(cell.devices),
                                "width": 1.0, "height": 2.38, "clock": beh.clock, "threshold": beh.threshold,
                                "pairs": beh.pairs, "functions": {o: beh.expression(o) for o in beh.outputs},
                                "arcs": arcs, "constraints": cons}
        out[corner] = {"cells": cells}
    return out


NEW_KINDS = ["htbl_th3", "htbl_y0", "dcvs_xor3", "dcvs_and2"]


def test_verilog_of_clocked_and_dual_rail_cells_has_edge_paths_and_checks():
    text = verilog.verilog_text(_synthetic(NEW_KINDS))
    th = text[text.index("module evlas__htbl_th3 "):text.index("endmodule", text.index("module evlas__htbl_th3 "))]
    assert "(CLK => Y) = " in th and "(CLK => Y_N) = " in th
    for i in range(7):
        assert f"$setup(A{i}, posedge CLK, 0.0500:0.0500:0.0500);" in th
        assert f"$hold(posedge CLK, A{i}, 0.0200:0.0200:0.0200);" in th
    x = text[text.index("module evlas__dcvs_xor3 "):]
    assert "(A => Y) = " in x and "(A_N => Y)" not in x[:x.index("endmodule")]


def _behaviour_bench(names: list[str]) -> str:
    """An Icarus testbench of the cells' Verilog models against evlas.behaviour: every legal
    vector; threshold gates high in precharge, the decision after CLK rises, held when the data
    change.  It prints PASS, or a FAIL line per wrong output."""
    from evlas import behaviour as bm
    lines = ["`timescale 1ns / 1ps", "module tb;", "  integer errors = 0;"]
    checks = []
    for k, n in enumerate(names):
        m = bm.model(n)
        pins = ([m.clock] if m.clock else []) + list(m.inputs)
        lines += [f"  reg {', '.join(f'r{k}_{p}' for p in pins)};",
                  f"  wire {', '.join(f'w{k}_{o}' for o in m.outputs)};",
                  f"  evlas__{n} u{k} (" + ", ".join([f".{p}(r{k}_{p})" for p in pins]
                                                     + [f".{o}(w{k}_{o})" for o in m.outputs]) + ");"]
        domain = m.domain()
        assert domain, n
        for vec in domain:
            sets = " ".join(f"r{k}_{p} = {vec[p]};" for p in m.inputs)
            want = m(vec)
            if m.clock:
                checks.append(f"    r{k}_CLK = 0; {sets} #5;")
                checks += [f"    if (w{k}_{o} !== 1) begin $display(\"FAIL {n} precharge {o}\"); errors = errors + 1; end"
                           for o in m.outputs]
                checks.append(f"    r{k}_CLK = 1; #5;")
                flip = " ".join(f"r{k}_{p} = {1 - vec[p]};" for p in m.inputs)
                checks.append(f"    {flip} #5;")   # data change after the edge: decision held
            else:
                checks.append(f"    {sets} #5;")
            checks += [f"    if (w{k}_{o} !== {want[o]}) begin $display(\"FAIL {n} {vec} {o}\"); "
                       f"errors = errors + 1; end" for o in m.outputs]
    lines += ["  initial begin", *checks, "    if (errors == 0) $display(\"PASS\");", "    $finish;",
              "  end", "endmodule", ""]
    return "\n".join(lines)


def _icarus(models: Path, bench: Path, tmp_path: Path) -> str:
    p = subprocess.run([str(tools.require("iverilog")), "-gspecify", "-Ttyp", "-o", str(tmp_path / "tb.vvp"),
                        str(models), str(bench)], capture_output=True, text=True, timeout=120)
    _tool_ran(p, p.stdout + p.stderr)
    p = subprocess.run([str(tools.require("vvp")), "-n", str(tmp_path / "tb.vvp")], capture_output=True,
                       text=True, timeout=120)
    return p.stdout


@pytest.mark.tools
def test_icarus_runs_the_clocked_and_dual_rail_models_against_the_behaviour(tmp_path):
    """The Verilog writer's models of each kind of cell (synthetic tables) against the behaviour."""
    (tmp_path / "cells.v").write_text(verilog.verilog_text(_synthetic(NEW_KINDS)))
    (tmp_path / "tb.v").write_text(_behaviour_bench(NEW_KINDS))
    out = _icarus(tmp_path / "cells.v", tmp_path / "tb.v", tmp_path)
    assert "PASS" in out and "FAIL" not in out, out
    p = subprocess.run([str(tools.require("yosys")), "-q", "-p", f"read_verilog -specify {tmp_path / 'cells.v'}; "
                        "hierarchy -check"], capture_output=True, text=True, timeout=120)
    _tool_ran(p, p.stdout + p.stderr)


@pytest.mark.tools
def test_icarus_runs_every_committed_model_against_its_function(tmp_path):
    """Every module of lib/evlas_d7t.v with an output is simulated: the simple cells by
    tests/cases/views_tb.v, the HTBL and DCVS cells against evlas.behaviour."""
    from evlas import behaviour as bm
    text = (LIB / "evlas_d7t.v").read_text()
    bodies = dict(re.findall(r"^module (evlas__\w+) (.*?)^endmodule", text, re.M | re.S))
    assert len(bodies) == len(library_cells())
    with_outputs = {m for m, body in bodies.items() if re.search(r"\boutput\b", body)}
    by_tb = set(re.findall(r"^\s*(evlas__\w+) u", (CASES / "views_tb.v").read_text(), re.M))
    modelled = sorted(m.removeprefix("evlas__") for m in with_outputs if m.removeprefix("evlas__") in bm.MODELS)
    assert with_outputs == ({f"evlas__{n}" for n in modelled} | (by_tb & with_outputs)), \
        f"not simulated: {sorted(with_outputs - by_tb - {f'evlas__{n}' for n in modelled})}"
    assert len(modelled) == len(LOGIC) - 4   # all but inv_1, inv_2, buf_2, buf_4
    (tmp_path / "tb.v").write_text(_behaviour_bench(modelled))
    out = _icarus(LIB / "evlas_d7t.v", tmp_path / "tb.v", tmp_path)
    assert "PASS" in out and "FAIL" not in out, out

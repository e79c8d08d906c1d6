"""LVS: what netgen's report and JSON must hold before a verdict, and what the verdict of a cell
catches that only LVS can.

On every cell of cells/, every run, a fixed list of damaged copies of the cell's reference netlist
(the one evlas.spice.subckt writes from the CDL), each against the one extraction of the undamaged
layout that the session's checks made (checked_library): one device's W, and separately its L,
just past netgen's tolerance (must fail) and just inside it (must pass), and two ports swapped on
the .subckt line (must fail).  Only netgen runs again for each copy.  Each case records which
terms of the verdict caught it (record_property "caught_by", and a printed line).
"""
from __future__ import annotations

import json
import re
import shutil
from collections import Counter
from pathlib import Path

import pytest

from evlas import cdl, check, devices, netgen

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
FIXTURES = Path(__file__).parent / "fixtures" / "netgen"
INV = "evlas__inv_1"

# --- netgen's report and JSON, read whole (tests/fixtures/netgen/README.md) ------------------


def _copy(tmp_path: Path, stem: str = f"{INV}_lvs") -> tuple[Path, Path]:
    out = shutil.copy(FIXTURES / f"{stem}.out", tmp_path / f"{stem}.out")
    js = shutil.copy(FIXTURES / f"{stem}.json", tmp_path / f"{stem}.json")
    return Path(out), Path(js)


def test_netgen_verdict_of_a_real_report_and_json_that_match_is_a_pass():
    res = netgen.read_result(FIXTURES / f"{INV}_lvs.out", FIXTURES / f"{INV}_lvs.json", INV, INV)
    assert res.passed and res.reason == "circuits match uniquely"


def test_netgen_verdict_of_a_real_report_with_property_errors_is_a_fail():
    res = netgen.read_result(FIXTURES / f"{INV}_wide_lvs.out", FIXTURES / f"{INV}_wide_lvs.json", INV, INV)
    assert res.match and res.property_errors and not res.passed
    assert "0.545454" in res.reason


@pytest.mark.parametrize("key", netgen.JSON_KEYS)
def test_netgen_json_without_a_key_the_verdict_reads_is_an_error_naming_file_and_key(tmp_path, key):
    out, js = _copy(tmp_path)
    data = json.loads(js.read_text())
    del data[-1][key]
    js.write_text(json.dumps(data))
    with pytest.raises(netgen.NetgenError) as err:
        netgen.read_result(out, js, INV, INV)
    assert str(js) in str(err.value) and repr(key) in str(err.value)


# "name" cut to one cell is the JSON of other cells (its own test below)
@pytest.mark.parametrize("key", [k for k in netgen.JSON_PAIRS if k != "name"])
def test_netgen_json_whose_pair_is_not_a_pair_is_an_error_naming_file_and_key(tmp_path, key):
    out, js = _copy(tmp_path)
    data = json.loads(js.read_text())
    data[-1][key] = data[-1][key][:1]
    js.write_text(json.dumps(data))
    with pytest.raises(netgen.NetgenError) as err:
        netgen.read_result(out, js, INV, INV)
    assert str(js) in str(err.value) and repr(key) in str(err.value)


def test_netgen_empty_json_is_an_error_naming_the_file(tmp_path):
    out, js = _copy(tmp_path)
    js.write_text("")
    with pytest.raises(netgen.NetgenError, match=re.escape(str(js))):
        netgen.read_result(out, js, INV, INV)


def test_netgen_json_that_is_not_json_is_an_error_naming_the_file(tmp_path):
    out, js = _copy(tmp_path)
    js.write_text(js.read_text()[: len(js.read_text()) // 2])   # cut in the middle
    with pytest.raises(netgen.NetgenError, match=re.escape(str(js))):
        netgen.read_result(out, js, INV, INV)


def test_netgen_json_of_other_cells_is_an_error_naming_the_file(tmp_path):
    out, js = _copy(tmp_path)
    with pytest.raises(netgen.NetgenError, match="compares"):
        netgen.read_result(out, js, "evlas__inv_2", "evlas__inv_2")


def test_netgen_empty_report_is_an_error_naming_the_file(tmp_path):
    out, js = _copy(tmp_path)
    out.write_text("")
    with pytest.raises(netgen.NetgenError, match=re.escape(str(out)) + " is empty"):
        netgen.read_result(out, js, INV, INV)


def test_netgen_report_without_its_final_line_is_an_error_naming_the_file(tmp_path):
    out, js = _copy(tmp_path)
    text = out.read_text()
    out.write_text(text[: text.index("Final result:")])
    with pytest.raises(netgen.NetgenError, match=re.escape(str(out)) + " has no 'Final result:' line"):
        netgen.read_result(out, js, INV, INV)


def test_netgen_report_with_a_final_result_netgen_does_not_write_is_an_error(tmp_path):
    out, js = _copy(tmp_path)
    out.write_text(out.read_text().replace("Final result: Circuits match uniquely.", "Final result: Circuits m"))
    with pytest.raises(netgen.NetgenError, match="unknown final result 'Circuits m'"):
        netgen.read_result(out, js, INV, INV)


@pytest.mark.tools
def test_netgen_tolerance_of_the_kit_setup_is_one_percent_in_w_and_l_for_the_cells_devices():
    tol = netgen.tolerances()
    for model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__pfet_01v8"):
        assert tol[model] == {"w": 0.01, "l": 0.01}


def test_netgen_setup_without_a_tolerance_line_is_an_error_naming_it(tmp_path):
    setup = tmp_path / "setup.tcl"
    setup.write_text("set devices {}\nlappend devices sky130_fd_pr__nfet_01v8\n")
    with pytest.raises(netgen.NetgenError, match=re.escape(str(setup))):
        netgen.tolerances(setup)


# --- the devices term and the port order, on small netlists -------------------------------

NFET = "sky130_fd_pr__nfet_01v8"
TOL = {"w": 0.01, "l": 0.01}


def _netlist(tmp_path: Path, name: str, ports: str, lines: list[str]) -> devices.Netlist:
    path = tmp_path / f"{name}.spice"
    path.write_text("\n".join([f".subckt cell {ports}", *lines, ".ends", ""]))
    return devices.read(path, "cell")


def test_devices_term_fails_one_of_parallel_devices_that_netgen_sums_within_its_tolerance(tmp_path):
    """Four parallel 0.36 um fingers extracted, the CDL's fourth device 2 % wide: their summed W
    differs by 0.5 % (netgen passes), the one device by 2 %."""
    ref = _netlist(tmp_path, "ref", "A Y VGND", [f"XM{k} Y A VGND VGND {NFET} w=0.36 l=0.15" for k in range(3)]
                   + [f"XMH Y A VGND VGND {NFET} w=0.3672 l=0.15"])
    ext = _netlist(tmp_path, "ext", "A Y VGND", [f"X{k} VGND A Y VGND {NFET} w=0.36 l=0.15" for k in range(4)])
    assert devices.difference(4 * 0.36, 3 * 0.36 + 0.3672) < TOL["w"]
    assert "XMH W=0.3672" in devices.compare(ext, ref, lambda m: TOL)


def test_devices_term_gives_each_cdl_device_the_fingers_it_is_folded_into(tmp_path):
    ref = _netlist(tmp_path, "ref", "A Y VGND", [f"XM0 Y A VGND VGND {NFET} w=1.08 l=0.15",
                                                 f"XM1 Y A VGND VGND {NFET} w=0.54 l=0.15"])
    ext = _netlist(tmp_path, "ext", "A Y VGND", [f"X{k} Y A VGND VGND {NFET} w=0.54 l=0.15" for k in range(3)])
    assert devices.compare(ext, ref, lambda m: TOL) == ""


def test_devices_term_fails_a_finger_left_over(tmp_path):
    ref = _netlist(tmp_path, "ref", "A Y VGND", [f"XM0 Y A VGND VGND {NFET} w=1.08 l=0.15"])
    ext = _netlist(tmp_path, "ext", "A Y VGND", [f"X{k} Y A VGND VGND {NFET} w=0.54 l=0.15" for k in range(3)])
    assert "3 x W=0.54" in devices.compare(ext, ref, lambda m: TOL)


def test_devices_term_keeps_port_nets_by_name_and_internal_nets_unnamed(tmp_path):
    """Magic names an internal net after its position: a_327_47# stands for the CDL's N0; a
    device moved from port A to port B (same W) is in another group."""
    ref = _netlist(tmp_path, "ref", "A B Y VGND", [f"XM0 Y A N0 VGND {NFET} w=0.54 l=0.15",
                                                   f"XM1 N0 B VGND VGND {NFET} w=0.54 l=0.15"])
    ext = _netlist(tmp_path, "ext", "A B Y VGND", [f"X0 a_327_47# A Y VGND {NFET} w=0.54 l=0.15",
                                                   f"X1 VGND B a_327_47# VGND {NFET} w=0.54 l=0.15"])
    assert devices.compare(ext, ref, lambda m: TOL) == ""
    moved = _netlist(tmp_path, "moved", "A B Y VGND", [f"X0 a_327_47# B Y VGND {NFET} w=0.54 l=0.15",
                                                       f"X1 VGND B a_327_47# VGND {NFET} w=0.54 l=0.15"])
    assert devices.compare(moved, ref, lambda m: TOL) != ""


def test_port_order_term_fails_two_ports_swapped_and_names_both_orders(tmp_path):
    ref = _netlist(tmp_path, "ref", "A VGND Y", [])
    ext = _netlist(tmp_path, "ext", "Y VGND A", [])
    assert devices.port_order(ext, ref) == "extracted ports Y VGND A vs CDL A VGND Y"
    assert devices.port_order(ref, ref) == ""


def test_netlist_reader_refuses_a_line_it_cannot_read_naming_file_and_line(tmp_path):
    path = tmp_path / "r.spice"
    path.write_text(f".subckt cell A Y\nXM0 Y A VGND VGND {NFET} w=0.54 l=0.15\nR1 A Y 1k\n.ends\n")
    with pytest.raises(devices.NetlistError, match=re.escape(f"{path}:3")):
        devices.read(path, "cell")


def test_netlist_reader_refuses_a_device_without_w(tmp_path):
    path = tmp_path / "r.spice"
    path.write_text(f".subckt cell A Y\nXM0 Y A VGND VGND {NFET} l=0.15\n.ends\n")
    with pytest.raises(devices.NetlistError, match="has no W"):
        devices.read(path, "cell")


def test_netlist_reader_refuses_a_netlist_without_the_cell(tmp_path):
    path = tmp_path / "r.spice"
    path.write_text(".subckt other A Y\n.ends\n")
    with pytest.raises(devices.NetlistError, match="want one .subckt cell"):
        devices.read(path, "cell")


# --- every cell of cells/, damaged copies of its reference netlist -----------------------

ALL = sorted(p.stem for p in CELLS.glob("*.spice"))
WITH_DEVICES = {p.stem for p in CELLS.glob("*.spice") if cdl.read_cell(p).devices}
DEVICE_DAMAGES = ("w_past", "w_inside", "l_past", "l_inside")
DAMAGES = [(c, k) for c in ALL for k in (DEVICE_DAMAGES if c in WITH_DEVICES else ()) + ("ports_swapped",)]
# the terms of the verdict (evlas.check.Lvs) that each damage must fail: none for a damage
# inside the tolerance
CAUGHT_BY = {"w_past": ["netgen", "devices"], "w_inside": [], "l_past": ["netgen", "devices"],
             "l_inside": [], "ports_swapped": ["ports"]}
# past and inside, as multiples of the setup's tolerance in netgen's own measure 2 |a - b| / (a + b)
# (netcmp.c: a mismatch when it exceeds the tolerance; with 0.01: 1.00503 % wider fails)
PAST, INSIDE = 1.001, 0.999


def _twinless(ref: devices.Netlist) -> devices.Fet:
    """The damaged device: the first of the reference netlist that has no parallel twin (no other
    device of its model with its gate, drain/source and bulk), so netgen sums no other W into it."""
    def key(f):
        return f.model, f.g, tuple(sorted((f.d, f.s))), f.b
    count = Counter(key(f) for f in ref.devices)
    return next(f for f in ref.devices if count[key(f)] == 1)


def _wider(value: float, measure: float) -> float:
    """The value that is `measure` off `value` in netgen's measure, on the wide side."""
    return value * (2 + measure) / (2 - measure)


def _damage(text: str, ref: devices.Netlist, kind: str, tol: dict[str, float]) -> tuple[str, str]:
    """(the damaged copy of the reference netlist's text, what was changed)."""
    if kind == "ports_swapped":
        a, b = ref.ports[0], ref.ports[-1]
        head = f".subckt {ref.cell} {' '.join(ref.ports)}"
        swapped = [b, *ref.ports[1:-1], a]
        assert text.count(head) == 1
        return text.replace(head, f".subckt {ref.cell} {' '.join(swapped)}"), f"ports {a} and {b} swapped"
    prop, side = kind.split("_")
    dev = _twinless(ref)
    old = getattr(dev, prop)
    new = _wider(old, tol[prop] * (PAST if side == "past" else INSIDE))
    lines = text.splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.split()[0] == dev.name)
    lines[k] = re.sub(rf"\b{prop}=\S+", f"{prop}={new:.9g}", lines[k])
    measure = devices.difference(old, float(f"{new:.9g}"))
    return "\n".join(lines) + "\n", (f"{dev.name} {prop.upper()} {old:g} -> {new:.9g} "
                                     f"({measure / tol[prop]:.4f} x the tolerance {tol[prop]})")


@pytest.mark.tools
@pytest.mark.parametrize("cell,kind", DAMAGES)
def test_lvs_verdict_on_a_damaged_copy_of_the_cdl(checked_library, tmp_path, record_property, cell, kind):
    lvs = checked_library[f"evlas__{cell}"].lvs
    assert lvs is not None and lvs.passed, lvs   # the undamaged copy passes
    ref = devices.read(lvs.reference, lvs.cell)
    tol = netgen.tolerances()[_twinless(ref).model] if ref.devices else {}
    text, what = _damage(lvs.reference.read_text(), ref, kind, tol)
    copy = tmp_path / f"{lvs.cell}_{kind}.spice"
    copy.write_text(text)
    res = check.lvs_verdict(lvs.extracted, copy, lvs.cell, tmp_path / "lvs")
    caught = ", ".join(res.failed) or "none (passes)"
    record_property("caught_by", caught)
    print(f"{cell} {kind}: {what}; caught by {caught}")
    assert res.failed == CAUGHT_BY[kind], res.reason


# --- parallel widths: netgen sums them, the devices term does not -------------------------

def _edited(lvs: check.Lvs, tmp_path: Path, old: str, new: str) -> check.Lvs:
    text = lvs.reference.read_text()
    assert text.count(old) == 1
    copy = tmp_path / "ref.spice"
    copy.write_text(text.replace(old, new))
    return check.lvs_verdict(lvs.extracted, copy, lvs.cell, tmp_path / "lvs")


@pytest.mark.tools
def test_htbl_th4_half_weight_device_6_9_percent_wide_passes_netgen_and_fails_the_devices_term(
        checked_library, tmp_path):
    """MNH (0.36 um) is parallel to the six on fingers of the threshold bank (NT VPWR VS VGND):
    netgen compares their summed W, 2.52 um against 2.54484 um, 0.98 % apart."""
    lvs = checked_library["evlas__htbl_th4"].lvs
    res = _edited(lvs, tmp_path, "XMNH NT VPWR VS VGND sky130_fd_pr__special_nfet_01v8 w=0.36 ",
                  f"XMNH NT VPWR VS VGND sky130_fd_pr__special_nfet_01v8 w={0.36 * 1.069:.9g} ")
    assert res.failed == ["devices"], res.reason
    assert res.netgen_result.passed
    assert "XMNH W=0.38484" in res.terms["devices"]


# each term failing alone: (cell, the line of the reference netlist changed, the change)
ALONE = {
    # an internal net rewired (N0 -> N1): the devices term sees internal nets unnamed
    "netgen": ("dcvs_xor2", "XMN0 Y_N A N0 VNB", "XMN0 Y_N A N1 VNB"),
    "ports": ("inv_1", ".subckt evlas__inv_1 A VGND VNB VPB VPWR Y", ".subckt evlas__inv_1 Y VGND VNB VPB VPWR A"),
    "devices": ("htbl_th4", "XMNH NT VPWR VS VGND sky130_fd_pr__special_nfet_01v8 w=0.36 ",
                "XMNH NT VPWR VS VGND sky130_fd_pr__special_nfet_01v8 w=0.38484 "),
}


@pytest.mark.tools
@pytest.mark.parametrize("term", sorted(ALONE))
def test_each_lvs_term_fails_alone(checked_library, tmp_path, term):
    cell, old, new = ALONE[term]
    res = _edited(checked_library[f"evlas__{cell}"].lvs, tmp_path, old, new)
    assert res.failed == [term], res.reason
    assert not res.passed

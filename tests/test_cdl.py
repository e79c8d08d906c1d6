"""The netlist reader: what it reads, and how it refuses bad input."""
from pathlib import Path

import pytest

from evlas import cdl

CASES = Path(__file__).parent / "cases"
CELLS = Path(__file__).parent.parent / "cells"


def test_reads_pins_in_cdl_order_and_devices():
    c = cdl.read_cell(CELLS / "inv_1.spice")
    assert c.name == "evlas__inv_1"
    assert c.pins == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert sorted(d.kind for d in c.devices) == ["n", "p"]
    n = next(d for d in c.devices if d.kind == "n")
    assert (n.d, n.g, n.s, n.b, n.w, n.l) == ("Y", "A", "VGND", "VNB", 0.54, 0.15)


def test_pininfo_gives_directions():
    c = cdl.read_cell(CELLS / "inv_1.spice")
    assert c.direction("A") == "input" and c.direction("Y") == "output"
    assert c.direction("VPWR") == "power" and c.direction("VGND") == "ground"


def test_continuation_lines_comments_m_and_nf():
    c = cdl.read_cell(CASES / "continuation.spice")
    assert c.pins[-1] == "Y"
    ns = [d for d in c.devices if d.kind == "n"]
    ps = [d for d in c.devices if d.kind == "p"]
    assert len(ns) == 2 and all(d.w == 0.5 for d in ns)  # nf=2 splits W
    assert len(ps) == 2 and all(d.w == 0.7 for d in ps)  # m=2 repeats W


@pytest.mark.parametrize("case, words, line", [
    ("bad_unknown_device", "unknown device 'sky130_fd_pr__pfet_01v8_hvt'", 3),
    ("bad_missing_w", "missing W", 2),
    ("bad_dangling_net", "net n9 touches nothing but one device terminal", 1),
    ("bad_pin_unused", "pin B touches no device", 1),
    ("bad_no_ends", "has no .ends", 1),
    ("bad_line", "cannot read line", 4),
    ("bad_taps_well_pin", "taps=ends ties the wells to VGND and VPWR, so VNB and VPB cannot be pins", 2),
    ("bad_taps_bulk", "device MP0 bulk must be VPWR", 2),
])
def test_bad_input_names_file_and_line(case, words, line):
    path = CASES / f"{case}.spice"
    with pytest.raises(cdl.CdlError) as e:
        cdl.read(path)
    assert words in str(e.value)
    assert e.value.line == line and e.value.path == str(path)


def test_special_nfet_name_below_042():
    from evlas.model import Device
    assert Device("m", "n", "d", "g", "s", "VNB", 0.36, 0.15).model == "sky130_fd_pr__special_nfet_01v8"
    assert Device("m", "n", "d", "g", "s", "VNB", 0.42, 0.15).model == "sky130_fd_pr__nfet_01v8"


def test_a_cell_with_its_own_taps_has_rail_bulks_and_no_well_pins():
    c = cdl.read_cell(CASES / "inv_own_taps.spice")
    assert c.attrs["taps"] == "ends"
    assert c.pins == ["A", "VGND", "VPWR", "Y"]
    assert {d.kind: d.b for d in c.devices} == {"n": "VGND", "p": "VPWR"}

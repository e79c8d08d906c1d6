"""The specification's figures for every cell: drawn at the brute-force minimum width of its ordering
(reports/euler.md, which tests/test_reports.py regenerates), and in less area than its nearest
sky130_fd_sc_hd cell; the 7/3 counter in less area than four sky130_fd_sc_hd__fa_1.  The cells
that miss today are rows of UNMET.md."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from evlas import reports

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted(p.stem for p in (ROOT / "cells").glob("*.spice"))
assert len(CELLS) == 24
COUNTER = [f"htbl_th{k}" for k in range(1, 8)] + ["htbl_y0", "htbl_y1", "htbl_y2"]


def euler_minimum(text: str) -> dict[str, int]:
    """cell -> the least width in sites that reports/euler.md gives (the lower end where the
    search was cut: 13..14 -> 13)."""
    head = next(ln for ln in text.splitlines() if ln.startswith("| cell |"))
    col = [c.strip() for c in head.strip("|").split("|")].index("minimum sites")
    out = {}
    for ln in text.splitlines():
        cells = [c.strip() for c in ln.strip("|").split("|")]
        if ln.startswith("| ") and not ln.startswith("| cell |") and len(cells) > col:
            m = re.fullmatch(r"(\d+)(?:\.\.\d+)?", cells[col])
            assert m, f"reports/euler.md: {cells[0]}: minimum {cells[col]!r}"
            out[cells[0]] = int(m.group(1))
    return out


def test_the_euler_report_gives_a_minimum_for_every_cell():
    assert sorted(euler_minimum((ROOT / "reports" / "euler.md").read_text())) == CELLS


def test_a_cut_search_gives_its_lower_end():
    text = "| cell | fets | minimum sites |\n|---|---|---|\n| a | 2 | 13..14 |\n| b | 2 | 7 |\n"
    assert euler_minimum(text) == {"a": 13, "b": 7}


@pytest.mark.parametrize("cell", CELLS)
def test_every_cell_is_drawn_at_its_brute_force_minimum(library, cell):
    _, results = library
    want = euler_minimum((ROOT / "reports" / "euler.md").read_text())[cell]
    drawn = results[f"evlas__{cell}"].sites
    assert drawn <= want, f"{cell}: drawn {drawn} sites, minimum {want}"


def _kit_area(name: str) -> float:
    w, h = reports._kit_bbox(name)
    return w * h


@pytest.mark.parametrize("cell", sorted(reports.KIT_NEAREST))
def test_cell_area_is_below_its_nearest_hd_cell(library, cell):
    _, results = library
    ours, kit = results[f"evlas__{cell}"].area_um2, _kit_area(reports.KIT_NEAREST[cell])
    assert ours < kit, f"{cell}: {ours:.3f} um^2, sky130_fd_sc_hd__{reports.KIT_NEAREST[cell]} {kit:.3f} um^2"


def test_the_7_3_counter_takes_less_area_than_four_fa_1(library):
    _, results = library
    ours = sum(results[f"evlas__{c}"].area_um2 for c in COUNTER)
    kit = 4 * _kit_area("fa_1")
    assert ours < kit, f"7/3 counter: {ours:.1f} um^2 of cells, four fa_1 {kit:.1f} um^2"

"""The tap cell and the documented maximum tap spacing (README), proved with Magic's LU rules."""
from pathlib import Path

import pytest

from evlas import cdl, check, magic
from evlas.rules import template
from evlas.synth import synth_cell

pytestmark = pytest.mark.tools
T = template("d7t")
CELLS = Path(__file__).parent.parent / "cells"
LU = ("LU.2", "LU.3")


def lu_errors(res):
    return sum(n for rule, n in res.rules.items() if any(k in rule for k in LU))


@pytest.fixture(scope="module")
def mags(tmp_path_factory):
    d = tmp_path_factory.mktemp("tapmag")
    for name in ("tap_2", "inv_1", "fill_1"):
        synth_cell(cdl.read_cell(CELLS / f"{name}.spice"), T, d)
    return d


def run(mags, pitch_um):
    rows = check.tap_spacing_rows("evlas__inv_1", 1.38, pitch_um, T)
    name = f"taprow_{int(pitch_um * 100)}"
    magic.build_array(mags, name, rows, mags)
    return magic.drc(mags, [name], mags)[name]


def test_rows_with_taps_at_the_documented_spacing_are_latch_up_clean(mags):
    res = run(mags, check.MAX_TAP_PITCH_UM)
    assert lu_errors(res) == 0 and res.count == 0, res.rules


def test_rows_with_taps_farther_apart_break_the_latch_up_rule(mags):
    res = run(mags, 34.0)
    assert lu_errors(res) > 0

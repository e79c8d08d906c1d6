"""fold: devices wider than the row become equal fingers, none below the minimum."""
import pytest

from evlas import cdl
from evlas.fold import FoldError, fingers, fold
from evlas.rules import template

T = template("d7t")
MIN = T.min_w


def test_row_limits_of_d7t():
    assert T.max_w == {"n": 0.54, "p": 0.775}


def test_a_device_that_fits_is_left_alone():
    assert fingers(0.54, 0.54, 0.36) == 1


def test_wide_device_becomes_equal_fingers_on_grid():
    assert fingers(1.08, 0.54, 0.36) == 2
    assert fingers(3.08, 0.775, 0.15) == 4  # 0.77 each


def test_fingers_never_below_nfet_minimum():
    with pytest.raises(FoldError):
        fingers(0.6, 0.54, 0.36)  # two fingers would be 0.30 < 0.36


def test_device_below_minimum_is_refused():
    from pathlib import Path
    c = cdl.read_cell(Path(__file__).parent / "cases" / "bad_too_narrow.spice")
    with pytest.raises(FoldError, match="below the minimum"):
        fold(c, T.max_w, MIN)


def test_fold_keeps_total_width():
    from pathlib import Path
    c = cdl.read_cell(Path(__file__).parent.parent / "cells" / "buf_4.spice")
    f = fold(c, T.max_w, MIN)
    for kind in "np":
        assert round(sum(d.w for d in c.devices if d.kind == kind), 4) == \
            round(sum(d.w for d in f.devices if d.kind == kind), 4)
    assert all(d.w <= T.max_w[d.kind] for d in f.devices)

"""reports/euler.md counts search nodes, never seconds: regenerated, it equals the committed file."""
import difflib
from pathlib import Path

import pytest

from evlas import euler, reports
from evlas.rules import template

ROOT = Path(__file__).resolve().parent.parent
EULER_MD = ROOT / "reports" / "euler.md"


def report_differences(committed: str, regenerated: str) -> list[str]:
    """The lines that differ between two texts of a report (a unified diff); empty when equal."""
    return list(difflib.unified_diff(committed.splitlines(), regenerated.splitlines(),
                                     "committed", "regenerated", lineterm="", n=0))


def assert_same_report(committed: str, regenerated: str) -> None:
    diff = report_differences(committed, regenerated)
    assert not diff, "reports/euler.md is stale: regenerate it with `make reports`\n" + "\n".join(diff)


@pytest.fixture(scope="module")
def regenerated(library):
    """reports/euler.md written afresh, its drawn widths from the session's synthesised library."""
    mag, _ = library
    files = sorted((ROOT / "cells").glob("*.spice"))
    return reports.euler_report(files, template("d7t"), euler.MINIMUM_NODES, mag)


def test_euler_report_regenerates_identically(regenerated):
    assert_same_report(EULER_MD.read_text(), regenerated)


def _bump_minimum(text: str, cell: str) -> tuple[str, str]:
    """The text with one figure changed: the cell's minimum sites + 1; and the changed row."""
    lines = text.splitlines(keepends=True)
    k = next(i for i, ln in enumerate(lines) if ln.startswith(f"| {cell} |"))
    cols = lines[k].split(" | ")
    cols[6] = str(int(cols[6]) + 1)  # | cell | fets | columns | synth | drawn | breaks | minimum |
    lines[k] = " | ".join(cols)
    return "".join(lines), lines[k].rstrip("\n")


def test_a_report_with_one_figure_changed_is_refused(regenerated):
    stale, row = _bump_minimum(EULER_MD.read_text(), "dcvs_maj3")
    assert stale != EULER_MD.read_text()
    with pytest.raises(AssertionError, match="stale"):
        assert_same_report(stale, regenerated)
    assert [ln for ln in report_differences(stale, regenerated) if ln.startswith("-|")] == ["-" + row]

"""UNMET.md is the one list of what is not met: a well-formed table whose rows name real tests,
the only way a test may be held back, and strict both ways (a named test that passes fails)."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import unmet

HERE = Path(__file__).resolve().parent
ROW = "| {id} | 13 | a thing | 1 of 2 | {test} |"
# an inner pytest must not write the outer run's stage times and counts
ENV = {k: v for k, v in os.environ.items() if k != "EVLAS_TEST_RESULTS"}


def _table(*rows: str) -> str:
    return "\n".join(["# What is not met", "", "| " + " | ".join(unmet.COLUMNS) + " |",
                      "|" + "---|" * len(unmet.COLUMNS), *rows, ""])


def test_the_list_is_one_well_formed_table_with_unique_ids():
    rows = unmet.read()
    assert len({r.id for r in rows}) == len(rows) == unmet.PATH.read_text().count("\n| ") - 1
    unmet.by_test(rows)   # no test named by two rows


def test_every_test_a_row_names_is_collected():
    p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", str(HERE)],
                       capture_output=True, text=True, cwd=HERE.parent, timeout=600, env=ENV)
    ids = {ln.removeprefix("tests/") for ln in p.stdout.splitlines() if "::" in ln}
    assert len(ids) > 300, p.stdout[-2000:] + p.stderr[-2000:]
    named = unmet.by_test(unmet.read())
    assert named, "no row names a test"
    missing = sorted(set(named) - ids)
    assert not missing, f"UNMET.md names tests that do not exist: {missing}"


# markers and calls that hold a test back, spelt so that this file does not match itself
_HOLDS = re.compile(r"\b(pytest\.(skip|xfail|importorskip)\s*\(|mark\.(skip|skipif|xfail)\b|"
                    r"py" r"test\.exit\s*\()")


def test_no_test_is_skipped_or_expected_to_fail_but_through_the_list():
    files = sorted(HERE.glob("*.py"))
    assert len(files) > 10
    found = [f"{f.name}:{k}: {ln.strip()}" for f in files if f.name not in ("unmet.py", "test_unmet.py")
             for k, ln in enumerate(f.read_text().splitlines(), 1) if _HOLDS.search(ln)]
    assert not found, found
    pyproject = (HERE.parent / "pyproject.toml").read_text()
    assert "addopts" not in pyproject and "-m " not in pyproject


@pytest.mark.parametrize("bad, why", [
    (ROW.format(id="a", test="none yet").replace(" 1 of 2 |", " |"), "non-empty fields"),
    (ROW.format(id="a", test="none yet").replace("| 13 |", "|  |"), "non-empty fields"),
    (ROW.format(id="Bad id", test="none yet"), "lower-case id"),
    (ROW.format(id="a", test="test_x.py::nottest"), "node id"),
    (ROW.format(id="a", test="tests/test_x.py::test_y"), "node id"),
])
def test_a_malformed_row_is_refused(bad, why):
    with pytest.raises(unmet.UnmetError, match=why):
        unmet.parse(_table(bad))


def test_a_duplicate_id_and_a_test_named_twice_are_refused():
    with pytest.raises(unmet.UnmetError, match="lower-case id"):
        unmet.parse(_table(ROW.format(id="a", test="none yet"), ROW.format(id="a", test="none yet")))
    rows = unmet.parse(_table(ROW.format(id="a", test="test_x.py::test_y"), ROW.format(id="b", test="test_x.py::test_y")))
    with pytest.raises(unmet.UnmetError, match="named by rows a and b"):
        unmet.by_test(rows)


def test_wrong_columns_are_refused():
    with pytest.raises(unmet.UnmetError, match="columns"):
        unmet.parse(_table(ROW.format(id="a", test="none yet")).replace("| measured |", "| figure |"))


def test_the_listing_gives_the_row_count_and_each_row():
    rows = unmet.parse(_table(ROW.format(id="a", test="none yet"), ROW.format(id="b", test="test_x.py::test_y[1]")))
    text = unmet.listing(rows)
    assert text.splitlines()[0] == "UNMET.md: 2 rows not met"
    assert len(text.splitlines()) == 3 and "b (issue 13)" in text and "[1 test]" in text


SUITE = '''
import pytest

def test_passes():
    assert True

def test_fails():
    assert False

def test_skips():
    pytest.{skip}("not today")

def test_expects_its_own_failure():
    pytest.{xfail}("not today")

def test_crashes():
    raise OSError("the tool is missing")
'''


def _run_suite(tmp_path: Path, rows: list[str]) -> str:
    """A small suite under tests/conftest.py and tests/unmet.py, with its own UNMET.md."""
    (tmp_path / "tests").mkdir()
    for f in ("conftest.py", "unmet.py"):
        shutil.copy(HERE / f, tmp_path / "tests" / f)
    (tmp_path / "tests" / "test_small.py").write_text(SUITE.format(skip="skip", xfail="xfail"))
    (tmp_path / "UNMET.md").write_text(_table(*rows))
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-rA", "tests"],
                       capture_output=True, text=True, cwd=tmp_path, timeout=300, env=ENV)
    return p.stdout + p.stderr


def _outcomes(out: str) -> dict[str, str]:
    return {m.group(2): m.group(1) for m in re.finditer(r"^(PASSED|FAILED|XFAIL|XPASS|SKIPPED)\S* "
                                                          r"tests/test_small.py::(\w+)", out, re.M)}


def test_a_named_failing_test_is_an_expected_failure_and_a_skip_is_a_failure(tmp_path):
    out = _run_suite(tmp_path, [ROW.format(id="a", test="test_small.py::test_fails")])
    assert _outcomes(out) == {"test_passes": "PASSED", "test_fails": "XFAIL", "test_skips": "FAILED",
                              "test_expects_its_own_failure": "FAILED", "test_crashes": "FAILED"}, out


def test_a_named_test_that_passes_fails_the_run(tmp_path):
    out = _run_suite(tmp_path, [ROW.format(id="a", test="test_small.py::test_passes")])
    assert _outcomes(out)["test_passes"] == "FAILED", out
    assert "XPASS(strict)" in out, out


def test_a_named_test_that_crashes_instead_of_failing_its_check_fails(tmp_path):
    out = _run_suite(tmp_path, [ROW.format(id="a", test="test_small.py::test_crashes")])
    assert _outcomes(out)["test_crashes"] == "FAILED", out


def test_a_failing_test_the_list_does_not_name_fails(tmp_path):
    out = _run_suite(tmp_path, [ROW.format(id="a", test="none yet")])
    assert _outcomes(out)["test_fails"] == "FAILED", out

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
def _row(id: str, test: str, fails: str | None = None) -> str:
    """A row of a small UNMET.md; "fails with" by default "-" (no test) or "assert"."""
    if fails is None:
        fails = unmet.NO_PATTERN if test.startswith(unmet.NONE) else "assert"
    return f"| {id} | 13 | a thing | 1 of 2 | {test} | {fails} |"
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
    (_row(id="a", test="none yet").replace(" 1 of 2 |", " |"), "non-empty fields"),
    (_row(id="a", test="none yet").replace("| 13 |", "|  |"), "non-empty fields"),
    (_row(id="Bad id", test="none yet"), "lower-case id"),
    (_row(id="a", test="test_x.py::nottest"), "node id"),
    (_row(id="a", test="tests/test_x.py::test_y"), "node id"),
    (_row(id="a", test="test_x.py::test_y", fails="(unclosed"), "not a regular expression"),
    (_row(id="a", test="none yet", fails="assert"), "names no test"),
])
def test_a_malformed_row_is_refused(bad, why):
    with pytest.raises(unmet.UnmetError, match=why):
        unmet.parse(_table(bad))


def test_a_duplicate_id_and_a_test_named_twice_are_refused():
    with pytest.raises(unmet.UnmetError, match="lower-case id"):
        unmet.parse(_table(_row(id="a", test="none yet"), _row(id="a", test="none yet")))
    rows = unmet.parse(_table(_row(id="a", test="test_x.py::test_y"), _row(id="b", test="test_x.py::test_y")))
    with pytest.raises(unmet.UnmetError, match="named by rows a and b"):
        unmet.by_test(rows)


def test_a_bar_in_fails_with_is_written_escaped():
    rows = unmet.parse(_table(_row(id="a", test="test_x.py::test_y", fails=r"one\|two")))
    assert rows[0].fails_with.pattern == "one|two" and rows[0].fails_with.search("two")


def test_wrong_columns_are_refused():
    with pytest.raises(unmet.UnmetError, match="columns"):
        unmet.parse(_table(_row(id="a", test="none yet")).replace("| measured |", "| figure |"))


def test_the_listing_gives_the_row_count_and_each_row():
    rows = unmet.parse(_table(_row(id="a", test="none yet"), _row(id="b", test="test_x.py::test_y[1]")))
    text = unmet.listing(rows)
    assert text.splitlines()[0] == "UNMET.md: 2 rows not met"
    assert len(text.splitlines()) == 3 and "b (issue 13)" in text and "[1 test]" in text


SUITE = '''
import pytest

import product
from test_shared import shared_check


@pytest.fixture
def broken_input():
    assert False, "the fixture's own check"


def test_passes():
    assert True

def test_fails():
    assert False

def _helper_that_checks():
    assert 1 == 2

def test_fails_in_a_helper_of_its_file():
    _helper_that_checks()

def test_fails_in_a_check_of_another_test_file():
    shared_check()

def test_skips():
    pytest.{skip}("not today")

def test_expects_its_own_failure():
    pytest.{xfail}("not today")

def test_crashes():
    raise OSError("the tool is missing")

def test_with_a_fixture_that_asserts(broken_input):
    assert False

def test_product_code_asserts():
    product.check()
    assert False

def test_misses_an_input():
    open("no such file").read()
    assert False
'''

# product code that (wrongly) uses assert: its AssertionError is not the test's own
PRODUCT = '''
def check():
    assert 1 == 2, "product code"
'''


def _run_suite(tmp_path: Path, rows: list[str]) -> str:
    """A small suite under tests/conftest.py and tests/unmet.py, with its own UNMET.md."""
    (tmp_path / "tests").mkdir(parents=True)
    for f in ("conftest.py", "unmet.py"):
        shutil.copy(HERE / f, tmp_path / "tests" / f)
    (tmp_path / "tests" / "test_small.py").write_text(SUITE.format(skip="skip", xfail="xfail"))
    (tmp_path / "product.py").write_text(PRODUCT)
    (tmp_path / "tests" / "test_shared.py").write_text("def shared_check():\n    assert 1 == 2\n")
    (tmp_path / "UNMET.md").write_text(_table(*rows))
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-rA", "tests"],
                       capture_output=True, text=True, cwd=tmp_path, timeout=300,
                       env=dict(ENV, PYTHONPATH=str(tmp_path)))
    return p.stdout + p.stderr


def _outcomes(out: str) -> dict[str, str]:
    return {m.group(2): m.group(1) for m in re.finditer(r"^(PASSED|FAILED|ERROR|XFAIL|XPASS|SKIPPED)\S* "
                                                          r"tests/test_small.py::(\w+)", out, re.M)}


def test_a_named_failing_test_is_an_expected_failure_and_a_skip_is_a_failure(tmp_path):
    out = _run_suite(tmp_path, [_row(id="a", test="test_small.py::test_fails")])
    assert _outcomes(out) == {"test_passes": "PASSED", "test_fails": "XFAIL", "test_skips": "FAILED",
                              "test_fails_in_a_helper_of_its_file": "FAILED",
                              "test_fails_in_a_check_of_another_test_file": "FAILED",
                              "test_expects_its_own_failure": "FAILED", "test_crashes": "FAILED",
                              "test_with_a_fixture_that_asserts": "ERROR",
                              "test_product_code_asserts": "FAILED", "test_misses_an_input": "FAILED"}, out


def test_a_named_test_whose_check_in_a_test_file_asserts_is_an_expected_failure(tmp_path):
    out = _run_suite(tmp_path, [_row(id="a", test="test_small.py::test_fails_in_a_helper_of_its_file")])
    assert _outcomes(out)["test_fails_in_a_helper_of_its_file"] == "XFAIL", out
    out = _run_suite(tmp_path / "2", [_row(id="a", test="test_small.py::test_fails_in_a_check_of_another_test_file")])
    assert _outcomes(out)["test_fails_in_a_check_of_another_test_file"] == "XFAIL", out


@pytest.mark.parametrize("test, fails, outcome, says", [
    ("test_fails", "drawn \\d+ sites", "FAILED", "does not match the row's 'fails with'"),
    ("test_with_a_fixture_that_asserts", None, "ERROR", "1 error"),
    ("test_product_code_asserts", None, "FAILED", "outside an assertion of its own body"),
    ("test_misses_an_input", None, "FAILED", "outside an assertion of its own body"),
    ("test_crashes", None, "FAILED", "outside an assertion of its own body"),
    ("test_passes", None, "FAILED", "XPASS(strict)"),
], ids=["for_another_reason_than_its_row_states", "whose_fixture_asserts", "on_an_assert_of_product_code",
        "with_a_missing_input", "that_crashes", "that_passes"])
def test_a_named_test_fails_the_run(tmp_path, test, fails, outcome, says):
    """A test the list names fails the run unless its own assertion fails for its row's reason."""
    out = _run_suite(tmp_path, [_row(id="a", test=f"test_small.py::{test}", fails=fails)])
    assert _outcomes(out)[test] == outcome, out
    assert says in out and "xfailed" not in out, out


def test_a_failing_test_the_list_does_not_name_fails(tmp_path):
    out = _run_suite(tmp_path, [_row(id="a", test="none yet")])
    assert _outcomes(out)["test_fails"] == "FAILED", out


def test_product_code_raises_its_own_errors_and_never_asserts():
    """An AssertionError of evlas/ would pass for a listed test's own failed check; product code
    raises its own errors instead (python -O would also drop an assert)."""
    import ast
    files = sorted((HERE.parent / "evlas").glob("*.py")) + sorted((HERE.parent / "scripts").glob("*.py"))
    assert len(files) > 20
    found = [f"{f.name}:{n.lineno}" for f in files for n in ast.walk(ast.parse(f.read_text()))
             if isinstance(n, ast.Assert)]
    assert not found, found

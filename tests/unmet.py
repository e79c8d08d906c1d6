"""UNMET.md, the one list of what is not met: its rows, the tests each row names, and the pytest
plugin (registered by tests/conftest.py) that counts a test a row names as an expected failure
only when an assertion of its own body fails, and fails every other skip or expected failure.  `python3 tests/unmet.py` prints the list as CI shows
it at the end of a run: the row count, then one line a row.
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from pathlib import Path

PATH = Path(__file__).resolve().parent.parent / "UNMET.md"
COLUMNS = ["id", "issue", "what is not met", "measured", "test", "fails with"]
NONE = "none yet"
NO_PATTERN = "-"   # the "fails with" of a row that names no test
PREFIX = "UNMET.md"   # the start of the reason of every expected failure


class UnmetError(ValueError):
    """UNMET.md is not a well-formed list."""


@dataclass(frozen=True)
class Row:
    id: str
    issue: str
    what: str
    measured: str
    tests: tuple[str, ...]   # pytest node ids relative to tests/
    fails_with: re.Pattern | None = None   # searched in the message of each test's failed assertion


def _cells(line: str) -> list[str]:
    """The fields of a table line; `\\|` stands for a | inside a field (markdown's escape)."""
    inner = line.strip().removeprefix("|").removesuffix("|")
    return [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", inner)]


def parse(text: str, where: str = "UNMET.md") -> list[Row]:
    """The rows of the list's one table; refuses a malformed table, a duplicate id, an empty
    field, a test that is not a node id of a file under tests/, and a row whose "fails with" is
    not a regular expression (a row with tests) or not "-" (a row without)."""
    lines = text.splitlines()
    heads = [k for k, ln in enumerate(lines) if ln.startswith("|")]
    if not heads:
        raise UnmetError(f"{where}: no table")
    k0 = heads[0]
    if _cells(lines[k0]) != COLUMNS:
        raise UnmetError(f"{where}:{k0 + 1}: the columns must be {' | '.join(COLUMNS)}")
    rows, seen = [], set()
    for k in range(k0 + 2, len(lines)):
        ln = lines[k]
        if not ln.startswith("|"):
            if ln.strip():
                raise UnmetError(f"{where}:{k + 1}: text after the table")
            continue
        cells = _cells(ln)
        if len(cells) != len(COLUMNS) or not all(cells):
            raise UnmetError(f"{where}:{k + 1}: a row needs {len(COLUMNS)} non-empty fields")
        rid, issue, what, measured, test, fails = cells
        if not re.fullmatch(r"[a-z0-9][a-z0-9_.-]*", rid) or rid in seen:
            raise UnmetError(f"{where}:{k + 1}: id {rid!r} is not a new lower-case id")
        seen.add(rid)
        tests: tuple[str, ...] = ()
        if not test.startswith(NONE):
            tests = tuple(t.strip() for t in test.split(","))
            for t in tests:
                if not re.fullmatch(r"test_\w+\.py::test_\w+(\[[\w.-]+\])?", t):
                    raise UnmetError(f"{where}:{k + 1}: {t!r} is not a test node id (file.py::test_name[param])")
        pattern = None
        if tests:
            try:
                pattern = re.compile(fails)
            except re.error as exc:
                raise UnmetError(f"{where}:{k + 1}: 'fails with' {fails!r} is not a regular expression: {exc}") from None
        elif fails != NO_PATTERN:
            raise UnmetError(f"{where}:{k + 1}: a row that names no test has '{NO_PATTERN}' for 'fails with'")
        rows.append(Row(rid, issue, what, measured, tests, pattern))
    return rows


def read(path: Path = PATH) -> list[Row]:
    return parse(path.read_text(), path.name)


def by_test(rows: list[Row]) -> dict[str, Row]:
    """node id (relative to tests/) -> its row; a test named by two rows is refused."""
    out: dict[str, Row] = {}
    for r in rows:
        for t in r.tests:
            if t in out:
                raise UnmetError(f"UNMET.md: {t} is named by rows {out[t].id} and {r.id}")
            out[t] = r
    return out


def listing(rows: list[Row]) -> str:
    """The list as CI prints it: the count, then each row on one line."""
    out = [f"UNMET.md: {len(rows)} rows not met"]
    for r in rows:
        bound = f" [{len(r.tests)} test{'s' if len(r.tests) > 1 else ''}]" if r.tests else ""
        out.append(f"  {r.id} (issue {r.issue}): {r.what} -- {r.measured}{bound}")
    return "\n".join(out)


def own_assertion(excinfo, tests_dir: Path) -> bool:
    """Did an assertion of the test code fail: an AssertionError whose innermost frame is in a
    test file (tests/test_*.py: the test's body, or a check of those files that the body
    called)?  One raised by product code, by conftest.py or by this file is not."""
    if excinfo is None or not excinfo.errisinstance(AssertionError) or not excinfo.traceback:
        return False
    where = Path(str(excinfo.traceback[-1].path))
    return where.parent == tests_dir and where.name.startswith("test_")


def for_its_reason(excinfo, row: Row) -> bool:
    """Does the failed assertion's message (with pytest's explanation) show the row's reason?"""
    return row.fails_with is not None and row.fails_with.search(str(excinfo.value)) is not None


def plugin():
    """The pytest plugin of the list (pytest is imported here: the reader above needs only the
    standard library, for scripts/test.py before the install)."""
    import pytest

    class Plugin:
        def __init__(self):
            self.rows: dict[str, Row] = {}

        def pytest_collection_modifyitems(self, config, items):
            self.rows = by_test(read())

        @pytest.hookimpl(hookwrapper=True)
        def pytest_runtest_makereport(self, item, call):
            """A test a row names is an expected failure only when an assertion of its own
            body fails (own_assertion) with the row's reason (for_its_reason); in setup or teardown, or with any other exception (a
            crash, a missing input, a time-out, an AssertionError of product code), it fails,
            and when it passes it fails too (the row must go).  A skip, or an expected failure
            that the list does not name, is a failure."""
            rep = (yield).get_result()
            row = self.rows.get(item.nodeid.removeprefix("tests/"))
            if row is not None and rep.when == "call":
                why = f"{PREFIX} {row.id}: {row.what}"
                if rep.passed:
                    rep.outcome = "failed"
                    rep.longrepr = f"[XPASS(strict)] {why}: the test passes now; remove its row"
                    return
                own = rep.failed and own_assertion(call.excinfo, Path(str(item.path)).parent)
                if own and for_its_reason(call.excinfo, row):
                    rep.outcome = "skipped"
                    rep.wasxfail = why
                    return
                if own:
                    rep.sections.append(("UNMET.md", f"{why}: named by the list, but its assertion's "
                                         f"message does not match the row's 'fails with' "
                                         f"{row.fails_with.pattern!r}: a failure"))
                    return
                if rep.failed:
                    rep.sections.append(("UNMET.md", f"{why}: named by the list, but it failed "
                                         f"outside an assertion of its own body: a failure"))
                    return
            why = None
            if hasattr(rep, "wasxfail"):
                if not rep.wasxfail.startswith(PREFIX) or row is None:
                    why = f"expected to fail ({rep.wasxfail}), but UNMET.md does not hold it back"
            elif rep.skipped:
                why = f"skipped ({rep.longrepr[2] if isinstance(rep.longrepr, tuple) else rep.longrepr})"
            if why:
                rep.outcome = "failed"
                rep.longrepr = f"{why}: only a row of UNMET.md may hold a test back (tests/unmet.py)"
                if hasattr(rep, "wasxfail"):
                    del rep.wasxfail

    return Plugin()


if __name__ == "__main__":
    print(listing(read(Path(sys.argv[1]) if len(sys.argv) > 1 else PATH)))

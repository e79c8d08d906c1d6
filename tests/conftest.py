"""Shared pytest configuration for evlas: the one list of what is not met (tests/unmet.py reads
UNMET.md and holds back the tests it names), the stage times and counts that CI prints, and the
library fixtures."""
from __future__ import annotations

import json
import os
import time
from pathlib import Path

import pytest

import unmet

ROOT = Path(__file__).resolve().parent.parent
CELLS_DIR = ROOT / "cells"
# scripts/test.py sets this folder: the stage times and the counts are written there
RESULTS_ENV = "EVLAS_TEST_RESULTS"
# ... and this file descriptor: progress lines (the running test, the long fixtures' steps), which
# it prints so that `make test` is never silent for more than 30 s (evlas/progress.py)
PROGRESS_ENV = "EVLAS_PROGRESS_FD"
STAGE_FIXTURE_SECONDS = 1.0   # a session or module fixture that takes longer is a stage of its own


def pytest_configure(config):
    config.addinivalue_line("markers", "tools: needs Magic, Netgen, KLayout and the sky130A PDK")
    config.addinivalue_line("markers", "sim: runs ngspice with the sky130A models")
    config.pluginmanager.register(unmet.plugin(), "evlas_unmet")
    config.pluginmanager.register(_Ci(os.environ.get(RESULTS_ENV), _channel()), "evlas_ci")


def _channel():
    """A callable that sends one progress line to scripts/test.py, or does nothing when the
    tests run without it.  The descriptor is not one that pytest captures (it takes 1 and 2)."""
    fd = os.environ.get(PROGRESS_ENV)
    if not fd:
        return lambda message: None

    def send(message: str) -> None:
        try:
            os.write(int(fd), (message.replace("\n", " ")[:400] + "\n").encode())
        except OSError:
            pass
    return send


@pytest.fixture(scope="session")
def progress(pytestconfig):
    """Progress of a long fixture's steps (which cell, which arc), sent to scripts/test.py."""
    ci = pytestconfig.pluginmanager.get_plugin("evlas_ci")
    return lambda message: ci.send(f"{ci.fixture or ci.test}: {message}")


class _Ci:
    """Wall time per stage (each test file, and each session or module fixture that takes
    longer than STAGE_FIXTURE_SECONDS, apart) and the outcome counts, written to `folder`;
    the running test and fixture, sent as progress lines."""

    def __init__(self, folder: str | None, send=lambda message: None):
        self.folder = Path(folder) if folder else None
        self.send = send
        self.stages: dict[str, float] = {}
        self.inner = 0.0   # fixture time inside the running test
        self.test = ""
        self.fixture = ""

    def _add(self, stage: str, dt: float) -> None:
        self.stages[stage] = self.stages.get(stage, 0.0) + dt

    @pytest.hookimpl(hookwrapper=True)
    def pytest_runtest_protocol(self, item, nextitem):
        self.inner, t0 = 0.0, time.monotonic()
        self.test = item.nodeid
        self.send(f"running {item.nodeid}")
        yield
        self._add(item.nodeid.split("::")[0], time.monotonic() - t0 - self.inner)

    @pytest.hookimpl(hookwrapper=True)
    def pytest_fixture_setup(self, fixturedef, request):
        t0 = time.monotonic()
        outer = self.fixture
        if fixturedef.scope in ("session", "module"):
            self.fixture = f"fixture {fixturedef.argname}"
            self.send(f"setting up {self.fixture} (for {self.test})")
        yield
        self.fixture = outer
        dt = time.monotonic() - t0
        if fixturedef.scope in ("session", "module") and dt > STAGE_FIXTURE_SECONDS:
            self._add(f"fixture {fixturedef.argname}", dt)
            self.inner += dt

    def pytest_terminal_summary(self, terminalreporter):
        if self.folder is None:
            return
        stats = terminalreporter.stats
        counts = {k: len(stats.get(k, [])) for k in ("passed", "failed", "error", "xfailed", "xpassed", "skipped",
                                                     "deselected")}
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "stages.json").write_text(json.dumps(self.stages, indent=1))
        (self.folder / "counts.json").write_text(json.dumps(counts, indent=1))


# --- the library, synthesised once per test session --------------------------------------

@pytest.fixture(scope="session")
def library(tmp_path_factory, progress):
    """Every cells/*.spice synthesised into one folder: {cell name: synth.Result}, and the folder."""
    from evlas import rules, synth
    from evlas.tools import cores
    out = tmp_path_factory.mktemp("library_mag")
    files = sorted(CELLS_DIR.glob("*.spice"))
    t = rules.template("d7t")
    results = {}
    for k, (f, res, _) in enumerate(synth.synth_many(files, t, out, jobs=cores()), 1):
        progress(f"synthesised {f.stem} ({k}/{len(files)})")
        for r in res:
            results[r.cell] = r
    assert len(results) == len(files) == 24   # one cell a file
    return out, results


@pytest.fixture(scope="session")
def checked_library(library, tmp_path_factory, progress):
    """Magic DRC, KLayout DRC and LVS of every cell in every placement (evlas.check)."""
    from evlas import cdl, check
    from evlas.tools import cores
    mag, results = library
    cells = [c for f in sorted(CELLS_DIR.glob("*.spice")) for c in cdl.read(f)]
    widths = {name: r.width_um for name, r in results.items()}
    return check.check(mag, cells, widths, tmp_path_factory.mktemp("check"),
                       jobs=cores(), progress=progress)

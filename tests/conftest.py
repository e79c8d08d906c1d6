"""Shared pytest configuration for evlas."""


def pytest_configure(config):
    config.addinivalue_line(
        "markers", "tools: needs Magic, Netgen, KLayout and the sky130A PDK (deselect: -m 'not tools')"
    )
    config.addinivalue_line(
        "markers", "sim: runs ngspice with the sky130A models (deselect: -m 'not sim')"
    )


# --- the library, synthesised once per test session --------------------------------------
import os  # noqa: E402
from pathlib import Path  # noqa: E402

import pytest  # noqa: E402

CELLS_DIR = Path(__file__).parent.parent / "cells"


@pytest.fixture(scope="session")
def library(tmp_path_factory):
    """Every cells/*.spice synthesised into one folder: {cell name: synth.Result}, and the folder."""
    from evlas import rules, synth
    out = tmp_path_factory.mktemp("library_mag")
    files = sorted(CELLS_DIR.glob("*.spice"))
    t = rules.template("d7t")
    results = {}
    for _, res, _ in synth.synth_many(files, t, out, jobs=os.cpu_count() or 2):
        for r in res:
            results[r.cell] = r
    return out, results


@pytest.fixture(scope="session")
def checked_library(library, tmp_path_factory):
    """Magic DRC, KLayout DRC and LVS of every cell in every placement (evlas.check)."""
    from evlas import cdl, check
    mag, results = library
    cells = [c for f in sorted(CELLS_DIR.glob("*.spice")) for c in cdl.read(f)]
    widths = {name: r.width_um for name, r in results.items()}
    return check.check(mag, cells, widths, tmp_path_factory.mktemp("check"),
                       jobs=os.cpu_count() or 2, progress=lambda m: None)

"""The README's "Use" section, run as typed.

Every command of the section runs, in the README's order, in a small project folder laid out as
this repository is (cells/, lib/evlas_d7t.cells, reports/, the Makefile) whose cells/ holds a few
small cells: inv_1, buf_4, htbl_y2, tap_2 and the fills that the checks need; the library list
names inv_1, tap_2 and htbl_y2.  So `--all`, the library's default cells and `make` all work on
small cells, and each command is the README's to the letter.  The install that `make` would run
first (scripts/deps.sh) has run for this test session already; its stamp is set in the folder.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
README = ROOT / "README.md"
SMALL_CELLS = ["inv_1", "buf_4", "htbl_y2", "tap_2", "fill_1", "fill_2", "fill_4"]
SMALL_LIBRARY = ["inv_1", "tap_2", "htbl_y2"]
PROGRESS_LINE = re.compile(r"^\[\s*\d+\.\d s\] ", re.M)


def use_commands(text: str) -> list[str]:
    """The commands of the README's "Use" section: its first indented block, comments cut."""
    section = text.split("\n## Use\n", 1)[1].split("\n## ", 1)[0]
    block = re.search(r"^((?:    \S.*\n)+)", section, re.M)
    assert block, "README: the Use section has no indented command block"
    return [re.sub(r"\s+#.*$", "", ln).strip() for ln in block.group(1).splitlines()]


COMMANDS = use_commands(README.read_text())


def _env() -> dict:
    # `evlas` and `python3` are this test's interpreter's, as `make` installs them
    return dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ['PATH']}")


def _run(cmd: str, cwd: Path) -> dict:
    t0 = time.monotonic()
    p = subprocess.run(cmd, shell=True, cwd=cwd, env=_env(), capture_output=True, text=True)
    return {"rc": p.returncode, "out": p.stdout, "err": p.stderr, "seconds": time.monotonic() - t0}


@pytest.fixture(scope="module")
def project(tmp_path_factory) -> Path:
    d = tmp_path_factory.mktemp("project")
    (d / "cells").mkdir()
    for c in SMALL_CELLS:
        shutil.copy(ROOT / "cells" / f"{c}.spice", d / "cells")
    (d / "lib").mkdir()
    (d / "lib" / "evlas_d7t.cells").write_text("".join(f"{c}\n" for c in SMALL_LIBRARY))
    (d / "reports").mkdir()
    shutil.copy(ROOT / "reports" / "margin.md", d / "reports")   # quoted by threshold datasheets
    for f in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / f, d)
    for sub in ("mk", "scripts"):
        shutil.copytree(ROOT / sub, d / sub)
    (d / "build").mkdir()
    (d / "build" / ".deps").touch()   # the install has run (see the module's text)
    return d


@pytest.fixture(scope="module")
def ran(project, progress) -> dict[str, dict]:
    """Each README command run once, in the README's order, in the small project."""
    out = {}
    for k, cmd in enumerate(COMMANDS, 1):
        progress(f"README command {k}/{len(COMMANDS)}: {cmd}")
        out[cmd] = _run(cmd, project)
    return out


def test_readme_use_section_shows_evlas_and_make_commands():
    assert len(COMMANDS) >= 10, COMMANDS
    assert all(c.split()[0] in ("evlas", "make") for c in COMMANDS), COMMANDS


@pytest.mark.tools
@pytest.mark.parametrize("cmd", COMMANDS)
def test_readme_use_command_runs_as_typed(ran, cmd):
    r = ran[cmd]
    assert r["rc"] == 0, f"`{cmd}` exited {r['rc']}:\n{r['err'][-2000:]}"


LONG = [c for c in COMMANDS if "--all" in c or c.startswith(("evlas char", "evlas report", "make"))]


@pytest.mark.tools
@pytest.mark.parametrize("cmd", LONG)
def test_long_readme_command_reports_progress_on_stderr(ran, cmd):
    """Each step that can take long says which cell it is at, on stderr (evlas/progress.py)."""
    err = ran[cmd]["err"]
    lines = PROGRESS_LINE.findall(err)
    assert lines, f"`{cmd}` printed no progress line on stderr:\n{err[-1000:]}"
    assert any(c in err for c in SMALL_CELLS), f"`{cmd}`: no progress line names a cell"


@pytest.mark.tools
def test_quiet_synth_and_char_print_no_progress(project, ran):
    for cmd in ("evlas -q synth --all -o build/quiet", "evlas -q char cells/inv_1.spice --corners tt "
                "--char build/quiet_char --work build/quiet_views"):
        r = _run(cmd, project)
        assert r["rc"] == 0 and r["err"] == "", f"`{cmd}` exited {r['rc']}, stderr:\n{r['err'][-1000:]}"


@pytest.mark.tools
def test_readme_report_extracted_covers_the_cells_with_a_bench(project, ran):
    text = (project / "reports" / "extracted.md").read_text()
    assert "| htbl_y2 | 0/6 |" in text and "inv_1" not in text, text


@pytest.mark.tools
def test_make_views_after_the_readme_commands_are_up_to_date(project, ran):
    """make's targets are files: what the README's commands made is not made again."""
    r = _run("make -q lef lib verilog datasheet", project)
    assert r["rc"] == 0, "make would remake views that are up to date:\n" + _run(
        "make -n lef lib verilog datasheet", project)["out"]


@pytest.mark.tools
def test_make_remakes_the_views_of_a_changed_cell(project, ran):
    cdl = project / "cells" / "inv_1.spice"
    st = cdl.stat()
    try:
        os.utime(cdl, (st.st_atime, time.time() + 10))
        assert _run("make -q lef", project)["rc"] == 1, "make lef is not out of date after a CDL changed"
        plan = _run("make -n lib", project)["out"]
        assert "evlas.cli synth" in plan and "evlas.cli char" in plan, plan
    finally:
        os.utime(cdl, (st.st_atime, st.st_mtime))

"""Files that evlas writes take the mode the user's umask gives (0644 under 022), and are
written whole; every writer of the library's views and reports goes through evlas/files.py."""
from __future__ import annotations

import os
import re
import stat
from pathlib import Path

import pytest

from evlas import files

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("mask,mode", [(0o022, 0o644), (0o027, 0o640), (0o077, 0o600), (0o002, 0o664)])
def test_written_file_has_the_mode_the_umask_gives(tmp_path, mask, mode):
    old = os.umask(mask)
    try:
        path = files.write_text(tmp_path / "lib" / "x.lib", "library (x) { }\n")
    finally:
        os.umask(old)
    assert stat.S_IMODE(path.stat().st_mode) == mode
    assert [p.name for p in path.parent.iterdir()] == ["x.lib"]   # no temporary file left


def test_umask_is_read_without_changing_it():
    old = os.umask(0o027)
    try:
        assert files.umask() == 0o027 and files.umask() == 0o027
    finally:
        os.umask(old)


def test_only_files_py_makes_temporary_files_for_outputs():
    """mkstemp gives 0600: a writer that uses it directly leaves a file others cannot read."""
    users = [p.name for p in sorted((ROOT / "evlas").glob("*.py"))
             if re.search(r"mkstemp|NamedTemporaryFile", p.read_text()) and p.name != "files.py"]
    assert users == []

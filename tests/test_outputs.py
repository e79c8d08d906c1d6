"""A bad output path stops a command with one line naming it, exit status 2, and nothing
written: a file where a folder is wanted, a path under a file, a folder where a file is wanted,
a folder that cannot be written.  Checked before the command does any work."""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from evlas import cli, files

ROOT = Path(__file__).resolve().parent.parent
INV = str(ROOT / "cells" / "inv_1.spice")

# (command line before the output option, the option, "dir" or "file")
OUTPUTS = [
    (["synth", INV], "-o", "dir"),
    (["check", INV], "--work", "dir"),
    (["check", INV], "--report", "file"),
    (["report", "all", INV], "--reports", "dir"),
    (["report", "extracted"], "--work", "dir"),
    (["char", INV], "--char", "dir"),
    (["char", INV], "--work", "dir"),
    (["lib", INV], "--lib", "dir"),
    (["lef", INV], "--lib", "dir"),
    (["lef", INV], "--work", "dir"),
    (["verilog", INV], "--lib", "dir"),
    (["datasheet", INV], "--docs", "dir"),
    (["datasheet", INV], "--work", "dir"),
]


CASES = {"dir": ["file-for-folder", "under-a-file"], "file": ["folder-for-file", "under-a-file"]}
PARAMS = [(head, opt, case) for head, opt, kind in OUTPUTS for case in CASES[kind]]


def _case_path(tmp: Path, case: str) -> str:
    (tmp / "afile").write_text("x\n")
    (tmp / "afolder").mkdir()
    return {"file-for-folder": "afile", "under-a-file": "afile/sub/out", "folder-for-file": "afolder"}[case]


def _ids(o):
    return f"{o[0][0]} {o[1]} {o[2]}"


def _run_refused(monkeypatch, capsys, tmp_path, argv) -> tuple[int, str, str, list]:
    monkeypatch.chdir(tmp_path)
    before = sorted(p.relative_to(tmp_path) for p in tmp_path.rglob("*"))
    rc = cli.main(argv)
    out, err = capsys.readouterr()
    after = sorted(p.relative_to(tmp_path) for p in tmp_path.rglob("*"))
    return rc, out, err, [p for p in after if p not in before]


@pytest.mark.parametrize("head,opt,case", PARAMS, ids=[_ids(o) for o in PARAMS])
def test_bad_output_path_is_one_line_exit_2_nothing_written(monkeypatch, capsys, tmp_path, head, opt, case):
    path = _case_path(tmp_path, case)
    rc, out, err, new = _run_refused(monkeypatch, capsys, tmp_path, head + [opt, path])
    assert rc == 2, f"exit {rc}, stderr {err!r}"
    assert err.count("\n") == 1 and err.startswith(f"evlas: {opt} {path}: "), err
    assert out == "" and new == [], (out, new)


def test_an_unwritable_output_folder_is_refused(monkeypatch, capsys, tmp_path):
    real = os.access
    monkeypatch.setattr(files.os, "access", lambda p, mode: False if Path(p).name == "ro" else real(p, mode))
    (tmp_path / "ro").mkdir()
    rc, out, err, new = _run_refused(monkeypatch, capsys, tmp_path, ["synth", INV, "-o", "ro/mag"])
    assert rc == 2 and err == "evlas: -o ro/mag: ro is not writable\n" and new == []


def test_good_output_paths_pass_the_check_and_create_nothing(tmp_path):
    (tmp_path / "afolder").mkdir()
    (tmp_path / "afile").write_text("x\n")
    files.output_dir(tmp_path / "new" / "deeper")
    files.output_dir(tmp_path / "afolder")
    files.output_file(tmp_path / "afile")
    files.output_file(tmp_path / "new" / "report.md")
    assert sorted(p.name for p in tmp_path.iterdir()) == ["afile", "afolder"]


# The other commands that write: `python3 -m evlas.sim` (the README's margin report) and
# `python3 -m evlas.block` (make block's steps), each prefixed with its own name.
MODULE_OUTPUTS = [
    ("sim", ["margin", "--out"], "file"),
    ("sim", ["margin", "--work"], "dir"),
    ("sim", ["vectors", "htbl_y2", "--work"], "dir"),
    ("block", ["views", "build/mag"], "dir"),
    ("block", ["netlist", "evlas_smoke"], "dir"),
    ("block", ["check", "build/block/results"], "dir"),
]
MODULE_PARAMS = [(mod, head, case) for mod, head, kind in MODULE_OUTPUTS for case in CASES[kind]]


@pytest.mark.parametrize("mod,head,case", MODULE_PARAMS,
                         ids=[f"{m} {' '.join(h)} {c}" for m, h, c in MODULE_PARAMS])
def test_bad_output_path_of_a_module_command_is_one_line_exit_2_nothing_written(
        monkeypatch, capsys, tmp_path, mod, head, case):
    from evlas import block, sim
    path = _case_path(tmp_path, case)
    monkeypatch.chdir(tmp_path)
    before = sorted(tmp_path.rglob("*"))
    rc = {"sim": sim.main, "block": block.main}[mod](head + [path])
    out, err = capsys.readouterr()
    label = f"{head[-1]} {path}" if head[-1].startswith("--") else path
    assert rc == 2, f"exit {rc}, stderr {err!r}"
    assert err.count("\n") == 1 and err.startswith(f"evlas.{mod}: {label}: "), err
    assert out == "" and sorted(tmp_path.rglob("*")) == before

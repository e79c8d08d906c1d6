"""Files that evlas writes: outputs checked before any work starts, and written whole.

An output path is checked before a command does anything (`output_dir`, `output_file`), so that
a bad one stops it with one line naming the path and nothing written.  Every file is written
atomically (a reader sees the old file or the whole new one) with the mode that the user's
umask gives a new file, as `open()` would (0644 under umask 022).
"""
from __future__ import annotations

import os
import tempfile
from pathlib import Path

__all__ = ["OutputPathError", "output_dir", "output_file", "umask", "write_text"]


class OutputPathError(Exception):
    """An output path that cannot be written: one line, naming the path."""


def _first_existing(path: Path) -> Path:
    """The path itself or the nearest folder above it that exists, as the user wrote it."""
    for p in (path, *path.parents):
        if p.exists():
            return p
    return Path(".")


def output_dir(path: Path | str, what: str = "") -> Path:
    """Refuse a folder that evlas cannot create or write: it, or a folder above it, is a file,
    or the nearest existing folder is not writable.  Creates nothing."""
    path = Path(path)
    _check_dir(path, f"{what} {path}".strip(), itself=True)
    return path


def _check_dir(path: Path, label: str, itself: bool = False) -> None:
    above = _first_existing(path)
    if not above.is_dir():
        if itself and above == path:
            raise OutputPathError(f"{label}: exists and is not a folder")
        raise OutputPathError(f"{label}: {above} is a file, not a folder")
    if not os.access(above, os.W_OK | os.X_OK):
        raise OutputPathError(f"{label}: {above} is not writable")


def output_file(path: Path | str, what: str = "") -> Path:
    """Refuse a file that evlas cannot write: it is a folder, it is not writable, or its folder
    cannot be made (see output_dir).  Creates nothing."""
    path = Path(path)
    label = f"{what} {path}".strip()
    if path.is_dir():
        raise OutputPathError(f"{label}: is a folder, not a file")
    if path.exists() and not os.access(path, os.W_OK):
        raise OutputPathError(f"{label}: is not writable")
    _check_dir(path.parent, label)
    return path


def umask() -> int:
    """The process's umask, read without changing it (Linux /proc), else by setting it back."""
    try:
        for line in Path("/proc/self/status").read_text().splitlines():
            if line.startswith("Umask:"):
                return int(line.split()[1], 8)
    except OSError:
        pass
    mask = os.umask(0o022)
    os.umask(mask)
    return mask


def write_text(path: Path | str, text: str) -> Path:
    """Write atomically, with the mode 0666 less the umask (mkstemp alone gives 0600)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=".tmp_")
    try:
        os.fchmod(fd, 0o666 & ~umask())
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    return path

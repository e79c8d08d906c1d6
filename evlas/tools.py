"""Locate external EDA tools and the PDK, and run them with logged output."""
from __future__ import annotations

import os
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

INSTALL_HINTS: dict[str, str] = {
    "magic": "install Magic 8.3 (apt-get install magic, or build from "
    "https://github.com/RTimothyEdwards/magic)",
    "netgen": "install Netgen 1.5 (apt-get install netgen-lvs, or build from "
    "https://github.com/RTimothyEdwards/netgen)",
    "klayout": "install KLayout >= 0.28 (https://www.klayout.de/build.html, "
    "or apt-get install klayout)",
    "ngspice": "install ngspice >= 41 (apt-get install ngspice, or build from "
    "https://ngspice.sourceforge.io)",
}

DEFAULT_PDK_ROOT = "/opt/pdk"
PDK_NAME = "sky130A"


class ToolMissing(Exception):
    """An external program is not on PATH."""


class PdkMissing(Exception):
    """$PDK_ROOT does not contain the sky130A kit."""


class ToolError(RuntimeError):
    """An external program failed, timed out or gave no usable result."""


@dataclass
class DrcResult:
    """DRC outcome of one cell: `count` is the tool's total, `rules` per-rule marker counts."""

    cell: str
    count: int
    rules: dict[str, int] = field(default_factory=dict)

    @property
    def clean(self) -> bool:
        return self.count == 0 and not self.rules


def cores() -> int:
    """The cores this process may run on (as `nproc` reports): the size of every pool."""
    return len(os.sched_getaffinity(0))


def require(name: str) -> Path:
    """Return the path of executable `name` or raise ToolMissing with an install hint."""
    found = shutil.which(name)
    if found is None:
        hint = INSTALL_HINTS.get(name, f"install {name}")
        raise ToolMissing(
            f"{name} not found on PATH: {hint}, then make sure `{name}` is on PATH "
            f"(PATH={os.environ.get('PATH', '')})"
        )
    return Path(found)


def pdk_root() -> Path:
    """Return $PDK_ROOT (default /opt/pdk); raise PdkMissing if it lacks sky130A."""
    root = Path(os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT)
    if not (root / PDK_NAME).is_dir():
        raise PdkMissing(
            f"{root / PDK_NAME} not found: set PDK_ROOT to the folder that contains "
            f"{PDK_NAME} (e.g. installed with volare or open_pdks)"
        )
    return root


def pdk_file(*parts: str) -> Path:
    """Return a file inside $PDK_ROOT/sky130A, raising PdkMissing if absent."""
    path = pdk_root().joinpath(PDK_NAME, *parts)
    if not path.exists():
        raise PdkMissing(f"PDK file missing: {path}")
    return path


def scratch_dir(workdir: Path | str) -> Path:
    """Create `workdir` (absolute) and refuse one inside the PDK (tools may write there)."""
    work = Path(workdir).resolve()
    root = Path(os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT).resolve()
    if work == root or root in work.parents:
        raise ValueError(f"work dir {work} is inside the PDK {root}: use a scratch folder")
    work.mkdir(parents=True, exist_ok=True)
    return work


def _tail(text: str, lines: int = 15) -> str:
    return "\n".join(text.splitlines()[-lines:])


def run(
    cmd: list[str | os.PathLike[str]],
    cwd: Path | str,
    log_path: Path | str,
    timeout: float,
    check: bool = True,
) -> str:
    """Run `cmd` in `cwd` (stdin closed), log stdout+stderr to `log_path`, return the text.

    Raises ToolError on timeout, or on a nonzero exit status when `check` is set.
    """
    args = [str(c) for c in cmd]
    log = Path(log_path)
    log.parent.mkdir(parents=True, exist_ok=True)
    header = f"$ cd {cwd} && {' '.join(args)}\n"
    try:
        proc = subprocess.run(
            args, cwd=cwd, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, timeout=timeout, check=False,
        )
    except subprocess.TimeoutExpired as exc:
        partial = (exc.stdout or b"").decode("utf-8", "replace")
        log.write_text(header + partial + f"\n*** TIMEOUT after {timeout} s\n")
        raise ToolError(f"{args[0]} timed out after {timeout} s (log: {log})") from exc
    out = proc.stdout.decode("utf-8", "replace")
    log.write_text(header + out + f"\n*** exit status {proc.returncode}\n")
    if check and proc.returncode != 0:
        raise ToolError(
            f"{args[0]} exited with status {proc.returncode} (log: {log}):\n{_tail(out)}"
        )
    return out

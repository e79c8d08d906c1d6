"""orfs: OpenROAD-flow-scripts ($FLOW_HOME) run to a target, and where and why it stopped.

`run` runs ORFS's make in its own WORK_HOME (nothing is written under $FLOW_HOME) and
returns None when make reached the target, else a Stop: the ORFS step that failed (the
innermost failed make target, e.g. 5_1_grt) and why, from the [ERROR ...] lines of that
step's log (logs/<platform>/<design>/base/<step>.log) or of make's own output.  A missing
$FLOW_HOME or make is ToolMissing, a time-out a ToolError, and a stop whose step or reason
the logs do not name an OrfsLogError: never a stop without a reason.
"""
from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .tools import ToolError, ToolMissing, require

__all__ = ["PLATFORM", "OrfsLogError", "Stop", "flow_home", "results_dir", "logs_dir", "run", "stop_of"]

PLATFORM = "evlas_d7t"
# ORFS step number -> what the step does (the prefix of the step's name)
STEPS = {"1": "synthesis", "2": "floorplan", "3": "placement", "4": "clock tree synthesis",
         "5_1": "global route", "5_2": "detailed route", "5_3": "fill cells", "6": "finishing"}
# make's own variables: an outer make (mk/block.mk) must not hand its jobserver to ORFS's
MAKE_VARS = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


class OrfsLogError(ToolError):
    """ORFS stopped, but its logs do not say at which step or why."""


@dataclass(frozen=True)
class Stop:
    """Where ORFS stopped: the step (e.g. 5_1_grt), why (its ERROR lines), and the log read."""

    step: str
    reason: str
    log: Path

    @property
    def what(self) -> str:
        """The step with what it does, e.g. '5_1_grt (global route)'."""
        for prefix in sorted(STEPS, key=len, reverse=True):
            if self.step.startswith(prefix + "_"):
                return f"{self.step} ({STEPS[prefix]})"
        return self.step

    def __str__(self) -> str:
        return f"{self.what}: {self.reason} (log: {self.log})"


def flow_home() -> Path:
    """$FLOW_HOME: ORFS's flow folder (the one holding its Makefile)."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise ToolMissing("$FLOW_HOME is not set: it names the flow folder of OpenROAD-flow-scripts "
                          "(the folder of its Makefile)")
    if not (Path(home) / "Makefile").is_file():
        raise ToolMissing(f"$FLOW_HOME={home} has no Makefile: it is not the flow folder of "
                          "OpenROAD-flow-scripts")
    return Path(home)


def results_dir(work_home: Path, design: str) -> Path:
    return Path(work_home) / "results" / PLATFORM / design / "base"


def logs_dir(work_home: Path, design: str) -> Path:
    return Path(work_home) / "logs" / PLATFORM / design / "base"


def run(design_config: Path, work_home: Path, design: str, env: dict[str, str],
        target: str = "finish", timeout: float = 7200.0) -> Stop | None:
    """make -C $FLOW_HOME DESIGN_CONFIG=... WORK_HOME=... <target> with `env` added to the
    environment; make's output goes to <work_home>/make.log.  None when make reached the
    target, else where and why it stopped (stop_of)."""
    home = flow_home()
    make = require("make")
    work_home = Path(work_home)
    work_home.mkdir(parents=True, exist_ok=True)
    full = {k: v for k, v in os.environ.items() if k not in MAKE_VARS}
    full.update(env)
    cmd = [str(make), "-C", str(home), f"DESIGN_CONFIG={design_config}", f"WORK_HOME={work_home}", target]
    log = work_home / "make.log"
    header = f"$ {' '.join(cmd)}\n"
    try:
        p = subprocess.run(cmd, env=full, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, timeout=timeout, check=False)
    except subprocess.TimeoutExpired as exc:
        log.write_text(header + (exc.stdout or b"").decode("utf-8", "replace") + f"\n*** TIMEOUT after {timeout} s\n")
        raise ToolError(f"ORFS ({design}, {target}) timed out after {timeout} s (log: {log})") from exc
    text = p.stdout.decode("utf-8", "replace")
    log.write_text(header + text + f"\n*** exit status {p.returncode}\n")
    if p.returncode == 0:
        return None
    return stop_of(text, logs_dir(work_home, design), log)


_FAILED = re.compile(r"^make(?:\[\d+\])?: \*\*\* (.*)$", re.M)
_ERROR = re.compile(r"^\[ERROR ([A-Z]+-\d+)\] (.*)$", re.M)
_SIGNAL = re.compile(r"^(Command terminated by signal \d+|Segmentation fault.*|Killed)$", re.M)


def stop_of(make_log: str, logs: Path, where: Path | str = "make output") -> Stop:
    """Where and why ORFS stopped, from make's output and the failed step's log: the first
    (innermost) `make: *** [...: target] Error N` line names the step; the reason is the
    [ERROR ...] lines of the step's log (or of make's output if the step wrote no log), else
    a tool killed by a signal.  A make output with no failed target, or a stop with no
    reason in either log, is an OrfsLogError; make stopping before any step (a missing
    input) a ToolError."""
    failed = _FAILED.findall(make_log)
    if not failed:
        raise OrfsLogError(f"{where}: make failed, but its output has no 'make: *** ...' line: "
                           "the output is cut or not make's")
    m = re.fullmatch(r"\[[^\]]*?: ([^\]\s]+)\] (.+)", failed[0])
    if m:
        target = m.group(1)
        step = target[3:] if target.startswith("do-") else Path(target).name.split(".")[0]
    else:   # make itself stopped before a step (no rule for a target: a missing input file)
        raise ToolError(f"{where}: make stopped before any ORFS step: {failed[0].strip()}")
    step_log = Path(logs) / f"{step}.log"
    text, log = (step_log.read_text(errors="replace"), step_log) if step_log.is_file() else (make_log, Path(where))
    errors = list(dict.fromkeys(f"[ERROR {c}] {msg.strip().rstrip('.')}" for c, msg in _ERROR.findall(text)))
    if not errors:
        errors = list(dict.fromkeys(_SIGNAL.findall(text)))
    if not errors:
        raise OrfsLogError(f"{where}: make stopped at {target} ({m.group(2)}), but {log} names no "
                           "[ERROR ...] line and no signal: cannot tell why")
    return Stop(step, "; ".join(errors), log)

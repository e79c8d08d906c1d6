"""`make test`: install what the tests use, run them, then print a time per stage, the closing
`N passed, N failed` line and UNMET.md.  Standard library only (it runs before the install).

    python3 scripts/test.py [PYTHON]

Stages: the install (scripts/deps.sh), then each test file and each long session or module
fixture (tests/conftest.py writes their times to build/test/).  Exit status: pytest's, or
deps.sh's when the install fails; a run with a skipped or deselected test fails.

Progress: the tests send the running test and the steps of long fixtures (which cell, which
arc) on a pipe (EVLAS_PROGRESS_FD); one of them is printed to stderr at most every 20 s, and
the last again when 20 s pass without one (evlas/progress.py), so the run is never silent for
30 s.  pytest's own output passes through, a progress line starting on a line of its own.
"""
from __future__ import annotations

import json
import os
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build" / "test"
sys.path.insert(0, str(ROOT))
from evlas.progress import EVERY, Progress  # noqa: E402  (standard library only)


def run_pytest(cmd: list[str], env: dict, out=sys.stdout, err=sys.stderr) -> int:
    """pytest with its output passed through and the tests' progress lines printed (see above)."""
    r, w = os.pipe()
    proc = subprocess.Popen(cmd, cwd=ROOT, env=dict(env, EVLAS_PROGRESS_FD=str(w)), pass_fds=(w,),
                            stdout=subprocess.PIPE)
    os.close(w)
    lock = threading.Lock()
    midline = [False]

    def newline() -> None:   # a progress line starts on a line of its own
        with lock:
            if midline[0]:
                out.write("\n")
                out.flush()
                midline[0] = False

    progress = Progress(stream=err, throttle=EVERY, before=newline)

    def listen() -> None:
        with os.fdopen(r, "r", errors="replace") as f:
            for line in f:
                progress(line.rstrip("\n"))

    listener = threading.Thread(target=listen, daemon=True)
    listener.start()
    with progress:
        if proc.stdout is None:
            raise RuntimeError("pytest started without its output pipe")
        while chunk := os.read(proc.stdout.fileno(), 4096):
            text = chunk.decode(errors="replace")
            with lock:
                out.write(text)
                out.flush()
                midline[0] = not text.endswith("\n")
        status = proc.wait()
    listener.join(timeout=5)
    return status


def main() -> int:
    py = sys.argv[1] if len(sys.argv) > 1 else sys.executable
    stages: list[tuple[str, float]] = []
    t0 = time.monotonic()
    status = subprocess.run(["sh", "scripts/deps.sh", py, "--tests"], cwd=ROOT).returncode
    stages.append(("install (scripts/deps.sh)", time.monotonic() - t0))
    counts: dict[str, int] = {}
    if status == 0:
        for f in ("stages.json", "counts.json"):
            (RESULTS / f).unlink(missing_ok=True)
        env = dict(os.environ, EVLAS_TEST_RESULTS=str(RESULTS))
        t1 = time.monotonic()
        status = run_pytest([py, "-m", "pytest", "-q", "-ra", "-p", "no:cacheprovider", "tests"], env)
        wall = time.monotonic() - t1
        if (RESULTS / "stages.json").is_file():
            stages += list(json.loads((RESULTS / "stages.json").read_text()).items())
            counts = json.loads((RESULTS / "counts.json").read_text())
        stages.append(("pytest in all", wall))
    print()
    for name, dt in stages:
        print(f"stage {name:<52s} {dt:8.1f} s")
    failed = counts.get("failed", 0) + counts.get("error", 0) + counts.get("xpassed", 0)
    held = counts.get("skipped", 0) + counts.get("deselected", 0)
    if held:
        print(f"{held} tests skipped or deselected: only UNMET.md may hold a test back")
    if status != 0 and failed == 0:
        failed = 1   # the install or the run itself failed
    if counts.get("xfailed"):
        print(f"{counts['xfailed']} tests named by UNMET.md failed, as the list expects")
    print(f"{counts.get('passed', 0)} passed, {failed + held} failed")
    sys.path.insert(0, str(ROOT / "tests"))
    import unmet
    print(unmet.listing(unmet.read()))
    return status or (1 if held else 0)


if __name__ == "__main__":
    sys.exit(main())

"""`make test`: install what the tests use, run them, then print a time per stage, the closing
`N passed, N failed` line and UNMET.md.  Standard library only (it runs before the install).

    python3 scripts/test.py [PYTHON]

Stages: the install (scripts/deps.sh), then each test file and each long session or module
fixture (tests/conftest.py writes their times to build/test/).  Exit status: pytest's, or
deps.sh's when the install fails; a run with a skipped or deselected test fails.
"""
from __future__ import annotations

import json
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build" / "test"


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
        status = subprocess.run([py, "-m", "pytest", "-q", "-ra", "-p", "no:cacheprovider", "tests"],
                                cwd=ROOT, env=env).returncode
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

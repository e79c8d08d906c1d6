"""Progress on long steps: a line at once for each step, the last one again after EVERY seconds
of silence (so never 30 s without one), nothing when quiet; and `make test` prints the tests'."""
from __future__ import annotations

import io
import os
import sys
import time
from pathlib import Path

from evlas.progress import EVERY, Progress, counted

ROOT = Path(__file__).resolve().parent.parent


class Clock:
    def __init__(self):
        self.t = 0.0

    def __call__(self) -> float:
        return self.t


def _progress(**kw):
    out, clock = io.StringIO(), Clock()
    return Progress(stream=out, clock=clock, **kw), out, clock


def test_each_step_is_printed_when_it_begins():
    p, out, clock = _progress()
    p("tt evlas__htbl_y0 (11/15): transient 40 %")
    clock.t = 0.5
    p("tt evlas__htbl_y0 (11/15): transient 50 %")
    assert out.getvalue().splitlines() == ["[    0.0 s] tt evlas__htbl_y0 (11/15): transient 40 %",
                                           "[    0.5 s] tt evlas__htbl_y0 (11/15): transient 50 %"]


def test_a_silent_step_is_named_again_after_every_seconds_not_before():
    p, out, clock = _progress()
    p("Magic DRC (full) on 15 layouts")
    clock.t = EVERY - 0.1
    assert not p.beat() and p.lines == 1
    clock.t = EVERY
    assert p.beat() and p.lines == 2
    assert out.getvalue().splitlines()[-1].endswith(f"still Magic DRC (full) on 15 layouts (+{EVERY:.0f} s)")
    clock.t = 2 * EVERY - 0.1
    assert not p.beat()
    clock.t = 2 * EVERY
    assert p.beat() and p.lines == 3


def test_no_step_goes_30_seconds_without_a_line():
    # the repeat interval, plus the thread's polling period (at most 1 s), stays under 30 s
    assert EVERY + 1.0 < 30.0


def test_the_heartbeat_thread_repeats_the_last_step():
    out = io.StringIO()
    with Progress(stream=out, every=0.05) as p:
        p("one long ngspice run")
        for _ in range(2000):   # the thread polls every 12.5 ms here: it has 2000 chances
            if p.lines >= 2:
                break
            time.sleep(0.005)
    assert "still one long ngspice run" in out.getvalue()


def test_quiet_progress_prints_nothing():
    p, out, clock = _progress(quiet=True)
    p("synth: htbl_th1 done (1/24)")
    clock.t = 10 * EVERY
    p.beat()
    assert out.getvalue() == "" and p.lines == 0


def test_throttled_progress_prints_one_step_per_interval_and_repeats_the_latest():
    p, out, clock = _progress(throttle=EVERY)
    p("running tests/test_a.py::test_1")
    clock.t = 1.0
    p("running tests/test_a.py::test_2")
    clock.t = EVERY - 0.1
    assert not p.beat() and p.lines == 1
    clock.t = EVERY
    assert p.beat()
    assert out.getvalue().splitlines()[-1].endswith("] running tests/test_a.py::test_2")


def test_make_test_prints_the_running_test_from_the_tests_own_channel():
    sys.path.insert(0, str(ROOT / "scripts"))
    try:
        import test as make_test   # scripts/test.py
    finally:
        sys.path.pop(0)
    out, err = io.StringIO(), io.StringIO()
    env = {k: v for k, v in os.environ.items() if k not in ("EVLAS_TEST_RESULTS", "EVLAS_PROGRESS_FD")}
    status = make_test.run_pytest([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                                   "tests/test_cdl.py::test_reads_pins_in_cdl_order_and_devices"], env, out, err)
    assert status == 0, out.getvalue()
    assert "running tests/test_cdl.py::test_reads_pins_in_cdl_order_and_devices" in err.getvalue()
    assert "1 passed" in out.getvalue()


def test_jobs_of_a_pool_say_how_many_are_done():
    lines = []
    say = counted(lines.append, 3)
    for cell in ("inv_1", "buf_4", "htbl_y2"):
        say(f"LVS {cell}")
    assert lines == ["LVS inv_1 done (1/3)", "LVS buf_4 done (2/3)", "LVS htbl_y2 done (3/3)"]

"""Progress lines of long steps, on stderr: which cell, which arc, how far.

A `Progress` is called with a message whenever a step begins or moves on.  While it is used as
a context manager, a thread repeats the last message (with "still" and the time since it) when
nothing has been said for `every` seconds, so that no step, however long one tool run inside it
takes, is silent for longer; the default of 20 s keeps every gap under 30 s.  `throttle` > 0
prints at most one message per that many seconds (the others only become the message that the
thread repeats), for callers with many small steps.  Quiet prints nothing.

Standard library only: scripts/test.py uses it before anything is installed.
"""
from __future__ import annotations

import sys
import threading
import time
from dataclasses import dataclass, field
from typing import Callable, TextIO

__all__ = ["EVERY", "Progress", "counted"]

EVERY = 20.0   # seconds of silence after which the last message is repeated


@dataclass
class Progress:
    stream: TextIO | None = None          # None: sys.stderr at the time of writing
    quiet: bool = False
    every: float = EVERY
    throttle: float = 0.0
    clock: Callable[[], float] = time.monotonic
    before: Callable[[], None] | None = None   # called before each line (e.g. end a half line)
    lines: int = 0                        # lines written so far
    _state: str = ""
    _said: bool = True                    # the state has been printed as it is
    _t0: float = field(default=0.0, repr=False)
    _last: float = field(default=0.0, repr=False)
    _since: float = field(default=0.0, repr=False)
    _lock: threading.Lock = field(default_factory=threading.Lock, repr=False)
    _stop: threading.Event = field(default_factory=threading.Event, repr=False)
    _thread: threading.Thread | None = field(default=None, repr=False)

    def __post_init__(self) -> None:
        self._t0 = self._last = self._since = self.clock()

    def __call__(self, message: str) -> None:
        with self._lock:
            now = self.clock()
            self._state, self._since, self._said = message, now, False
            if now - self._last >= self.throttle or self.lines == 0:
                self._emit(message, now)

    def beat(self) -> bool:
        """Repeat the last message if nothing was written for `every` seconds; True if written."""
        with self._lock:
            now = self.clock()
            if not self._state or now - self._last < self.every:
                return False
            text = self._state if not self._said else f"still {self._state} (+{now - self._since:.0f} s)"
            self._emit(text, now)
            return True

    def _emit(self, text: str, now: float) -> None:
        self._last, self._said = now, True
        if self.quiet:
            return
        if self.before:
            self.before()
        print(f"[{now - self._t0:7.1f} s] {text}", file=self.stream or sys.stderr, flush=True)
        self.lines += 1

    def __enter__(self) -> "Progress":
        self._stop.clear()
        self._thread = threading.Thread(target=self._run, daemon=True)
        self._thread.start()
        return self

    def _run(self) -> None:
        while not self._stop.wait(min(1.0, self.every / 4)):
            self.beat()

    def __exit__(self, *exc) -> None:
        self._stop.set()
        if self._thread:
            self._thread.join()


def counted(progress: Callable[[str], None], total: int) -> Callable[[str], None]:
    """For jobs that end in any order (a pool): each call says '<what> done (k/total)', k
    counting the calls so far; safe to call from the pool's threads."""
    lock, done = threading.Lock(), [0]

    def say(what: str) -> None:
        with lock:
            done[0] += 1
            progress(f"{what} done ({done[0]}/{total})")
    return say

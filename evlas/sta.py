"""sta: the logs of OpenSTA and OpenROAD read line by line, refused when cut or garbled.

read_paths    the paths of OpenSTA's `report_checks` (Startpoint ... slack), every line of the
              log read: a line that belongs to no path, a row that is not `delay time [edge]
              description`, a path without its arrival, required or slack line, an Error or
              Warning line, or a log with no path is a StaLogError naming the log and the line.
read_markers  the `EVLAS_<TAG> ...` lines a Tcl script of the project prints (puts) in
              OpenROAD, each in the form asked; refused when an ERROR line, a garbled marker
              line, or a marker asked for is missing (the log is cut), and when a file a
              `read_lef` read has no `LEF file: <file>, created ...` line.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

__all__ = ["StaLogError", "Row", "TimingPath", "read_paths", "read_markers", "lef_loaded"]


class StaLogError(ValueError):
    """An OpenSTA or OpenROAD log that is cut, garbled or lacks a section."""


@dataclass(frozen=True)
class Row:
    """One row of a path: incremental delay (None on a row with none, as the capturing clock
    pin's) and time (ns), edge ('^', 'v' or ''), and what."""

    delay: float | None
    time: float
    edge: str
    what: str

    @property
    def pin(self) -> tuple[str, str] | None:
        """(instance/pin, cell) of a row through a cell pin, e.g. ('u1/Y', 'evlas__inv_1')."""
        m = re.fullmatch(r"(\S+/\S+) \((\S+)\)", self.what)
        return (m.group(1), m.group(2)) if m else None


@dataclass(frozen=True)
class TimingPath:
    """One path of `report_checks`: its header, its rows, and the three summary times."""

    start: str
    end: str
    group: str
    kind: str          # max or min
    rows: tuple[Row, ...]
    arrival: float
    required: float
    slack: float
    met: bool
    text: str          # the path as the log has it

    def cells(self) -> list[str]:
        return [r.pin[1] for r in self.rows if r.pin]


_HEAD = (("start", r"Startpoint: (.+)"), ("end", r"Endpoint: (.+)"), ("group", r"Path Group: (\S+)"),
         ("kind", r"Path Type: (max|min)"))
_NUM = r"-?\d+\.\d+"
_ROW = re.compile(rf"\s*(?:({_NUM})\s+)?({_NUM}) (?:([v^])|\s) (\S.*)")
_SUM = re.compile(rf"\s+({_NUM})\s+(data arrival time|data required time|slack \((MET|VIOLATED)\))")
_TABLE = re.compile(r"\s+Delay\s+Time\s+Description")
_RULE = re.compile(r"-{20,}")


def read_paths(log: str, where: str = "OpenSTA log") -> list[TimingPath]:
    """Every path of an OpenSTA `report_checks` log, each line of the log accounted for."""
    lines = log.splitlines()
    paths: list[TimingPath] = []
    k = 0

    def fail(no: int, what: str) -> StaLogError:
        shown = repr(lines[no].strip()) if no < len(lines) else "the end of the log"
        return StaLogError(f"{where}:{no + 1}: {what} ({shown})")

    while k < len(lines):
        ln = lines[k]
        if re.match(r"(Warning|Error)\b", ln):
            raise fail(k, "OpenSTA reports a problem")
        if not ln.strip():
            k += 1
            continue
        if not ln.startswith("Startpoint: "):
            raise fail(k, "a line outside any path")
        first, head = k, {}
        for key, pat in _HEAD:
            m = re.fullmatch(pat, lines[k]) if k < len(lines) else None
            if not m:
                raise fail(k, f"path {len(paths) + 1}: no '{pat.split(':')[0]}:' line where expected")
            head[key] = m.group(1)
            k += 1
        while k < len(lines) and not lines[k].strip():
            k += 1
        if k >= len(lines) or not _TABLE.fullmatch(lines[k]):
            raise fail(k, f"path {len(paths) + 1}: no 'Delay Time Description' table")
        k += 1
        rows: list[Row] = []
        sums: dict[str, float] = {}
        met = None
        while k < len(lines) and met is None:
            ln = lines[k]
            if not ln.strip() or _RULE.fullmatch(ln.strip()):
                k += 1
                continue
            m = _SUM.fullmatch(ln)
            if m:
                x, what = float(m.group(1)), m.group(2)
                if what.startswith("slack"):
                    if "data arrival time" not in sums or "data required time" not in sums:
                        raise fail(k, f"path {len(paths) + 1}: slack before the arrival and required times")
                    met = m.group(3) == "MET"
                    sums["slack"] = x
                else:
                    sums.setdefault(what, x)
                k += 1
                continue
            m = _ROW.fullmatch(ln)
            if not m:
                raise fail(k, f"path {len(paths) + 1}: a row that is not 'delay time [edge] description'")
            rows.append(Row(float(m.group(1)) if m.group(1) else None, float(m.group(2)), m.group(3) or "",
                            m.group(4)))
            k += 1
        if met is None:
            raise fail(k, f"path {len(paths) + 1} ({head['start']} -> {head['end']}): no slack line: the "
                          "log is cut")
        if not rows:
            raise fail(k - 1, f"path {len(paths) + 1}: no rows")
        paths.append(TimingPath(head["start"], head["end"], head["group"], head["kind"], tuple(rows),
                          sums["data arrival time"], sums["data required time"], sums["slack"], met,
                          "\n".join(lines[first:k])))
    if not paths:
        raise StaLogError(f"{where}: no path (no 'Startpoint:' line)" + ("; the log is empty" if not log.strip()
                                                                          else ""))
    return paths


def read_markers(log: str, tag: str, form: str, where: str = "OpenROAD log",
                 last: str | None = None) -> list[tuple[str, ...]]:
    """The groups of every `EVLAS_<tag> ...` line (form: the regex of what follows the tag).
    Refuses an [ERROR ...] or `Error:` line, an EVLAS_<tag> line not in the form, no such
    line at all, and, with `last` (another tag), a log without its EVLAS_<last> line after
    them: the script's final marker, so a cut log is not read as a short one."""
    out = []
    lines = log.splitlines()
    for no, ln in enumerate(lines, 1):
        if re.match(r"(\[ERROR [A-Z]+-\d+\]|Error:)", ln):
            raise StaLogError(f"{where}:{no}: {ln.strip()}")
        if ln.startswith(f"EVLAS_{tag} ") or ln == f"EVLAS_{tag}":
            m = re.fullmatch(rf"EVLAS_{tag} {form}", ln)
            if not m:
                raise StaLogError(f"{where}:{no}: cannot read {ln.strip()!r} (EVLAS_{tag} {form})")
            out.append(m.groups())
    if not out:
        raise StaLogError(f"{where}: no EVLAS_{tag} line")
    if last is not None:
        ends = [no for no, ln in enumerate(lines, 1) if ln.startswith(f"EVLAS_{last} ")]
        mine = [no for no, ln in enumerate(lines, 1) if ln.startswith(f"EVLAS_{tag} ")]
        if not ends or ends[-1] < mine[-1]:
            raise StaLogError(f"{where}: no EVLAS_{last} line after the EVLAS_{tag} lines: the log is cut")
    return out


def lef_loaded(log: str, files: list[str], where: str = "OpenROAD log") -> dict[str, str]:
    """file -> what OpenROAD's read_lef created from it ('14 layers, 25 vias', '15 library
    cells'), from its `[INFO ODB-0227] LEF file: <file>, created ...` lines; a file without
    such a line, or an `already exists` line (a second definition), is refused."""
    got = {}
    for no, ln in enumerate(log.splitlines(), 1):
        if "already exists" in ln:
            raise StaLogError(f"{where}:{no}: {ln.strip()}")
        m = re.fullmatch(r"\[INFO ODB-0227\] LEF file: (.+), created (.+)", ln)
        if m:
            got[m.group(1)] = m.group(2)
    missing = [f for f in files if f not in got]
    if missing:
        raise StaLogError(f"{where}: no 'LEF file: <file>, created ...' line for {', '.join(missing)}")
    return got

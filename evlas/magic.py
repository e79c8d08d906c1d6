"""Drive Magic in batch mode: DRC, cell arrays, GDS output and extraction.

Before Magic runs, every .mag file the session will read is read strictly (evlas/magfile.py);
the decks check again what Magic made of it (evlas_load, decks/common.tcl).  Each run of
drc (one per parallel chunk), build_array, write_gds and extract has a run folder of its own,
<workdir>/run/<session>/, and its outputs are moved from there to where the caller expects
them; a Session run directly (_run) runs in the workdir it is given.
"""
from __future__ import annotations

import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import magfile
from .tools import DrcResult, ToolError, cores, pdk_file, pdk_root, require, run, scratch_dir

__all__ = ["DrcResult", "MagicError", "drc", "build_array", "write_gds", "extract"]

DECKS = Path(__file__).parent / "decks"
_NAME = re.compile(r"^[A-Za-z0-9_.$-]+$")
DEFAULT_TIMEOUT = 900.0


class MagicError(ToolError):
    """Magic failed or did not print an expected result line."""


@dataclass
class Session:
    """One batch Magic run: decks to source and Tcl steps to call."""

    workdir: Path
    name: str
    decks: list[str]
    steps: list[tuple[str, str]]
    mag_dir: Path | None = None
    # the cells the steps load from the .mag search path; None: one per step, named by its tag
    loads: list[str] | None = None


def _word(text: str) -> str:
    """Brace-quote a Tcl word (braces, backslashes and newlines are refused)."""
    if any(ch in text for ch in "{}\\\n"):
        raise ValueError(f"unsupported characters for a Tcl word: {text!r}")
    return "{" + text + "}"


def _cell(name: str) -> str:
    if not _NAME.match(name):
        raise ValueError(f"bad cell name {name!r}")
    return name


def _script(s: Session) -> str:
    lines = [f"source {_word(str(DECKS / 'common.tcl'))}"]
    lines += [f"source {_word(str(DECKS / d))}" for d in s.decks]
    if s.mag_dir is not None:
        lines.append(f"evlas_addpath {_word(str(Path(s.mag_dir).resolve()))}")
    lines += [f"evlas_try {tag} {{{call}}}" for tag, call in s.steps]
    lines += ['puts "EVLAS_SESSION_END"', "quit -noprompt", ""]
    return "\n".join(lines)


def _check_inputs(s: Session, work: Path) -> None:
    """Read strictly every .mag file the session will load (with a .mag folder), in Magic's
    search order: the run folder ("."), the .mag folder, the kit's cell folders."""
    if s.mag_dir is None:
        return
    cells = s.loads if s.loads is not None else [tag for tag, _ in s.steps]
    root = pdk_root()
    search = [work, Path(s.mag_dir).resolve()] + magfile.kit_dirs(root)
    try:
        layers = magfile.tech_layers(pdk_file("libs.tech", "magic", "sky130A.tech"))
        magfile.check_cells(cells, search, layers, root)
    except magfile.MagFileError as exc:
        raise MagicError(f"{s.name}: {exc}") from exc


def _run_dir(work: Path, name: str) -> Path:
    """A fresh run folder for one Magic run: <work>/run/<name>."""
    d = Path(work) / "run" / name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def _run(s: Session, timeout: float) -> str:
    """Run a session in its workdir; raise MagicError on a .mag that does not read strictly,
    on any EVLAS_ERROR or on a missing end."""
    magic = require("magic")
    rc = pdk_file("libs.tech", "magic", "sky130A.magicrc")
    work = scratch_dir(s.workdir)
    _check_inputs(s, work)
    script = work / f"{s.name}.tcl"
    script.write_text(_script(s))
    log = work / f"{s.name}.log"
    out = run([magic, "-dnull", "-noconsole", "-rcfile", rc, script.name], work, log, timeout)
    errors = [ln for ln in out.splitlines() if ln.startswith("EVLAS_ERROR ")]
    if errors:
        raise MagicError("Magic step failed (log: %s):\n%s" % (log, "\n".join(errors)))
    if "EVLAS_SESSION_END" not in out:
        raise MagicError(f"Magic stopped before the end of {script} (log: {log})")
    return out


def _lines(out: str, key: str, cell: str) -> list[str]:
    """Payloads of lines `key cell payload`."""
    prefix = f"{key} {cell} "
    return [ln[len(prefix):] for ln in out.splitlines() if ln.startswith(prefix)]


_COUNT = re.compile(r"^\d+$")
_RULE = re.compile(r"^(\d+) (\S.*)$")


def _parse_drc(out: str, cell: str, log: Path) -> DrcResult:
    """The DRC result of `cell` in a session's output: one count line, its rule lines and its
    end line; anything missing or garbled raises MagicError naming the log."""
    counts = _lines(out, "EVLAS_DRC_COUNT", cell)
    if not counts:
        raise MagicError(f"no DRC count line (EVLAS_DRC_COUNT {cell}) in {log}")
    if len(counts) != 1 or not _COUNT.match(counts[0]):
        raise MagicError(f"garbled DRC count of {cell} in {log}: {counts!r}")
    if f"EVLAS_DRC_END {cell}" not in out.splitlines():
        raise MagicError(f"no DRC end line (EVLAS_DRC_END {cell}) in {log}")
    rules: dict[str, int] = {}
    for payload in _lines(out, "EVLAS_DRC_RULE", cell):
        m = _RULE.match(payload)
        if m is None:
            raise MagicError(f"garbled DRC rule line of {cell} in {log}: {payload!r}")
        rules[m.group(2)] = rules.get(m.group(2), 0) + int(m.group(1))
    return DrcResult(cell=cell, count=int(counts[0]), rules=rules)


def _chunks(items: list[str], n: int) -> list[list[str]]:
    return [items[i::n] for i in range(n) if items[i::n]]


def _drc_chunk(mag_dir: Path, cells: list[str], work: Path, idx: int,
               timeout: float) -> dict[str, DrcResult]:
    name = f"drc_{idx}"
    s = Session(_run_dir(work, name), name, ["drc.tcl"], [(c, f"evlas_drc {c}") for c in cells],
                mag_dir)
    out = _run(s, timeout)
    return {c: _parse_drc(out, c, s.workdir / f"{name}.log") for c in cells}


def drc(mag_dir: Path | str, cells: list[str], workdir: Path | str,
        jobs: int | None = None, timeout: float = DEFAULT_TIMEOUT) -> dict[str, DrcResult]:
    """Full DRC (drc(full)) of `cells` from `mag_dir`, in up to `jobs` parallel Magic runs,
    each in its run folder <workdir>/run/drc_<i>.

    `count` is Magic's error-tile total; `rules` maps each rule text to its box count.
    """
    names = [_cell(c) for c in dict.fromkeys(cells)]
    if not names:
        return {}
    work = scratch_dir(workdir)
    n = max(1, min(jobs or min(4, cores()), len(names)))
    with ThreadPoolExecutor(max_workers=n) as pool:
        parts = pool.map(lambda a: _drc_chunk(Path(mag_dir), a[1], work, a[0], timeout),
                         enumerate(_chunks(names, n)))
        merged = {k: v for part in parts for k, v in part.items()}
    return {c: merged[c] for c in names}


def _tcl_rows(rows: list[list[str]]) -> str:
    if not rows or not all(rows):
        raise ValueError("rows must be a non-empty list of non-empty lists")
    return " ".join("{" + " ".join(_cell(c) for c in row) + "}" for row in rows)


def build_array(mag_dir: Path | str, name: str, rows: list[list[str]],
                workdir: Path | str, timeout: float = DEFAULT_TIMEOUT) -> Path:
    """Abut `rows` of cells into new cell `name`; odd rows are flipped. Returns workdir/name.mag.

    Magic runs in <workdir>/run/array_<name>; the saved .mag is then moved into workdir.
    """
    work = scratch_dir(workdir)
    target = work / f"{_cell(name)}.mag"
    target.unlink(missing_ok=True)
    tag = f"array_{name}"
    cells = list(dict.fromkeys(c for row in rows for c in row))
    s = Session(_run_dir(work, tag), tag, ["array.tcl"],
                [(name, f"evlas_array {name} {{{_tcl_rows(rows)}}}")], Path(mag_dir), loads=cells)
    out = _run(s, timeout)
    made = s.workdir / target.name
    if not _lines(out, "EVLAS_ARRAY", name) or not made.is_file():
        raise MagicError(f"array {name} was not written (log: {s.workdir / tag}.log)")
    os.replace(made, target)
    return target


def write_gds(mag_dir: Path | str, cell: str, out: Path | str, regenerate: bool = True,
              workdir: Path | str | None = None, timeout: float = DEFAULT_TIMEOUT) -> Path:
    """Write the GDS of `cell` (with hierarchy) to `out`.

    regenerate=True builds the GDS from the .mag geometry instead of copying kit GDS bytes.
    Magic runs in <workdir>/run/gds_<cell> (workdir default: the folder of `out`).
    """
    gds = Path(out).resolve()
    work = scratch_dir(workdir if workdir is not None else gds.parent)
    gds.unlink(missing_ok=True)
    call = f"evlas_gds {_cell(cell)} {_word(str(gds))} {int(regenerate)}"
    tag = f"gds_{cell}"
    s = Session(_run_dir(work, tag), tag, ["gds.tcl"], [(cell, call)], Path(mag_dir))
    text = _run(s, timeout)
    if not _lines(text, "EVLAS_GDS", cell) or not gds.is_file():
        raise MagicError(f"GDS of {cell} was not written (log: {s.workdir / tag}.log)")
    return gds


def extract(mag_dir: Path | str, cell: str, workdir: Path | str, pex: bool = False,
            timeout: float = DEFAULT_TIMEOUT) -> Path:
    """Extract `cell`; return workdir/<cell>_lvs.spice, or workdir/<cell>_pex.spice if `pex`.

    Magic runs in <workdir>/run/extract_<cell> (the .ext files stay there); the netlists are
    moved into workdir.
    """
    work = scratch_dir(workdir)
    kinds = ["lvs", "pex"] if pex else ["lvs"]
    spices = {k: work / f"{_cell(cell)}_{k}.spice" for k in kinds}
    for stale in spices.values():
        stale.unlink(missing_ok=True)
    tag = f"extract_{cell}"
    s = Session(_run_dir(work, tag), tag, ["extract.tcl"],
                [(cell, f"evlas_extract {cell} {int(pex)}")], Path(mag_dir))
    out = _run(s, timeout)
    log = s.workdir / f"{tag}.log"
    if not (s.workdir / f"{cell}.ext").is_file():
        raise MagicError(f"{cell}.ext was not written in {s.workdir} (log: {log})")
    for kind, spice in spices.items():
        made = s.workdir / spice.name
        if not any(p.startswith(f"{kind} ") for p in _lines(out, "EVLAS_SPICE", cell)) \
                or not made.is_file():
            raise MagicError(f"{spice.name} was not written (log: {log})")
        os.replace(made, spice)
    return spices["pex" if pex else "lvs"]

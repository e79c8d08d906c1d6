"""KLayout DRC with the kit deck sky130A_mr.drc (FEOL, BEOL and off-grid checks on).

Before KLayout runs, the GDS is read record by record (`gds_cells`): a missing, empty, cut or
garbled file, or one without the requested top cell, is refused with the file named.  The
report is read strictly too (`count_lyrdb`): its top cell must be the one checked, and every
marker must name a category and a cell the report declares.
"""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from .tools import DrcResult, ToolError, cores, pdk_file, require, run, scratch_dir

__all__ = ["DrcResult", "KlayoutError", "drc", "count_lyrdb", "gds_cells"]


class KlayoutError(ToolError):
    """KLayout failed, was given an unreadable GDS, or wrote no readable report."""


# GDSII record types (Calma stream format): the ones read here, and the highest one defined
_HEADER, _BGNLIB, _ENDLIB, _BGNSTR, _STRNAME, _ENDSTR, _SNAME = 0x00, 0x01, 0x04, 0x05, 0x06, 0x07, 0x12
_LAST_RECORD = 0x3B


def _gds_string(data: bytes) -> str:
    return data.rstrip(b"\0").decode("ascii", "replace")


def gds_cells(path: Path | str) -> list[str]:
    """Names of the structures (cells) of a GDSII file, read record by record.

    Raises KlayoutError naming the file when it is missing or empty, does not start with a
    HEADER and BGNLIB, has a record cut short or of an unknown type, nests or leaves open a
    structure, references a structure it does not define, or ends without ENDLIB.
    """
    path = Path(path)
    if not path.is_file():
        raise KlayoutError(f"GDS not found: {path}")
    data = path.read_bytes()
    if not data:
        raise KlayoutError(f"GDS {path} is empty (0 bytes)")
    names: list[str] = []
    refs: set[str] = set()
    pos, index, open_str, ended = 0, 0, False, False
    while pos < len(data):
        if ended:
            if data[pos:].strip(b"\0"):
                raise KlayoutError(f"GDS {path}: data after ENDLIB at byte {pos}")
            break
        if pos + 4 > len(data):
            raise KlayoutError(f"GDS {path}: record header cut short at byte {pos}")
        length = int.from_bytes(data[pos:pos + 2], "big")
        kind = data[pos + 2]
        if length < 4 or length % 2 or pos + length > len(data):
            raise KlayoutError(f"GDS {path}: garbled or cut record (length {length}) at byte {pos}")
        if kind > _LAST_RECORD:
            raise KlayoutError(f"GDS {path}: unknown record type 0x{kind:02x} at byte {pos}")
        body = data[pos + 4:pos + length]
        if index == 0 and kind != _HEADER or index == 1 and kind != _BGNLIB:
            raise KlayoutError(f"GDS {path}: not a GDSII stream (record {index} is type 0x{kind:02x})")
        if kind == _BGNSTR:
            if open_str:
                raise KlayoutError(f"GDS {path}: structure begun inside another at byte {pos}")
            open_str = True
        elif kind == _STRNAME:
            if not open_str:
                raise KlayoutError(f"GDS {path}: structure name outside a structure at byte {pos}")
            names.append(_gds_string(body))
        elif kind == _ENDSTR:
            if not open_str:
                raise KlayoutError(f"GDS {path}: structure end without a begin at byte {pos}")
            open_str = False
        elif kind == _SNAME:
            refs.add(_gds_string(body))
        elif kind == _ENDLIB:
            ended = True
        pos += length
        index += 1
    if open_str or not ended:
        raise KlayoutError(f"GDS {path} is cut short: no {'ENDSTR' if open_str else 'ENDLIB'} record")
    missing = sorted(refs - set(names))
    if missing:
        raise KlayoutError(f"GDS {path}: references undefined cells {', '.join(missing)}")
    return names


_SEGMENT = re.compile(r"'((?:[^']|\\')*)'|([^.']+)")


def _category_path(ref: str) -> tuple[str, ...]:
    """A category reference of an item ('m1.2', or 'a'.'b' for nested ones) as name segments."""
    text = ref.strip()
    out, pos = [], 0
    while pos < len(text):
        m = _SEGMENT.match(text, pos)
        if m is None:
            return ()
        out.append(m.group(1) if m.group(1) is not None else m.group(2))
        pos = m.end()
        if pos < len(text):
            if text[pos] != ".":
                return ()
            pos += 1
    return tuple(out)


def _categories(node: ET.Element, prefix: tuple[str, ...] = ()) -> set[tuple[str, ...]]:
    found = set()
    for cat in node.findall("category"):
        name = (cat.findtext("name") or "").strip()
        if name:
            found.add(prefix + (name,))
            sub = cat.find("categories")
            if sub is not None:
                found |= _categories(sub, prefix + (name,))
    return found


def count_lyrdb(path: Path | str, top: str | None = None) -> dict[str, int]:
    """Markers per rule (category) in a KLayout report database.

    Raises KlayoutError naming the file when it is missing, empty or not XML, is not a report
    database, lacks its top cell (or names another than `top`), its categories, cells or items,
    or has an item without a declared category or cell.
    """
    path = Path(path)
    if not path.is_file():
        raise KlayoutError(f"DRC report not found: {path}")
    if path.stat().st_size == 0:
        raise KlayoutError(f"DRC report {path} is empty (0 bytes)")
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as exc:
        raise KlayoutError(f"cannot read DRC report {path}: {exc}") from exc
    if root.tag != "report-database":
        raise KlayoutError(f"{path} is not a KLayout report database (root <{root.tag}>)")
    for part in ("top-cell", "categories", "cells", "items"):
        if root.find(part) is None:
            raise KlayoutError(f"DRC report {path} has no <{part}>")
    found_top = (root.findtext("top-cell") or "").strip()
    if not found_top or top is not None and found_top != top:
        raise KlayoutError(f"DRC report {path} is of top cell {found_top!r}, not {top!r}")
    categories = _categories(root.find("categories"))
    cells = {(c.findtext("name") or "").strip() for c in root.find("cells").findall("cell")}
    counts: Counter[str] = Counter()
    for n, item in enumerate(root.find("items").findall("item"), 1):
        ref = (item.findtext("category") or "").strip()
        seg = _category_path(ref)
        if not seg or seg not in categories:
            raise KlayoutError(f"DRC report {path}: item {n} has no declared category ({ref!r})")
        cell = (item.findtext("cell") or "").strip()
        if cell not in cells:
            raise KlayoutError(f"DRC report {path}: item {n} has no declared cell ({cell!r})")
        counts[".".join(seg)] += 1
    return dict(counts)


def drc(gds: Path | str, top: str, workdir: Path | str, threads: int | None = None,
        timeout: float = 900.0) -> DrcResult:
    """Run sky130A_mr.drc on cell `top` of `gds`; report is <workdir>/<top>_drc.lyrdb."""
    klayout = require("klayout")
    deck = pdk_file("libs.tech", "klayout", "drc", "sky130A_mr.drc")
    work = scratch_dir(workdir)
    src = Path(gds).resolve()
    cells = gds_cells(src)
    if top not in cells:
        shown = ", ".join(cells[:10]) + (" ..." if len(cells) > 10 else "")
        raise KlayoutError(f"GDS {src} has no cell {top} (cells: {shown or 'none'})")
    report = work / f"{top}_drc.lyrdb"   # absolute: the deck resolves relative to the input
    report.unlink(missing_ok=True)
    log = work / f"{top}_klayout.log"
    thr = threads or min(4, cores())
    cmd = [klayout, "-b", "-r", deck, "-rd", f"input={src}", "-rd", f"report={report}",
           "-rd", f"top_cell={top}", "-rd", "feol=true", "-rd", "beol=true",
           "-rd", "offgrid=true", "-rd", f"thr={thr}"]
    try:
        run(cmd, work, log, timeout)
    except ToolError as exc:
        raise KlayoutError(f"KLayout DRC of {top} in {src} failed: {exc}") from exc
    if not report.is_file():
        raise KlayoutError(f"KLayout wrote no report {report} (log: {log})")
    rules = count_lyrdb(report, top)
    return DrcResult(cell=top, count=sum(rules.values()), rules=rules)

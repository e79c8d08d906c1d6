"""Netgen LVS with the sky130A setup; pass/fail is parsed from the report (exit status is 0)."""
from __future__ import annotations

import json
import re
from dataclasses import dataclass
from pathlib import Path

from .tools import ToolError, pdk_file, require, run, scratch_dir

__all__ = ["LvsResult", "NetgenError", "lvs"]

MATCH = "Circuits match uniquely"
FINAL = re.compile(r"^Final result: (.*)$", re.M)   # netgen's verdict on the top cells
MISMATCH = ("Netlists do not match", "Top level cell failed pin matching")
PROPERTY_ERRORS = "Property errors were found"


class NetgenError(ToolError):
    """Netgen did not produce a usable report."""


@dataclass
class LvsResult:
    """LVS outcome; `passed` needs a unique match, no property errors and equal pins."""

    cell: str
    match: bool
    property_errors: bool
    report: Path
    reason: str
    pins_equal: bool = True

    @property
    def passed(self) -> bool:
        return self.match and not self.property_errors and self.pins_equal


def _arg(netlist: Path, cell: str) -> str:
    text = f"{netlist} {cell}"
    if len(text.split()) != 2:
        raise ValueError(f"netgen needs a path and a cell without spaces: {text!r}")
    return text


def _json_problems(top: dict) -> tuple[list[str], bool, bool]:
    """(topology problems, property errors, pins equal) of the top-cell JSON record."""
    problems = [key for key in ("badnets", "badelements") if top.get(key)]
    for key in ("devices", "nets"):
        pair = top.get(key)
        if pair and pair[0] != pair[1]:
            problems.append(f"{key} {pair[0]} vs {pair[1]}")
    pins = top.get("pins")
    pins_equal = bool(pins) and sorted(pins[0]) == sorted(pins[1])
    if not pins_equal:
        problems.append(f"pins {pins}")
    return problems, bool(top.get("properties")), pins_equal


def _read_json(path: Path, cells: tuple[str, str]) -> dict:
    """The JSON record of the two top cells compared (the last; it must name them)."""
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as exc:
        raise NetgenError(f"cannot read netgen JSON {path}: {exc}") from exc
    if not isinstance(data, list) or not data or not isinstance(data[-1], dict):
        raise NetgenError(f"unexpected netgen JSON layout in {path}")
    if data[-1].get("name") != list(cells):
        raise NetgenError(f"{path}: the last record compares {data[-1].get('name')}, not {list(cells)}")
    return data[-1]


def _decide(cell: str, text: str, top: dict, report: Path) -> LvsResult:
    problems, json_props, pins_equal = _json_problems(top)
    finals = FINAL.findall(text)
    text_match = bool(finals) and MATCH in finals[-1] and not any(m in text for m in MISMATCH)
    props = PROPERTY_ERRORS in text or json_props
    match = text_match and not problems
    if match and not props and pins_equal:
        reason = "circuits match uniquely"
    elif not text_match:
        reason = next((m for m in MISMATCH if m in text), "no unique match") + (
            f" ({'; '.join(problems)})" if problems else "")
    elif problems:
        reason = "; ".join(problems)
    else:
        reason = "property errors: " + json.dumps(top.get("properties"))[:300]
    return LvsResult(cell, match, props, report, reason, pins_equal)


def lvs(layout_spice: Path | str, layout_cell: str, schematic_spice: Path | str,
        schematic_cell: str, workdir: Path | str, timeout: float = 600.0) -> LvsResult:
    """Compare `layout_cell` of `layout_spice` with `schematic_cell` of `schematic_spice`."""
    netgen = require("netgen")
    setup = pdk_file("libs.tech", "netgen", "sky130A_setup.tcl")
    work = scratch_dir(workdir)
    lay, sch = Path(layout_spice).resolve(), Path(schematic_spice).resolve()
    for f in (lay, sch):
        if not f.is_file():
            raise FileNotFoundError(f"netlist not found: {f}")
    report = work / f"{layout_cell}_lvs.out"
    js = report.with_suffix(".json")
    report.unlink(missing_ok=True)
    js.unlink(missing_ok=True)
    cmd = [netgen, "-batch", "lvs", _arg(lay, layout_cell), _arg(sch, schematic_cell),
           setup, report.name, "-json"]
    run(cmd, work, work / f"{layout_cell}_netgen.log", timeout)
    if not report.is_file():
        raise NetgenError(f"netgen wrote no report (log: {work / layout_cell}_netgen.log)")
    return _decide(layout_cell, report.read_text(errors="replace"), _read_json(js, (layout_cell, schematic_cell)), report)

"""Netgen LVS with the sky130A setup; pass/fail is parsed from the report (exit status is 0).

A report and its JSON are read whole before any verdict: a report without its "Final result"
line, a final result netgen does not write, or a JSON record of the top cells without one of the
keys the verdict reads is a NetgenError naming the file and what is missing, never a mismatch
or a pass.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass
from pathlib import Path

from .tools import ToolError, pdk_file, require, run, scratch_dir

__all__ = ["LvsResult", "NetgenError", "lvs", "read_result", "tolerances", "SETUP"]

SETUP = ("libs.tech", "netgen", "sky130A_setup.tcl")   # the kit's netgen setup, under $PDK_ROOT/sky130A
MATCH = "Circuits match uniquely."
FINAL = re.compile(r"^Final result: (.*)$", re.M)   # netgen's verdict on the top cells
# the final results netgen writes (its lvs procedure in netgen.tcl, and `verify only`) that are
# not a unique match
NO_MATCH = ("Netlists do not match.", "Top level cell failed pin matching.", "Subcell(s) failed matching.",
            "Circuits match uniquely with port errors.")
SYMMETRIES = re.compile(r"^Circuits match with \d+ symmetr(?:y|ies)\.$")
MISMATCH = ("Netlists do not match", "Top level cell failed pin matching")
PROPERTY_ERRORS = "Property errors were found"
# the keys of the top cells' JSON record that the verdict reads; those that hold a pair hold
# (layout, schematic).  "properties" is written only when there are property errors.
JSON_KEYS = ("name", "devices", "nets", "badnets", "badelements", "pins")
JSON_PAIRS = ("name", "devices", "nets", "pins")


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
    """(topology problems, property errors, pins equal) of the top-cell JSON record (its keys
    checked by _read_json)."""
    problems = [key for key in ("badnets", "badelements") if top[key]]
    for key in ("devices", "nets"):
        pair = top[key]
        if pair[0] != pair[1]:
            problems.append(f"{key} {pair[0]} vs {pair[1]}")
    pins = top["pins"]
    pins_equal = bool(pins[0]) and sorted(pins[0]) == sorted(pins[1])
    if not pins_equal:
        problems.append(f"pins {pins}")
    return problems, bool(top.get("properties")), pins_equal


def _read_json(path: Path, cells: tuple[str, str]) -> dict:
    """The JSON record of the two top cells compared (the last; it must name them and hold
    every key the verdict reads)."""
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as exc:
        raise NetgenError(f"cannot read netgen JSON {path}: {exc}") from exc
    if not isinstance(data, list) or not data or not isinstance(data[-1], dict):
        raise NetgenError(f"unexpected netgen JSON layout in {path}: not a list of records")
    top = data[-1]
    if "name" not in top:
        raise NetgenError(f"{path}: the last record has no 'name' key (which cells it compares)")
    if top["name"] != list(cells):
        raise NetgenError(f"{path}: the last record compares {top['name']}, not {list(cells)}")
    missing = [k for k in JSON_KEYS if k not in top]
    if missing:
        raise NetgenError(f"{path}: the record of {list(cells)} has no {', '.join(map(repr, missing))} key")
    bad = [k for k in JSON_PAIRS if not (isinstance(top[k], list) and len(top[k]) == 2)]
    bad += [k for k in ("badnets", "badelements") if not isinstance(top[k], list)]
    if "properties" in top and not isinstance(top["properties"], list):
        bad.append("properties")
    if bad:
        raise NetgenError(f"{path}: the record of {list(cells)} has a garbled {', '.join(map(repr, bad))} "
                          "(want a (layout, schematic) pair, or a list)")
    return top


def _read_report(path: Path) -> str:
    """The text of a netgen report that ends in a final result netgen writes."""
    try:
        text = path.read_text(errors="replace")
    except OSError as exc:
        raise NetgenError(f"cannot read netgen report {path}: {exc}") from exc
    if not text.strip():
        raise NetgenError(f"netgen report {path} is empty")
    finals = FINAL.findall(text)
    if not finals:
        raise NetgenError(f"netgen report {path} has no 'Final result:' line (netgen stopped before its verdict)")
    final = finals[-1].strip()
    if final != MATCH and final not in NO_MATCH and not SYMMETRIES.match(final):
        raise NetgenError(f"netgen report {path}: unknown final result {final!r}")
    return text


def _decide(cell: str, text: str, top: dict, report: Path) -> LvsResult:
    problems, json_props, pins_equal = _json_problems(top)
    finals = FINAL.findall(text)
    text_match = bool(finals) and finals[-1].strip() == MATCH and not any(m in text for m in MISMATCH)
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


def read_result(report: Path | str, js: Path | str, layout_cell: str, schematic_cell: str) -> LvsResult:
    """The verdict of a netgen run from its report and JSON (both checked whole first)."""
    report, js = Path(report), Path(js)
    text = _read_report(report)
    return _decide(layout_cell, text, _read_json(js, (layout_cell, schematic_cell)), report)


def lvs(layout_spice: Path | str, layout_cell: str, schematic_spice: Path | str,
        schematic_cell: str, workdir: Path | str, timeout: float = 600.0) -> LvsResult:
    """Compare `layout_cell` of `layout_spice` with `schematic_cell` of `schematic_spice`."""
    netgen = require("netgen")
    setup = pdk_file(*SETUP)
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
    return read_result(report, js, layout_cell, schematic_cell)


_BLOCK = re.compile(r"^set devices ", re.M)
_LAPPEND = re.compile(r"^\s*lappend devices (.+)$", re.M)
_SET = re.compile(r"^set devices \{(.*)\}", re.M)
_TOLERANCE = re.compile(r'property "-circuit([12]) \$dev" tolerance((?:\s*\{\w+ [^}\s]+\})+)')


def tolerances(setup: Path | str | None = None) -> dict[str, dict[str, float]]:
    """The relative tolerance of each device's properties in the netgen setup (default: the
    kit's): {model: {"w": 0.01, "l": 0.01}, ...}, from each `set devices` block's
    `property "-circuit1 $dev" tolerance {w ..} {l ..}` (circuit 2 must say the same).

    netgen compares a property of two devices as 2 |a - b| / (a + b) > tolerance -> mismatch
    (netcmp.c, PropertyCheckMismatch), after summing the W of parallel devices."""
    path = Path(setup) if setup is not None else pdk_file(*SETUP)
    try:
        text = path.read_text()
    except OSError as exc:
        raise NetgenError(f"cannot read the netgen setup {path}: {exc}") from exc
    out: dict[str, dict[str, float]] = {}
    for block in _BLOCK.split(text)[1:]:
        block = "set devices " + block
        names = [n for line in _LAPPEND.findall(block) for n in line.split()]
        names += [n for line in _SET.findall(block) for n in line.split()]
        per: dict[str, dict[str, float]] = {}
        for circuit, pairs in _TOLERANCE.findall(block):
            try:
                per[circuit] = {k: float(v) for k, v in re.findall(r"\{(\w+) ([^}\s]+)\}", pairs)}
            except ValueError as exc:
                raise NetgenError(f"{path}: a tolerance that is not a number in {pairs.strip()!r}") from exc
        if not per:
            continue
        if per.get("1") != per.get("2"):
            raise NetgenError(f"{path}: circuit 1 and circuit 2 tolerances differ for {' '.join(names)}: {per}")
        for n in names:
            out[n] = per["1"]
    if not out:
        raise NetgenError(f"{path}: no device tolerance found (no `property \"-circuit1 $dev\" tolerance` line)")
    return out

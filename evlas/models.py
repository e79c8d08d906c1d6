"""The SKY130 transistor models of the benches: a FET-only library written from the kit.

The kit's combined library ($PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice) loads
every device of the process (bipolars, diodes, resistors, capacitors, the legacy discrete
cells) in each of its sections, which takes seconds per ngspice run.  ``write_library``
writes, at run time, a library with the same section names that keeps of each section only
what the FET models need, read from the kit's own files:

* the section's ``.param`` lines (the corner and Monte Carlo switches);
* its includes of the parameter files (``continuous/parameters_*``: the FET corner, and
  the resistor and capacitor parameters that models_global.spice's functions read) and of
  ``continuous/models_global.spice`` and ``continuous/models_fet.spice``;
* from the corner file the section includes (``corners/<corner>.spice``), the includes of
  the models of every device evlas netlists use (evlas.model.MODELS) that the files above
  do not define: the standard cells' nfets narrower than 0.42 um, special_nfet_01v8.

The other device models (continuous/models_{bjt,diodes,resistors,capacitors}.spice) and
the legacy discrete files (the rest of the corner file, corners/<corner>/..., rescap/...)
are left out; an include that is neither kept nor one of those is an error, so is a kit file
that is missing.  Include paths are written absolute.

Random draws (the mismatch sections, a seed fixed by `.option seed`): the mismatch draws
are made per device instance, in netlist order, by the random functions of the device
subcircuits; the global .param lines of the parameter files hold random functions too (for
process Monte Carlo, multiplied by MC_PR_SWITCH = 0 here), and a used one consumes draws.
The library keeps every parameter file, in the section's order, and the files it leaves out
draw only inside subcircuits that evlas never instantiates, so a seed gives the same draws as
in the combined library (tests/test_models.py compares drain currents at the corners and the
per-instance draws of tt_mm and ss_mm).
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

from . import tools
from .model import MODELS

KIT_LIBRARY = ("libs.tech", "combined", "sky130.lib.spice")
FILE_NAME = "sky130_fet_only.lib.spice"
# the sections evlas loads: the corners of evlas.sim.CORNERS and the mismatch sections of
# the Monte Carlo runs
SECTIONS = ("tt", "ss", "ff", "tt_mm", "ss_mm")

_KEEP = re.compile(r"^continuous/(parameters_\w+|models_global|models_fet)\.spice$")
_DROP = re.compile(r"^continuous/models_(bjt|diodes|resistors|capacitors)\.spice$"
                   r"|^corners/\w+/specialized_cells\.spice$|^rescap/[\w.]+\.spice$")
_CORNER = re.compile(r"^corners/\w+\.spice$")
_INCLUDE = re.compile(r"""^\.include\s+(?:"([^"]+)"|'([^']+)'|(\S+))\s*$""", re.I)
_DEFINES = re.compile(r"^\.(?:subckt|model)\s+(\S+)", re.I | re.M)


class ModelsError(tools.ToolError):
    """The kit's model library cannot be read into the FET-only library."""


@dataclass(frozen=True)
class Section:
    """One section of the FET-only library: its .param lines and absolute includes."""

    name: str
    params: tuple[str, ...]
    includes: tuple[Path, ...]

    def text(self) -> str:
        return "\n".join([f".lib {self.name}", *self.params,
                          *(f".include {p}" for p in self.includes), f".endl {self.name}", ""])


def kit_library() -> Path:
    """The kit's combined library (raises tools.PdkMissing naming it when it is absent)."""
    return tools.pdk_file(*KIT_LIBRARY)


def _read(path: Path) -> str:
    if not path.is_file():
        raise tools.PdkMissing(f"kit model file missing: {path}")
    return path.read_text()


def _section_lines(lib: Path, name: str) -> list[str]:
    """The lines between `.lib name` and `.endl name` of a library file ('+' lines joined)."""
    out: list[str] | None = None
    for ln in _read(lib).splitlines():
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        key = tok[0].lower()
        if out is None:
            if key == ".lib" and tok[1:] == [name]:
                out = []
            continue
        if key == ".endl":
            return out
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln.strip())
    what = "no section" if out is None else "no .endl of section"
    raise ModelsError(f"{lib}: {what} {name!r}")


def _include(line: str, base: Path, where: str) -> Path:
    """The absolute path of an .include line's file, relative to folder `base`."""
    m = _INCLUDE.match(line)
    if not m:
        raise ModelsError(f"{where}: unreadable include line {line!r}")
    return Path(os.path.normpath(base / next(g for g in m.groups() if g)))


def _kept(path: Path, where: str) -> Path:
    if not path.is_file():
        raise tools.PdkMissing(f"kit model file missing: {path} (included by {where})")
    return path


def _corner_includes(path: Path, defined: set[str]) -> list[Path]:
    """The includes of a corner file that define devices evlas uses and `defined` lacks."""
    want = sorted(set(MODELS) - defined)
    out = []
    for ln in _read(path).splitlines():
        if ln.split()[:1] and ln.split()[0].lower() == ".include":
            inc = _include(ln.strip(), path.parent, str(path))
            if any(inc.name.startswith(f"{dev}__") for dev in want):
                out.append(_kept(inc, str(path)))
    return out


def _defines(paths: list[Path], memo: dict[Path, set[str]]) -> set[str]:
    """The subcircuits and models the files define (memo: per file, read once)."""
    for p in paths:
        if p not in memo:
            memo[p] = {m.group(1) for m in _DEFINES.finditer(_read(p))}
    return set().union(*(memo[p] for p in paths))


def section(name: str, lib: Path | None = None, memo: dict[Path, set[str]] | None = None) -> Section:
    """The FET-only section `name`, read from the kit's combined library `lib`."""
    lib = lib or kit_library()
    memo = {} if memo is None else memo
    where = f"{lib} section {name}"
    params, kept, corners = [], [], []
    for ln in _section_lines(lib, name):
        key = ln.split()[0].lower()
        if key == ".param":
            params.append(ln)
            continue
        if key != ".include":
            raise ModelsError(f"{where}: unexpected line {ln!r}")
        inc = _include(ln, lib.parent, where)
        rel = inc.relative_to(lib.parent).as_posix() if inc.is_relative_to(lib.parent) else str(inc)
        if _KEEP.match(rel):
            kept.append(_kept(inc, where))
        elif _CORNER.match(rel):
            corners.append(_kept(inc, where))
        elif not _DROP.match(rel):
            raise ModelsError(f"{where}: include {rel} is neither a FET model file nor one "
                              f"left out (bipolar, diode, resistor, capacitor, legacy discrete)")
    defined = _defines(kept, memo)
    for c in corners:
        kept += _corner_includes(c, defined)
    missing = sorted(set(MODELS) - _defines(kept, memo))
    if missing:
        raise ModelsError(f"{where}: no model of {', '.join(missing)} in {', '.join(map(str, kept))}")
    return Section(name, tuple(params), tuple(kept))


def library_text(lib: Path | None = None) -> str:
    """The FET-only library: every section of SECTIONS."""
    lib = lib or kit_library()
    head = [f"* SKY130 FET models: the FET-only subset of {lib}, written by evlas/models.py",
            f"* (sections {', '.join(SECTIONS)}; use: .lib <this file> <section>)", ""]
    memo: dict[Path, set[str]] = {}
    return "\n".join(head + [section(s, lib, memo).text() for s in SECTIONS])


def write_library(work: Path) -> Path:
    """Write the FET-only library into folder `work` (only when its text changes)."""
    path = Path(work) / FILE_NAME
    text = library_text()
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return path

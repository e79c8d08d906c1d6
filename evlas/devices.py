"""Two LVS terms that netgen does not hold: the order of a cell's ports, and its devices one by
one.

netgen matches ports by name, so a .subckt whose ports are listed in another order passes it,
although a SPICE bench that instantiates the cell by position then crosses two pins.  And netgen
sums the W of parallel devices before it compares W (the kit's setup: `parallel {w add}`), so one
of several parallel devices may be wide or narrow by up to the tolerance times their number.
Here each device of the reference netlist (written from the CDL) is compared with the fingers
that draw it in the extracted netlist, before any merging: devices are grouped by model, gate,
drain/source and bulk (a net that is a port keeps its name, any other net is only "internal":
Magic names internal nets after their position), and within a group each reference device
must own fingers of its own, of equal W and L, whose summed W and whose L are within the
setup's tolerance of the device's (netgen's measure: 2 |a - b| / (a + b)), every finger owned
by exactly one device.
"""
from __future__ import annotations

from collections import Counter
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from typing import Callable

from . import cdl

INTERNAL = "*"   # the name every net that is not a port stands under in a device group


class NetlistError(ValueError):
    """A SPICE netlist that cannot be read: names the file and the line."""


@dataclass(frozen=True)
class Fet:
    """One four-terminal device line: drain, gate, source, bulk, model, W and L in microns."""

    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float
    l: float


@dataclass
class Netlist:
    """The .subckt of one cell: its ports in order and its devices."""

    path: Path
    cell: str
    ports: list[str]
    devices: list[Fet]


def _um(text: str, where: str) -> float:
    value = text[:-1] if text.lower().endswith("u") else text
    try:
        return float(value)
    except ValueError:
        raise NetlistError(f"{where}: {text!r} is not a length in microns") from None


def _fet(tokens: list[str], where: str) -> list[Fet]:
    pos = [t for t in tokens[1:] if "=" not in t]
    params = {k.lower(): v for k, _, v in (t.partition("=") for t in tokens[1:] if "=" in t)}
    if len(pos) != 5:
        raise NetlistError(f"{where}: device {tokens[0]}: want 'D G S B model', got {' '.join(pos)!r}")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: device {tokens[0]} has no {key.upper()}")
    m = params.get("m", "1")
    if not m.isdigit() or int(m) < 1:
        raise NetlistError(f"{where}: device {tokens[0]}: m={m} is not a count")
    d, g, s, b, model = pos
    w, l = _um(params["w"], where), _um(params["l"], where)
    return [Fet(tokens[0] if int(m) == 1 else f"{tokens[0]}.{i}", d, g, s, b, model, w, l)
            for i in range(int(m))]


def read(path: Path | str, cell: str) -> Netlist:
    """The .subckt `cell` of a SPICE netlist (Magic's extraction, or one written from the CDL).
    Anything but comments, that .subckt, its device lines (X or M, four terminals and a model),
    .ends and .end is a NetlistError naming the file and line."""
    path = Path(path)
    try:
        lines = list(cdl.logical_lines(path.read_text(), str(path)))
    except OSError as exc:
        raise NetlistError(f"cannot read netlist {path}: {exc}") from exc
    except cdl.CdlError as exc:
        raise NetlistError(str(exc)) from exc
    found: Netlist | None = None
    inside = False
    for no, line in lines:
        tok = line.split()
        head, where = tok[0].lower(), f"{path}:{no}"
        if head == ".subckt":
            if inside or found is not None or len(tok) < 2 or tok[1] != cell:
                raise NetlistError(f"{where}: want one .subckt {cell}, found {line!r}")
            found, inside = Netlist(path, cell, tok[2:], []), True
        elif head == ".ends":
            if not inside:
                raise NetlistError(f"{where}: .ends without .subckt")
            inside = False
        elif head == ".end" and not inside:
            continue
        elif head[0] in "xm" and inside:
            found.devices.extend(_fet(tok, where))
        else:
            raise NetlistError(f"{where}: cannot read line {line!r} (want the devices of .subckt {cell})")
    if found is None or inside:
        raise NetlistError(f"{path}: no complete .subckt {cell} ... .ends")
    return found


def port_order(extracted: Netlist, reference: Netlist) -> str:
    """'' when the extracted .subckt lists the reference's ports in the same order, else what differs."""
    if extracted.ports == reference.ports:
        return ""
    return f"extracted ports {' '.join(extracted.ports)} vs CDL {' '.join(reference.ports)}"


def difference(a: float, b: float) -> float:
    """netgen's measure of two property values: 2 |a - b| / (a + b)."""
    return 2 * abs(a - b) / (a + b) if a + b else 0.0


def _key(f: Fet, ports: set[str]) -> tuple:
    def net(n: str) -> str:
        return n if n in ports else INTERNAL
    return (f.model, net(f.g), tuple(sorted((net(f.d), net(f.s)))), net(f.b))


def _group_text(key: tuple) -> str:
    model, g, ds, b = key
    return f"{model} g={g} d/s={','.join(ds)} b={b}"


def _assign(refs: list[Fet], fingers: Counter, tol: dict[str, float]) -> bool:
    """Can every reference device own fingers of one (W, L) of its own, summed W and L within
    tolerance, with every finger owned?"""
    classes = sorted(fingers)

    @lru_cache(maxsize=None)
    def solve(i: int, left: tuple[int, ...]) -> bool:
        if i == len(refs):
            return not any(left)
        r = refs[i]
        for k, (w, l) in enumerate(classes):
            n = round(r.w / w) if w > 0 else 0
            if 1 <= n <= left[k] and difference(n * w, r.w) <= tol["w"] and difference(l, r.l) <= tol["l"]:
                if solve(i + 1, left[:k] + (left[k] - n,) + left[k + 1:]):
                    return True
        return False

    return solve(0, tuple(fingers[c] for c in classes))


def compare(extracted: Netlist, reference: Netlist,
            tolerance: Callable[[str], dict[str, float]]) -> str:
    """'' when every reference device has fingers of its own in the extraction (module text),
    else the groups where it does not.  tolerance(model) -> {"w": .., "l": ..}."""
    ports = set(reference.ports)
    refs: dict[tuple, list[Fet]] = {}
    ext: dict[tuple, Counter] = {}
    for f in reference.devices:
        refs.setdefault(_key(f, ports), []).append(f)
    for f in extracted.devices:
        ext.setdefault(_key(f, ports), Counter())[(f.w, f.l)] += 1
    problems = []
    for key in sorted(set(refs) | set(ext)):
        group = sorted(refs.get(key, []), key=lambda f: (-f.w, -f.l, f.name))
        fingers = ext.get(key, Counter())
        if group and fingers and _assign(group, fingers, tolerance(key[0])):
            continue
        cdl = ", ".join(f"{f.name} W={f.w:.9g} L={f.l:.9g}" for f in group) or "none"
        lay = ", ".join(f"{n} x W={w:.9g} L={l:.9g}" for (w, l), n in sorted(fingers.items())) or "none"
        problems.append(f"{_group_text(key)}: CDL {cdl}; extracted {lay}")
    return "; ".join(problems)

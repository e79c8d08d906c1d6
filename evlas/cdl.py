"""The netlist reader: hand-written CDL (.subckt, M and X device lines) to Cells."""
from __future__ import annotations

import re
from pathlib import Path

from .model import MODELS, POWER, Cell, Device

_SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
_DIRS = {"I": "input", "O": "output", "B": "inout", "P": "power", "G": "ground"}


class CdlError(ValueError):
    """A CDL problem, named with file and line."""

    def __init__(self, path: str, line: int, msg: str):
        super().__init__(f"{path}:{line}: {msg}")
        self.path, self.line, self.msg = path, line, msg


def _value(text: str, path: str, line: int) -> float:
    m = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([unpm]?)", text.strip().lower())
    if not m:
        raise CdlError(path, line, f"bad number {text!r}")
    return float(m.group(1)) * _SCALE[m.group(2)]


def logical_lines(text: str, path: str):
    """Yield (line number, text) with '+' continuations joined and comments dropped.

    '*.PININFO' lines are kept: they carry pin directions as the kit's CDL does.
    """
    cur, start = None, 0
    for no, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if s.upper().startswith(("*.PININFO", "*.EVLAS")):
            if cur is not None:
                yield start, cur
                cur = None
            yield no, s
            continue
        s = s.split("$")[0].strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if cur is None:
                raise CdlError(path, no, "continuation line '+' with nothing to continue")
            cur += " " + s[1:].strip()
            continue
        if cur is not None:
            yield start, cur
        cur, start = s, no
    if cur is not None:
        yield start, cur


def _device(tokens: list[str], path: str, no: int) -> list[Device]:
    name = tokens[0]
    pos = [t for t in tokens[1:] if "=" not in t]
    params = {}
    for t in tokens[1:]:
        if "=" in t:
            k, v = t.split("=", 1)
            params[k.strip().lower()] = v
    if len(pos) != 5:
        raise CdlError(path, no, f"device {name}: expected 'D G S B model', got {' '.join(pos)!r}")
    d, g, s, b, model = pos
    if model not in MODELS:
        raise CdlError(path, no, f"device {name}: unknown device {model!r} "
                                 f"(known: {', '.join(sorted(MODELS))})")
    if "w" not in params:
        raise CdlError(path, no, f"device {name}: missing W")
    if "l" not in params:
        raise CdlError(path, no, f"device {name}: missing L")
    w, l = _value(params["w"], path, no), _value(params["l"], path, no)
    mult = int(_value(params.get("m", "1"), path, no))
    nf = int(_value(params.get("nf", "1"), path, no))
    if mult < 1 or nf < 1:
        raise CdlError(path, no, f"device {name}: m and nf must be >= 1")
    unit = Device(name, MODELS[model], d, g, s, b, round(w / nf, 4), l)
    if mult * nf == 1:
        return [unit]
    return [Device(f"{name}.{i}", unit.kind, d, g, s, b, unit.w, l) for i in range(mult * nf)]


def read(path: str | Path) -> list[Cell]:
    """Read every .subckt of a CDL file; raise CdlError on malformed input."""
    path = str(path)
    text = Path(path).read_text()
    cells: list[Cell] = []
    cur: Cell | None = None
    cur_line = 0
    pininfo: dict[str, str] = {}
    attrs: dict[str, str] = {}
    for no, line in logical_lines(text, path):
        tok = line.split()
        head = tok[0].lower()
        if head == "*.pininfo":
            for item in tok[1:]:
                if ":" not in item:
                    raise CdlError(path, no, f"bad PININFO item {item!r} (want PIN:I|O|B|P|G)")
                pin, dr = item.split(":", 1)
                if dr.upper() not in _DIRS:
                    raise CdlError(path, no, f"bad pin direction {dr!r} for {pin}")
                pininfo[pin] = _DIRS[dr.upper()]
            continue
        if head == "*.evlas":
            for item in tok[1:]:
                if "=" not in item:
                    raise CdlError(path, no, f"bad *.EVLAS item {item!r} (want key=value)")
                k, v = item.split("=", 1)
                if k not in ("class", "sites", "mirror", "rise", "taps"):
                    raise CdlError(path, no, f"unknown *.EVLAS key {k!r} (known: class, sites, mirror, rise, taps)")
                if k == "taps" and v != "ends":
                    raise CdlError(path, no, f"taps={v}: the only placement of a cell's own taps is taps=ends")
                attrs[k] = v
            continue
        if head == ".subckt":
            if cur is not None:
                raise CdlError(path, no, f".subckt inside .subckt {cur.name}")
            if len(tok) < 2:
                raise CdlError(path, no, ".subckt without a name")
            pins = tok[2:]
            if len(set(pins)) != len(pins):
                raise CdlError(path, no, "a pin is listed twice")
            cur, cur_line = Cell(tok[1], pins, [], source=path), no
            continue
        if head == ".ends":
            if cur is None:
                raise CdlError(path, no, ".ends without .subckt")
            cur.attrs = attrs
            _validate(cur, pininfo, path, cur_line)
            cells.append(cur)
            cur, pininfo, attrs = None, {}, {}
            continue
        if head in (".end", ".global", ".param", ".option", ".options"):
            continue
        if head[0] in "mx":
            if cur is None:
                raise CdlError(path, no, f"device {tok[0]} outside .subckt")
            cur.devices.extend(_device(tok, path, no))
            continue
        raise CdlError(path, no, f"cannot read line: {line!r}")
    if cur is not None:
        raise CdlError(path, cur_line, f".subckt {cur.name} has no .ends")
    if not cells:
        raise CdlError(path, 1, "no .subckt found")
    return cells


def _validate(cell: Cell, pininfo: dict[str, str], path: str, line: int) -> None:
    if not cell.devices and not set(cell.pins) <= set(POWER):
        raise CdlError(path, line, f"{cell.name}: signal pins but no devices")
    for p in pininfo:
        if p not in cell.pins:
            raise CdlError(path, line, f"{cell.name}: PININFO names {p}, which is not a pin")
    cell.directions.update(pininfo)
    used = cell.nets()
    for p in cell.pins:
        if cell.devices and p not in used and p not in POWER:
            raise CdlError(path, line, f"{cell.name}: pin {p} touches no device")
    count: dict[str, int] = {}
    for d in cell.devices:
        for n in (d.d, d.g, d.s):
            count[n] = count.get(n, 0) + 1
        if d.b not in ("VPB", "VNB", "VPWR", "VGND"):
            raise CdlError(path, line, f"{cell.name}: device {d.name} bulk {d.b} is not a well pin")
        if cell.own_taps:
            want = "VGND" if d.kind == "n" else "VPWR"
        else:
            want = "VNB" if d.kind == "n" else "VPB"
        if d.b != want:
            raise CdlError(path, line, f"{cell.name}: device {d.name} bulk must be {want}")
    if cell.own_taps and {"VNB", "VPB"} & set(cell.pins):
        raise CdlError(path, line, f"{cell.name}: taps=ends ties the wells to VGND and VPWR, so VNB and VPB "
                                   "cannot be pins")
    for n, c in count.items():
        if n not in cell.pins and c < 2:
            raise CdlError(path, line, f"{cell.name}: net {n} touches nothing but one device terminal")


def read_cell(path: str | Path) -> Cell:
    cells = read(path)
    if len(cells) != 1:
        raise CdlError(str(path), 1, f"expected one .subckt, found {len(cells)}")
    return cells[0]

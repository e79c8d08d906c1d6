"""Strict reading of Magic .mag files, before Magic reads them.

Magic reads what it can of a cell file and goes on: an empty file, a file of another technology
or one it cannot parse becomes an empty cell, a rect with three numbers takes the next line's
first number (no message at all), an unknown layer section is skipped, a missing subcell is an
empty box.  Each of these would then pass DRC with 0 errors.  `check_cells` reads every line of
every file a Magic session will read (the cells it loads and, through their `use` lines, every
subcell) and raises MagFileError, naming the file, the line and the fault, on anything it does
not know.

The line kinds known are those of the files evlas writes (evlas/magwrite.py, the arrays of
evlas/decks/array.tcl) and of the kit's sky130_fd_sc_hd cells:

    magic                                   first line
    tech sky130A                            second line
    magscale <n> <d>                        optional
    timestamp <n>                           optional
    << <layer> >>                           a layer of the technology's types, checkpaint or
    rect <x1> <y1> <x2> <y2>                  Magic's DRC error layers, then its rects
    use <cell> <id> [<path>]                a subcell, then [timestamp <n>],
    transform <a> <b> <c> <d> <e> <f>         transform and box
    box <x1> <y1> <x2> <y2>
    << labels >>                            rlabel, flabel, each with its optional port line
    << properties >>                        string <key> <value...>
    << end >>                               the last line
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

TECH = "sky130A"
# layers Magic knows besides the technology's types (not geometry of the cell)
BUILTIN_LAYERS = frozenset({"checkpaint", "error_p", "error_s", "error_ps"})
PORT_USES = frozenset({"signal", "analog", "power", "ground", "clock", "default"})
PORT_CLASSES = frozenset({"input", "output", "tristate", "bidirectional", "inout", "feedthrough",
                          "feedthru", "default"})
PORT_SHAPES = frozenset({"default", "abutment", "ring", "feedthrough", "feedthru"})
_INT = re.compile(r"^-?\d+$")


class MagFileError(ValueError):
    """A .mag file that Magic would misread, or a cell whose .mag is missing."""


@dataclass
class Use:
    """One `use` line: the subcell, the path written after it (if any) and its line number."""

    cell: str
    path: str | None
    line: int


@dataclass
class MagFile:
    """What a strict reading found in one .mag file."""

    path: Path
    tech: str
    magscale: tuple[int, int] = (1, 1)   # file units per lambda as n / d (sky130A: 1 lambda = 10 nm)
    rects: dict[str, int] = field(default_factory=dict)      # layer -> rect count
    uses: list[Use] = field(default_factory=list)
    labels: int = 0
    properties: dict[str, str] = field(default_factory=dict)

    @property
    def um_per_unit(self) -> float:
        return 0.01 * self.magscale[0] / self.magscale[1]

    @property
    def fixed_bbox(self) -> tuple[int, int, int, int] | None:
        """FIXED_BBOX in file units (checked to be four integers when read), or None."""
        value = self.properties.get("FIXED_BBOX")
        return None if value is None else tuple(int(v) for v in value.split())

    @property
    def has_geometry(self) -> bool:
        return bool(self.uses) or any(n for layer, n in self.rects.items()
                                      if layer not in BUILTIN_LAYERS)


def tech_layers(tech_file: Path) -> frozenset[str]:
    """Every layer name (and alias) of the `types` section of a Magic technology file."""
    try:
        lines = Path(tech_file).read_text().splitlines()
    except OSError as exc:
        raise MagFileError(f"{tech_file}: cannot read the technology file: {exc}") from exc
    names: set[str] = set()
    inside = False
    for raw in lines:
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        if not inside:
            inside = line == "types"
            continue
        if line == "end":
            break
        words = line.split()
        if len(words) != 2:
            raise MagFileError(f"{tech_file}: unreadable line in the types section: {raw!r}")
        names.update(words[1].split(","))
    if not names:
        raise MagFileError(f"{tech_file}: no types section")
    return frozenset(names) | BUILTIN_LAYERS


class _Reader:
    """Line-by-line state of one file; every fault is raised with the file and line."""

    def __init__(self, path: Path, layers: frozenset[str]):
        self.path = path
        self.layers = layers
        self.n = 0

    def fault(self, what: str) -> MagFileError:
        where = f"{self.path}:{self.n}" if self.n else str(self.path)
        return MagFileError(f"{where}: {what}")

    def ints(self, words: list[str], count: int, kind: str) -> list[int]:
        if len(words) < count:
            raise self.fault(f"{kind} needs {count} integers, got {' '.join(words)!r} (cut short)")
        if len(words) != count or not all(_INT.match(w) for w in words):
            raise self.fault(f"{kind} needs {count} integers, got {' '.join(words)!r}")
        return [int(w) for w in words]

    def rect(self, words: list[str], kind: str) -> None:
        x1, y1, x2, y2 = self.ints(words, 4, kind)
        if x1 >= x2 or y1 >= y2:
            raise self.fault(f"{kind} {x1} {y1} {x2} {y2} is empty")

    def layer(self, name: str, kind: str) -> None:
        if name not in self.layers:
            raise self.fault(f"{kind}: unknown layer {name!r} (not a {TECH} type)")


def _header(r: _Reader, lines: list[str]) -> tuple[str, tuple[int, int], int]:
    """Check magic / tech / [magscale] / [timestamp]; return the tech, the scale and the next
    line index."""
    if not lines:
        raise r.fault("empty file (no 'magic' line)")
    r.n = 1
    if lines[0] != "magic":
        raise r.fault(f"first line must be 'magic', not {lines[0]!r}")
    if len(lines) < 2:
        raise r.fault("no tech line after 'magic'")
    r.n = 2
    words = lines[1].split()
    if len(words) != 2 or words[0] != "tech":
        raise r.fault(f"second line must be 'tech {TECH}', not {lines[1]!r} (no tech line)")
    if words[1] != TECH:
        raise r.fault(f"tech line names {words[1]!r}, not {TECH}")
    i, scale = 2, (1, 1)
    if i < len(lines) and lines[i].split()[:1] == ["magscale"]:
        r.n = i + 1
        n, d = r.ints(lines[i].split()[1:], 2, "magscale")
        if n < 1 or d < 1:
            raise r.fault(f"magscale {n} {d} is not a positive ratio")
        scale = (n, d)
        i += 1
    if i < len(lines) and lines[i].split()[:1] == ["timestamp"]:
        r.n = i + 1
        r.ints(lines[i].split()[1:], 1, "timestamp")
        i += 1
    return words[1], scale, i


def read(path: Path | str, layers: frozenset[str]) -> MagFile:
    """Read one .mag file strictly; raise MagFileError naming the file, the line and the fault."""
    path = Path(path)
    r = _Reader(path, layers)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise r.fault(f"cannot read: {exc}") from exc
    lines = text.splitlines()
    tech, scale, i = _header(r, lines)
    mag = MagFile(path, tech, scale)
    section = None      # a layer name, "labels", "properties" or None (after a use group)
    use_step = None     # inside a use group: the line kinds still allowed, in order
    labelled = False    # the previous line was a label (a port line may follow)
    ended = False
    for i in range(i, len(lines)):
        r.n = i + 1
        line = lines[i]
        words = line.split()
        if ended:
            raise r.fault(f"text after '<< end >>': {line!r}")
        if not words:
            raise r.fault("empty line")
        if use_step is not None:
            if words[0] in use_step and (words[0] != "box" or "transform" not in use_step):
                use_step = use_step[use_step.index(words[0]) + 1:]
                if words[0] == "timestamp":
                    r.ints(words[1:], 1, "timestamp")
                elif words[0] == "transform":
                    r.ints(words[1:], 6, "transform")
                elif words[0] == "box":
                    r.rect(words[1:], "box")
                    use_step = None
                continue
            raise r.fault(f"use of {mag.uses[-1].cell}: expected {' or '.join(use_step)}, "
                          f"got {line!r}")
        if words[0] == "<<":
            if len(words) != 3 or words[2] != ">>":
                raise r.fault(f"garbled section line {line!r}")
            name = words[1]
            labelled = False
            if name == "end":
                ended = True
            elif name in ("labels", "properties"):
                section = name
            else:
                r.layer(name, "section")
                section = name
                mag.rects.setdefault(name, 0)
            continue
        if words[0] == "use":
            if len(words) not in (3, 4):
                raise r.fault(f"use line needs a cell, an id and an optional path: {line!r}")
            mag.uses.append(Use(words[1], words[3] if len(words) == 4 else None, i + 1))
            use_step = ["timestamp", "transform", "box"]
            section = None
            labelled = False
            continue
        if section is None:
            raise r.fault(f"unknown line {line!r} (outside any section)")
        if section == "labels":
            labelled = _label(r, words, labelled)
            if labelled:
                mag.labels += 1
            continue
        if section == "properties":
            if words[0] != "string" or len(words) < 2:
                raise r.fault(f"properties: expected 'string <key> <value>', got {line!r}")
            key, value = words[1], words[2:]
            _property(r, key, value)
            mag.properties[key] = " ".join(value)
            continue
        if words[0] != "rect":
            raise r.fault(f"unknown line {line!r} in section {section}")
        r.rect(words[1:], "rect")
        mag.rects[section] += 1
    if use_step is not None:
        r.n = len(lines)
        raise r.fault(f"use of {mag.uses[-1].cell} is cut short: no {' '.join(use_step)}")
    if not ended:
        r.n = 0
        raise r.fault("truncated: no '<< end >>' line")
    if not mag.has_geometry:
        r.n = 0
        raise r.fault("no geometry (no rect on a layer and no subcell)")
    return mag


def _label(r: _Reader, words: list[str], labelled: bool) -> bool:
    """Check a labels-section line; True if it is a label (a port line may follow it)."""
    kind = words[0]
    if kind == "port":
        if not labelled:
            raise r.fault("port line without a label before it")
        if len(words) < 3 or not _INT.match(words[1]) or not set(words[2]) <= set("nsewc"):
            raise r.fault(f"port needs an index and its sides (nsew): {' '.join(words)!r}")
        rest = words[3:]
        known = (PORT_USES, PORT_CLASSES, PORT_SHAPES)
        if len(rest) > len(known) or any(w not in k for w, k in zip(rest, known)):
            raise r.fault(f"port: unknown use, class or shape {' '.join(rest)!r}")
        return False
    if kind not in ("rlabel", "flabel"):
        raise r.fault(f"unknown line {' '.join(words)!r} in section labels")
    rest = words[1:]
    if not rest:
        raise r.fault(f"{kind} without a layer")
    if rest[0] != "space":
        r.layer(rest[0], kind)
    rest = rest[1:]
    if rest[:1] == ["s"]:
        rest = rest[1:]
    x1, y1, x2, y2 = r.ints(rest[:4], 4, kind)
    if x1 > x2 or y1 > y2:
        raise r.fault(f"{kind} box {x1} {y1} {x2} {y2} is inverted")
    tail = rest[4:]
    numbers = 1 if kind == "rlabel" else 6   # rlabel: pos; flabel: pos font size rot dx dy
    if len(tail) < numbers + 1:
        raise r.fault(f"{kind} is cut short: {' '.join(words)!r}")
    fields = tail[:numbers]
    ints = fields if kind == "rlabel" else [fields[0]] + fields[2:]
    if not all(_INT.match(w) for w in ints):
        raise r.fault(f"{kind} has a non-integer field: {' '.join(words)!r}")
    return True


def _property(r: _Reader, key: str, value: list[str]) -> None:
    if key == "FIXED_BBOX":
        r.rect(value, "FIXED_BBOX")
    elif key.startswith("MASKHINTS_"):
        if not value or len(value) % 4 or not all(_INT.match(w) for w in value):
            raise r.fault(f"{key} needs groups of four integers, got {' '.join(value)!r}")
    elif key in ("GDS_START", "GDS_END"):
        r.ints(value, 1, key)


def _use_dirs(use: Use, parent: Path, pdk_root: Path) -> list[Path]:
    """The folder a `use` line names (Magic: relative to the parent's file; $PDKPATH is the
    kit), or none."""
    if use.path is None:
        return []
    text = use.path.replace("$PDKPATH", str(pdk_root / TECH)).replace("${PDKPATH}", str(pdk_root / TECH))
    text = text.replace("$PDK_ROOT", str(pdk_root)).replace("${PDK_ROOT}", str(pdk_root))
    if "$" in text or text.startswith("~"):
        raise MagFileError(f"{parent}:{use.line}: use of {use.cell}: path {use.path!r} names a "
                           "variable or a home folder")
    p = Path(text)
    return [p if p.is_absolute() else parent.parent / p]


def size_um(path: Path | str, layers: frozenset[str]) -> tuple[float, float]:
    """(width, height) in um of a cell's FIXED_BBOX, read strictly (MagFileError naming the
    file when it cannot be read or has no FIXED_BBOX)."""
    mag = read(path, layers)
    box = mag.fixed_bbox
    if box is None:
        raise MagFileError(f"{path}: no FIXED_BBOX property")
    x0, y0, x1, y1 = box
    return round((x1 - x0) * mag.um_per_unit, 4), round((y1 - y0) * mag.um_per_unit, 4)


def find(cell: str, dirs: list[Path]) -> Path | None:
    """The first <cell>.mag in dirs."""
    for d in dirs:
        f = Path(d) / f"{cell}.mag"
        if f.is_file():
            return f
    return None


def check_cells(cells: list[str], search: list[Path], layers: frozenset[str],
                pdk_root: Path) -> dict[str, Path]:
    """Read, strictly, the .mag of each cell (the first on `search`, as Magic finds it) and of
    every subcell under it (at the path its `use` line names, else on `search`).  Returns cell ->
    file; raises MagFileError on a missing or unreadable file."""
    files: dict[str, Path] = {}
    todo: list[tuple[str, Path | None, Use | None]] = [(c, None, None) for c in cells]
    while todo:
        cell, parent, use = todo.pop()
        if cell in files:
            continue
        dirs = (_use_dirs(use, parent, pdk_root) if use and parent else []) + list(search)
        f = find(cell, dirs)
        if f is None:
            where = ", ".join(str(d) for d in dirs)
            if use is not None and parent is not None:
                raise MagFileError(f"{parent}:{use.line}: subcell {cell}: no {cell}.mag in {where}")
            raise MagFileError(f"cell {cell}: no {cell}.mag in {where}")
        mag = read(f, layers)
        files[cell] = f
        todo.extend((u.cell, f, u) for u in reversed(mag.uses))
    return files


def kit_dirs(pdk_root: Path) -> list[Path]:
    """The kit's cell folders that the kit's magicrc puts on Magic's search path."""
    ref = Path(pdk_root) / TECH / "libs.ref"
    found = sorted(p for p in ref.glob("*/mag") if p.is_dir())
    found += sorted(p for p in ref.glob("mag/*") if p.is_dir())
    return [Path(os.path.normpath(p)) for p in found]

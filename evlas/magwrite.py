"""The .mag writer: a routed cell to a Magic layout (magscale 1 2, database units)."""
from __future__ import annotations

import os
import tempfile
from collections import defaultdict
from pathlib import Path

from .geometry import Rect
from .route import Routed
from .rules import Rules

# paint order: a later type is painted over an earlier one (devices over poly, contacts last)
ORDER = ["nwell", "pwell", "ndiff", "pdiff", "psubdiff", "nsubdiff", "poly", "scnmos", "scpmos",
         "locali", "metal1", "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont", "viali"]


def wells(width: int, t) -> list[Rect]:
    """nwell over the top half (past the top edge, to merge with the mirrored row), pwell below."""
    du = Rules.du
    H, edge, over = du(t.height), du(t.well_edge), du(t.nwell_overhang)
    return [Rect("nwell", -over, edge, width + over, H + over, "VPB"),
            Rect("pwell", 0, 0, width, edge, "VNB")]


def pins(routed: Routed) -> dict[str, list[Rect]]:
    """The shapes that carry each pin's label: li1 terminals for signals, rails and wells for power."""
    pl = routed.placed
    t = pl.template
    out: dict[str, list[Rect]] = defaultdict(list)
    for r in [term.rect for term in pl.terminals] + routed.stubs:
        if r.net in pl.cell.pins and r.net not in ("VPWR", "VGND"):
            out[r.net].append(r)
    du = Rules.du
    H, W = du(t.height), pl.width
    half = du(t.rules.mcon / 2)
    off = du(t.site / 2)
    out["VGND"].append(Rect("metal1", off - half, -half, off + half, half, "VGND"))
    out["VPWR"].append(Rect("metal1", off - half, H - half, off + half, H + half, "VPWR"))
    out["VPB"].append(Rect("nwell", off - half, H - 2 * half, off + half, H, "VPB"))
    out["VNB"].append(Rect("pwell", off - half, 0, off + half, 2 * half, "VNB"))
    _ = W
    return out


def mag_text(routed: Routed, lef_class: str = "CORE") -> str:
    pl = routed.placed
    t = pl.template
    cell = pl.cell
    du = Rules.du
    H, W = du(t.height), pl.width
    by_layer: dict[str, list[Rect]] = defaultdict(list)
    for r in wells(W, t) + routed.shapes:
        by_layer[r.layer].append(r)
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for layer in ORDER + sorted(set(by_layer) - set(ORDER)):
        rects = sorted({(r.x0, r.y0, r.x1, r.y1) for r in by_layer.get(layer, [])})
        if not rects:
            continue
        lines.append(f"<< {layer} >>")
        lines.extend(f"rect {x0} {y0} {x1} {y1}" for x0, y0, x1, y1 in rects)
    lines.append("<< labels >>")
    shapes = pins(routed)
    for idx, pin in enumerate(cell.pins, 1):
        direction = cell.direction(pin)
        use = {"power": "power", "ground": "ground"}.get(direction, "signal")
        io = {"input": "input", "output": "output"}.get(direction, "bidirectional")
        for r in shapes.get(pin, []):
            lines.append(f"flabel {r.layer} s {r.x0} {r.y0} {r.x1} {r.y1} 0 FreeSans 200 0 0 0 {pin}")
            lines.append(f"port {idx} nsew {use} {io}")
    lines += ["<< properties >>",
              f"string FIXED_BBOX 0 0 {W} {H}",
              f"string LEFclass {lef_class}",
              f"string LEFsite {t.name}",
              "string LEFsymmetry X Y"]
    hints: dict[str, list[str]] = defaultdict(list)
    for r in pl.implants:
        hints[r.layer].append(f"{r.x0} {r.y0} {r.x1} {r.y1}")
    lines += [f"string MASKHINTS_{layer} {' '.join(v)}" for layer, v in sorted(hints.items())]
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"


def write_mag(routed: Routed, out_dir: str | Path, lef_class: str = "CORE") -> Path:
    """Write <cell>.mag atomically into out_dir (nothing half-written is left behind)."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    text = mag_text(routed, lef_class)
    path = out_dir / f"{routed.placed.cell.name}.mag"
    fd, tmp = tempfile.mkstemp(dir=out_dir, prefix=".tmp_", suffix=".mag")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.replace(tmp, path)
    return path

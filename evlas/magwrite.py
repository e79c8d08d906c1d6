"""The .mag writer: a routed cell to a Magic layout (magscale 1 2, database units)."""
from __future__ import annotations

from collections import defaultdict
from pathlib import Path

from .files import write_text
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
    """Each pin's shapes, which carry its labels and so become its LEF ports.

    Signals: their li1 terminals, and the stubs that bring them onto a site-grid track
    (clipped so that no two label rects of a pin overlap); power: the whole met1 rail;
    wells: the whole well.
    """
    pl = routed.placed
    t = pl.template
    out: dict[str, list[Rect]] = defaultdict(list)
    for term in pl.terminals:
        if term.net in pl.cell.pins and term.net not in ("VPWR", "VGND"):
            out[term.net].append(term.rect)
    for stub in routed.stubs:
        for piece in _minus(stub, out[stub.net]):
            out[stub.net].append(piece)
    du = Rules.du
    H, W = du(t.height), pl.width
    half = du(t.rail_width / 2)
    out["VGND"].append(Rect("metal1", 0, -half, W, half, "VGND"))
    out["VPWR"].append(Rect("metal1", 0, H - half, W, H + half, "VPWR"))
    for w in wells(W, t):
        out[w.net].append(w)
    return out


def _minus(r: Rect, others: list[Rect]) -> list[Rect]:
    """r less every rect in others (they are li1 rects of the same pin)."""
    pieces = [r]
    for o in others:
        nxt = []
        for p in pieces:
            if not p.overlaps(o):
                nxt.append(p)
                continue
            if p.x0 < o.x0:
                nxt.append(Rect(p.layer, p.x0, p.y0, o.x0, p.y1, p.net))
            if o.x1 < p.x1:
                nxt.append(Rect(p.layer, o.x1, p.y0, p.x1, p.y1, p.net))
            if p.y0 < o.y0:
                nxt.append(Rect(p.layer, max(p.x0, o.x0), p.y0, min(p.x1, o.x1), o.y0, p.net))
            if o.y1 < p.y1:
                nxt.append(Rect(p.layer, max(p.x0, o.x0), o.y1, min(p.x1, o.x1), p.y1, p.net))
        pieces = nxt
    return [p for p in pieces if p.x1 > p.x0 and p.y1 > p.y0]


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
    return write_text(Path(out_dir) / f"{routed.placed.cell.name}.mag", mag_text(routed, lef_class))

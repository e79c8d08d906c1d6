"""taps: well taps, as the tap cell draws them and as a cell carries its own.

The tap cell (evlas__tap_2) and a cell that asks for taps of its own at both ends
(`*.EVLAS taps=ends`) draw the same geometry: a p+ tap in the p-well wired on li1 to
VGND and an n+ tap in the n-well wired to VPWR, each in an implant island between the
library's implant bands (README, "Tap cell and tap spacing").

A cell with its own taps ties its wells to its rails at its two edges, whatever stands
beside it in a row.  That is for the threshold gates: a comparator reads any difference
between its two halves as signal, and the body of each half is a resistive p-well sheet
(Magic extracts 4.4 kOhm/sq, 1.3 kOhm a device pitch).  Tied only by tap cells, which
may stand up to 60 sites apart and on one side nearer than on the other, the two banks'
bodies bounce unequally when the tail switches.  Its wells tied to its rails inside
the cell, such a cell has no VNB or VPB pin (the kit's tap cell has none either).
All numbers here are database units (5 nm).
"""
from __future__ import annotations

from dataclasses import replace

from .geometry import Rect, box
from .rules import Rules, Template

SITES = 2  # the width of a tap, in sites: README, "Tap cell and tap spacing"


def tap_geometry(t: Template, x0: int, name: str, sites: int = SITES) -> tuple[list[Rect], list[Rect]]:
    """(shapes, implants) of one tap `sites` wide with its left edge at x0.

    Every cell of the library has n+ implant along the VGND rail and p+ along the VPWR
    rail.  The tap keeps those bands and puts its p+ tap and n+ tap in implant islands
    between them, the implant spacing (nsd.2/psd.2) away from the other type's band of
    its neighbours at the well edge."""
    r, du = t.rules, Rules.du
    H, edge, W = du(t.height), du(t.well_edge), sites * du(t.site)
    licon, enc = du(r.licon), du(r.tap_licon_enc1)
    li_enc = du(r.li_licon_enc1)
    band, space, imp = du(r.implant_width), du(r.implant_space), du(r.implant_diff_enc)
    islands = {"VGND": ("PSDM", band, edge - space), "VPWR": ("NSDM", edge + space, H - band)}
    # minimum tap area (nsd.10b/psd.10b, 0.07011 um^2) at the height the island leaves
    area = du(1) * du(1) * 0.07011
    implants = [Rect("NSDM", x0, 0, x0 + W, band), Rect("PSDM", x0, H - band, x0 + W, H)]
    shapes: list[Rect] = []
    cx = x0 + W // 2
    for net, (layer, lo, hi) in islands.items():
        implants.append(Rect(layer, x0, lo, x0 + W, hi))
        y0, y1 = lo + imp, hi - imp
        w = max(licon + 2 * enc, int(-(-area // (y1 - y0))))
        w += w % 2
        if y1 - y0 < licon or W // 2 - w // 2 < du(t.edge_diff):
            raise ValueError(f"{name}: no room for the {layer} tap in {sites} sites")
        diff, cont = ("psubdiff", "psubdiffcont") if net == "VGND" else ("nsubdiff", "nsubdiffcont")
        shapes.append(Rect(diff, cx - w // 2, y0, cx + w // 2, y1, net))
        cy = (y0 + y1) // 2
        shapes.append(box(cont, cx, cy, licon, licon, net))
        if net == "VGND":
            shapes.append(Rect("locali", cx - licon // 2, 0, cx + licon // 2, cy + licon // 2 + li_enc, net))
        else:
            shapes.append(Rect("locali", cx - licon // 2, cy - licon // 2 - li_enc, cx + licon // 2, H, net))
    return shapes, implants


def with_end_taps(routed, t: Template):
    """The routed cell between two taps of its own: everything moves right by one tap,
    a tap is drawn at each end, and the rails and implant bands run across the taps.
    The result is the cell as it would stand between two tap cells, as one cell."""
    from .route import rail_shapes
    pl = routed.placed
    tw = SITES * Rules.du(t.site)
    left, left_imp = tap_geometry(t, 0, pl.cell.name)
    right, right_imp = tap_geometry(t, tw + pl.width, pl.cell.name)
    tap_rails = [r.moved(x) for x in (0, tw + pl.width) for r in rail_shapes(tw, t)]
    moved = replace(
        pl,
        xs=[x + tw for x in pl.xs],
        pads=[(g, a, b, px + tw, band + tw) for g, a, b, px, band in pl.pads],
        width=pl.width + 2 * tw,
        shapes=[s.moved(tw) for s in pl.shapes] + left + right,
        terminals=[replace(term, rect=term.rect.moved(tw)) for term in pl.terminals],
        implants=left_imp + [s.moved(tw) for s in pl.implants] + right_imp,
    )
    return replace(routed, placed=moved, wires=[w.moved(tw) for w in routed.wires] + tap_rails,
                   stubs=[s.moved(tw) for s in routed.stubs])

"""SPICE netlists written from the hand CDL (never from the layout): for LVS and simulation."""
from __future__ import annotations

from .model import Cell


def subckt(cell: Cell) -> str:
    """The cell as a .subckt with X device lines and the kit's model names (W, L in microns)."""
    lines = [f"* {cell.name} from {cell.source or 'CDL'}", f".subckt {cell.name} {' '.join(cell.pins)}"]
    for d in cell.devices:
        name = d.name.replace(".", "_")
        lines.append(f"X{name} {d.d} {d.g} {d.s} {d.b} {d.model} w={d.w:g} l={d.l:g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"

"""fold: split devices wider than a row into equal fingers."""
from __future__ import annotations

import math
from dataclasses import replace

from .model import Cell, Device
from .rules import DBU_PER_UM


class FoldError(ValueError):
    pass


def fingers(w: float, max_w: float, min_w: float) -> int:
    """The fewest equal fingers, each on the 5 nm grid, none wider than max_w nor below min_w."""
    wdu, maxdu, mindu = (round(v * DBU_PER_UM) for v in (w, max_w, min_w))
    if wdu < mindu:
        raise FoldError(f"W={w} is below the minimum {min_w}")
    for n in range(max(1, math.ceil(wdu / maxdu)), wdu // mindu + 1):
        if wdu % n == 0:
            return n
    raise FoldError(f"W={w} cannot be split into equal fingers of {min_w}..{max_w} um on the 5 nm grid")


def fold(cell: Cell, max_w: dict[str, float], min_w: dict[str, float] | None = None) -> Cell:
    """Return a copy of cell in which every device fits its row (max_w per 'n'/'p')."""
    min_w = min_w or {"n": 0.15, "p": 0.15}
    out: list[Device] = []
    for d in cell.devices:
        try:
            n = fingers(d.w, max_w[d.kind], min_w[d.kind])
        except FoldError as e:
            raise FoldError(f"{cell.name}: device {d.name}: {e}") from None
        if n == 1:
            out.append(d)
            continue
        w = round(d.w / n, 4)
        out.extend(replace(d, name=f"{d.name}_f{i}", w=w) for i in range(n))
    return Cell(cell.name, list(cell.pins), out, dict(cell.directions), cell.source, dict(cell.attrs))

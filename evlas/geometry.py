"""Geometry dataclasses, in database units (5 nm)."""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Rect:
    layer: str  # Magic type name: ndiff, pdiff, poly, locali, metal1, ndiffc, viali ...
    x0: int
    y0: int
    x1: int
    y1: int
    net: str | None = None

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"inverted rect {self}")

    @property
    def w(self) -> int:
        return self.x1 - self.x0

    @property
    def h(self) -> int:
        return self.y1 - self.y0

    def gap(self, o: "Rect") -> int:
        """Chebyshev edge-to-edge distance (0 or negative when touching or overlapping)."""
        dx = max(o.x0 - self.x1, self.x0 - o.x1)
        dy = max(o.y0 - self.y1, self.y0 - o.y1)
        return max(dx, dy)

    def overlaps(self, o: "Rect") -> bool:
        return self.x0 < o.x1 and o.x0 < self.x1 and self.y0 < o.y1 and o.y0 < self.y1

    def touches(self, o: "Rect") -> bool:
        return self.x0 <= o.x1 and o.x0 <= self.x1 and self.y0 <= o.y1 and o.y0 <= self.y1

    def moved(self, dx: int, dy: int = 0) -> "Rect":
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy, self.net)


def box(layer: str, cx: int, cy: int, w: int, h: int, net: str | None = None) -> Rect:
    """A rect of size w x h centred on (cx, cy); w and h must be even so it stays on grid."""
    return Rect(layer, cx - w // 2, cy - h // 2, cx - w // 2 + w, cy - h // 2 + h, net)

"""The netlist data model: devices and cells as read from CDL."""
from __future__ import annotations

from dataclasses import dataclass, field, replace

NFET = "sky130_fd_pr__nfet_01v8"
SPECIAL_NFET = "sky130_fd_pr__special_nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MODELS = {NFET: "n", SPECIAL_NFET: "n", PFET: "p"}
# The kit names a standard-cell nfet narrower than 0.42 um special_nfet_01v8 (Magic's sky130A
# extraction rules for scnfet, and the kit's own CDL); it is the same drawn device.
SPECIAL_NFET_BELOW = 0.42
POWER = {"VPWR": "power", "VGND": "ground", "VPB": "power", "VNB": "ground"}


@dataclass(frozen=True)
class Device:
    """One transistor: drain, gate, source, bulk, model type, W and L in microns."""

    name: str
    kind: str  # "n" or "p"
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float

    @property
    def model(self) -> str:
        if self.kind == "p":
            return PFET
        return SPECIAL_NFET if self.w < SPECIAL_NFET_BELOW - 1e-9 else NFET

    def flipped(self) -> "Device":
        return replace(self, d=self.s, s=self.d)


@dataclass
class Cell:
    """A cell: its name, pins in CDL order, pin directions and devices."""

    name: str
    pins: list[str]
    devices: list[Device]
    directions: dict[str, str] = field(default_factory=dict)  # pin -> input/output/inout/power/ground
    source: str = ""  # file the cell came from
    attrs: dict[str, str] = field(default_factory=dict)  # from '*.EVLAS key=value' lines

    @property
    def own_taps(self) -> bool:
        """Does the cell carry its own well taps at both ends (*.EVLAS taps=ends, evlas.taps)?
        Then its wells are tied to its rails: bulks VGND/VPWR, no VNB/VPB pins."""
        return self.attrs.get("taps") == "ends"

    @property
    def lef_class(self) -> str:
        return {"WELLTAP": "CORE WELLTAP", "SPACER": "CORE SPACER", "TIEHIGH": "CORE TIEHIGH",
                "TIELOW": "CORE TIELOW", "TIE": "CORE"}.get(self.attrs.get("class", ""), "CORE")

    def nets(self) -> set[str]:
        s: set[str] = set()
        for d in self.devices:
            s |= {d.d, d.g, d.s, d.b}
        return s

    def direction(self, pin: str) -> str:
        if pin in self.directions:
            return self.directions[pin]
        if pin in POWER:
            return POWER[pin]
        gates = any(d.g == pin for d in self.devices)
        diffs = any(pin in (d.d, d.s) for d in self.devices)
        if diffs:
            return "output"
        return "input" if gates else "inout"

    @property
    def short(self) -> str:
        """Name without the library prefix: evlas__inv_1 -> inv_1."""
        return self.name.split("__", 1)[-1]

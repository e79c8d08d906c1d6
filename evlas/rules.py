"""The rule table: every design rule and template dimension evlas draws with.

Values are in microns, one rule a line, each with the SKY130 rule ID it comes
from (the kit's periphery rules, as Magic's sky130A.tech checks them).  The
d7t template is defined from them at the bottom.  Nothing else in evlas holds a
number that is a design rule: geometry code reads this table through
``Rules.du`` (database units of 5 nm, Magic's internal unit at magscale 1 2).
"""
from __future__ import annotations

from dataclasses import dataclass, field

DBU_PER_UM = 200  # 1 database unit = 5 nm (Magic .mag with "magscale 1 2")


@dataclass(frozen=True)
class Rules:
    # --- diffusion -----------------------------------------------------------
    diff_width: float = 0.15  # difftap.1   minimum diffusion width
    diff_space: float = 0.27  # difftap.3   diffusion to diffusion spacing
    ndiff_nwell_space: float = 0.34  # difftap.9   n+ diffusion to nwell spacing
    pdiff_nwell_enc: float = 0.18  # difftap.8   nwell enclosure of p+ diffusion
    ntap_nwell_enc: float = 0.18  # difftap.10  nwell enclosure of n+ tap
    ptap_nwell_space: float = 0.13  # difftap.11  p+ tap to nwell spacing
    # --- poly ----------------------------------------------------------------
    poly_width: float = 0.15  # poly.1a     minimum poly width (= gate length L)
    poly_space: float = 0.21  # poly.2      poly to poly spacing
    poly_diff_space: float = 0.075  # poly.4      field poly to diffusion spacing
    diff_gate_ext: float = 0.25  # poly.7      diffusion extension beyond gate
    poly_gate_ext: float = 0.13  # poly.8      poly end-cap beyond diffusion
    # --- licon ---------------------------------------------------------------
    licon: float = 0.17  # licon.1     contact size (square)
    licon_space: float = 0.17  # licon.2     contact to contact spacing
    diff_licon_enc: float = 0.04  # licon.5a    diffusion enclosure of contact
    diff_licon_enc1: float = 0.06  # licon.5c    ... in one direction
    tap_licon_enc1: float = 0.12  # licon.7     tap enclosure of contact in one direction
    poly_licon_enc: float = 0.05  # licon.8     poly enclosure of poly contact
    poly_licon_enc1: float = 0.08  # licon.8a    ... in one direction
    licon_gate_space: float = 0.05  # licon.11    diffusion contact to standard-cell gate
    pcon_ndiff_space: float = 0.19  # licon.14    poly contact to diffusion spacing
    pcon_pdiff_space: float = 0.235  # licon.9+psdm.5a poly contact to p+ diffusion
    # --- li1 -----------------------------------------------------------------
    li_width: float = 0.17  # li.1        li1 width
    li_space: float = 0.17  # li.3        li1 spacing
    li_licon_enc1: float = 0.08  # li.5        li1 enclosure of licon in one direction
    li_area: float = 0.0561  # li.6        li1 minimum area (um^2)
    # --- mcon ----------------------------------------------------------------
    mcon: float = 0.17  # ct.1        mcon size
    mcon_space: float = 0.19  # ct.2        mcon spacing
    # --- met1 ----------------------------------------------------------------
    m1_width: float = 0.14  # m1.1        met1 width
    m1_space: float = 0.14  # m1.2        met1 spacing
    m1_mcon_enc: float = 0.03  # m1.4        met1 enclosure of mcon
    m1_mcon_enc1: float = 0.06  # m1.5        ... in one direction
    m1_area: float = 0.083  # m1.6        met1 minimum area (um^2)
    # --- nwell ---------------------------------------------------------------
    nwell_width: float = 0.84  # nwell.1     nwell width
    # --- implants --------------------------------------------------------------
    implant_width: float = 0.38  # nsd.1/psd.1 implant width
    implant_space: float = 0.38  # nsd.2/psd.2 implant spacing
    implant_diff_enc: float = 0.125  # nsd.5a/psd.5a implant enclosure of diffusion
    # --- latch-up ------------------------------------------------------------
    tap_distance: float = 15.0  # LU.2/LU.3   diffusion to tap distance must be < 15 um

    @staticmethod
    def du(um: float) -> int:
        """Microns to database units (5 nm); refuses values off the 5 nm grid."""
        v = um * DBU_PER_UM
        r = round(v)
        if abs(v - r) > 1e-6:
            raise ValueError(f"{um} um is off the 5 nm manufacturing grid")
        return r


@dataclass(frozen=True)
class Template:
    """A cell template: row height, site, rails, wells and the rows for devices."""

    name: str
    rules: Rules = field(default_factory=Rules)
    height: float = 2.38  # 7 tracks of 0.34 um
    track_pitch: float = 0.34  # horizontal routing track pitch
    site: float = 0.46  # SITE width; li1 vertical tracks at 0.23 + k * 0.46
    rail_width: float = 0.48  # met1 rails, centred on the top and bottom edges
    li_rail_width: float = 0.17  # li1 under the met1 rail (li.1), centred on the edge
    well_edge: float = 1.19  # nwell / implant edge at mid-height
    nwell_overhang: float = 0.19  # nwell past the top edge (merges with the mirrored row)
    pad_y: float = 1.05  # centre of the poly-contact band between the rows
    nfet_min_w: float = 0.36  # nfet W >= 0.36 um under areaid.standardc (kit device rule)
    pfet_min_w: float = 0.42  # pfet_01v8 minimum W the kit models bin
    lengths: tuple = (0.15,)  # drawn gate length

    # Derived device rows ---------------------------------------------------
    @property
    def edge_diff(self) -> float:
        """Diffusion keeps half the diffusion spacing from the cell edge."""
        return self.rules.diff_space / 2

    @property
    def poly_edge(self) -> float:
        """Poly keeps half the poly spacing from the top and bottom cell edges."""
        return self.rules.poly_space / 2

    @property
    def nrow(self) -> tuple[float, float]:
        """(bottom, top) of the nfet diffusion row."""
        r = self.rules
        lo = self.poly_edge + r.poly_gate_ext
        hi = min(self.well_edge - r.ndiff_nwell_space,
                 self.pad_y - r.licon / 2 - r.pcon_ndiff_space)
        return _grid(lo, up=True), _grid(hi, up=False)

    @property
    def prow(self) -> tuple[float, float]:
        """(bottom, top) of the pfet diffusion row."""
        r = self.rules
        lo = max(self.well_edge + r.pdiff_nwell_enc,
                 self.pad_y + r.licon / 2 + r.pcon_pdiff_space)
        hi = self.height - self.poly_edge - r.poly_gate_ext
        return _grid(lo, up=True), _grid(hi, up=False)

    @property
    def via_y(self) -> tuple[float, float]:
        """(nfet row, pfet row) heights of the mcons that land on the contact strips: as close to
        the rails as the met1 spacing to the rail (m1.2) and the mcon enclosure (m1.5) allow."""
        r = self.rules
        d = self.rail_width / 2 + r.m1_space + r.mcon / 2 + r.m1_mcon_enc1
        return round(d, 3), round(self.height - d, 3)

    @property
    def max_w(self) -> dict[str, float]:
        n0, n1 = self.nrow
        p0, p1 = self.prow
        return {"n": round(n1 - n0, 3), "p": round(p1 - p0, 3)}

    @property
    def min_w(self) -> dict[str, float]:
        """The narrowest finger folding may make: the nfet minimum, the diffusion width (difftap.1)."""
        return {"n": self.nfet_min_w, "p": self.rules.diff_width}


def _grid(um: float, up: bool) -> float:
    """Round to the 5 nm grid, up or down."""
    import math
    v = um * DBU_PER_UM
    v = math.ceil(v - 1e-9) if up else math.floor(v + 1e-9)
    return v / DBU_PER_UM


TEMPLATES = {"d7t": Template("d7t")}


def template(name: str) -> Template:
    try:
        return TEMPLATES[name]
    except KeyError:
        raise ValueError(f"unknown template {name!r}; known: {', '.join(sorted(TEMPLATES))}") from None

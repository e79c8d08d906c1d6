"""The checks: Magic DRC (full) and the kit's KLayout deck on the placements; LVS of each cell
(netgen, the ports in the CDL's order, the devices one by one: Lvs).

Placements of each cell (the tap cell is the library's own):
  tapwrap  tap | cell | tap
  tworow   the same twice, the upper row mirrored so that the two share a rail
and one abutment array for the whole library in which every row cell stands
beside itself and beside every other row cell, in both orders (an Euler circuit
of the complete directed graph with loops), cut into rows of bounded width that
start and end with a tap, every other row mirrored.
"""
from __future__ import annotations

import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import networkx as nx

from . import devices, klayout, magic, netgen
from .model import Cell
from .progress import counted
from .spice import subckt

TAP = "evlas__tap_2"
TAP_SITES = 2
# Latch-up (LU.2, LU.3): every diffusion within 15 um of a tap of the other type.  The tap
# holds both, so taps at most 60 sites (27.6 um) apart, left edge to left edge, in every
# row keep each diffusion within 13.8 um of one (README, "Tap cell and tap spacing").
MAX_TAP_PITCH_SITES = 60
MAX_TAP_PITCH_UM = 27.6


PLACEMENTS = ("tapwrap", "tworow", "array")   # every cell is checked in each (module text)
LVS_TERMS = ("netgen", "ports", "devices")     # the terms of a cell's LVS verdict (Lvs)


class CheckError(ValueError):
    """A check result is missing or unknown: names the cell and what."""


@dataclass
class Lvs:
    """The LVS verdict of one cell: netgen's (a unique match, no property errors, the same
    pins; not run for a cell without devices: there is nothing to compare), the ports in the
    CDL's order, and the devices one by one (evlas.devices).  `terms` maps each term to '' when
    it holds, else to what is wrong; `extracted` is the extraction of the layout and `reference`
    the netlist written from the CDL."""

    cell: str
    extracted: Path
    reference: Path
    terms: dict[str, str]
    netgen_result: netgen.LvsResult | None = None
    has_devices: bool = True   # the reference has devices: then netgen's term is needed

    @property
    def failed(self) -> list[str]:
        """The terms that do not hold."""
        return [t for t, why in self.terms.items() if why]

    @property
    def passed(self) -> bool:
        need = set(LVS_TERMS) - (set() if self.has_devices else {"netgen"})
        missing = need - set(self.terms)
        if missing:
            raise CheckError(f"{self.cell}: the LVS verdict has no {', '.join(sorted(missing))} term")
        return not self.failed

    @property
    def reason(self) -> str:
        if not self.failed:
            return ("circuits match uniquely" if self.netgen_result else "no devices") + \
                ", ports in order, each device matched"
        return "; ".join(f"{t}: {self.terms[t]}" for t in self.failed)

    @property
    def report(self) -> Path | None:
        return self.netgen_result.report if self.netgen_result else None


def lvs_verdict(extracted: Path, reference: Path, cell: str, workdir: Path) -> Lvs:
    """The LVS verdict of `cell`: its extraction against its reference netlist; netgen runs in
    workdir (only when the reference has devices)."""
    ext, ref = devices.read(extracted, cell), devices.read(reference, cell)
    terms: dict[str, str] = {}
    ng = None
    if ref.devices:
        ng = netgen.lvs(extracted, cell, reference, cell, workdir)
        terms["netgen"] = "" if ng.passed else ng.reason
    terms["ports"] = devices.port_order(ext, ref)
    tol = netgen.tolerances()

    def tolerance(model: str) -> dict[str, float]:
        if model not in tol or not {"w", "l"} <= set(tol[model]):
            raise netgen.NetgenError(f"$PDK_ROOT/sky130A/{'/'.join(netgen.SETUP)} gives no W and L "
                                    f"tolerance for {model}")
        return tol[model]

    terms["devices"] = devices.compare(ext, ref, tolerance)
    return Lvs(cell, Path(extracted), Path(reference), terms, ng, bool(ref.devices))


@dataclass
class CellCheck:
    """A cell's checks: the Magic and KLayout DRC counts of each placement (PLACEMENTS), the
    rules that fired, and the LVS verdict.  Clean needs all of them, each zero or passed."""

    cell: str
    magic: dict[str, int] = field(default_factory=dict)  # placement -> Magic DRC count
    klayout: dict[str, int] = field(default_factory=dict)  # placement -> KLayout marker count
    rules: dict[str, dict[str, int]] = field(default_factory=dict)  # placement -> rule -> count
    lvs: Lvs | None = None

    def missing(self) -> list[str]:
        """The results this check lacks (or holds for no known placement)."""
        out = []
        for tool, counts in (("Magic DRC", self.magic), ("KLayout DRC", self.klayout)):
            out += [f"{tool} of {p}" for p in PLACEMENTS if p not in counts]
            out += [f"{tool} of an unknown placement {p!r}" for p in counts if p not in PLACEMENTS]
        if self.lvs is None:
            out.append("LVS")
        return out

    @property
    def clean(self) -> bool:
        gone = self.missing()
        if gone:
            raise CheckError(f"{self.cell}: no result of {', '.join(gone)}")
        return (all(self.magic[p] == 0 for p in PLACEMENTS) and all(self.klayout[p] == 0 for p in PLACEMENTS)
                and self.lvs.passed)


def pair_sequence(cells: list[str]) -> list[str]:
    """A sequence in which every ordered pair (a, b), a == b included, stands side by side."""
    g = nx.MultiDiGraph()
    for a in cells:
        for b in cells:
            g.add_edge(a, b)
    circuit = list(nx.eulerian_circuit(g, source=cells[0]))
    return [circuit[0][0]] + [b for _, b in circuit]


def array_rows(seq: list[str], widths: dict[str, float], max_um: float) -> list[list[str]]:
    """Cut seq into content rows of about max_um, neighbouring rows sharing one cell so that no
    pair of the sequence is lost at a cut; each starts and ends with a tap.  Under each content
    row (mirrored, sharing its rail) a support row of fill with taps at most the documented tap
    pitch apart, so that the array keeps the tap spacing however wide a pair of cells is."""
    rows, cur, w = [], [seq[0]], widths[seq[0]]
    for c in seq[1:]:
        if w + widths[c] > max_um and len(cur) > 1:
            rows.append(cur)
            cur, w = [cur[-1]], widths[cur[-1]]
        cur.append(c)
        w += widths[c]
    rows.append(cur)
    out = []
    for r in rows:
        content = [TAP] + r + [TAP]
        sites = round(sum(widths[c] for c in content) / SITE_UM)
        out += [content, support_row(sites)]
    return out


SITE_UM = 0.46


def support_row(sites: int) -> list[str]:
    """`sites` wide: taps at most MAX_TAP_PITCH_SITES apart (both ends included), fill between."""
    row: list[str] = []
    left = sites
    while left > 0:
        row.append(TAP)
        left -= TAP_SITES
        gap = min(left - TAP_SITES if left > MAX_TAP_PITCH_SITES - TAP_SITES else left,
                  MAX_TAP_PITCH_SITES - TAP_SITES)
        gap = max(0, gap)
        for f in (4, 2, 1):
            while gap >= f:
                row.append(f"evlas__fill_{f}")
                gap -= f
                left -= f
    return row


def tap_spacing_rows(cell: str, cell_um: float, pitch_um: float, t) -> list[list[str]]:
    """Two rows (the upper mirrored) of `cell` with taps every pitch_um (rounded to sites),
    three taps a row, the gaps filled with fill_1: the proof of the tap spacing."""
    site = t.site
    gap_sites = round(pitch_um / site) - TAP_SITES
    per = int(round(cell_um / site))
    k, rest = divmod(gap_sites, per)
    span = [cell] * k + ["evlas__fill_1"] * rest
    row = [TAP] + span + [TAP] + span + [TAP]
    return [row, list(row)]


def placements(cells: list[str]) -> dict[str, list[list[str]]]:
    out = {}
    for c in cells:
        out[f"{c}__tapwrap"] = [[TAP, c, TAP]]
        out[f"{c}__tworow"] = [[TAP, c, TAP], [TAP, c, TAP]]
    return out


def check(mag_dir: Path, cells: list[Cell], widths: dict[str, float], workdir: Path,
          jobs: int = 4, max_row_um: float = 40.0, progress=print) -> dict[str, CellCheck]:
    """Run every check on the cells whose .mag files are in mag_dir."""
    work = Path(workdir).resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    for c in cells:
        shutil.copy(Path(mag_dir) / f"{c.name}.mag", work / f"{c.name}.mag")
    names = [c.name for c in cells]
    results = {n: CellCheck(n) for n in names}
    places = placements(names)
    seq = pair_sequence(names)
    arrays = {"library__array": array_rows(seq, widths, max_row_um)}
    for name in ("evlas__fill_1", "evlas__fill_2", "evlas__fill_4", TAP):
        if name not in names:
            raise ValueError(f"the checks need {name} in the library")
    progress(f"building {len(places)} placements and the abutment array "
             f"({len(seq)} cells in {len(arrays['library__array'])} rows)")
    with ThreadPoolExecutor(jobs) as pool:
        list(pool.map(lambda kv: magic.build_array(work, kv[0], kv[1], work), {**places, **arrays}.items()))
    tops = list(places) + list(arrays)
    progress(f"Magic DRC (full) on {len(tops)} layouts in {min(jobs, len(tops))} Magic runs")
    drc = magic.drc(work, tops, work, jobs=jobs)
    progress(f"GDS and KLayout DRC ({len(tops)} layouts)")
    count = counted(progress, len(tops))

    def kl(top: str):
        gds = magic.write_gds(work, top, work / "gds" / f"{top}.gds", workdir=work / "gds" / top)
        out = top, klayout.drc(gds, top, work / "klayout" / top, threads=1)
        count(f"KLayout DRC {top}")
        return out

    with ThreadPoolExecutor(jobs) as pool:
        kres = dict(pool.map(kl, tops))
    for top in tops:
        owners = names if top in arrays else [top.split("__tapwrap")[0].split("__tworow")[0]]
        place = top.split("__")[-1]
        for o in owners:
            results[o].magic[place] = drc[top].count
            results[o].klayout[place] = kres[top].count
            rules = {f"magic: {k}": v for k, v in drc[top].rules.items()}
            rules.update({f"klayout: {k}": v for k, v in kres[top].rules.items()})
            if rules:
                results[o].rules[place] = rules
    progress(f"extraction and netgen LVS of {len(cells)} cells")
    count = counted(progress, len(cells))

    def lvs(cell: Cell):
        d = work / "lvs" / cell.name
        sp = magic.extract(work, cell.name, d)
        ref = d / f"{cell.name}_ref.spice"
        ref.write_text(subckt(cell))
        out = cell.name, lvs_verdict(sp, ref, cell.name, d)
        count(f"LVS {cell.name}")
        return out

    with ThreadPoolExecutor(jobs) as pool:
        for name, res in pool.map(lvs, cells):
            results[name].lvs = res
    for r in results.values():
        if r.missing():
            raise CheckError(f"{r.cell}: no result of {', '.join(r.missing())} (checks in {work})")
    return results

"""Short markdown reports: euler.md (width against the brute-force minimum), area.md, checks."""
from __future__ import annotations

from pathlib import Path

from . import behaviour, cdl, euler, synth, taps
from .fold import fold
from .place import place_bare
from .progress import counted
from .rules import Template
from .tools import pdk_file

# the nearest sky130_fd_sc_hd cell of each evlas cell, for reports/area.md
KIT_NEAREST = {
    "inv_1": "inv_1", "inv_2": "inv_2", "buf_2": "buf_2", "buf_4": "buf_4", "tie": "conb_1",
    "tap_2": "tapvpwrvgnd_1", "fill_1": "fill_1", "fill_2": "fill_2", "fill_4": "fill_4",
    "decap_3": "decap_3",
    # nearest in function and transistor count (the dual-rail DCVS cells against the single-rail
    # kit gate, the AND-OR stage gates against the kit's AND-OR-invert gates)
    "dcvs_and2": "and2_1", "dcvs_xor2": "xor2_1", "dcvs_xor3": "xor3_1", "dcvs_maj3": "maj3_1",
    "htbl_y2": "inv_1", "htbl_y1": "a21oi_1", "htbl_y0": "a221oi_1",
}


def _drawn_sites(mag_dir: Path, cell: str, t: Template) -> str:
    mag = mag_dir / f"{cell}.mag"
    if not mag.is_file():
        return "-"
    for line in mag.read_text().splitlines():
        if line.startswith("string FIXED_BBOX"):
            return str(round(int(line.split()[4]) / 200 / t.site))
    return "-"


def _euler_rows(f: Path, t: Template, max_nodes: int | None, mag_dir: Path) -> list[str]:
    """The rows of reports/euler.md of one CDL file (counts only: the same on any machine)."""
    rows = []
    for cell in cdl.read(f):
        if not cell.devices:
            pl = place_bare(cell, t)
            rows.append(f"| {cell.short} | 0 | 0 | {pl.sites} | {pl.sites} | 0 | {pl.sites} | no devices | - |")
            continue
        folded = fold(cell, t.max_w, t.min_w)
        pdn, pun = euler.split(folded.devices)
        o = synth.ordering(folded, t, 0.3)
        m = euler.minimum(pdn, pun, t, max_nodes)
        best = min(m.sites, o.sites)
        tap = 2 * taps.SITES if cell.own_taps else 0
        if m.proven and m.sites > m.lower:
            tag, msites = f"proven, {m.visited} nodes", f"{m.sites + tap}"
        elif m.proven or m.lower >= best:
            tag, msites = f"proven by the lower bound, {m.visited} nodes", f"{best + tap}"
        else:
            tag, msites = f"cut at {m.visited} nodes (budget)", f"{m.lower + tap}..{best + tap}"
        rows.append(f"| {cell.short} | {len(folded.devices)} | {len(o.columns)} | {o.sites + tap} | "
                    f"{_drawn_sites(mag_dir, cell.name, t)} | {o.breaks} | "
                    f"{msites} | {tag} | {euler.min_trails(pdn)}/{euler.min_trails(pun)} |")
    return rows


def euler_report(files: list[Path], t: Template, max_nodes: int | None = euler.MINIMUM_NODES,
                 mag_dir: Path = Path("build/mag"), progress=lambda m: None) -> str:
    """reports/euler.md: counts only, so the same text on any machine."""
    rows = ["# Diffusion ordering: synthesised width against the brute-force minimum", "",
            "Written by `evlas report euler`. *synth* is the order `evlas synth` draws (greedy from "
            "every start plus a bounded branch-and-bound); *minimum* is the "
            "branch-and-bound over every column order and device orientation, cut at "
            f"{max_nodes} search nodes (a count, not a time: the report is the same on any machine). "
            "'proven' when it finished; 'proven by the lower bound' when an order met the search's "
            "lower bound at the root, so that none can be narrower; when cut, *minimum* gives the lower "
            "bound..the narrowest order found. Widths in sites of "
            f"{t.site} um; trails = networkx lower bound on diffusion chains per row (n/p). "
            "*drawn* is the width of the routed cell in build/mag: wider than the ordering where the "
            "router asked for room (evlas/synth.py), or where the ordering that keeps nets together "
            "was the one that routed. Cells with matched halves (the threshold gates, `*.EVLAS mirror=`) "
            "are ordered as a left half and its mirror image, so that both sides of the latch load "
            "their nets alike (evlas/mirror.py); their minimum is that of the unconstrained order. "
            f"A cell with its own well taps (`*.EVLAS taps=ends`, the threshold gates) carries a tap of "
            f"{taps.SITES} sites at each end: synth and minimum include those {2 * taps.SITES} sites "
            "(evlas/taps.py).", "",
            "| cell | fets | columns | synth sites | drawn sites | breaks | minimum sites | search | trails n/p |",
            "|---|---|---|---|---|---|---|---|---|"]
    for k, f in enumerate(files, 1):
        progress(f"euler.md: ordering and brute-force minimum of {f.stem} ({k}/{len(files)})")
        rows += _euler_rows(f, t, max_nodes, mag_dir)
    return "\n".join(rows) + "\n"


def _kit_bbox(name: str) -> tuple[float, float]:
    mag = pdk_file("libs.ref", "sky130_fd_sc_hd", "mag", f"sky130_fd_sc_hd__{name}.mag")
    for line in mag.read_text().splitlines():
        if line.startswith("string FIXED_BBOX"):
            x0, y0, x1, y1 = map(int, line.split()[2:6])
            return (x1 - x0) / 200, (y1 - y0) / 200
    raise ValueError(f"{mag} has no FIXED_BBOX")


def area_report(files: list[Path], t: Template, progress=lambda m: None) -> str:
    from .synth import synth_cell
    rows = ["# Area against sky130_fd_sc_hd", "",
            f"Written by `evlas report area`. evlas d7t: {t.height} um rows, {t.site} um sites; "
            "sky130_fd_sc_hd: 2.72 um rows, 0.46 um sites (sizes from the kit's .mag FIXED_BBOX).", "",
            "| evlas cell | sites | area um^2 | fingers | hd cell | hd sites | hd area um^2 | ratio |",
            "|---|---|---|---|---|---|---|---|"]
    for k, f in enumerate(files, 1):
        progress(f"area.md: synthesising {f.stem} ({k}/{len(files)})")
        for cell in cdl.read(f):
            r = synth_cell(cell, t, None)
            kit = KIT_NEAREST.get(cell.short)
            if kit:
                kw, kh = _kit_bbox(kit)
                ka = kw * kh
                rows.append(f"| {cell.short} | {r.sites} | {r.area_um2:.3f} | {r.devices} | {kit} | "
                            f"{round(kw / t.site)} | {ka:.3f} | {r.area_um2 / ka:.2f} |")
            else:
                rows.append(f"| {cell.short} | {r.sites} | {r.area_um2:.3f} | {r.devices} | - | - | - | - |")
    counter = _counter_area(files, t)
    if counter:
        rows += ["", counter]
    return "\n".join(rows) + "\n"


def _kit_fets(name: str) -> int:
    """Transistors of a kit cell, counted in the kit's SPICE netlist."""
    text = pdk_file("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice").read_text()
    start = text.index(f".subckt sky130_fd_sc_hd__{name} ")
    body = text[start:text.index(".ends", start)]
    return sum(1 for ln in body.splitlines() if ln[:1] in "XxMm")


def _counter_area(files: list[Path], t: Template) -> str:
    """The 7/3 counter: seven threshold gates and the three AND-OR gates against four fa_1."""
    from .synth import synth_cell
    names = [f"htbl_th{k}" for k in range(1, 8)] + ["htbl_y0", "htbl_y1", "htbl_y2"]
    by_name = {c.short: c for f in files for c in cdl.read(f)}
    if not all(n in by_name for n in names):
        return ""
    area = sum(synth_cell(by_name[n], t, None).area_um2 for n in names)
    fets = sum(len(by_name[n].devices) for n in names)
    kw, kh = _kit_bbox("fa_1")
    fa_fets = _kit_fets("fa_1")
    return (f"7/3 counter (sum of cell areas, no routing): evlas hybrid (htbl_th1..7 + htbl_y0, y1, y2) "
            f"{area:.1f} um^2, {fets} transistors; four sky130_fd_sc_hd__fa_1 {4 * kw * kh:.1f} um^2, "
            f"{4 * fa_fets} transistors; ratio {area / (4 * kw * kh):.2f}.")


SIMULATED = list(behaviour.MODELS)   # the cells with a vector bench (evlas/sim.py)


def simulated(names: list[str]) -> list[str]:
    """The cells among `names` (short names) that have a vector bench, in the report's order."""
    return [c for c in SIMULATED if c in names]


def extracted_report(mag_dir: Path, work: Path, jobs: int = 4, cells: list[str] = SIMULATED,
                     progress=lambda m: None) -> str:
    """Every vector at tt and ss, and the ss margins, on the extraction with parasitics."""
    from concurrent.futures import ThreadPoolExecutor
    from . import magic, sim
    count = counted(progress, len(cells))

    def one(cell: str):
        progress(f"extracted.md: {cell}: extraction")
        pex = magic.extract(mag_dir, f"evlas__{cell}", work / cell, pex=True)
        vec = {}
        for k in ("tt", "ss"):
            progress(f"extracted.md: {cell}: every vector at {k}")
            vec[k] = sim.vectors(cell, k, work / cell / f"v_{k}", netlist=pex)
        mar = None
        if cell.startswith("htbl_th"):
            progress(f"extracted.md: {cell}: margin at ss")
            mar = sim.margin(cell, work / cell / "m", "ss", netlist=pex)
        count(f"extracted.md: {cell}")
        return cell, vec, mar

    rows = ["# After extraction", "",
            "Written by `evlas report extracted`: Magic's extraction with parasitics (extresist) of the "
            "synthesised layouts, the benches of evlas/sim.py (every input vector in one transient, "
            "outputs compared with evlas/behaviour.py and held to 95 % / 5 % of VDD).", "",
            "| cell | tt mismatches | tt lowest 1 / highest 0 (V) | ss mismatches | ss lowest 1 / highest 0 (V) |",
            "|---|---|---|---|---|"]
    margins = ["", "Threshold-gate margins at ss after extraction (dV 200 ps after CLK rises; the worse "
               "of two placements of the ones):", "",
               "| cell | s = T-1: dV (V), decided | s = T: dV (V), decided |", "|---|---|---|"]
    margin_head = len(margins)
    with ThreadPoolExecutor(jobs) as pool:
        for cell, vec, mar in pool.map(one, cells):
            tt, ss = vec["tt"], vec["ss"]
            rows.append(f"| {cell} | {len(tt.mismatches)}/{tt.samples} | {tt.min_high:.3f} / {tt.max_low:.3f} | "
                        f"{len(ss.mismatches)}/{ss.samples} | {ss.min_high:.3f} / {ss.max_low:.3f} |")
            if mar:
                cols = []
                for s_val in sorted({r.s for r in mar.rows}):
                    rs = [r for r in mar.rows if r.s == s_val]
                    w = min(rs, key=lambda r: r.diff if r.expected else -r.diff)
                    ok = "right" if w.resolved_to == w.expected else "WRONG"
                    cols.append(f"{w.diff:+.3f}, {ok}")
                margins.append(f"| {cell} | " + " | ".join(cols) + " |")
    # the margin table only when some cell has a margin test (the threshold gates)
    return "\n".join(rows + (margins if len(margins) > margin_head else [])) + "\n"


def check_table(res: dict) -> str:
    rows = ["| cell | Magic DRC tapwrap/tworow/array | KLayout tapwrap/tworow/array | LVS |",
            "|---|---|---|---|"]
    for name, r in res.items():
        m = "/".join(str(r.magic.get(k, "-")) for k in ("tapwrap", "tworow", "array"))
        k = "/".join(str(r.klayout.get(k, "-")) for k in ("tapwrap", "tworow", "array"))
        lvs = ("pass" if r.lvs and r.lvs.passed else "FAIL") + (f" ({r.lvs.reason})" if r.lvs else "")
        rows.append(f"| {name} | {m} | {k} | {lvs} |")
        for place, rules in r.rules.items():
            for rule, n in rules.items():
                rows.append(f"|   {place}: {rule} | {n} | | |")
    return "\n".join(rows) + "\n"




"""Short markdown reports: euler.md (width against the brute-force minimum), area.md, checks."""
from __future__ import annotations

import os
import tempfile
import time
from pathlib import Path

from . import cdl, euler
from .fold import fold
from .place import place_bare
from .rules import Template
from .tools import pdk_file

# the nearest sky130_fd_sc_hd cell of each evlas cell, for reports/area.md
KIT_NEAREST = {
    "inv_1": "inv_1", "inv_2": "inv_2", "buf_2": "buf_2", "buf_4": "buf_4", "tie": "conb_1",
    "tap_2": "tapvpwrvgnd_1", "fill_1": "fill_1", "fill_2": "fill_2", "fill_4": "fill_4",
    "decap_3": "decap_3",
}


def write(path: Path, text: str) -> None:
    """Write atomically: a report is either the old one or the whole new one."""
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=".tmp_")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.replace(tmp, path)


def euler_report(files: list[Path], t: Template, budget: float | None) -> str:
    rows = ["# Diffusion ordering: synthesised width against the brute-force minimum", "",
            "Written by `evlas report euler`. *synth* is the order `evlas synth` draws (greedy from "
            "every start plus a bounded branch-and-bound); *minimum* is the exhaustive "
            f"branch-and-bound over every column order and device orientation (time limit {budget} s; "
            "'proven' when it finished). Widths in sites of "
            f"{t.site} um; trails = networkx lower bound on diffusion chains per row (n/p).", "",
            "| cell | fets | columns | synth sites | breaks | minimum sites | search | trails n/p |",
            "|---|---|---|---|---|---|---|---|"]
    for f in files:
        for cell in cdl.read(f):
            if not cell.devices:
                pl = place_bare(cell, t)
                rows.append(f"| {cell.short} | 0 | 0 | {pl.sites} | 0 | {pl.sites} | no devices | - |")
                continue
            folded = fold(cell, t.max_w, {"n": t.nfet_min_w, "p": t.rules.diff_width})
            pdn, pun = euler.split(folded.devices)
            o = euler.euler_chains(pdn, pun, t)
            t0 = time.perf_counter()
            m = euler.minimum(pdn, pun, t, budget)
            dt = time.perf_counter() - t0
            if m.proven:
                tag, msites = f"proven, {m.visited} nodes, {dt:.1f} s", f"{m.sites}"
            else:
                tag, msites = f"cut at {budget} s, {m.visited} nodes", f"{m.lower}..{min(m.sites, o.sites)}"
            rows.append(f"| {cell.short} | {len(folded.devices)} | {len(o.columns)} | {o.sites} | {o.breaks} | "
                        f"{msites} | {tag} | {euler.min_trails(pdn)}/{euler.min_trails(pun)} |")
    return "\n".join(rows) + "\n"


def _kit_bbox(name: str) -> tuple[float, float]:
    mag = pdk_file("libs.ref", "sky130_fd_sc_hd", "mag", f"sky130_fd_sc_hd__{name}.mag")
    for line in mag.read_text().splitlines():
        if line.startswith("string FIXED_BBOX"):
            x0, y0, x1, y1 = map(int, line.split()[2:6])
            return (x1 - x0) / 200, (y1 - y0) / 200
    raise ValueError(f"{mag} has no FIXED_BBOX")


def area_report(files: list[Path], t: Template) -> str:
    from .synth import synth_cell
    rows = ["# Area against sky130_fd_sc_hd", "",
            f"Written by `evlas report area`. evlas d7t: {t.height} um rows, {t.site} um sites; "
            "sky130_fd_sc_hd: 2.72 um rows, 0.46 um sites (sizes from the kit's .mag FIXED_BBOX).", "",
            "| evlas cell | sites | area um^2 | fingers | hd cell | hd sites | hd area um^2 | ratio |",
            "|---|---|---|---|---|---|---|---|"]
    for f in files:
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
    return "\n".join(rows) + "\n"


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




"""KLayout DRC with the kit deck sky130A_mr.drc (FEOL, BEOL and off-grid checks on)."""
from __future__ import annotations

import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from .tools import DrcResult, ToolError, cores, pdk_file, require, run, scratch_dir

__all__ = ["DrcResult", "KlayoutError", "drc", "count_lyrdb"]


class KlayoutError(ToolError):
    """KLayout failed or wrote no readable report."""


def count_lyrdb(path: Path) -> dict[str, int]:
    """Markers per rule (category) in a KLayout report database."""
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as exc:
        raise KlayoutError(f"cannot read DRC report {path}: {exc}") from exc
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise KlayoutError(f"{path} is not a KLayout report database")
    counts = Counter((item.findtext("category") or "?").strip().strip("'")
                     for item in items.iter("item"))
    return dict(counts)


def drc(gds: Path | str, top: str, workdir: Path | str, threads: int | None = None,
        timeout: float = 900.0) -> DrcResult:
    """Run sky130A_mr.drc on cell `top` of `gds`; report is <workdir>/<top>_drc.lyrdb."""
    klayout = require("klayout")
    deck = pdk_file("libs.tech", "klayout", "drc", "sky130A_mr.drc")
    work = scratch_dir(workdir)
    src = Path(gds).resolve()
    if not src.is_file():
        raise FileNotFoundError(f"GDS not found: {src}")
    report = work / f"{top}_drc.lyrdb"   # absolute: the deck resolves relative to the input
    report.unlink(missing_ok=True)
    thr = threads or min(4, cores())
    cmd = [klayout, "-b", "-r", deck, "-rd", f"input={src}", "-rd", f"report={report}",
           "-rd", f"top_cell={top}", "-rd", "feol=true", "-rd", "beol=true",
           "-rd", "offgrid=true", "-rd", f"thr={thr}"]
    run(cmd, work, work / f"{top}_klayout.log", timeout)
    if not report.is_file():
        raise KlayoutError(f"KLayout wrote no report (log: {work / top}_klayout.log)")
    rules = count_lyrdb(report)
    return DrcResult(cell=top, count=sum(rules.values()), rules=rules)

"""The evlas command: synth, euler, check, report."""
from __future__ import annotations

import argparse
import glob
import sys
import time
from pathlib import Path

from . import cdl, euler, reports, synth, taps
from .fold import FoldError, fold
from .route import RouteError
from .rules import template
from .synth import synth_many
from .tools import PdkMissing, ToolError, ToolMissing, cores


def _cells_arg(args) -> list[Path]:
    files = [Path(f) for f in args.cdl]
    if args.all:
        files += sorted(Path(p) for p in glob.glob(str(Path(args.cells) / "*.spice")))
    if not files:
        raise SystemExit("evlas: name CDL files or give --all")
    for f in files:
        if not f.is_file():
            raise SystemExit(f"evlas: no such file: {f}")
    return files


def cmd_synth(args) -> int:
    t = template(args.template)
    out = Path(args.output)
    files = _cells_arg(args)
    for f in files:
        cdl.read(f)  # every file is read before anything is written
    t0 = time.perf_counter()
    for i, (f, results, dt) in enumerate(synth_many(files, t, out, args.effort, args.jobs), 1):
        for r in results:
            print(f"[{i}/{len(files)}] {r.cell:22s} {r.sites:3d} sites {r.width_um:6.2f} um "
                  f"{r.area_um2:7.3f} um^2  {r.devices:3d} fets  {r.breaks} breaks  {dt:5.2f} s  -> {r.mag}",
                  flush=True)
    print(f"{len(files)} files in {time.perf_counter() - t0:.2f} s")
    return 0


def cmd_euler(args) -> int:
    t = template(args.template)
    for f in _cells_arg(args):
        for cell in cdl.read(f):
            folded = fold(cell, t.max_w, t.min_w)
            pdn, pun = euler.split(folded.devices)
            o = synth.ordering(folded, t, args.effort)
            how = " (mirror-symmetric halves)" if "mirror" in folded.attrs else ""
            print(f"{cell.name}: {len(folded.devices)} fets in {len(o.columns)} columns{how}")
            for row, name in (("p", "pfet row"), ("n", "nfet row")):
                for k, ch in enumerate(o.chains[row]):
                    print(f"  {name} chain {k + 1}: {' '.join(ch)}")
            print(f"  gate order: {' '.join(c.gate for c in o.columns)}")
            print(f"  breaks: {o.breaks}   width: {o.sites} sites ({o.width_du / 200:.2f} um drawn)")
            if cell.own_taps:
                print(f"  own well taps (taps=ends): {taps.SITES} sites at each end, "
                      f"{o.sites + 2 * taps.SITES} sites in all")
            if args.minimum:
                m = euler.minimum(pdn, pun, t, args.nodes)
                if m.proven:
                    how = "the lower bound met" if m.sites == m.lower else "search finished"
                    print(f"  brute-force minimum: {m.sites} sites (proven, {how}, {m.visited} nodes)")
                else:
                    print(f"  brute-force minimum: between {m.lower} and {m.sites} sites (search cut at "
                          f"{m.visited} nodes, the budget)")
    return 0


def cmd_check(args) -> int:
    from .check import check
    template(args.template)  # an unknown template is an error before any tool runs
    files = _cells_arg(args)
    mag = Path(args.mag)
    cells, widths = [], {}
    for f in files:
        for c in cdl.read(f):
            if not (mag / f"{c.name}.mag").is_file():
                raise SystemExit(f"evlas: {mag / (c.name + '.mag')} is missing: run evlas synth first")
            cells.append(c)
    for c in cells:
        widths[c.name] = _mag_width(mag / f"{c.name}.mag")
    if not any(c.name.endswith("tap_2") for c in cells):
        tap = Path(args.cells) / "tap_2.spice"
        cells += cdl.read(tap)
        widths[cells[-1].name] = _mag_width(mag / f"{cells[-1].name}.mag")
    t0 = time.perf_counter()
    res = check(mag, cells, widths, Path(args.work), jobs=args.jobs,
                progress=lambda m: print(f"[{time.perf_counter() - t0:6.1f} s] {m}", flush=True))
    text = reports.check_table(res)
    print(text)
    if args.report:
        reports.write(Path(args.report), "# Checks\n\nMagic DRC (full), KLayout sky130A_mr.drc (feol, beol, "
                      "offgrid) and netgen LVS, written by `evlas check`.\n\n" + text)
    bad = [n for n, r in res.items() if not r.clean]
    if bad:
        print(f"FAILED: {', '.join(bad)}")
        return 1
    print(f"all {len(res)} cells clean")
    return 0


def _mag_width(path: Path) -> float:
    for line in path.read_text().splitlines():
        if line.startswith("string FIXED_BBOX"):
            return int(line.split()[4]) / 200
    raise SystemExit(f"evlas: {path} has no FIXED_BBOX")


def cmd_report(args) -> int:
    t = template(args.template)
    files = _cells_arg(args)
    if args.which in ("euler", "all"):
        reports.write(Path(args.reports) / "euler.md",
                      reports.euler_report(files, t, args.nodes, Path(args.mag)))
    if args.which in ("area", "all"):
        reports.write(Path(args.reports) / "area.md", reports.area_report(files, t))
    if args.which == "extracted":
        reports.write(Path(args.reports) / "extracted.md",
                      reports.extracted_report(Path(args.mag).resolve(), Path(args.work).resolve(),
                                               cores()))
    return 0


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="evlas", description="standard-cell layout synthesis for SKY130")
    p.add_argument("--template", default="d7t", help="cell template (default d7t)")
    sub = p.add_subparsers(dest="cmd", required=True)

    def files(sp):
        sp.add_argument("cdl", nargs="*", help="hand-written CDL files")
        sp.add_argument("--all", action="store_true", help="every cells/*.spice")
        sp.add_argument("--cells", default="cells", help="folder of the cell CDL (default cells)")
        sp.add_argument("--template", default=argparse.SUPPRESS)

    s = sub.add_parser("synth", help="CDL -> Magic .mag")
    files(s)
    s.add_argument("-o", "--output", default="build/mag")
    effort = ("effort of the ordering search per cell, counted in search steps, not seconds "
              "(per unit: euler.ITERATIONS_PER_EFFORT local-search steps, euler.NODES_PER_EFFORT "
              "branch-and-bound nodes); default 0.3")
    s.add_argument("--effort", type=float, default=0.3, help=effort)
    s.add_argument("-j", "--jobs", type=int, default=None, help="parallel processes (default: cores)")
    s.set_defaults(func=cmd_synth)

    e = sub.add_parser("euler", help="print chains, breaks and width in sites")
    files(e)
    e.add_argument("--effort", type=float, default=0.3, help=effort)
    e.add_argument("--minimum", action="store_true", help="also run the brute-force search")
    nodes = f"node budget of the brute-force minimum (default {euler.MINIMUM_NODES})"
    e.add_argument("--nodes", type=int, default=euler.MINIMUM_NODES, help=nodes)
    e.set_defaults(func=cmd_euler)

    c = sub.add_parser("check", help="Magic DRC, KLayout DRC and netgen LVS")
    files(c)
    c.add_argument("--mag", default="build/mag")
    c.add_argument("--work", default="build/check")
    c.add_argument("--report", default=None, help="write the table to this markdown file")
    c.add_argument("-j", "--jobs", type=int, default=None)
    c.set_defaults(func=cmd_check)

    r = sub.add_parser("report", help="write reports/euler.md and reports/area.md")
    files(r)
    r.add_argument("which", choices=["euler", "area", "all", "extracted"])
    r.add_argument("--mag", default="build/mag")
    r.add_argument("--work", default="build/extracted")
    r.add_argument("--reports", default="reports")
    r.add_argument("--nodes", type=int, default=euler.MINIMUM_NODES, help=nodes)
    r.set_defaults(func=cmd_report)
    from .views import add_commands
    add_commands(sub)

    args = p.parse_args(argv)
    if getattr(args, "jobs", 1) is None:
        args.jobs = cores()
    try:
        return args.func(args)
    except cdl.CdlError as err:
        print(f"evlas: {err}", file=sys.stderr)
        return 2
    except (FoldError, RouteError) as err:
        print(f"evlas: {err}", file=sys.stderr)
        return 2
    except ValueError as err:
        print(f"evlas: {err}", file=sys.stderr)
        return 2
    except (ToolMissing, PdkMissing) as err:
        print(f"evlas: {err}", file=sys.stderr)
        return 3
    except ToolError as err:
        print(f"evlas: {err}", file=sys.stderr)
        return 4


if __name__ == "__main__":
    sys.exit(main())

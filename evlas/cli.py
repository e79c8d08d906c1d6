"""The evlas command: synth, euler, check, report."""
from __future__ import annotations

import argparse
import glob
import sys
import time
from pathlib import Path

from . import cdl, euler, magfile, reports, synth, taps
from .files import OutputPathError, output_dir, output_file, write_text
from .fold import FoldError, fold
from .progress import Progress
from .route import RouteError
from .rules import template
from .synth import synth_many
from .tools import PdkMissing, ToolError, ToolMissing, cores, pdk_file


def _all_cells(args) -> list[Path]:
    return sorted(Path(p) for p in glob.glob(str(Path(args.cells) / "*.spice")))


def _cells_arg(args, default_all: bool = False) -> list[Path]:
    files = [Path(f) for f in args.cdl]
    if args.all or (default_all and not files):
        files += _all_cells(args)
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
    progress = args.progress
    waiting = [f.stem for f in files]
    progress(f"synth: {len(files)} files on {min(args.jobs, len(files))} processes: {', '.join(waiting)}")
    for i, (f, results, dt) in enumerate(synth_many(files, t, out, args.effort, args.jobs), 1):
        waiting.remove(f.stem)
        progress(f"synth: {f.stem} done ({i}/{len(files)})"
                 + (f"; still running or queued: {', '.join(waiting)}" if waiting else ""))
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
            args.progress(f"euler: ordering {cell.short}")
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
                args.progress(f"euler: brute-force minimum of {cell.short} ({args.nodes} nodes at most)")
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
            _need_mag(mag, c.name)
            cells.append(c)
    for c in cells:
        widths[c.name] = _mag_width(mag / f"{c.name}.mag")
    if not any(c.name.endswith("tap_2") for c in cells):
        tap = Path(args.cells) / "tap_2.spice"
        cells += cdl.read(tap)
        widths[cells[-1].name] = _mag_width(mag / f"{cells[-1].name}.mag")
    res = check(mag, cells, widths, Path(args.work), jobs=args.jobs, progress=args.progress)
    text = reports.check_table(res)
    print(text)
    if args.report:
        write_text(Path(args.report), "# Checks\n\nMagic DRC (full), KLayout sky130A_mr.drc (feol, beol, "
                      "offgrid) and netgen LVS, written by `evlas check`.\n\n" + text)
    bad = [n for n, r in res.items() if not r.clean]
    if bad:
        print(f"FAILED: {', '.join(bad)}")
        return 1
    print(f"all {len(res)} cells clean")
    return 0


def _need_mag(mag_dir: Path, cell: str) -> Path:
    path = mag_dir / f"{cell}.mag"
    if not path.is_file():
        raise SystemExit(f"evlas: {path} is missing: run evlas synth first")
    return path


def _mag_width(path: Path) -> float:
    """The cell's width from its .mag, read strictly (evlas/magfile.py)."""
    try:
        return magfile.size_um(path, magfile.tech_layers(pdk_file("libs.tech", "magic", "sky130A.tech")))[0]
    except magfile.MagFileError as err:
        raise SystemExit(f"evlas: {err}") from None


def cmd_report(args) -> int:
    """The reports cover the cells named, or with none named every cells/*.spice (as --all);
    extracted.md those of them with a vector bench."""
    t = template(args.template)
    files = _cells_arg(args, default_all=True)
    written = []
    if args.which in ("euler", "all"):
        written.append(write_text(Path(args.reports) / "euler.md",
                                  reports.euler_report(files, t, args.nodes, Path(args.mag), args.progress)))
    if args.which in ("area", "all"):
        written.append(write_text(Path(args.reports) / "area.md", reports.area_report(files, t, args.progress)))
    if args.which == "extracted":
        names = reports.simulated([c.short for f in files for c in cdl.read(f)])
        if not names:
            raise SystemExit(f"evlas: none of {', '.join(str(f) for f in files)} has a vector bench "
                             f"(those are {', '.join(reports.SIMULATED)})")
        for n in names:
            _need_mag(Path(args.mag), f"evlas__{n}")
        args.progress(f"extracted.md: {len(names)} cells: {', '.join(names)}")
        written.append(write_text(Path(args.reports) / "extracted.md",
                                  reports.extracted_report(Path(args.mag).resolve(), Path(args.work).resolve(),
                                                           args.jobs, names, args.progress)))
    for w in written:
        print(f"wrote {w}")
    return 0


def _check_outputs(args) -> None:
    """Every output path of the command, before it does anything (evlas/files.py)."""
    for dest, kind, flag in getattr(args, "outputs", ()):
        value = getattr(args, dest, None)
        if value is None:
            continue
        (output_dir if kind == "dir" else output_file)(value, flag)


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="evlas", description="standard-cell layout synthesis for SKY130")
    p.add_argument("--template", default="d7t", help="cell template (default d7t)")
    quiet = "no progress lines (they go to stderr, at least every 30 s on long steps)"
    p.add_argument("-q", "--quiet", action="store_true", help=quiet)
    sub = p.add_subparsers(dest="cmd", required=True)

    def files(sp):
        sp.add_argument("cdl", nargs="*", help="hand-written CDL files")
        sp.add_argument("--all", action="store_true", help="every cells/*.spice")
        sp.add_argument("--cells", default="cells", help="folder of the cell CDL (default cells)")
        sp.add_argument("--template", default=argparse.SUPPRESS)
        sp.add_argument("-q", "--quiet", action="store_true", default=argparse.SUPPRESS, help=quiet)

    s = sub.add_parser("synth", help="CDL -> Magic .mag")
    files(s)
    s.add_argument("-o", "--output", default="build/mag")
    effort = ("effort of the ordering search per cell, counted in search steps, not seconds "
              "(per unit: euler.ITERATIONS_PER_EFFORT local-search steps, euler.NODES_PER_EFFORT "
              "branch-and-bound nodes); default 0.3")
    s.add_argument("--effort", type=float, default=0.3, help=effort)
    s.add_argument("-j", "--jobs", type=int, default=None, help="parallel processes (default: cores)")
    s.set_defaults(func=cmd_synth, outputs=[("output", "dir", "-o")])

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
    c.set_defaults(func=cmd_check, outputs=[("work", "dir", "--work"), ("report", "file", "--report")])

    r = sub.add_parser("report", help="write reports/euler.md and reports/area.md, or reports/extracted.md "
                                      "(the cells named, default every cells/*.spice)")
    r.add_argument("which", choices=["euler", "area", "all", "extracted"])
    files(r)
    r.add_argument("--mag", default="build/mag")
    r.add_argument("--work", default="build/extracted")
    r.add_argument("--reports", default="reports")
    r.add_argument("--nodes", type=int, default=euler.MINIMUM_NODES, help=nodes)
    r.add_argument("-j", "--jobs", type=int, default=None)
    r.set_defaults(func=cmd_report, outputs=[("reports", "dir", "--reports"), ("work", "dir", "--work")])
    from .views import add_commands
    add_commands(sub, quiet)

    args = p.parse_args(argv)
    if getattr(args, "jobs", 1) is None:
        args.jobs = cores()
    try:
        _check_outputs(args)
        with Progress(quiet=args.quiet) as args.progress:
            return args.func(args)
    except OutputPathError as err:
        print(f"evlas: {err}", file=sys.stderr)
        return 2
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

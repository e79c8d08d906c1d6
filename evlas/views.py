"""The library views on the command line: evlas char, lef, lib, verilog, datasheet.

    evlas char [--corners tt,ss]   ngspice characterisation -> build/char/<corner>.json
    evlas lib                      Liberty  -> lib/evlas_d7t__tt_025C_1v80.lib, ..._ss_100C_1v60.lib
    evlas lef                      LEF      -> lib/evlas_d7t.lef and the tech LEF lib/evlas_d7t__nom.tlef
    evlas verilog                  Verilog  -> lib/evlas_d7t.v
    evlas datasheet                docs/cells/<cell>.md (pictures in build/datasheet/)

Every command works on the .mag files of `evlas synth` (--mag, default build/mag).  The
cells are those named on the command line, or every cells/*.spice with --all, or by default
the library's list lib/evlas_d7t.cells (the cells the committed views cover).
"""
from __future__ import annotations

import argparse
import glob
from pathlib import Path

from . import cdl
from .constraints import CONS_SLEWS
from .char import CORNERS, CharError, characterise, lib_name, load_results
from .datasheet import write_datasheets
from .lef import CELL_LEF, TECH_LEF, write_lef
from .liberty import write_liberty
from .tools import cores
from .verilog import write_verilog

__all__ = ["add_commands", "library_cells", "MANIFEST"]

ROOT = Path(__file__).resolve().parent.parent
MANIFEST = ROOT / "lib" / "evlas_d7t.cells"
MANIFEST_ARG = "lib/evlas_d7t.cells"   # the command line's default: relative, as cells/ and build/ are


def library_cells(manifest: Path = MANIFEST, cells_dir: Path = ROOT / "cells") -> list[Path]:
    """CDL files of the cells listed in the manifest (one short name a line, # comments)."""
    if not manifest.is_file():
        raise CharError(f"{manifest} is missing: name CDL files or give --all")
    out = []
    for no, line in enumerate(manifest.read_text().splitlines(), 1):
        name = line.split("#", 1)[0].strip()
        if not name:
            continue
        f = Path(cells_dir) / f"{name}.spice"
        if not f.is_file():
            raise CharError(f"{manifest}:{no}: no {f}")
        out.append(f)
    return out


def _files(args) -> list[Path]:
    files = [Path(f) for f in args.cdl]
    if args.all:
        files += sorted(Path(p) for p in glob.glob(str(Path(args.cells) / "*.spice")))
    if not files:
        files = library_cells(Path(args.manifest), Path(args.cells))
    for f in files:
        if not f.is_file():
            raise SystemExit(f"evlas: no such file: {f}")
    return files


def _names(files: list[Path]) -> list[str]:
    return [c.name for f in files for c in cdl.read(f)]


def _corners(args) -> list[str]:
    ks = [k.strip() for k in args.corners.split(",") if k.strip()]
    for k in ks:
        if k not in CORNERS:
            raise SystemExit(f"evlas: unknown corner {k!r} (known: {', '.join(CORNERS)})")
    return ks


def _results(args, corners: list[str]) -> dict[str, dict]:
    return {k: load_results(Path(args.char) / f"{k}.json") for k in corners}


def cmd_char(args) -> int:
    files = _files(args)
    corners = _corners(args)
    p = args.progress
    p(f"characterising {len(_names(files))} cells at {', '.join(corners)} (one ngspice session per corner)")
    paths = characterise(files, Path(args.mag), Path(args.char), Path(args.work) / "char", corners,
                         jobs=args.jobs or cores(), progress=p)
    for k, path in paths.items():
        res = load_results(path)
        arcs = sum(len(c["arcs"]) for c in res["cells"].values())
        cons = sum(len(c.get("constraints", [])) for c in res["cells"].values())
        print(f"{k} ({lib_name(CORNERS[k])}): {len(res['cells'])} cells, {arcs} arcs x 49 points, "
              f"{cons} setup/hold groups x 2 x {len(CONS_SLEWS) ** 2} points, ngspice {res['seconds']:.1f} s "
              f"-> {path}")
    return 0


def cmd_lib(args) -> int:
    corners = _corners(args)
    names = set(_names(_files(args)))
    results = _results(args, corners)
    for k, res in results.items():   # every corner checked before any file is written
        missing = names - set(res["cells"])
        extra = set(res["cells"]) - names
        if missing or extra:
            raise CharError(f"{Path(args.char) / (k + '.json')} covers other cells than asked "
                            f"(missing {sorted(missing)}, extra {sorted(extra)}): run `evlas char` again")
    for k, res in results.items():
        path = write_liberty(res, Path(args.lib))
        print(f"wrote {path} ({path.stat().st_size} bytes, {len(res['cells'])} cells)")
    return 0


def cmd_lef(args) -> int:
    names = _names(_files(args))
    args.progress(f"lef: Magic lef write of {len(names)} cells")
    lef, tlef = write_lef(Path(args.mag), names, Path(args.lib) / CELL_LEF,
                          Path(args.lib) / TECH_LEF, Path(args.work) / "lef")
    for p in (lef, tlef):
        print(f"wrote {p} ({p.stat().st_size} bytes)")
    return 0


def cmd_verilog(args) -> int:
    path = write_verilog(_results(args, _corners(args)), Path(args.lib) / "evlas_d7t.v")
    print(f"wrote {path} ({path.stat().st_size} bytes)")
    return 0


def cmd_datasheet(args) -> int:
    write_datasheets(_files(args), Path(args.mag), _results(args, _corners(args)), Path(args.docs),
                     Path(args.work) / "datasheet", args.jobs, progress=args.progress)
    return 0


def add_commands(sub, quiet: str = "no progress lines") -> None:
    """Add char, lef, lib, verilog and datasheet to the `evlas` argument subparsers."""
    def common(sp, corners=True):
        sp.add_argument("cdl", nargs="*", help="hand-written CDL files (default: lib/evlas_d7t.cells)")
        sp.add_argument("--all", action="store_true", help="every cells/*.spice")
        sp.add_argument("--cells", default="cells", help="folder of the cell CDL (default cells)")
        sp.add_argument("--manifest", default=MANIFEST_ARG,
                        help=f"the library's cell list (default {MANIFEST_ARG})")
        sp.add_argument("-q", "--quiet", action="store_true", default=argparse.SUPPRESS, help=quiet)
        sp.add_argument("--mag", default="build/mag", help=".mag files of `evlas synth`")
        sp.add_argument("--char", default="build/char", help="results of `evlas char` (JSON)")
        sp.add_argument("--lib", default="lib", help="output folder of the views (default lib)")
        sp.add_argument("--work", default="build/views", help="scratch folder")
        sp.add_argument("-j", "--jobs", type=int, default=None)
        if corners:
            sp.add_argument("--corners", default="tt,ss", help="comma-separated (default tt,ss)")

    s = sub.add_parser("char", help="ngspice characterisation of the extracted layouts (NLDM, power, leakage)")
    common(s)
    s.set_defaults(func=cmd_char, outputs=[("char", "dir", "--char"), ("work", "dir", "--work")])
    s = sub.add_parser("lib", help="Liberty files from the characterisation")
    common(s)
    s.set_defaults(func=cmd_lib, outputs=[("lib", "dir", "--lib")])
    s = sub.add_parser("lef", help="cell LEF (Magic lef write) and tech LEF")
    common(s, corners=False)
    s.set_defaults(func=cmd_lef, outputs=[("lib", "dir", "--lib"), ("work", "dir", "--work")])
    s = sub.add_parser("verilog", help="behavioural Verilog with specify path delays")
    common(s)
    s.set_defaults(func=cmd_verilog, outputs=[("lib", "dir", "--lib")])
    s = sub.add_parser("datasheet", help="docs/cells/<cell>.md with a layout picture")
    common(s)
    s.add_argument("--docs", default="docs/cells")
    s.set_defaults(func=cmd_datasheet, outputs=[("docs", "dir", "--docs"), ("work", "dir", "--work")])

"""Wall-clock figures, printed and never judged: `python3 -m evlas.bench [--char]` (make bench).

Synthesis and the brute-force minimum are bounded by counts (evlas/euler.py), so what they
produce is the same on any machine; how long they take is not, so it is measured here, not
asserted by a test."""
from __future__ import annotations

import argparse
import tempfile
import time
from pathlib import Path

from . import cdl, euler, synth
from .fold import fold
from .progress import Progress
from .rules import template
from .tools import cores as usable_cores

def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python3 -m evlas.bench", description=__doc__.splitlines()[0])
    p.add_argument("--char", action="store_true",
                   help="also characterise the library's cells with ngspice (minutes)")
    p.add_argument("--nodes", type=int, default=euler.MINIMUM_NODES, help="node budget of the minimum")
    p.add_argument("--cells", default="cells", help="folder of the cell CDL (default cells)")
    p.add_argument("--manifest", default="lib/evlas_d7t.cells", help="the library's cell list, for --char")
    p.add_argument("-q", "--quiet", action="store_true", help="no progress lines on stderr")
    args = p.parse_args(argv)
    with Progress(quiet=args.quiet) as progress:
        return _bench(args, progress)


def _bench(args, progress: Progress) -> int:
    t = template("d7t")
    files = sorted(Path(args.cells).glob("*.spice"))
    if not files:
        raise SystemExit(f"evlas.bench: no {args.cells}/*.spice")
    cores = usable_cores()
    print(f"cores used: {cores} (os.sched_getaffinity)")
    with tempfile.TemporaryDirectory(prefix="evlas_bench_") as tmp:
        mag = Path(tmp) / "mag"
        print("\nsynthesis, one process: wall time; branch-and-bound nodes of the search that gave the drawn "
              "ordering (0: a compact, fallback or mirrored ordering, which has none)")
        t0 = time.perf_counter()
        for f in files:
            progress(f"bench: synthesising {f.stem} in one process")
            _, res, dt = next(synth.synth_many([f], t, mag, jobs=1))
            nodes = sum(r.ordering.visited for r in res if r.ordering)
            print(f"  {','.join(r.cell for r in res):22s} {dt:7.2f} s {nodes:8d} nodes", flush=True)
        print(f"  total {time.perf_counter() - t0:.2f} s")

        print(f"\nsynthesis, {cores} processes")
        t0 = time.perf_counter()
        progress(f"bench: synthesising {len(files)} files on {cores} processes")
        for f, res, dt in synth.synth_many(files, t, Path(tmp) / "mag_j", jobs=cores):
            print(f"  {','.join(r.cell for r in res):22s} {dt:7.2f} s", flush=True)
        print(f"  total {time.perf_counter() - t0:.2f} s wall")

        print(f"\nbrute-force minimum (euler.minimum, {args.nodes} nodes at most), one process")
        t0 = time.perf_counter()
        for f in files:
            for cell in cdl.read(f):
                if not cell.devices:
                    continue
                folded = fold(cell, t.max_w, t.min_w)
                progress(f"bench: brute-force minimum of {cell.short}")
                t1 = time.perf_counter()
                m = euler.minimum(*euler.split(folded.devices), t, args.nodes)
                state = "proven" if m.proven else "cut"
                print(f"  {cell.short:22s} {time.perf_counter() - t1:7.2f} s {m.visited:8d} nodes  "
                      f"{m.sites} sites, lower {m.lower}, {state}", flush=True)
        print(f"  total {time.perf_counter() - t0:.2f} s")

        if args.char:
            from . import char
            from .views import library_cells
            files = library_cells(Path(args.manifest), Path(args.cells))
            print(f"\nngspice characterisation of the library's {len(files)} cells (lib/evlas_d7t.cells, "
                  f"as make test regenerates them), {cores} jobs", flush=True)
            t0 = time.perf_counter()
            paths = char.characterise(files, mag, Path(tmp) / "char", Path(tmp) / "work",
                                      ["tt", "ss"], jobs=cores, progress=progress)
            for k, path in paths.items():
                print(f"  {k}: {char.load_results(path)['seconds']:.1f} s (one ngspice session)")
            print(f"  total {time.perf_counter() - t0:.1f} s wall")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

"""Wall-clock figures, printed and never judged: `python3 -m evlas.bench [--char]` (make bench).

Synthesis and the brute-force minimum are bounded by counts (evlas/euler.py), so what they
produce is the same on any machine; how long they take is not, so it is measured here, not
asserted by a test."""
from __future__ import annotations

import argparse
import os
import tempfile
import time
from pathlib import Path

from . import cdl, euler, synth
from .fold import fold
from .rules import template

ROOT = Path(__file__).resolve().parent.parent


def _count_search() -> dict:
    """Count the ordering search's work in this process: local-search steps, branch-and-bound nodes."""
    count = {"steps": 0, "nodes": 0}
    improve, search = euler._improve, euler._search

    def counted_improve(s, t, effort, *a, **k):
        if len(s.cols) >= 3:  # _improve leaves shorter orders as they are
            count["steps"] += int(effort * euler.ITERATIONS_PER_EFFORT)
        return improve(s, t, effort, *a, **k)

    def counted_search(*a, **k):
        r = search(*a, **k)
        count["nodes"] += r[2]
        return r

    euler._improve, euler._search = counted_improve, counted_search
    return count


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python3 -m evlas.bench", description=__doc__.splitlines()[0])
    p.add_argument("--char", action="store_true",
                   help="also characterise the library's cells with ngspice (minutes)")
    p.add_argument("--nodes", type=int, default=euler.MINIMUM_NODES, help="node budget of the minimum")
    args = p.parse_args(argv)
    t = template("d7t")
    files = sorted((ROOT / "cells").glob("*.spice"))
    cores = len(os.sched_getaffinity(0))
    print(f"cores used: {cores} (os.sched_getaffinity)")
    with tempfile.TemporaryDirectory(prefix="evlas_bench_") as tmp:
        mag = Path(tmp) / "mag"
        count = _count_search()
        print("\nsynthesis, one process: wall time, local-search steps, branch-and-bound nodes")
        t0 = time.perf_counter()
        for f in files:
            before = dict(count)
            _, res, dt = next(synth.synth_many([f], t, mag, jobs=1))
            names = ",".join(r.cell for r in res)
            print(f"  {names:22s} {dt:7.2f} s {count['steps'] - before['steps']:8d} steps "
                  f"{count['nodes'] - before['nodes']:8d} nodes", flush=True)
        print(f"  total {time.perf_counter() - t0:.2f} s, {count['steps']} steps, {count['nodes']} nodes")

        print(f"\nsynthesis, {cores} processes")
        t0 = time.perf_counter()
        for f, res, dt in synth.synth_many(files, t, Path(tmp) / "mag_j", jobs=cores):
            print(f"  {','.join(r.cell for r in res):22s} {dt:7.2f} s", flush=True)
        print(f"  total {time.perf_counter() - t0:.2f} s wall")

        print(f"\nbrute-force minimum (euler.minimum, {args.nodes} nodes at most), one process")
        t0 = time.perf_counter()
        for f in files:
            for cell in cdl.read(f):
                if not cell.devices:
                    continue
                folded = fold(cell, t.max_w, {"n": t.nfet_min_w, "p": t.rules.diff_width})
                t1 = time.perf_counter()
                m = euler.minimum(*euler.split(folded.devices), t, args.nodes)
                state = "proven" if m.proven else "cut"
                print(f"  {cell.short:22s} {time.perf_counter() - t1:7.2f} s {m.visited:8d} nodes  "
                      f"{m.sites} sites, lower {m.lower}, {state}", flush=True)
        print(f"  total {time.perf_counter() - t0:.2f} s")

        if args.char:
            from . import char
            from .views import library_cells
            files = library_cells()
            print(f"\nngspice characterisation of the library's {len(files)} cells (lib/evlas_d7t.cells, "
                  f"as make test regenerates them), {cores} jobs", flush=True)
            t0 = time.perf_counter()
            paths = char.characterise(files, mag, Path(tmp) / "char", Path(tmp) / "work",
                                      ["tt", "ss"], jobs=cores, progress=lambda m: None)
            for k, path in paths.items():
                print(f"  {k}: {char.load_results(path)['seconds']:.1f} s (one ngspice session)")
            print(f"  total {time.perf_counter() - t0:.1f} s wall")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

"""Transistor-level simulation of the evlas cells with ngspice and the SKY130 models.

Two benches, both one ngspice transient built from evlas/benches/tran.spice:

* ``vectors(cell, corner)``: every input vector of the cell (``behaviour.Model.domain``) in
  one transient, inputs driven with 100 ps ramps, outputs loaded by the input of the stage
  they drive in a 7/3 counter or DCVS array, sampled at a stated time in each cycle and
  compared with evlas.behaviour.  Returns a VectorResult.
* ``margin(cell)``: for a threshold gate, the latch differential V(Y) - V(Y_N) at a stated
  time after CLK rises and the resolution time, at s = T-1 and s = T with the worst input
  history and late-arriving inputs.  ``margin_report`` writes reports/margin.md.

The netlist simulated is the pre-layout one (evlas.spice.subckt of the hand CDL) unless a
netlist file is given, e.g. a Magic-extracted ``<cell>_pex.spice`` whose ``.subckt`` has the
same pins.

Timing of the clocked benches (one cycle = ``period``): CLK falls (50 %) at the start of
the cycle, the inputs change (50 %) ``T_INPUT`` later, CLK rises (50 %) at half the period
and the outputs are sampled ``T_SAMPLE_EVAL`` after that (and the precharge level
``T_SAMPLE_PRE`` before it).  Static (DCVS) benches apply one vector per period at its
start and sample ``T_SAMPLE_STATIC`` after the input edge.
"""
from __future__ import annotations

import math
import re
import string
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import behaviour, cdl, models, spice, tools
from .files import OutputPathError, output_dir, output_file, write_text
from .progress import Progress

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
BENCHES = Path(__file__).resolve().parent / "benches"

EDGE = 100e-12  # input and clock ramps, 0-100 % (80 ps 10-90 %)
PERIOD_CLOCKED = 2e-9
PERIOD_STATIC = 1e-9
T_INPUT = 0.25e-9  # clocked benches: input 50 % after CLK falls (setup 0.75 ns)
T_SAMPLE_EVAL = 0.8e-9  # after CLK rises
T_SAMPLE_PRE = 0.1e-9  # before CLK rises
T_SAMPLE_STATIC = 0.8e-9  # after the input edge
WIRE_CAP = 1e-15  # per output net, pre-layout wiring estimate
HIGH_FRAC = 0.95  # a sampled 1 must be >= 0.95 VDD (full swing: a fight shows)
LOW_FRAC = 0.05  # a sampled 0 must be <= 0.05 VDD

TSTEP_VECTORS = 20e-12  # ngspice print step (and so maximum step) of the vector benches
TSTEP_MARGIN = 2e-12

# margin bench
T_DIFF = 200e-12  # differential read this long after CLK rises (50 %)
RESOLVED_FRAC = 0.9  # resolved: |V(Y) - V(Y_N)| >= 0.9 VDD
T_SETUP_LATE = 150e-12  # late inputs cross 50 % this long before CLK rises (50 %)


@dataclass(frozen=True)
class Corner:
    name: str
    section: str  # model library section
    vdd: float
    temp: float

    @property
    def text(self) -> str:
        return f"{self.section} models, {self.vdd:.2f} V, {self.temp:g} C"


CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 25.0),
    "ss": Corner("ss", "ss", 1.60, 100.0),
    "ff": Corner("ff", "ff", 1.95, -40.0),
}


def corner(name: str | Corner) -> Corner:
    if isinstance(name, Corner):
        return name
    try:
        return CORNERS[name]
    except KeyError:
        raise ValueError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}") from None


# --- models and netlists ----------------------------------------------------------------

def models_block(work: Path, c: Corner) -> str:
    """Model lines of corner c: the FET-only library (evlas.models, from the kit's files under
    $PDK_ROOT) written into `work`, its section c.section."""
    if c.section not in models.SECTIONS:
        raise ValueError(f"corner {c.name}: no model section {c.section!r} in the FET-only library "
                         f"(sections {', '.join(models.SECTIONS)})")
    lib = models.write_library(work)
    tpl = (BENCHES / "models_fet_only.spice").read_text()
    return string.Template(tpl).substitute(section=c.section, fet_lib=lib)


def cell_path(name: str) -> Path:
    short = name.split("__", 1)[-1]
    p = CELLS / f"{short}.spice"
    if not p.is_file():
        raise FileNotFoundError(f"no CDL for cell {name!r} at {p}")
    return p


def pre_layout_netlist(name: str, work: Path, rename: str | None = None) -> tuple[Path, str]:
    """Write the pre-layout netlist of cell `name` into work; return (path, subckt name)."""
    cell = cdl.read_cell(cell_path(name))
    text = spice.subckt(cell)
    sub = cell.name
    if rename:
        text = re.sub(rf"^\.subckt {re.escape(cell.name)} ", f".subckt {rename} ", text, flags=re.M)
        sub = rename
    path = work / f"{sub}.spice"
    path.write_text(text)
    return path, sub


def subckt_header(path: Path) -> tuple[str, list[str]]:
    """(name, pins) of the first .subckt in a netlist file ('+' continuations joined)."""
    lines = Path(path).read_text().splitlines()
    for i, line in enumerate(lines):
        if line.strip().lower().startswith(".subckt"):
            toks = line.split()
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                toks += lines[j][1:].split()
                j += 1
            pins = [t for t in toks[2:] if "=" not in t]
            return toks[1], pins
    raise ValueError(f"{path}: no .subckt line")


def _net(pin: str) -> str:
    return {"VPB": "VPWR", "VNB": "VGND"}.get(pin, pin)


# --- stimuli ----------------------------------------------------------------------------

class Wave:
    """A piecewise-linear logic waveform: 50 % crossings with EDGE-long ramps."""

    def __init__(self, level: int):
        self.level = level
        self.points: list[tuple[float, int]] = [(0.0, level)]

    def set(self, t50: float, level: int) -> None:
        if level == self.level:
            return
        t0 = t50 - EDGE / 2
        if t0 < self.points[-1][0]:
            raise ValueError("overlapping edges")
        self.points += [(t0, self.level), (t0 + EDGE, level)]
        self.level = level

    def pwl(self, vdd: float) -> str:
        pts = " ".join(f"{t * 1e9:.4f}n {v * vdd:g}" for t, v in self.points)
        return f"pwl({pts})"


@dataclass
class Stimulus:
    waves: dict[str, Wave]
    samples: list[tuple[float, dict[str, int], dict[str, int], str]]  # t, inputs, expected, label
    tstop: float

    def sources(self, vdd: float) -> str:
        return "\n".join(f"V{n} {n} 0 {w.pwl(vdd)}" for n, w in self.waves.items())


def euler_sequence(n: int) -> list[int]:
    """Vector indices 0..n-1 so that every ordered pair (i, j), i == j included, follows once."""
    out_edges = {i: list(range(n)) for i in range(n)}
    stack, seq = [0], []
    while stack:
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            seq.append(stack.pop())
    return seq[::-1]


def clocked_order(n: int) -> list[int]:
    """Every index once, consecutive ones far apart (a fixed odd-stride permutation)."""
    stride = next(k for k in range(max(3, n // 3) | 1, 2 * n + 3, 2) if _coprime(k, n))
    return [(i * stride) % n for i in range(n)]


def _coprime(a: int, b: int) -> bool:
    while b:
        a, b = b, a % b
    return a == 1


def _clocked_stimulus(m: behaviour.Model, vectors: list[dict[str, int]]) -> Stimulus:
    p = PERIOD_CLOCKED
    waves = {"CLK": Wave(0)} | {i: Wave(vectors[0][i]) for i in m.inputs}
    samples = []
    for k, vec in enumerate(vectors):
        t = k * p
        if k:
            waves["CLK"].set(t, 0)
        for i in m.inputs:
            waves[i].set(t + T_INPUT, vec[i])
        waves["CLK"].set(t + p / 2, 1)
        samples.append((t + p / 2 - T_SAMPLE_PRE, vec, m.precharge(), f"cycle {k} precharge"))
        samples.append((t + p / 2 + T_SAMPLE_EVAL, vec, m(vec), f"cycle {k} evaluate"))
    return Stimulus(waves, samples, len(vectors) * p)


def _stage2_stimulus(m: behaviour.Model, codes: list[dict[str, int]]) -> Stimulus:
    """Threshold outputs as the htbl_y* gates see them: all high while the threshold gates
    precharge (first half cycle), the resolved code in the second half."""
    p = PERIOD_CLOCKED
    pre = m.precharge_inputs()
    waves = {i: Wave(1) for i in m.inputs}
    samples = []
    for k, code in enumerate(codes):
        t = k * p
        for i in m.inputs:
            waves[i].set(t, 1)
        samples.append((t + p / 2 - T_SAMPLE_PRE, pre, m(pre), f"cycle {k} precharge"))
        for i in m.inputs:
            waves[i].set(t + p / 2, code[i])
        samples.append((t + p / 2 + T_SAMPLE_EVAL, code, m(code), f"cycle {k} evaluate"))
    return Stimulus(waves, samples, len(codes) * p)


def _static_stimulus(m: behaviour.Model, vectors: list[dict[str, int]]) -> Stimulus:
    p = PERIOD_STATIC
    waves = {i: Wave(vectors[0][i]) for i in m.inputs}
    samples = []
    for k, vec in enumerate(vectors):
        t = (k + 1) * p  # the first vector also settles from t = 0
        for i in m.inputs:
            waves[i].set(t, vec[i])
        samples.append((t + T_SAMPLE_STATIC, vec, m(vec), f"vector {k}"))
    return Stimulus(waves, samples, samples[-1][0] + 0.1e-9)


# --- loads: the inputs of the next stage ---------------------------------------------------
# (load cell, {its pin: net}) per output; unnamed inputs of a load cell go to VGND, its
# outputs stay open.

def _loads(m: behaviour.Model) -> list[tuple[str, dict[str, str]]]:
    if m.kind == "threshold":
        # each rail drives two htbl_y* inputs (Y and Y_N of htbl_th4 in the 7/3 counter:
        # T4 -> y1, y0; T4_N -> y2, and every input of y0/y1/y2 is one pfet + one nfet,
        # which is exactly an htbl_y2)
        return [("htbl_y2", {"T4_N": o}) for o in m.outputs for _ in range(2)]
    if m.kind == "htbl_stage2":
        # a counter output drives one data input of a next-stage threshold gate
        return [("htbl_th4", {"A0": "Y", "CLK": "VGND"})]
    if m.kind == "dcvs":
        # a DCVS output pair drives the A/A_N pair of a DCVS gate (xor3: two nfets per rail)
        return [("dcvs_xor3", {"A": "Y", "A_N": "Y_N", "B_N": "VPWR", "C_N": "VPWR"})]
    raise ValueError(f"no load rule for {m.name} ({m.kind})")


def counter_loads(m: behaviour.Model) -> list[tuple[str, dict[str, str]]]:
    """A threshold gate's loads in the 7/3 counter (Eq. 4): every htbl_y* input named for one
    of its outputs (Tk <- Y, Tk_N <- Y_N of htbl_thk), read from the htbl_y* CDL pins.  Unlike
    _loads they are not alike on Y and Y_N (htbl_th7: Y_N drives y0's T7_N, Y nothing)."""
    if m.kind != "threshold":
        raise ValueError(f"{m.name} is not a threshold gate")
    out = []
    for y in sorted(n for n, mm in behaviour.MODELS.items() if mm.kind == "htbl_stage2"):
        for pin in cdl.read_cell(cell_path(y)).pins:
            if pin == f"T{m.threshold}":
                out.append((y, {pin: "Y"}))
            elif pin == f"T{m.threshold}_N":
                out.append((y, {pin: "Y_N"}))
    return out


# --- running ngspice ----------------------------------------------------------------------

@dataclass
class Run:
    times: list[float]
    data: dict[str, list[float]]
    seconds: float
    bench: Path

    def at(self, vec: str, t: float) -> float:
        ts, vs = self.times, self.data[vec]
        lo, hi = 0, len(ts) - 1
        if t <= ts[0]:
            return vs[0]
        if t >= ts[-1]:
            return vs[-1]
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if ts[mid] <= t:
                lo = mid
            else:
                hi = mid
        f = (t - ts[lo]) / (ts[hi] - ts[lo]) if ts[hi] > ts[lo] else 0.0
        return vs[lo] + f * (vs[hi] - vs[lo])

    def first_cross(self, fn, t0: float, t1: float) -> float | None:
        """First time in [t0, t1] where fn(i) (a predicate on sample index) turns true."""
        for i, t in enumerate(self.times):
            if t < t0:
                continue
            if t > t1:
                break
            if fn(i):
                return t
        return None


def _run(work: Path, c: Corner, title: str, dut_netlist: Path, dut_name: str, dut_pins: list[str],
         stim: Stimulus, loads: list[tuple[str, dict[str, str]]], probes: list[str],
         tstep: float = TSTEP_VECTORS, timeout: float = 600) -> Run:
    tools.require("ngspice")
    work = tools.scratch_dir(work)
    (work / ".spiceinit").write_text((BENCHES / "spiceinit").read_text())
    load_subckts, load_lines = [], []
    seen: dict[str, str] = {}
    for k, (lcell, conn) in enumerate(loads):
        if lcell not in seen:
            path, sub = pre_layout_netlist(lcell, work, rename=f"load__{lcell}")
            seen[lcell] = sub
            load_subckts.append(f".include {path}")
        lname, lpins = subckt_header(work / f"{seen[lcell]}.spice")
        lc = cdl.read_cell(cell_path(lcell))
        nets = []
        for p in lpins:
            if p in ("VPWR", "VGND", "VPB", "VNB"):
                nets.append(_net(p))
            elif p in conn:
                nets.append(conn[p])
            elif lc.direction(p) == "output":
                nets.append(f"LOAD{k}_{p}")  # a load's own outputs stay open
            else:
                nets.append("VGND")
        load_lines.append(f"XLOAD{k} {' '.join(nets)} {lname}")
    outs = sorted({n for _, conn in loads for n in conn.values() if n not in ("VPWR", "VGND")})
    load_lines += [f"CW_{n} {n} 0 {WIRE_CAP:g}" for n in outs]
    out_file = "out.txt"
    text = string.Template((BENCHES / "tran.spice").read_text()).substitute(
        title=title, corner=c.name, corner_text=c.text, models=models_block(work, c),
        temp=f"{c.temp:g}", options="method=gear reltol=1e-4",
        dut_netlist=dut_netlist, load_subckts="\n".join(load_subckts), vdd=f"{c.vdd:g}",
        sources=stim.sources(c.vdd), dut_pins=" ".join(_net(p) for p in dut_pins), dut_name=dut_name,
        loads="\n".join(load_lines), tstep=f"{tstep:g}", tstop=f"{stim.tstop:g}",
        outfile=out_file, vectors=" ".join(f"v({p})" for p in probes))
    bench = work / "bench.spice"
    bench.write_text(text)
    (work / out_file).unlink(missing_ok=True)
    t0 = time.monotonic()
    log = tools.run(["ngspice", "-b", bench.name], cwd=work, log_path=work / "ngspice.log", timeout=timeout)
    secs = time.monotonic() - t0
    bad = [ln for ln in log.splitlines()
           if re.search(r"error|timestep too small|could not find|unknown subckt|singular", ln, re.I)
           and "no error" not in ln.lower()]
    if bad or not (work / out_file).is_file():
        raise tools.ToolError(f"ngspice failed on {bench} (log {work / 'ngspice.log'}):\n" + "\n".join(bad[:10]))
    return Run(*read_wrdata(work / out_file, stim.tstop), seconds=secs, bench=bench)


_NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


def read_wrdata(path: Path, tstop: float | None = None) -> tuple[list[float], dict[str, list[float]]]:
    """The columns of an ngspice wrdata file (wr_singlescale, wr_vecnames): a header line
    `time v(A) ...`, then one row of numbers per time point, each line ended.  Returns the
    times and {vector name without v(): values}.

    Raises tools.ToolError naming the file, the line and what is wrong: a row with another
    column count than the header, a token that is not a finite number, a time earlier than the
    row before, a last line cut short (no line end), no rows, or (with `tstop`) rows that end
    before the transient's stop time."""
    text = Path(path).read_text()
    lines = text.split("\n")
    if not text.endswith("\n"):
        raise tools.ToolError(f"{path}: line {len(lines)}: cut short (the file ends inside the line)")
    lines.pop()
    head = lines[0].split() if lines else []
    if len(head) < 2 or head[0] != "time":
        raise tools.ToolError(f"{path}: line 1: {lines[0] if lines else ''!r} is not a header "
                              f"'time <vectors>' (ngspice wrdata with wr_vecnames)")
    cols: list[list[float]] = [[] for _ in head]
    for n, ln in enumerate(lines[1:], 2):
        parts = ln.split()
        if len(parts) != len(head):
            raise tools.ToolError(f"{path}: line {n}: {len(parts)} columns, the header has {len(head)}")
        for col, x, name in zip(cols, parts, head):
            if not _NUMBER.match(x):
                raise tools.ToolError(f"{path}: line {n}: {name} {x!r} is not a number")
            col.append(float(x))
            if not math.isfinite(col[-1]):
                raise tools.ToolError(f"{path}: line {n}: {name} {x!r} is not a finite number")
        if len(cols[0]) > 1 and cols[0][-1] < cols[0][-2]:
            raise tools.ToolError(f"{path}: line {n}: time {cols[0][-1]:g} s is before the row "
                                  f"above's {cols[0][-2]:g} s")
    if not cols[0]:
        raise tools.ToolError(f"{path}: no rows after the header")
    if tstop is not None and cols[0][-1] < tstop * (1 - 1e-4):
        raise tools.ToolError(f"{path}: line {len(lines)}: the rows end at {cols[0][-1]:g} s, the "
                              f"transient runs to {tstop:g} s (cut short)")
    names = [re.sub(r"^v\((.*)\)$", r"\1", h).upper() for h in head]
    return cols[0], {n: c for n, c in zip(names[1:], cols[1:])}


# --- the exhaustive vector test --------------------------------------------------------------

@dataclass
class Mismatch:
    label: str
    time: float
    inputs: dict[str, int]
    output: str
    expected: int
    volts: float


@dataclass
class VectorResult:
    cell: str
    corner: str
    netlist: str
    vdd: float
    vectors: int  # distinct input vectors applied
    samples: int  # output samples compared
    mismatches: list[Mismatch]
    min_high: float  # lowest sampled level of an output expected 1 (V)
    max_low: float  # highest sampled level of an output expected 0 (V)
    t_sample: str  # when the outputs were sampled
    seconds: float  # ngspice wall time
    bench: Path = field(default=Path())

    @property
    def high_ok(self) -> bool:
        return self.min_high >= HIGH_FRAC * self.vdd

    @property
    def low_ok(self) -> bool:
        return self.max_low <= LOW_FRAC * self.vdd

    @property
    def ok(self) -> bool:
        return not self.mismatches and self.high_ok and self.low_ok

    def summary(self) -> str:
        return (f"{self.cell} {self.corner}: {self.vectors} vectors, {self.samples} samples, "
                f"{len(self.mismatches)} mismatches, min high {self.min_high:.3f} V, "
                f"max low {self.max_low:.3f} V (VDD {self.vdd:.2f} V), sampled {self.t_sample}, "
                f"ngspice {self.seconds:.1f} s")


def _netlist(cell: str, work: Path, netlist: Path | str | None) -> tuple[Path, str, list[str], str]:
    """(file, subckt name, pins, label) of the netlist to simulate: the pre-layout one written
    from the hand CDL, or a given (extracted) one whose pins must be the CDL's."""
    cell_cdl = cdl.read_cell(cell_path(cell))
    if netlist is None:
        path, name = pre_layout_netlist(cell, work)
        return path, name, cell_cdl.pins, "pre-layout"
    path = Path(netlist).resolve()
    name, pins = subckt_header(path)
    if pins != cell_cdl.pins:
        raise ValueError(f"{path}: pins {pins} differ from the CDL's {cell_cdl.pins}")
    return path, name, pins, str(path)


def vectors(cell: str, corner_name: str | Corner, work: Path | str, netlist: Path | str | None = None,
            in_counter: bool = False) -> VectorResult:
    """Exhaustive vector test of `cell` at a corner: one transient, compared with behaviour.
    in_counter: a threshold gate loaded as in the 7/3 counter (counter_loads), not alike."""
    c = corner(corner_name)
    m = behaviour.model(cell)
    work = tools.scratch_dir(work)
    path, name, pins, label = _netlist(cell, work, netlist)
    domain = _unique(m.domain())
    if m.kind == "threshold":
        order = [domain[i] for i in clocked_order(len(domain))]
        stim = _clocked_stimulus(m, order)
        t_text = (f"{T_SAMPLE_EVAL * 1e9:g} ns after CLK rises (50 %), precharge "
                  f"{T_SAMPLE_PRE * 1e9:g} ns before")
    elif m.kind == "htbl_stage2":
        codes = _unique(m.domain())
        order = codes + codes[-2::-1]  # every code up then down, precharge in between  # every code up then down, precharge between
        stim = _stage2_stimulus(m, order)
        t_text = (f"{T_SAMPLE_EVAL * 1e9:g} ns after the threshold outputs resolve, precharge "
                  f"{T_SAMPLE_PRE * 1e9:g} ns before")
    else:
        order = [domain[i] for i in euler_sequence(len(domain))]
        stim = _static_stimulus(m, order)
        t_text = f"{T_SAMPLE_STATIC * 1e9:g} ns after the input edge (50 %)"
    loads = counter_loads(m) if in_counter else _loads(m)
    run = _run(work, c, f"{m.name} vectors", path, name, pins, stim, loads, list(m.outputs))
    mism: list[Mismatch] = []
    highs, lows = [], []
    for t, vec, exp, lab in stim.samples:
        for o, e in exp.items():
            v = run.at(o, t)
            if not math.isfinite(v):
                raise tools.ToolError(f"{m.name}: {o} = {v} at {t:g} s ({run.bench})")
            (highs if e else lows).append(v)
            if int(v > c.vdd / 2) != e:
                mism.append(Mismatch(lab, t, dict(vec), o, e, v))
    # no sampled 1 (or 0) leaves NaN, which no level check passes
    return VectorResult(m.name, c.name, label, c.vdd, len(domain), len(highs) + len(lows), mism,
                        min(highs, default=math.nan), max(lows, default=math.nan), t_text, run.seconds, run.bench)


def _unique(vecs: list[dict[str, int]]) -> list[dict[str, int]]:
    out, seen = [], set()
    for v in vecs:
        key = tuple(sorted(v.items()))
        if key not in seen:
            seen.add(key)
            out.append(v)
    return out


# --- the threshold-gate margin test ----------------------------------------------------------

@dataclass
class MarginRow:
    cell: str
    threshold: int
    s: int
    pattern: str  # which inputs are 1
    expected: int  # Y
    diff: float  # V(Y) - V(Y_N) at T_DIFF after CLK rises (V)
    t_resolve: float | None  # CLK 50 % to |V(Y) - V(Y_N)| >= RESOLVED_FRAC * VDD (s)
    resolved_to: int | None  # Y when resolved

    @property
    def ok(self) -> bool:
        return self.t_resolve is not None and self.resolved_to == self.expected \
            and (self.diff > 0) == bool(self.expected)


@dataclass
class MarginResult:
    cell: str
    corner: str
    vdd: float
    rows: list[MarginRow]
    seconds: float

    @property
    def ok(self) -> bool:
        return all(r.ok for r in self.rows)

    def worst(self, expected: int) -> MarginRow:
        rows = [r for r in self.rows if r.expected == expected]
        return min(rows, key=lambda r: (r.diff if expected else -r.diff))


def _margin_cases(m: behaviour.Model) -> list[tuple[str, dict[str, int], dict[str, int], int, int]]:
    """(pattern, previous vector, test vector, s, expected Y) for s = T-1 and s = T.

    The previous evaluation is the opposite extreme (all inputs 1 before s = T-1, all 0
    before s = T), so the internal nodes start from the other decision, and the inputs
    that change arrive late: they are still moving the wrong way at the CLK edge.  Two
    placements of the ones (lowest-index inputs first, highest-index first) let a
    parasitic netlist show a position dependence."""
    n, t = len(m.inputs), m.threshold
    cases = []
    for s, prev_all, exp in ((t - 1, 1, 0), (t, 0, 1)):
        for name, ones in (("A0 up", m.inputs[:s]), ("A%d down" % (n - 1), m.inputs[n - s:])):
            prev = {i: prev_all for i in m.inputs}
            vec = {i: int(i in ones) for i in m.inputs}
            cases.append((f"{name}: {','.join(ones) or 'none'}", prev, vec, s, exp))
    return cases


def margin(cell: str, work: Path | str, corner_name: str | Corner = "ss",
           netlist: Path | str | None = None) -> MarginResult:
    """Latch differential and resolution time of a threshold gate at s = T-1 and s = T."""
    c = corner(corner_name)
    m = behaviour.model(cell)
    if m.kind != "threshold":
        raise ValueError(f"{cell} is not a threshold gate")
    work = tools.scratch_dir(work)
    path, name, pins, _ = _netlist(cell, work, netlist)
    cases = _margin_cases(m)
    p = PERIOD_CLOCKED
    waves = {"CLK": Wave(0)} | {i: Wave(cases[0][1][i]) for i in m.inputs}
    clk_rise = []
    k = 0
    for _, prev, vec, _, _ in cases:
        for j, v in enumerate((prev, vec)):
            t = k * p
            if k:
                waves["CLK"].set(t, 0)
            tin = t + T_INPUT if j == 0 else t + p / 2 - T_SETUP_LATE
            for i in m.inputs:
                waves[i].set(tin, v[i])
            waves["CLK"].set(t + p / 2, 1)
            if j == 1:
                clk_rise.append(t + p / 2)
            k += 1
    stim = Stimulus(waves, [], k * p)
    run = _run(work, c, f"{m.name} margin", path, name, pins, stim, _loads(m), ["Y", "Y_N"], tstep=TSTEP_MARGIN)
    rows = []
    y, yn = run.data["Y"], run.data["Y_N"]
    for (pat, _, _, s, exp), tr in zip(cases, clk_rise):
        diff = run.at("Y", tr + T_DIFF) - run.at("Y_N", tr + T_DIFF)
        thr = RESOLVED_FRAC * c.vdd
        tres = run.first_cross(lambda i: abs(y[i] - yn[i]) >= thr, tr, tr + p / 2)
        to = None
        if tres is not None:
            to = int(run.at("Y", tres) > run.at("Y_N", tres))
            tres = tres - tr
        rows.append(MarginRow(m.name, m.threshold, s, pat, exp, diff, tres, to))
    return MarginResult(m.name, c.name, c.vdd, rows, run.seconds)


def threshold_cells() -> list[str]:
    return sorted(n for n, mm in behaviour.MODELS.items() if mm.kind == "threshold")


def margin_table(work: Path | str, corner_name: str | Corner = "ss", progress=lambda m: None) -> list[MarginResult]:
    """The margin test of every threshold gate."""
    work, cells, out = Path(work), threshold_cells(), []
    for k, cellname in enumerate(cells, 1):
        progress(f"margin of {cellname} ({k}/{len(cells)})")
        out.append(margin(cellname, work / cellname, corner_name))
    return out


def margin_markdown(results: list[MarginResult]) -> str:
    c = corner(results[0].corner)
    lines = [
        "# Threshold-gate margins",
        "",
        f"Generated by `python3 -m evlas.sim margin` (evlas/sim.py); pre-layout netlists, corner "
        f"{c.name} ({c.text}).  Regenerate it with that command; do not edit it.",
        "",
        f"Each case is evaluated right after the opposite decision (all inputs 1 before s = T-1, "
        f"all 0 before s = T), with the changing inputs crossing 50 % only "
        f"{T_SETUP_LATE * 1e12:.0f} ps before CLK rises (50 %; {EDGE * 1e12:.0f} ps ramps), "
        f"outputs loaded by two htbl_y* inputs each plus {WIRE_CAP * 1e15:g} fF.  "
        f"dV = V(Y) - V(Y_N) {T_DIFF * 1e12:.0f} ps after CLK rises; t_res = CLK rising 50 % to "
        f"|V(Y) - V(Y_N)| >= {RESOLVED_FRAC:.0%} VDD.  The worse of two placements of the ones "
        f"(lowest-index inputs, highest-index inputs) is shown.",
        "",
        "| cell | T | s = T-1: dV (V) | t_res (ps) | s = T: dV (V) | t_res (ps) | ok |",
        "|---|---|---|---|---|---|---|",
    ]
    for r in results:
        lo, hi = r.worst(0), r.worst(1)
        lo_t = max((x.t_resolve or 1) for x in r.rows if x.expected == 0)
        hi_t = max((x.t_resolve or 1) for x in r.rows if x.expected == 1)
        lines.append(f"| {r.cell} | {lo.threshold} | {lo.diff:+.3f} | {lo_t * 1e12:.0f} | "
                     f"{hi.diff:+.3f} | {hi_t * 1e12:.0f} | {'yes' if r.ok else 'NO'} |")
    worst_t = max(x.t_resolve or 1 for r in results for x in r.rows)
    lines += ["", f"Slowest resolution: {worst_t * 1e12:.0f} ps.  All cases resolve the right way: "
              f"{'yes' if all(r.ok for r in results) else 'NO'}.", ""]
    return "\n".join(lines)


def margin_report(path: Path | str = ROOT / "reports" / "margin.md", work: Path | str = ROOT / "build" / "sim" / "margin",
                  corner_name: str = "ss", progress=lambda m: None) -> list[MarginResult]:
    results = margin_table(work, corner_name, progress)
    write_text(Path(path), margin_markdown(results))
    return results


def main(argv: list[str] | None = None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python3 -m evlas.sim", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    v = sub.add_parser("vectors", help="exhaustive vector test of cells")
    v.add_argument("cells", nargs="+")
    v.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    v.add_argument("--netlist", help="simulate this netlist instead of the pre-layout one (one cell)")
    v.add_argument("--work", default=str(ROOT / "build" / "sim"))
    mg = sub.add_parser("margin", help="threshold-gate margins; writes reports/margin.md")
    mg.add_argument("--out", default=str(ROOT / "reports" / "margin.md"))
    mg.add_argument("--work", default=str(ROOT / "build" / "sim" / "margin"))
    a = ap.parse_args(argv)
    try:   # every output path before any work (evlas/files.py)
        output_dir(a.work, "--work")
        if a.cmd == "margin":
            output_file(a.out, "--out")
    except OutputPathError as err:
        print(f"evlas.sim: {err}", file=sys.stderr)
        return 2
    with Progress() as progress:
        return _main(a, progress)


def _main(a, progress) -> int:
    if a.cmd == "vectors":
        bad = 0
        for cname in a.cells:
            progress(f"every vector of {cname} at {a.corner}")
            r = vectors(cname, a.corner, Path(a.work) / f"{cname}_{a.corner}", a.netlist)
            print(r.summary(), "OK" if r.ok else "FAIL")
            for mm in r.mismatches[:10]:
                print("   ", mm)
            bad += not r.ok
        return 1 if bad else 0
    res = margin_report(a.out, a.work, progress=progress)
    print(Path(a.out).read_text())
    return 0 if all(r.ok for r in res) else 1


if __name__ == "__main__":
    raise SystemExit(main())

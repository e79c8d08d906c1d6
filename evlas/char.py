"""Characterisation: NLDM tables, pin capacitances, leakage and internal energy from ngspice.

One ngspice session per corner (an interactive `ngspice -p` process, see Session) holds every
cell, arc and table point of that corner: one netlist of independent testbench instances (each
with its own supply, input source and load, on the cell's extracted parasitic netlist
<cell>_pex.spice) and .measure statements, simulated in a single transient; then, for the
clocked threshold gates, a second deck with one instance per setup/hold table point, run
again after every bisection step with each instance's data-edge time altered (alterparam).
Corners run in parallel.  The bench text comes from the templates evlas/benches/char_*.spice;
this module only fills them in.

Arcs are simulated with legal input vectors only (Behaviour.legal): a dual-rail input switches
with its complement (A rises while A_N falls; the arc is that of the true rail, the other
output of the pair carries the same load), the htbl_y* gates switch between threshold codes.
Clocked cells: CLK -> Y and CLK -> Y_N at the worst pattern (s = T-1 for Y, s = T for Y_N: the
output that falls on CLK rising, and rises again on precharge), loads up to CLOCKED_LOAD_MAX;
setup/hold of every data input as 2 x 2 tables (evlas/constraints.py), bisected at s = T-1 / s = T right
after the opposite decision; leakage in precharge only.

Conventions (those of the kit's sky130_fd_sc_hd Liberty files):
  delays 50 % -> 50 % of VDD; transitions 20 % -> 80 %; an input transition of s ns is a linear
  ramp of s / 0.6 ns from rail to rail (the kit's "ramp" driver waveform);
  internal energy of an output edge (pJ) = energy drawn from VPWR (and VPB) in the window of
  that edge minus C_load * VDD^2 / 2, the switching energy the tool adds itself (so a falling
  output's value is about -C_load VDD^2 / 2, as in the kit);
  pin capacitance = charge drawn from the input source over an edge / VDD (rise and fall);
  leakage (nW) = VDD * supply current with static inputs, per input state and averaged.
Units in the results: ns, pF, pJ, nW.
"""
from __future__ import annotations

import itertools
import json
import math
import queue
import re
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import behaviour as behaviour_models
from . import cdl, magfile, magic, sim
from .model import Cell
from .progress import counted
from .files import write_text as write
from .tools import ToolError, pdk_file, require, scratch_dir

__all__ = ["Corner", "CORNERS", "lib_name", "SLEWS", "CharError", "Behaviour", "behaviour", "loads_for",
           "arcs_for", "characterise", "load_results", "save_results", "cell_kind", "mag_area"]

BENCHES = Path(__file__).parent / "benches"
POWER_PINS = ("VPWR", "VGND", "VPB", "VNB")


Corner = sim.Corner
CORNERS = sim.CORNERS   # tt: tt 1.80 V 25 C, ss: ss 1.60 V 100 C (evlas.sim)


def lib_name(c: Corner) -> str:
    """The kit's corner suffix: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95."""
    t = f"{int(c.temp):03d}C" if c.temp >= 0 else f"n{int(-c.temp):02d}C"
    return f"{c.section}_{t}_" + f"{c.vdd:.2f}".replace(".", "v")


# input transitions (ns): the kit's sky130_fd_sc_hd index_1
SLEWS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
# output loads (pF): seven points, geometric from 0.5 fF to a maximum that scales with the
# output stage: 0.16 pF per um of output pfet, so that the slowest output transition at tt
# stays near the 1.5 ns input maximum (the kit's inv_1, pfet W = 1 um, goes to 0.181 pF)
LOAD_MIN = 0.0005
LOAD_PER_UM_PFET = 0.16
CLOCKED_LOAD_MAX = 0.04   # pF: slowest CLK -> Y transition about 2 ns at tt (measured: 8.4 ns at 0.19 pF)
CAP_POINT = (2, 2)  # point whose input charge gives the pin capacitance
HALF_PERIOD = {"tt": 12.0, "ss": 18.0, "ff": 12.0}   # ns from one input edge to the next


def half_period(corner: Corner) -> float:
    return HALF_PERIOD.get(corner.name, max(HALF_PERIOD.values()))
SETTLED = 0.02     # an output is settled within 2 % of VDD of its rail
LEAK_NOISE = 1e-3  # nW: a smaller negative leakage is solver noise (cells without a path)


class CharError(ToolError):
    """A characterisation step failed; the message names the cell, arc and point."""


# --------------------------------------------------------------------------------------------
# behaviour: switch-level evaluation of the transistor netlist
# --------------------------------------------------------------------------------------------

def _evaluate(cell: Cell, inputs: dict[str, int]) -> dict[str, int | None]:
    """Logic value of every net for one input vector (static CMOS, switch level).

    A net takes the value of the rails or inputs it reaches through conducting channels (nfet
    gate 1, pfet gate 0); a diode-connected nfet to a 0 net holds its node at 0, a diode-connected
    pfet to a 1 net at 1 (the tie cell's gate nodes).  A net reaching both 0 and 1 is an error.
    """
    val: dict[str, int | None] = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0, **inputs}
    fixed = set(val)
    nets = sorted(cell.nets() | set(cell.pins))
    for n in nets:
        val.setdefault(n, None)
    for _ in range(len(nets) + 2):
        new = dict(val)
        on = [d for d in cell.devices if val.get(d.g) == (1 if d.kind == "n" else 0)]
        for n in nets:
            if n in fixed:
                continue
            seen, stack, reach = {n}, [n], set()
            while stack:
                x = stack.pop()
                for d in on:
                    for a, b in ((d.d, d.s), (d.s, d.d)):
                        if a == x and b not in seen:
                            if b in fixed:
                                reach.add(val[b])
                            else:
                                seen.add(b)
                                stack.append(b)
            if reach == {0, 1}:
                raise CharError(f"{cell.name}: net {n} is driven both ways for inputs {inputs}")
            if reach:
                new[n] = reach.pop()
                continue
            for d in cell.devices:
                if d.g == n and n in (d.d, d.s):
                    other = d.s if d.d == n else d.d
                    want = 0 if d.kind == "n" else 1
                    if val.get(other) == want:
                        new[n] = want
            if new[n] is None:
                new[n] = val[n]
        if new == val:
            break
        val = new
    return val


@dataclass
class Behaviour:
    """Inputs, outputs, truth table and per-arc sense of a cell.

    `legal` lists the input-vector indices the cell is specified for (None: all of them):
    the threshold codes of the htbl_y* gates, the complementary pairs of the DCVS gates.
    `pairs` maps a dual-rail true input to its complement, which switches with it (A rises
    while A_N falls); arcs are characterised from the true rail.  `clock` names the clock
    pin of a clocked cell, whose table is that of its outputs with data held: all outputs
    high while the clock is low (precharge).  `functions` overrides the Liberty function
    of an output (DCVS: of the true rails only; clocked cells: none, see evlas.liberty)."""

    cell: str
    inputs: list[str]
    outputs: list[str]
    table: dict[str, list]  # output -> value for each input vector (bit i of the index = inputs[i]); None: not legal
    legal: list[int] | None = None
    pairs: dict[str, str] = field(default_factory=dict)
    clock: str | None = None
    functions: dict[str, str] | None = None
    threshold: int | None = None

    def index(self, vec: dict[str, int]) -> int:
        return sum(vec[p] << i for i, p in enumerate(self.inputs))

    def is_legal(self, vec: dict[str, int]) -> bool:
        return self.legal is None or self.index(vec) in self.legal

    def vectors(self) -> list[dict[str, int]]:
        """The legal input vectors, in index order."""
        idx = range(1 << len(self.inputs)) if self.legal is None else sorted(self.legal)
        return [{p: (i >> k) & 1 for k, p in enumerate(self.inputs)} for i in idx]

    def value(self, out: str, vec: dict[str, int]) -> int:
        v = self.table[out][self.index(vec)]
        if v is None:
            raise CharError(f"{self.cell}: inputs {vec} are outside the cell's specification")
        return v

    def switched(self, vec: dict[str, int], pin: str, b: int) -> dict[str, int]:
        """`vec` with `pin` at b (and its complement rail, if any, at 1 - b)."""
        out = {**vec, pin: b}
        if pin in self.pairs:
            out[self.pairs[pin]] = 1 - b
        return out

    def arc_pins(self) -> list[str]:
        """The inputs arcs start from: not the complement rails."""
        comp = set(self.pairs.values())
        return [p for p in self.inputs if p not in comp]

    def sense(self, pin: str, out: str) -> str | None:
        """positive_unate / negative_unate / non_unate, or None if `out` ignores `pin`."""
        pos = neg = False
        for v in self.side_vectors(pin):
            a, b = self.value(out, self.switched(v, pin, 0)), self.value(out, self.switched(v, pin, 1))
            pos |= a < b
            neg |= a > b
        if pos and neg:
            return "non_unate"
        return "positive_unate" if pos else ("negative_unate" if neg else None)

    def side_vectors(self, pin: str) -> list[dict[str, int]]:
        """Values of the other inputs for which `pin` (with its complement) may switch: both
        vectors legal."""
        fixed = {pin, self.pairs.get(pin, pin)}
        side = [p for p in self.inputs if p not in fixed]
        out = []
        for bits in itertools.product((0, 1), repeat=len(side)):
            v = dict(zip(side, bits))
            if self.is_legal(self.switched(v, pin, 0)) and self.is_legal(self.switched(v, pin, 1)):
                out.append(v)
        return out

    def sensitising(self, pin: str, out: str) -> list[dict[str, int]]:
        """Side-input vectors to simulate the arc with: the first that makes `out` follow `pin`
        (unate arcs), or the first of each polarity (non-unate arcs)."""
        found: dict[bool, dict[str, int]] = {}
        for v in self.side_vectors(pin):
            a, b = self.value(out, self.switched(v, pin, 0)), self.value(out, self.switched(v, pin, 1))
            if a != b:
                found.setdefault(a < b, v)
        return list(found.values())

    def expression(self, out: str, style: str = "liberty") -> str:
        if self.functions is not None:
            fn = self.functions.get(out, "")
            return fn if style == "liberty" else fn.replace("!", "~")
        return sop(self.inputs, self.table[out], style)


def _model_behaviour(m, ins: list[str], outs: list[str]) -> Behaviour:
    """The Behaviour of a cell with a model in evlas.behaviour (clocked, dual-rail or
    partially specified cells included)."""
    name = m.name
    data = list(m.inputs)
    clock = m.clock
    want = ([clock] if clock else []) + data
    if sorted(want) != sorted(ins) or sorted(m.outputs) != sorted(outs):
        raise CharError(f"{name}: the model's pins {want}/{list(m.outputs)} differ from the CDL's {ins}/{outs}")
    legal_data = [{p: v[p] for p in data} for v in m.domain()]
    table: dict[str, list] = {o: [None] * (1 << len(ins)) for o in outs}
    legal = []
    for idx in range(1 << len(ins)):
        vec = {p: (idx >> i) & 1 for i, p in enumerate(ins)}
        dv = {p: vec[p] for p in data}
        if dv not in legal_data:
            continue
        if clock and not vec[clock]:
            val = m.precharge()
        else:
            val = m(dv)
        legal.append(idx)
        for o in outs:
            table[o][idx] = int(val[o])
    functions = None
    pairs = dict(m.dual_rail)
    if pairs:
        # the function of the true rails (the complements carry their inverse)
        trues = list(pairs)
        sub = []
        for idx in range(1 << len(trues)):
            tv = {p: (idx >> i) & 1 for i, p in enumerate(trues)}
            full = {**tv, **{pairs[p]: 1 - b for p, b in tv.items()}}
            sub.append(m(full))
        functions = {o: sop(trues, [r[o] for r in sub]) for o in outs}
    elif m.domain_fn is not None:
        # specified on the threshold codes only: the pull-up function, defined everywhere
        functions = {}
        for o in outs:
            col = []
            for idx in range(1 << len(ins)):
                vec = {p: (idx >> i) & 1 for i, p in enumerate(ins)}
                col.append(int(m.fn(vec)[o]))
            functions[o] = sop(ins, col)
    elif clock:
        functions = {}   # no combinational function: see evlas.liberty
    return Behaviour(name, ins, outs, table, legal if (clock or m.domain_fn or pairs) else None,
                     pairs, clock, functions, m.threshold)


def behaviour(cell: Cell) -> Behaviour:
    """The behaviour of `cell`: from its model in evlas.behaviour where there is one, otherwise
    from its transistors (switch level; raises CharError if an output floats)."""
    ins = [p for p in cell.pins if cell.direction(p) == "input"]
    outs = [p for p in cell.pins if cell.direction(p) == "output"]
    try:
        m = behaviour_models.model(cell.name)
    except KeyError:
        m = None
    if m is not None:
        return _model_behaviour(m, ins, outs)
    table: dict[str, list] = {o: [] for o in outs}
    for idx in range(1 << len(ins)):
        vec = {p: (idx >> i) & 1 for i, p in enumerate(ins)}
        val = _evaluate(cell, vec)
        for o in outs:
            if val[o] is None:
                raise CharError(f"{cell.name}: output {o} floats for inputs {vec}")
            table[o].append(int(val[o]))
    return Behaviour(cell.name, ins, outs, table)


def sop(inputs: list[str], table: list[int], style: str = "liberty") -> str:
    """A minimal sum of products of a truth table (Quine-McCluskey, greedy cover).
    style 'liberty' gives (!A&B) | (C); 'verilog' gives (~A&B) | (C)."""
    ones = [i for i, v in enumerate(table) if v]
    if not ones:
        return "0"
    if len(ones) == len(table):
        return "1"
    terms = {(i, 0) for i in ones}   # (value bits, don't-care mask)
    primes: set[tuple[int, int]] = set()
    while terms:
        nxt, used = set(), set()
        for a, b in itertools.combinations(sorted(terms), 2):
            if a[1] == b[1] and bin(a[0] ^ b[0]).count("1") == 1:
                nxt.add((a[0] & b[0], a[1] | (a[0] ^ b[0])))
                used |= {a, b}
        primes |= terms - used
        terms = nxt
    cover, left = [], set(ones)

    def covers(t, m):
        return (m & ~t[1]) == t[0]
    while left:
        best = max(sorted(primes), key=lambda t: (sum(covers(t, m) for m in left), bin(t[1]).count("1")))
        cover.append(best)
        left -= {m for m in left if covers(best, m)}
    neg = "!" if style == "liberty" else "~"
    out = []
    for val, mask in sorted(cover, key=lambda t: (-bin(t[1]).count("1"), t)):
        lits = [(p if (val >> i) & 1 else neg + p) for i, p in enumerate(inputs) if not (mask >> i) & 1]
        out.append("(" + "&".join(lits) + ")")
    return " | ".join(out)


# --------------------------------------------------------------------------------------------
# the cells
# --------------------------------------------------------------------------------------------

def cell_kind(cell: Cell) -> str:
    """'logic' (inputs and outputs), 'tie' (outputs only) or 'physical' (power pins only)."""
    sig = [p for p in cell.pins if p not in POWER_PINS]
    if not sig:
        return "physical"
    if not any(cell.direction(p) == "input" for p in sig):
        return "tie"
    return "logic"


def mag_area(mag: Path) -> tuple[float, float, float]:
    """(width um, height um, area um^2) of a .mag's FIXED_BBOX, read strictly (evlas/magfile.py)."""
    try:
        w, h = magfile.size_um(mag, magfile.tech_layers(pdk_file("libs.tech", "magic", "sky130A.tech")))
    except magfile.MagFileError as err:
        raise CharError(str(err)) from None
    return w, h, round(w * h, 6)


def output_pfet_width(cell: Cell, out: str) -> float:
    return sum(d.w for d in cell.devices if d.kind == "p" and out in (d.d, d.s))


def loads_for(cell: Cell, out: str) -> list[float]:
    """Seven output loads (pF), geometric from LOAD_MIN to a maximum set by the output pfets;
    for a clocked (latch) output CLOCKED_LOAD_MAX: its falling edge goes through the latch
    nfet, the clocked foot and the bank in series."""
    clocked = any(cell.direction(p) == "input" and p == "CLK" for p in cell.pins)
    if clocked:
        cmax = CLOCKED_LOAD_MAX
    elif cell.short.startswith(("htbl_y", "dcvs_")):
        # pull-ups of parallel branches (AND-OR) or a cross-coupled keeper (DCVS): one branch
        # of the narrowest width drives the rising edge
        cmax = LOAD_PER_UM_PFET * min(d.w for d in cell.devices if d.kind == "p" and out in (d.d, d.s))
    else:
        cmax = LOAD_PER_UM_PFET * max(output_pfet_width(cell, out), 0.42)
    r = (cmax / LOAD_MIN) ** (1 / 6)
    return [float(f"{LOAD_MIN * r ** k:.7g}") for k in range(7)]


@dataclass
class Arc:
    pin: str
    out: str
    sense: str
    sides: list[dict[str, int]]
    type: str = "combinational"   # or "clock": CLK rise -> output falls (evaluate), CLK fall -> rises (precharge)
    comp: str | None = None       # complement rail switching with `pin` (dual-rail inputs)


def clocked_pattern(beh: Behaviour, out: str) -> dict[str, int]:
    """Data inputs of a threshold gate for its CLK -> `out` arc: the worst case for the output
    that falls when CLK rises: s = T-1 ones (Y falls) or s = T (Y_N falls), on the lowest-
    numbered inputs."""
    data = [p for p in beh.inputs if p != beh.clock]
    s = beh.threshold - 1 if out == "Y" else beh.threshold
    return {p: int(i < s) for i, p in enumerate(data)}


def arcs_for(cell: Cell, beh: Behaviour) -> list[Arc]:
    arcs = []
    for o in beh.outputs:
        if beh.clock:
            side = clocked_pattern(beh, o)
            if beh.value(o, {**side, beh.clock: 1}) != 0:
                raise CharError(f"{cell.name}: pattern {side} does not make {o} fall when {beh.clock} rises")
            arcs.append(Arc(beh.clock, o, "negative_unate", [side], "clock"))
            continue
        for p in beh.arc_pins():
            s = beh.sense(p, o)
            if s is not None:
                arcs.append(Arc(p, o, s, beh.sensitising(p, o), comp=beh.pairs.get(p)))
    return arcs


def leak_states(beh: Behaviour) -> list[dict[str, int]]:
    """Static input states for leakage: every legal vector; for a clocked cell only the
    precharge (clock low) with all data 0 and all 1 (with the clock high from t = 0 the latch
    would start from an undetermined operating point)."""
    if beh.clock:
        data = [p for p in beh.inputs if p != beh.clock]
        return [{beh.clock: 0, **{p: b for p in data}} for b in (0, 1)]
    return beh.vectors()


# --------------------------------------------------------------------------------------------
# the deck
# --------------------------------------------------------------------------------------------

def _fill(template: str, **kw) -> str:
    text = (BENCHES / template).read_text()
    for k, v in kw.items():
        text = text.replace(f"@{k.upper()}@", str(v))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise CharError(f"bench template {template}: no value for {', '.join(sorted(set(left)))}")
    return text


def _n(x: float) -> str:
    return f"{x:.6g}"


@dataclass
class Point:
    """One testbench instance: the names under which its measurements come back."""

    id: str
    cell: str
    arc: int
    side: int
    slew: int
    load: int
    desc: str


@dataclass
class Leak:
    id: str
    cell: str
    state: dict[str, int]
    outputs: list[str]
    expect: dict[str, int]


def _ports(ports: list[str], nodes: dict[str, str], cell: str) -> str:
    try:
        return " ".join(nodes[p] for p in ports)
    except KeyError as exc:
        raise CharError(f"{cell}: extracted pin {exc} is not a pin of the CDL") from None


def _supply_nodes(pid: str) -> dict[str, str]:
    return {"VPWR": f"{pid}vdd", "VPB": f"{pid}vdd", "VGND": "0", "VNB": "0"}


# Forced time points after each input edge: GRID_FIRST ns after it, then each GRID_RATIO times
# further from the edge, but never more than GRID_CAP ns apart while the input ramps and
# GRID_ACTIVE ns after (where the fast outputs of light loads switch), up to GRID_SPAN ns.
GRID_FIRST, GRID_RATIO, GRID_CAP, GRID_ACTIVE, GRID_SPAN = 0.001, 1.15, 0.02, 0.4, 4.0
# The input edges of the seven slew groups are STAGGER ns apart.  All at once is fastest: the
# time points are shared by every instance, and ngspice's device bypass, which would make
# idle groups cheap, gave wrong leakage (measured: 27 s at 0 ns, 77 s at 3 ns, tt corner).
STAGGER = 0.0


def time_grid(edge: float, ramp: float) -> list[float]:
    """Forced time points (ns) after an input edge at `edge` ns with a ramp of `ramp` ns."""
    pts, t = [], GRID_FIRST
    while t < GRID_SPAN:
        pts.append(round(edge + t, 5))
        step = t * (GRID_RATIO - 1)
        if t < ramp + GRID_ACTIVE:
            step = min(step, GRID_CAP)
        t += step
    return pts


def edges(si: int, h: float, t1: float = 0.1) -> tuple[float, float]:
    """(first, second) input edge of slew group si, ns."""
    e1 = t1 + si * STAGGER
    return e1, e1 + h


def build_deck(corner: Corner, cells: list[dict], models: str) -> tuple[str, list[Point], list[Leak], float]:
    """The corner's netlist, its points and leakage states, and the transient stop time (ns)."""
    v = corner.vdd
    h = half_period(corner)
    t0 = 0.05
    tend = edges(len(SLEWS) - 1, h)[1] + h
    body, points, leaks = [], [], []
    includes = []
    for ci, c in enumerate(cells):
        cell: Cell = c["cell"]
        includes.append(f".include {c['pex']}")
        ports = c["ports"]
        beh: Behaviour | None = c["behaviour"]
        # leakage: every input state
        outs = beh.outputs if beh else []
        for si, state in enumerate(leak_states(beh) if beh else [{}]):
            pid = f"l{ci}x{si}x"
            nodes = _supply_nodes(pid)
            srcs = []
            for p, b in state.items():
                nodes[p] = f"{pid}i{p.lower()}"
                srcs.append(_fill("char_source.spice", src=f"{pid}i{p.lower()}", node=nodes[p],
                                  value=_n(v if b else 0.0)).rstrip("\n"))
            meas, saves = [], []
            for k, o in enumerate(outs):
                nodes[o] = f"{pid}o{k}"
                saves.append(f"v({nodes[o]})")
                meas.append(_fill("char_level.spice", id=pid, k=k, node=nodes[o], t0=_n(t0)).rstrip("\n"))
            for p in ports:
                nodes.setdefault(p, f"{pid}n{p.lower()}")
            body.append(_fill("char_leak.spice", id=pid, cell=cell.name, vdd=_n(v),
                              state=" ".join(f"{p}={b}" for p, b in state.items()) or "(none)",
                              sources="\n".join(srcs) or "*", ports=_ports(ports, nodes, cell.name),
                              saves=" ".join(saves), measures="\n".join(meas) or "*", t0=_n(t0)))
            expect = {o: beh.value(o, state) for o in outs} if beh else {}
            leaks.append(Leak(pid, cell.name, state, outs, expect))
        for ai, arc in enumerate(c["arcs"]):
            loads = c["loads"][arc.out]
            for xi, side in enumerate(arc.sides):
                rising_out = beh.value(arc.out, beh.switched(side, arc.pin, 1)) == 1  # output follows input rise
                for si, slew in enumerate(SLEWS):
                    ramp = slew / 0.6
                    t1, t3 = edges(si, h)
                    for li, load in enumerate(loads):
                        pid = f"a{ci}x{ai}x{xi}x{si}x{li}x"
                        nodes = _supply_nodes(pid)
                        nodes[arc.pin] = f"{pid}in"
                        nodes[arc.out] = f"{pid}out"
                        sides = []
                        for p, b in side.items():
                            nodes[p] = f"{pid}s{p.lower()}"
                            sides.append(_fill("char_source.spice", src=f"{pid}s{p.lower()}", node=nodes[p],
                                               value=_n(v if b else 0.0)).rstrip("\n"))
                        t2, t4, tread = t1 + ramp, t3 + ramp, t3 + h - 0.05
                        if arc.comp:
                            nodes[arc.comp] = f"{pid}cin"
                            sides.append(_fill("char_comp.spice", id=pid, pin=arc.comp, true=arc.pin,
                                               node=nodes[arc.comp], v0="0", v1=_n(v), t1=_n(t1), t2=_n(t2),
                                               t3=_n(t3), t4=_n(t4), tend=_n(tread)).rstrip("\n"))
                        for k, o in enumerate(x for x in beh.outputs if x != arc.out):
                            # the other rail of a dual-rail output pair carries the same load
                            nodes[o] = f"{pid}o{k}"
                            sides.append(_fill("char_load.spice", id=pid, name=f"o{k}", node=nodes[o],
                                               load=_n(load)).rstrip("\n"))
                        for p in ports:
                            nodes.setdefault(p, f"{pid}n{p.lower()}")
                        o1, o2 = ("RISE", "FALL") if rising_out else ("FALL", "RISE")
                        lo, hi = _n(0.2 * v), _n(0.8 * v)
                        body.append(_fill(
                            "char_arc.spice", id=pid, cell=cell.name, pin=arc.pin, out=arc.out,
                            sense=arc.sense, side=" ".join(f"{p}={b}" for p, b in side.items()) or "none",
                            slew=_n(slew), load=_n(load), edge1="rise", ramp=_n(ramp), vdd=_n(v),
                            v0="0", v1=_n(v), t0=_n(t0), t1=_n(t1), t2=_n(t1 + ramp), t3=_n(t3),
                            t4=_n(t3 + ramp), tend=_n(t3 + h - 0.05), sides="\n".join(sides) or "*",
                            ports=_ports(ports, nodes, cell.name), vmid=_n(v / 2), dir1="RISE", dir2="FALL",
                            odir1=o1, odir2=o2, va1=lo if o1 == "RISE" else hi, vb1=hi if o1 == "RISE" else lo,
                            va2=lo if o2 == "RISE" else hi, vb2=hi if o2 == "RISE" else lo))
                        points.append(Point(pid, cell.name, ai, xi, si, li,
                                            f"{cell.name} {arc.pin}->{arc.out} (side {side or 'none'}) "
                                            f"slew {slew} ns load {load} pF"))
    slowest: dict[float, float] = {}   # edge time -> longest ramp starting then
    for si, slew in enumerate(SLEWS):
        for e in edges(si, h):
            slowest[e] = max(slowest.get(e, 0.0), slew / 0.6)
    grid = sorted({0.0, *(t for e, ramp in slowest.items() for t in time_grid(e, ramp))})
    deck = _fill("char_deck.spice", corner=corner.name, process=corner.section, vdd=_n(v),
                 temp=_n(corner.temp), models=models, includes="\n".join(includes),
                 grid=" ".join(f"{t:.5f}n {k % 2}" for k, t in enumerate(grid)),
                 body="\n".join(body), tstep="1p", tstop=f"{_n(tend)}n", tmax="50p")
    return deck, points, leaks, tend


# --------------------------------------------------------------------------------------------
# running ngspice
# --------------------------------------------------------------------------------------------

_MEAS = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
_MEAS_LINE = re.compile(r"^\s*[a-z][a-z0-9_]*\s*=")   # a measure line, read or not
_REF = re.compile(r"Reference value\s*:\s*([-+0-9.eE]+)")


def models_block(work: Path, corner: Corner) -> str:
    """Model lines of the corner (the FET-only library of evlas.models, written into `work`)
    and the .spiceinit beside the deck."""
    (work / ".spiceinit").write_text((BENCHES / "spiceinit").read_text())
    return sim.models_block(work, corner)


class Session:
    """One interactive ngspice process (`ngspice -p`, commands on stdin) holding a corner's
    decks in turn: the arc deck, run once, then the constraint deck, run once per bisection
    step with its parameters altered.  Output is read by a thread (no pipe deadlock); every
    command batch ends with an echoed marker."""

    def __init__(self, cwd: Path, log: Path, timeout: float = 3600.0):
        self.proc = subprocess.Popen([str(require("ngspice")), "-p"], cwd=cwd, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                     errors="replace", bufsize=1)
        if self.proc.stdin is None or self.proc.stdout is None:
            self.proc.kill()
            raise CharError(f"ngspice -p in {cwd}: no pipes to its input and output (log: {log})")
        self.stdin, self.stdout = self.proc.stdin, self.proc.stdout
        self.lines: queue.Queue = queue.Queue()
        self.log = log.open("w")
        self.timeout = timeout
        self.count = 0
        self.loaded = False
        threading.Thread(target=self._read, daemon=True).start()

    def _read(self) -> None:
        for ln in self.stdout:
            self.lines.put(ln.rstrip("\n"))
        self.lines.put(None)

    def send(self, commands: list[str], on_ref=None) -> str:
        """Send a batch of commands; return ngspice's answer up to the batch's marker.  Raises
        CharError naming the log when ngspice exits, gives no answer within `timeout` seconds
        (the process is then killed), or answers with an error line."""
        self.count += 1
        mark = f"EVLAS_DONE_{self.count}"
        try:
            self.stdin.write("\n".join(commands + [f"echo {mark}"]) + "\n")
            self.stdin.flush()
        except BrokenPipeError:
            raise CharError(f"ngspice exited (log: {self.log.name})") from None
        out = []
        deadline = time.monotonic() + self.timeout
        while True:
            try:
                ln = self.lines.get(timeout=max(0.0, deadline - time.monotonic()))
            except queue.Empty:
                self.log.write(f"(evlas: no answer to {commands} in {self.timeout:g} s; ngspice killed)\n")
                self.kill()
                raise CharError(f"ngspice: no answer in {self.timeout:g} s to {' / '.join(commands)} "
                                f"(log: {self.log.name})") from None
            if ln is None:
                self.log.flush()
                raise CharError(f"ngspice exited (log: {self.log.name}):\n" + "\n".join(out[-15:]))
            self.log.write(ln + "\n")
            if ln.strip() == mark:
                break
            m = _REF.search(ln)
            if m:
                if on_ref:
                    on_ref(m.group(1))
                continue
            out.append(ln)
        self.log.flush()
        text = "\n".join(out)
        bad = [ln for ln in out if re.search(r"^\s*error|timestep too small|simulation interrupted|"
                                              r"singular matrix|unknown subckt|could not find|"
                                              r"^\s*command '[^']*' failed", ln, re.I)]
        if bad:
            raise CharError(f"ngspice failed (log: {self.log.name}):\n" + "\n".join(bad[:10]))
        return text

    def load(self, deck: Path) -> None:
        """Replace the loaded circuit (and its results) by the deck's."""
        self.send((["remcirc"] if self.loaded else []) + ["destroy all", f"source {deck.name}"])
        self.loaded = True

    def run(self, tstop_ns: float | None = None, progress=None, tag: str = "") -> str:
        """Run the loaded deck; with a progress callback, report every 10 % of the transient."""
        last = [-1]

        def on_ref(x: str) -> None:
            try:
                pct = min(100, int(100 * float(x) / (tstop_ns * 1e-9)))
            except ValueError:
                return
            if pct // 10 > last[0]:
                last[0] = pct // 10
                progress(f"{tag}: transient {pct} %")
        return self.send(["run"], on_ref if (progress and tstop_ns) else None)

    def alter(self, params: dict[str, float]) -> None:
        self.send([f"alterparam {k}={_n(x)}" for k, x in params.items()] + ["reset"])

    def kill(self) -> None:
        """Stop the process at once (it does not answer)."""
        if self.proc.poll() is None:
            self.proc.kill()
            self.proc.wait()

    def close(self) -> None:
        try:
            if self.proc.poll() is None:
                self.stdin.write("quit\n")
                self.stdin.flush()
                self.proc.wait(timeout=30)
        except (BrokenPipeError, subprocess.TimeoutExpired, OSError):
            self.kill()
        if not self.log.closed:
            self.log.close()


def parse_measures(out: str, where: str = "ngspice's answer") -> dict[str, float]:
    """The .measure results in ngspice's answer to `run`: lines `name = number [...]`, names in
    lower case.  A line `name = ...` whose value is not a finite number, or a name given twice,
    raises CharError naming the line and `where` (the session log).  A measure that ngspice
    does not print at all is missing from the result: _get names it."""
    vals: dict[str, float] = {}
    for ln in out.splitlines():
        m = _MEAS.match(ln)
        if not m:
            if _MEAS_LINE.match(ln):
                raise CharError(f"{where}: measure line {ln.strip()!r} has no number")
            continue
        name, x = m.group(1), float(m.group(2))
        if not math.isfinite(x):
            raise CharError(f"{where}: measure line {ln.strip()!r} has no finite number")
        if name in vals:
            raise CharError(f"{where}: measure {name} given twice ({vals[name]:g} and {x:g})")
        vals[name] = x
    return vals


# --------------------------------------------------------------------------------------------
# results
# --------------------------------------------------------------------------------------------

def _get(vals: dict[str, float], name: str, what: str) -> float:
    if name.lower() not in vals:
        raise CharError(f"measurement {what} failed (ngspice gave no value for {name.lower()})")
    return vals[name.lower()]


def _table(n1: int, n2: int) -> list[list[float]]:
    return [[math.nan] * n2 for _ in range(n1)]


def collect(corner: Corner, cells: list[dict], points: list[Point], leaks: list[Leak],
            vals: dict[str, float]) -> dict:
    """Turn the measurements into the corner's results (raises CharError naming the point)."""
    v = corner.vdd
    res: dict = {"corner": corner.name, "process": corner.section, "vdd": v, "temp": corner.temp,
                 "lib_name": lib_name(corner), "slews": list(SLEWS), "units": {
                     "time": "ns", "capacitance": "pF", "energy": "pJ", "leakage": "nW"}, "cells": {}}
    by_cell = {c["cell"].name: c for c in cells}
    for c in cells:
        cell: Cell = c["cell"]
        beh = c["behaviour"]
        res["cells"][cell.name] = {
            "kind": c["kind"], "class": cell.attrs.get("class", ""),
            "pg_pins": [p for p in cell.pins if p in POWER_PINS], "width": c["width"], "height": c["height"], "area": c["area"],
            "transistors": len(cell.devices), "inputs": beh.inputs if beh else [],
            "outputs": beh.outputs if beh else [],
            "functions": {o: beh.expression(o) for o in beh.outputs} if beh else {},
            "clock": beh.clock if beh else None, "pairs": dict(beh.pairs) if beh else {},
            "threshold": beh.threshold if beh else None,
            "pins": {}, "leakage": [], "arcs": [], "constraints": []}
    # leakage and static output levels
    for lk in leaks:
        what = f"{lk.cell} leakage, inputs {lk.state or 'none'}"
        i = _get(vals, f"{lk.id}i", what)
        leak = -i * v * 1e9
        if leak < -LEAK_NOISE:
            raise CharError(f"{what}: negative leakage {leak:.4g} nW")
        entry = {"when": lk.state, "value": round(max(leak, 0.0), 9)}
        for k, o in enumerate(lk.outputs):
            lvl = _get(vals, f"{lk.id}v{k}", f"{what}, level of {o}")
            want = lk.expect[o] * v
            if abs(lvl - want) > 0.1 * v:
                raise CharError(f"{what}: {o} = {lvl:.3f} V, the function says {lk.expect[o]}")
        res["cells"][lk.cell]["leakage"].append(entry)
    for name, r in res["cells"].items():
        ls = [e["value"] for e in r["leakage"]]
        r["leakage_avg"] = round(sum(ls) / len(ls), 9) if ls else 0.0
    # arcs
    tabs: dict[tuple[str, int, int], dict[str, list[list[float]]]] = {}
    caps: dict[tuple[str, str], dict[str, float]] = {}
    for p in points:
        c = by_cell[p.cell]
        arc: Arc = c["arcs"][p.arc]
        loads = c["loads"][arc.out]
        key = (p.cell, p.arc, p.side)
        t = tabs.setdefault(key, {k: _table(7, 7) for k in (
            "cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")})
        beh = c["behaviour"]
        rising_out = beh.value(arc.out, beh.switched(arc.sides[p.side], arc.pin, 1)) == 1
        d1 = _get(vals, p.id + "d1", f"{p.desc}: delay, input rise")
        d2 = _get(vals, p.id + "d2", f"{p.desc}: delay, input fall")
        t1 = _get(vals, p.id + "t1", f"{p.desc}: output transition after input rise")
        t2 = _get(vals, p.id + "t2", f"{p.desc}: output transition after input fall")
        e1 = -v * _get(vals, p.id + "e1", f"{p.desc}: supply energy, input rise") * 1e12
        e2 = -v * _get(vals, p.id + "e2", f"{p.desc}: supply energy, input fall") * 1e12
        q1 = -_get(vals, p.id + "q1", f"{p.desc}: input charge, rise") * 1e12
        q2 = _get(vals, p.id + "q2", f"{p.desc}: input charge, fall") * 1e12
        s0 = _get(vals, p.id + "s0", f"{p.desc}: initial output level")
        s1 = _get(vals, p.id + "s1", f"{p.desc}: output level before the second edge")
        s2 = _get(vals, p.id + "s2", f"{p.desc}: output level at the end")
        first = v if rising_out else 0.0
        for lvl, want, when in ((s0, v - first, "before the first edge"),
                                (s1, first, "before the second edge"), (s2, v - first, "at the end")):
            if abs(lvl - want) > SETTLED * v:
                raise CharError(f"{p.desc}: output {lvl:.3f} V {when}, expected {want:.2f} V "
                                f"(not settled: raise HALF_PERIOD[{corner.name!r}])")
        for x, what in ((d1, "delay"), (d2, "delay"), (t1, "transition"), (t2, "transition")):
            if not (0 < x * 1e9 < 2 * half_period(corner)):
                raise CharError(f"{p.desc}: {what} {x * 1e9:.4g} ns is out of range")
        half = 0.5 * loads[p.load] * v * v  # pJ
        r_d, f_d = (d1, d2) if rising_out else (d2, d1)
        r_t, f_t = (t1, t2) if rising_out else (t2, t1)
        r_e, f_e = (e1, e2) if rising_out else (e2, e1)
        i, j = p.slew, p.load
        t["cell_rise"][i][j] = r_d * 1e9
        t["cell_fall"][i][j] = f_d * 1e9
        t["rise_transition"][i][j] = r_t * 1e9
        t["fall_transition"][i][j] = f_t * 1e9
        t["rise_power"][i][j] = r_e - half
        t["fall_power"][i][j] = f_e - half
        if (i, j) == CAP_POINT:
            if q1 <= 0 or q2 <= 0:
                raise CharError(f"{p.desc}: input charge {q1:.3g}/{q2:.3g} pC is not positive")
            cp = caps.setdefault((p.cell, arc.pin), {"rise_capacitance": 0.0, "fall_capacitance": 0.0})
            cp["rise_capacitance"] = max(cp["rise_capacitance"], q1 / v)
            cp["fall_capacitance"] = max(cp["fall_capacitance"], q2 / v)
            if arc.comp:
                # the complement rail falls in window 1 and rises in window 2
                c1 = _get(vals, p.id + "c1", f"{p.desc}: charge of {arc.comp}, fall") * 1e12
                c2 = -_get(vals, p.id + "c2", f"{p.desc}: charge of {arc.comp}, rise") * 1e12
                if c1 <= 0 or c2 <= 0:
                    raise CharError(f"{p.desc}: charge of {arc.comp} {c2:.3g}/{c1:.3g} pC is not positive")
                cp = caps.setdefault((p.cell, arc.comp), {"rise_capacitance": 0.0, "fall_capacitance": 0.0})
                cp["rise_capacitance"] = max(cp["rise_capacitance"], c2 / v)
                cp["fall_capacitance"] = max(cp["fall_capacitance"], c1 / v)
    for (cname, pin), cp in caps.items():
        cp = {k: round(x, 7) for k, x in cp.items()}
        cp["capacitance"] = round((cp["rise_capacitance"] + cp["fall_capacitance"]) / 2, 7)
        res["cells"][cname]["pins"][pin] = cp
    for c in cells:
        name = c["cell"].name
        for ai, arc in enumerate(c["arcs"]):
            parts = [tabs[(name, ai, xi)] for xi in range(len(arc.sides))]
            merged = {}
            for k in parts[0]:
                # several sensitisations (non-unate arcs): the worst delay/transition, mean energy
                agg = max if "power" not in k else (lambda xs: sum(xs) / len(xs))
                merged[k] = [[round(agg([pt[k][i][j] for pt in parts]), 7) for j in range(7)]
                             for i in range(7)]
            for k, tb in merged.items():
                if any(math.isnan(x) for row in tb for x in row):
                    raise CharError(f"{name} {arc.pin}->{arc.out}: table {k} is incomplete")
            res["cells"][name]["arcs"].append({
                "pin": arc.pin, "out": arc.out, "sense": arc.sense, "type": arc.type, "comp": arc.comp,
                "when": arc.sides, "index_1": list(SLEWS), "index_2": c["loads"][arc.out], **merged})
        for pin in (c["behaviour"].inputs if c["behaviour"] else []):
            if c["behaviour"].clock and pin != c["behaviour"].clock:
                continue   # data pins of clocked cells: measured by the constraint bench
            if pin not in res["cells"][name]["pins"]:
                raise CharError(f"{name}: input {pin} drives no output: no capacitance measured")
        res["cells"][name]["max_capacitance"] = {o: c["loads"][o][-1] for o in c["loads"]}
    return res


def save_results(res: dict, path: Path) -> None:
    write(Path(path), json.dumps(res, indent=1, sort_keys=True) + "\n")


def load_results(path: Path | str) -> dict:
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path} is missing: run `evlas char` first")
    return json.loads(path.read_text())


# --------------------------------------------------------------------------------------------
# the whole run
# --------------------------------------------------------------------------------------------

def canonical_pex(pex: Path) -> Path:
    """A copy of Magic's parasitic netlist with its R and C lines in a fixed order.

    Magic writes the coupling capacitors in hash order, which differs from run to run; the
    element order changes the matrix ordering in ngspice and so the last digits of the
    results.  Sorting (nodes of each element sorted too, elements renumbered) makes the
    characterisation reproducible to the bit."""
    head, body, tail = [], [], []
    for ln in pex.read_text().splitlines():
        tok = ln.split()
        if tok and tok[0][0] in "RrCc" and len(tok) == 4:
            a, b = sorted(tok[1:3])
            body.append((tok[0][0].upper(), a, b, tok[3]))
        elif body or (tok and tok[0].lower() == ".ends"):
            tail.append(ln)
        else:
            head.append(ln)
    counts: dict[str, int] = {}
    lines = []
    for kind, a, b, v in sorted(body):
        k = counts.get(kind, 0)
        counts[kind] = k + 1
        lines.append(f"{kind}{k} {a} {b} {v}")
    out = pex.with_name(pex.stem + "_sorted.spice")
    out.write_text("\n".join(head + lines + tail) + "\n")
    return out


def prepare(cdl_files: list[Path], mag_dir: Path, work: Path, jobs: int, progress) -> list[dict]:
    """Read the cells, extract each one's parasitic netlist (in parallel Magic runs)."""
    cells = [c for f in cdl_files for c in cdl.read(f)]
    for c in cells:
        if not (Path(mag_dir) / f"{c.name}.mag").is_file():
            raise CharError(f"{Path(mag_dir) / (c.name + '.mag')} is missing: run `evlas synth` first")
    kinds = {c.name: cell_kind(c) for c in cells}
    behs = {c.name: behaviour(c) if kinds[c.name] != "physical" else None for c in cells}  # refuses early
    count = counted(progress, len(cells))

    def ext(c: Cell) -> Path:
        p = canonical_pex(magic.extract(mag_dir, c.name, work / "pex" / c.name, pex=True))
        count(f"extraction of {c.name}")
        return p

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        pexes = list(pool.map(ext, cells))
    out = []
    for c, pex in zip(cells, pexes):
        kind, beh = kinds[c.name], behs[c.name]
        arcs = arcs_for(c, beh) if kind == "logic" else []
        w, h, a = mag_area(Path(mag_dir) / f"{c.name}.mag")
        ports = sim.subckt_header(pex)[1]
        if sorted(ports) != sorted(c.pins):
            raise CharError(f"{c.name}: extracted pins {ports} differ from the CDL's {c.pins}")
        out.append({"cell": c, "kind": kind, "behaviour": beh, "arcs": arcs, "pex": pex.resolve(),
                    "ports": ports, "width": w, "height": h, "area": a,
                    "loads": {o: loads_for(c, o) for o in (beh.outputs if kind == "logic" else [])}})
    return out


def run_corner(corner: Corner, cells: list[dict], work: Path, progress) -> tuple[dict, float]:
    """Every cell, arc and constraint of one corner in one ngspice session: one arc deck per
    cell (and one constraint deck per clocked cell), loaded and run in turn, so that memory and
    the transient's time grid stay those of one cell."""
    from . import constraints  # it builds on this module's bench functions
    if not cells:
        raise CharError(f"corner {corner.name}: no cells to characterise")
    cw = scratch_dir(work / corner.name)
    models = models_block(cw, corner)
    t0 = time.perf_counter()
    session = Session(cw, cw / f"session_{corner.name}.log")
    parts: list[dict] = []
    try:
        for n, c in enumerate(cells, 1):
            name = c["cell"].name
            tag = f"{corner.name} {name} ({n}/{len(cells)})"
            deck, points, leaks, tend = build_deck(corner, [c], models)
            path = cw / f"char_{name}.spice"
            path.write_text(deck)
            session.load(path)
            progress(f"{tag}: {len(points)} arc points, {len(leaks)} leakage states ({_n(tend)} ns)")
            part = collect(corner, [c], points, leaks,
                           parse_measures(session.run(tend, progress, tag), session.log.name))
            cdeck, cpoints, _ = constraints.build_cons_deck(corner, [c], models)
            if cpoints:
                cpath = cw / f"cons_{name}.spice"
                cpath.write_text(cdeck)
                session.load(cpath)
                found, first = constraints.bisect_constraints(session, corner, cpoints, progress, tag)
                constraints.collect_constraints(corner, part, cpoints, found, first)
            parts.append(part)
            progress(f"{tag}: done at {time.perf_counter() - t0:.1f} s")
    finally:
        session.close()
    dt = time.perf_counter() - t0
    res = parts[0]
    for part in parts[1:]:
        res["cells"].update(part["cells"])
    res["seconds"] = round(dt, 2)
    progress(f"{corner.name}: done in {dt:.1f} s")
    return res, dt


def characterise(cdl_files: list[Path], mag_dir: Path | str, out_dir: Path | str, work: Path | str,
                 corners: list[str] = ("tt", "ss"), jobs: int = 4, progress=print) -> dict[str, Path]:
    """Characterise every cell at every corner; write <out_dir>/<corner>.json (atomically, only
    when all corners succeeded).  Returns corner -> JSON path."""
    for c in corners:
        if c not in CORNERS:
            raise CharError(f"unknown corner {c!r} (known: {', '.join(CORNERS)})")
    work = scratch_dir(work)
    cells = prepare([Path(f) for f in cdl_files], Path(mag_dir), work, jobs, progress)
    with ThreadPoolExecutor(len(corners)) as pool:
        results = dict(zip(corners, pool.map(lambda k: run_corner(CORNERS[k], cells, work, progress)[0],
                                             corners)))
    paths = {}
    for k, res in results.items():
        paths[k] = Path(out_dir) / f"{k}.json"
        save_results(res, paths[k])
    return paths


"""The routed block of issue 5: a 48-input population counter made of 7/3 counters.

    python3 -m evlas.block flow evlas_smoke build/mag build/block/evlas_smoke
                            # the whole flow in one folder (run_flow): views, netlist, ORFS to
                            # the merged GDS, tapcheck, cells, check; exit 0 only when every
                            # stage ran and the checks are clean, 1 with the stage that stopped it
    python3 -m evlas.block views build/mag build/block      # cell LEF + cell GDS (Magic)
    python3 -m evlas.block netlist popcount48 build/block build/block/evlas_d7t_cells.lef lib/*tt*.lib
                                                            # .v, .sdc, stub Liberty
    python3 -m evlas.block pinaccess build/block/evlas_d7t_cells.lef
    python3 -m evlas.block tapcheck <6_final.def>
    python3 -m evlas.block cells <6_final.def>
    python3 -m evlas.block check <ORFS results dir> <work dir>   # Magic DRC, KLayout, LVS
    (mk/block.mk: make block and make block-smoke run `flow`, as tests/test_block.py does)

A 7/3 counter is htbl_th1..7 (one shared clock, the same 7 data inputs, dual-rail outputs
T1..T7 / T1_N..T7_N) and htbl_y0/y1/y2 (the Boolean stage, Y0 weight 1, Y1 weight 2, Y2
weight 4).

  level 1  7 counters C0..C6 on X0..X47 (each input through a buf_2; C6's A6 is tied low by
           an evlas__tie), clocked by CLK through a buf_4
  level 2  3 counters D0, D1, D2: D_j counts bit j of C0..C6 (weight 2^j); every level-1
           counter is loaded by the level-2 counters; clocked by CLK2, CLK delayed by two
           buf_2, so that level 2 samples after level 1 has resolved (outputs of the
           counters are valid only while CLK is high)
  adder    the nine level-2 outputs (weights 1..16) summed by a static DCVS adder:
           dual rail made by inv_1 (half-adder inputs) and inv_2 (full-adder inputs,
           two DCVS loads each), half adders dcvs_xor2 + dcvs_and2, full adders
           dcvs_xor3 + dcvs_maj3; outputs S0..S5 through buf_2

Placement and routing add tap_2 (tapcell), fill_1/2/4 and decap_3 (filler placement) and the
clock tree (buf_2/buf_4), so every cell of the library is used.
"""
from __future__ import annotations

import itertools
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import cdl
from .files import OutputPathError, output_dir
from .lef import LefError, Macro, read_macros
from .progress import Progress
from .spice import subckt

TOP = "popcount48"
N_IN = 48
PFX = "evlas__"
POWER = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
CELLS_DIR = Path(__file__).resolve().parent.parent / "cells"


@dataclass
class Inst:
    cell: str
    name: str
    pins: dict[str, str]


@dataclass
class Netlist:
    top: str
    inputs: list[str]
    outputs: list[str]
    insts: list[Inst] = field(default_factory=list)

    def add(self, cell: str, name: str, **pins: str) -> None:
        self.insts.append(Inst(PFX + cell, name, pins))


def counter(n: Netlist, tag: str, ins: list[str], clk: str) -> list[str]:
    """A 7/3 counter: returns its outputs [Y0, Y1, Y2] (weights 1, 2, 4)."""
    if len(ins) != 7:
        raise ValueError(f"counter {tag}: a 7/3 counter takes 7 inputs, not {len(ins)}")
    t = {}
    for k in range(1, 8):
        t[k], t[-k] = f"{tag}_t{k}", f"{tag}_t{k}_n"
        pins = {f"A{i}": ins[i] for i in range(7)}
        n.add(f"htbl_th{k}", f"{tag}_th{k}", CLK=clk, Y=t[k], Y_N=t[-k], **pins)
    y = [f"{tag}_y0", f"{tag}_y1", f"{tag}_y2"]
    n.add("htbl_y0", f"{tag}_yg0", T1_N=t[-1], T2=t[2], T3_N=t[-3], T4=t[4], T5_N=t[-5],
          T6=t[6], T7_N=t[-7], Y=y[0])
    n.add("htbl_y1", f"{tag}_yg1", T2_N=t[-2], T4=t[4], T6_N=t[-6], Y=y[1])
    n.add("htbl_y2", f"{tag}_yg2", T4_N=t[-4], Y=y[2])
    return y


def popcount() -> Netlist:
    xs = [f"X{i}" for i in range(N_IN)]
    outs = [f"S{i}" for i in range(6)]
    n = Netlist(TOP, ["CLK"] + xs, outs)
    n.add("buf_4", "clk_root", A="CLK", X="clk1")
    n.add("buf_2", "clk_dly0", A="clk1", X="clk1_d")
    n.add("buf_2", "clk_dly1", A="clk1_d", X="clk2")
    n.add("tie", "tie0", LO="zero", HI="one")
    xb = []
    for i, x in enumerate(xs):
        n.add("buf_2", f"in_buf{i}", A=x, X=f"xb{i}")
        xb.append(f"xb{i}")
    xb += ["zero"] * (49 - N_IN)
    c = [counter(n, f"c{k}", xb[7 * k:7 * k + 7], "clk1") for k in range(7)]
    d = [counter(n, f"d{j}", [c[k][j] for k in range(7)], "clk2") for j in range(3)]
    # d[j][i] has weight 2^(i+j)
    def dual(s: str, cell: str = "inv_1") -> tuple[str, str]:
        n.add(cell, f"dr_{s}", A=s, Y=f"{s}_n")
        return s, f"{s}_n"

    def ha(tag, a, b):
        s, c_ = (f"{tag}_s", f"{tag}_s_n"), (f"{tag}_c", f"{tag}_c_n")
        n.add("dcvs_xor2", f"{tag}_x", A=a[0], A_N=a[1], B=b[0], B_N=b[1], Y=s[0], Y_N=s[1])
        n.add("dcvs_and2", f"{tag}_a", A=a[0], A_N=a[1], B=b[0], B_N=b[1], Y=c_[0], Y_N=c_[1])
        return s, c_

    def fa(tag, a, b, cc):
        s, c_ = (f"{tag}_s", f"{tag}_s_n"), (f"{tag}_c", f"{tag}_c_n")
        p = dict(A=a[0], A_N=a[1], B=b[0], B_N=b[1], C=cc[0], C_N=cc[1])
        n.add("dcvs_xor3", f"{tag}_x", Y=s[0], Y_N=s[1], **p)
        n.add("dcvs_maj3", f"{tag}_m", Y=c_[0], Y_N=c_[1], **p)
        return s, c_

    s1, k4 = ha("ha1", dual(d[0][1]), dual(d[1][0]))                 # weight 2
    f4, k8a = fa("fa4", dual(d[0][2], "inv_2"), dual(d[1][1], "inv_2"),
                   dual(d[2][0], "inv_2"))  # weight 4
    s2, k8b = ha("ha4", f4, k4)
    f8, k16a = fa("fa8", dual(d[1][2], "inv_2"), dual(d[2][1], "inv_2"), k8a)           # weight 8
    s3, k16b = ha("ha8", f8, k8b)
    s4, s5 = fa("fa16", dual(d[2][2], "inv_2"), k16a, k16b)                    # weight 16, 32
    for i, sig in enumerate([d[0][0], s1[0], s2[0], s3[0], s4[0], s5[0]]):
        n.add("buf_2", f"out_buf{i}", A=sig, X=f"S{i}")
    return n


def smoke() -> Netlist:
    """A small block of the cells whose pins are all reachable today (htbl_th1, htbl_th7,
    tie): it proves the platform and the checks while the other cells' pins cannot be
    routed (see pin_access)."""
    xs = [f"X{i}" for i in range(7)]
    n = Netlist("evlas_smoke", ["CLK"] + xs, [f"S{i}" for i in range(4)])
    n.add("tie", "tie0", LO="zero", HI="one")
    ins = {f"A{i}": x for i, x in enumerate(xs)}
    n.add("htbl_th1", "g0", CLK="CLK", Y="g0_y", Y_N="g0_yn", **ins)
    n.add("htbl_th7", "g1", CLK="CLK", Y="g1_y", Y_N="g1_yn", **ins)
    second = dict(A0="g0_y", A1="g1_y", A2="g0_yn", A3="g1_yn", A4="X4", A5="X5", A6="zero")
    n.add("htbl_th1", "g2", CLK="CLK", Y="S0", Y_N="S1", **second)
    n.add("htbl_th7", "g3", CLK="CLK", Y="S2", Y_N="S3", **second)
    return n


DESIGNS = {"popcount48": popcount, "evlas_smoke": smoke}


def simulate(n: Netlist, bits: list[int]) -> list[int]:
    """Evaluate the netlist logically (threshold gates as Y = [sum >= T]); returns S0..S5."""
    v = {f"X{i}": b for i, b in enumerate(bits)}
    v.update(CLK=1)
    todo = list(n.insts)
    while todo:
        rest = []
        for i in todo:
            cell = i.cell[len(PFX):]
            ins = {p: s for p, s in i.pins.items() if p not in ("Y", "Y_N", "X", "HI", "LO")}
            if any(s not in v for s in ins.values()):
                rest.append(i)
                continue
            g = {p: v[s] for p, s in ins.items()}
            out = {}
            if cell == "tie":
                out = {"HI": 1, "LO": 0}
            elif cell.startswith("buf"):
                out = {"X": g["A"]}
            elif cell.startswith("inv"):
                out = {"Y": 1 - g["A"]}
            elif cell.startswith("htbl_th"):
                y = int(sum(g[f"A{k}"] for k in range(7)) >= int(cell[-1]))
                out = {"Y": y, "Y_N": 1 - y}
            elif cell == "htbl_y0":
                t = lambda k: g[f"T{k}"] if f"T{k}" in g else 1 - g[f"T{k}_N"]
                out = {"Y": int(any(t(a) and not t(a + 1) for a in (1, 3, 5)) or t(7))}
            elif cell == "htbl_y1":
                out = {"Y": int((1 - g["T2_N"]) and not g["T4"] or (1 - g["T6_N"]))}
            elif cell == "htbl_y2":
                out = {"Y": 1 - g["T4_N"]}
            else:
                a = [g[p] for p in ("A", "B", "C") if p in g]
                f = {"dcvs_and2": lambda: a[0] & a[1], "dcvs_xor2": lambda: a[0] ^ a[1],
                     "dcvs_xor3": lambda: a[0] ^ a[1] ^ a[2],
                     "dcvs_maj3": lambda: int(sum(a) >= 2)}[cell]()
                out = {"Y": f, "Y_N": 1 - f}
            for p, val in out.items():
                if p in i.pins:
                    v[i.pins[p]] = val
        if len(rest) == len(todo):
            raise ValueError("combinational loop or undriven net")
        todo = rest
    return [v[f"S{i}"] for i in range(6)]


def verilog(n: Netlist) -> str:
    lines = [f"// {n.top}: population counter of 7/3 counters (evlas/block.py); do not edit.",
             f"module {n.top} ({', '.join(n.inputs + n.outputs)});"]
    lines += [f"  input {p};" for p in n.inputs] + [f"  output {p};" for p in n.outputs]
    ports = set(n.inputs + n.outputs)
    wires = sorted({s for i in n.insts for s in i.pins.values()} - ports)
    lines += [f"  wire {w};" for w in wires]
    for i in n.insts:
        conns = ", ".join(f".{p}({s})" for p, s in i.pins.items())
        lines.append(f"  {i.cell} {i.name} ({conns});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def sdc(period: float = 10.0, clock: bool = True) -> str:
    if not clock:   # the smoke block: no clock tree (every evlas buffer's input is unroutable)
        return "# evlas_smoke: no clock constraint, so no clock tree\n"
    return (f"create_clock -name CLK -period {period} [get_ports CLK]\n"
            "set_input_delay 0 -clock CLK [delete_from_list [all_inputs] [get_ports CLK]]\n"
            "set_output_delay 0 -clock CLK [all_outputs]\n")


# ---- minimal Liberty for the cells that lib/ does not characterise yet -------------------

def _pins(cellname: str) -> list[tuple[str, str]]:
    """(pin, direction letter I/O/B/P/G) of a cell, from the *.PININFO of its hand CDL as the
    CDL reader reads it (cdl.CdlError on a malformed line)."""
    cell = cdl.read_cell(CELLS_DIR / f"{cellname[len(PFX):]}.spice")
    if not cell.directions:
        raise ValueError(f"{cell.source}: no '*.PININFO pin:I|O|B|P|G ...' line to read the pin directions from")
    letter = {"input": "I", "output": "O", "inout": "B", "power": "P", "ground": "G"}
    return [(p, letter[d]) for p, d in cell.directions.items()]


def _threshold_fn(t: int) -> str:
    terms = [" & ".join(f"A{i}" for i in combo) for combo in itertools.combinations(range(7), t)]
    return " | ".join(f"({x})" for x in terms)


FUNCS = {
    "htbl_y0": "(!T1_N & !T2) | (!T3_N & !T4) | (!T5_N & !T6) | !T7_N",
    "htbl_y1": "(!T2_N & !T4) | !T6_N",
    "htbl_y2": "!T4_N",
    "dcvs_and2": "A & B", "dcvs_xor2": "A ^ B", "dcvs_xor3": "A ^ B ^ C",
    "dcvs_maj3": "(A & B) | (A & C) | (B & C)",
}


def _scalar_arc(related: str, kind: str = "combinational", sense: str = "") -> list[str]:
    body = [f'related_pin : "{related}";', f"timing_type : {kind};"]
    if sense:
        body.append(f"timing_sense : {sense};")
    for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        body.append(f'{t} (scalar) {{ values ("0.2"); }}')
    return ["timing () {"] + ["    " + b for b in body] + ["}"]


def _setup_arc(related: str) -> list[str]:
    out = []
    for kind in ("setup_rising", "hold_rising"):
        out += ["timing () {", f'    related_pin : "{related}";', f"    timing_type : {kind};",
                '    rise_constraint (scalar) { values ("0.1"); }',
                '    fall_constraint (scalar) { values ("0.1"); }', "}"]
    return out


def stub_liberty(cells: list[str], widths: dict[str, float], height: float = 2.38) -> str:
    """A Liberty of pin directions, functions and constant (scalar) delays for cells with no
    characterisation yet: enough for OpenROAD (STA, CTS sinks), not for timing sign-off.
    The threshold gates are modelled as flip-flops on CLK rising with next_state = [sum >= T]
    (they sample at CLK rise and hold the decision while CLK is high)."""
    L = ['/* evlas_d7t stub Liberty written by evlas/block.py: constant delays, for placement',
         '   and routing only.  Not a characterisation. */',
         'library ("evlas_d7t_stub") {',
         '  delay_model : "table_lookup";', '  time_unit : "1ns";', '  voltage_unit : "1V";',
         '  current_unit : "1mA";', '  capacitive_load_unit (1.0, "pf");',
         '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";',
         '  input_threshold_pct_rise : 50.0;', '  input_threshold_pct_fall : 50.0;',
         '  output_threshold_pct_rise : 50.0;', '  output_threshold_pct_fall : 50.0;',
         '  slew_lower_threshold_pct_rise : 20.0;', '  slew_upper_threshold_pct_rise : 80.0;',
         '  slew_lower_threshold_pct_fall : 20.0;', '  slew_upper_threshold_pct_fall : 80.0;',
         '  nom_process : 1.0;', '  nom_voltage : 1.8;', '  nom_temperature : 25;',
         '  default_max_transition : 1.5;',
         '  operating_conditions ("tt_025C_1v80") { process : 1.0; voltage : 1.8; temperature : 25; }',
         '  default_operating_conditions : "tt_025C_1v80";']
    for c in cells:
        short = c[len(PFX):]
        pins = [(p, d) for p, d in _pins(c) if d in ("I", "O")]
        ins = [p for p, d in pins if d == "I"]
        L.append(f'  cell ("{c}") {{')
        L.append(f"    area : {widths[c] * height:.4f};")
        th = re.fullmatch(r"htbl_th(\d)", short)
        if th:
            L.append(f'    ff ("IQ", "IQN") {{ clocked_on : "CLK"; '
                     f'next_state : "{_threshold_fn(int(th.group(1)))}"; }}')
        for p, d in pins:
            L.append(f'    pin ("{p}") {{')
            if d == "I":
                L.append("      direction : input;")
                L.append("      capacitance : 0.002;")
                if th and p == "CLK":
                    L.append("      clock : true;")
                elif th:
                    L += ["      " + x for x in _setup_arc("CLK")]
            else:
                L.append("      direction : output;")
                if th:
                    L.append(f'      function : "{"IQ" if p == "Y" else "IQN"}";')
                    L += ["      " + x for x in _scalar_arc("CLK", "rising_edge")]
                else:
                    f = FUNCS[short]
                    if p == "Y_N":
                        f = f"!({f})"
                    L.append(f'      function : "{f}";')
                    for i in ins:
                        if re.search(rf"\b{i}\b", f):
                            L += ["      " + x for x in _scalar_arc(i, sense="non_unate")]
            L.append("    }")
        L.append("  }")
    L.append("}")
    return "\n".join(L) + "\n"


def lef_widths(lef_text: str, where: str = "LEF") -> dict[str, float]:
    """The width of every macro of a cell LEF (read strictly: lef.read_macros)."""
    return {m.name: m.width for m in read_macros(lef_text, where)}


def liberty_cells(lib_text: str) -> set[str]:
    return set(re.findall(r'^\s*cell \("?([^")]+)"?\)', lib_text, re.M))


# ---- from the routed netlist to SPICE for LVS ---------------------------------------------

def read_verilog(text: str, where: str = "Verilog") -> tuple[str, list[str], list[tuple[str, str, dict[str, str]]]]:
    """A flat structural Verilog netlist (as OpenROAD writes it): top, ports, instances.
    Every statement is read: declarations (input, output, inout, wire, supply0/1) and
    instances `cell name (.pin(net), ...)`; anything else (an assign, a garbled or cut
    statement, a second module) is a ValueError naming the statement."""
    text = re.sub(r"//.*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    m = re.search(r"\bmodule\s+(\S+)\s*\((.*?)\);(.*?)\bendmodule\b", text, re.S)
    if not m:
        raise ValueError(f"{where}: no 'module NAME (ports); ... endmodule' (an empty or cut netlist)")
    rest = (text[:m.start()] + text[m.end():]).strip()
    if rest:
        raise ValueError(f"{where}: text outside the module: {rest[:80]!r}")
    top, ports, body = m.group(1), [p.strip() for p in m.group(2).split(",")], m.group(3)
    insts = []
    for s in body.split(";"):
        s = " ".join(s.split())
        if not s or re.match(r"(input|output|inout|wire|supply0|supply1)\b", s):
            continue
        mi = re.fullmatch(r"(\\?\S+) (\\?\S+) \((.*)\)", s)
        if not mi or mi.group(1) in ("assign", "module", "endmodule"):
            raise ValueError(f"{where}: {top}: cannot read the statement {s[:120]!r}")
        conns = re.findall(r"\.(\w+)\s*\(([^()]*)\)", mi.group(3))
        left = re.sub(r"\.(\w+)\s*\(([^()]*)\)", "", mi.group(3)).replace(",", "").strip()
        if left:
            raise ValueError(f"{where}: {top}: cannot read the connections of {mi.group(2)}: {left[:80]!r}")
        pins = {p: net.strip() for p, net in conns}
        insts.append((mi.group(1), mi.group(2).lstrip("\\"), pins))
    return top, ports, insts


def _net(s: str) -> str:
    s = s.strip().lstrip("\\")
    return re.sub(r"[\[\]]", "_", s)


def def_components(def_text: str, where: str = "DEF") -> list[tuple[str, str]]:
    """(instance, cell) of every component of a DEF file; a DEF without its COMPONENTS
    section, or with another number of components than it declares, is a ValueError."""
    sec = re.search(r"^COMPONENTS (\d+) ;(.*?)^END COMPONENTS", def_text, re.S | re.M)
    if not sec:
        raise ValueError(f"{where}: no 'COMPONENTS n ; ... END COMPONENTS' section")
    comps = [(m.group(1).replace("\\", ""), m.group(2))
             for m in re.finditer(r"^\s*- (\S+) (\S+)", sec.group(2), re.M)]
    if len(comps) != int(sec.group(1)):
        raise ValueError(f"{where}: COMPONENTS {sec.group(1)} declared, {len(comps)} read")
    return comps


def spice_netlist(v_text: str, def_text: str, cells_dir: Path = CELLS_DIR, where: tuple[str, str] = ("Verilog", "DEF")) -> str:
    """The block as SPICE: its routed instances (power pins on VPWR/VGND) and every cell's
    subcircuit written from its hand CDL.  The physical-only instances that the Verilog leaves
    out (taps, fill, decap) come from the DEF, with only their power pins."""
    top, ports, insts = read_verilog(v_text, where[0])
    named = {name for _, name, _ in insts}
    insts += [(c, name, {}) for name, c in def_components(def_text, where[1]) if name not in named]
    used = sorted({c for c, _, _ in insts})
    out = [f"* {top}: the routed netlist with the cells' hand CDL (evlas/block.py)"]
    order = {}
    for c in used:
        cell = cdl.read_cell(cells_dir / f"{c[len(PFX):]}.spice")
        order[c] = cell.pins
        out.append(subckt(cell))
    out.append(f".subckt {top} {' '.join(_net(p) for p in ports)} VPWR VGND")
    unconnected = 0
    for c, name, pins in insts:
        nets = []
        for p in order[c]:
            if p in POWER:
                nets.append(POWER[p])
            elif pins.get(p):
                nets.append(_net(pins[p]))
            else:
                unconnected += 1
                nets.append(f"nc_{unconnected}")
        out.append(f"X{_net(name)} {' '.join(nets)} {c}")
    out.append(".ends")
    return "\n".join(out) + "\n"


def tap_gaps(def_text: str, tap: str = PFX + "tap_2", where: str = "DEF") -> tuple[float, int]:
    """Largest distance (um) between the left edges of consecutive taps in a row, or from a
    row's start to its first tap / from its last tap to the row's end, and the tap count.
    A DEF without its UNITS or with a ROW line it cannot read is a ValueError naming `where`."""
    m = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", def_text, re.M)
    if m is None:
        raise ValueError(f"{where}: no UNITS DISTANCE MICRONS line")
    units = int(m.group(1))
    rows = [(int(m.group(1)), int(m.group(2)), int(m.group(3)), int(m.group(4))) for m in
            re.finditer(r"^ROW \S+ \S+ (\d+) (\d+) \S+ DO (\d+) BY 1 STEP (\d+)", def_text, re.M)]
    if not rows or len(rows) != len(re.findall(r"^ROW ", def_text, re.M)):
        raise ValueError(f"{where}: {len(re.findall(r'^ROW ', def_text, re.M))} ROW lines, {len(rows)} read "
                         "(ROW name site x y orient DO n BY 1 STEP dx 0 expected)")
    taps: dict[int, list[int]] = {}
    for m in re.finditer(rf"- \S+ {re.escape(tap)} .*?\( (\d+) (\d+) \)", def_text):
        taps.setdefault(int(m.group(2)), []).append(int(m.group(1)))
    worst = 0
    for x0, y, n, step in rows:
        xs = sorted(taps.get(y, []))
        if not xs:
            return float("inf"), sum(len(v) for v in taps.values())
        worst = max(worst, xs[0] - x0, *(b - a for a, b in zip(xs, xs[1:])),
                    x0 + n * step - xs[-1])
    return worst / units, sum(len(v) for v in taps.values())


def library_cells(mag_dir: Path | str) -> list[str]:
    """The cells of the library: one per cells/*.spice that has a .mag in mag_dir."""
    names = [PFX + p.stem for p in sorted(CELLS_DIR.glob("*.spice"))]
    missing = [n for n in names if not (Path(mag_dir) / f"{n}.mag").is_file()]
    if missing:
        raise FileNotFoundError(f"no .mag in {mag_dir} for {', '.join(missing)} (run `make mag`)")
    return names


def write_cell_lef(mag_dir: Path | str, out: Path | str) -> Path:
    """The LEF of every cell, by Magic `lef write` (evlas.lef), into build/ (not lib/)."""
    from . import lef
    out = Path(out)
    macros = lef.cell_macros(mag_dir, library_cells(mag_dir), out.parent / "lef_work")
    out.write_text(lef.library_lef(macros))
    return out


def write_cell_gds(mag_dir: Path | str, out_dir: Path | str) -> list[Path]:
    """The GDS of every cell, generated by Magic from its .mag (one file a cell, one session)."""
    from . import magic
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    cells = library_cells(mag_dir)
    files = [out_dir / f"{c}.gds" for c in cells]
    for f in files:
        f.unlink(missing_ok=True)
    steps = [(c, f"evlas_gds {c} {magic._word(str(f))} 1") for c, f in zip(cells, files)]
    text = magic._run(magic.Session(out_dir / "work", "cell_gds", ["gds.tcl"], steps,
                                    Path(mag_dir).resolve()), magic.DEFAULT_TIMEOUT)
    for c, f in zip(cells, files):
        if not magic._lines(text, "EVLAS_GDS", c) or not f.is_file():
            raise magic.MagicError(f"GDS of {c} was not written")
    return files


# ---- pin access: can a router reach each signal pin from met1? -------------------------------

MCON = 0.17            # mcon cut (ct.1); li1 encloses it (ENCLOSURE BELOW 0 0)
M1_PAD = (0.29, 0.23)  # met1 of the kit's L1M1_PR / L1M1_PR_R vias (x by y, and rotated)
M1_SPACE = 0.14        # m1.2
GRID = 0.005


def _gap(a, b) -> float:
    """Distance between two rectangles (0 if they touch or overlap)."""
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5


def pin_access(macro: Macro) -> dict[str, int]:
    """For each signal pin of a macro (lef.read_macros), the number of points where an mcon
    fits inside the pin's li1 and the via's met1 (either orientation) keeps m1.2 spacing from
    every met1 shape of another net in the cell (pins, OBS, the rails) and stays inside the
    cell's width.  OpenROAD's detailed router reaches a standard cell's pin on its lowest
    routing layer only through such a via (no planar access there), so a pin with 0 is
    unroutable.  A signal pin with no li1 shape (met1 only, say) is refused: the check reads
    li1, and leaving the pin out would pass it unchecked."""
    shapes = macro.shapes
    result = {}
    pins = [p for p in macro.uses if p not in POWER]
    for pin in sorted(pins):
        li = [r for o, l, r in shapes if o == pin and l == "li1"]
        if not li:
            layers = sorted({l for o, l, _ in shapes if o == pin})
            raise LefError(f"{macro.source}: {macro.name}: signal pin {pin} has no li1 shape "
                           f"(only {', '.join(layers)}): pin access is checked on li1")
        others = [r for o, l, r in shapes if l == "met1" and o != pin]
        ok = set()
        for r in li:
            nx = int(round((r[2] - r[0] - MCON) / GRID))
            ny = int(round((r[3] - r[1] - MCON) / GRID))
            for i in range(max(nx, -1) + 1):
                for j in range(max(ny, -1) + 1):
                    cx = round(r[0] + MCON / 2 + i * GRID, 3)
                    cy = round(r[1] + MCON / 2 + j * GRID, 3)
                    for px, py in (M1_PAD, M1_PAD[::-1]):
                        pad = (cx - px / 2, cy - py / 2, cx + px / 2, cy + py / 2)
                        if pad[0] < 0 or pad[2] > macro.width:
                            continue
                        if all(_gap(pad, o) >= M1_SPACE - 1e-9 for o in others):
                            ok.add((cx, cy))
                            break
        result[pin] = len(ok)
    return result


def pin_access_report(lef_text: str, where: str = "LEF") -> list[tuple[str, str, int]]:
    """(cell, pin, access points) for every signal pin of every macro of a LEF file.  The
    file is read strictly (lef.read_macros: LefError naming the file, line and cell); a
    file whose macros have no signal pin at all is refused too."""
    rows = []
    for m in read_macros(lef_text, where):
        for pin, n in pin_access(m).items():
            rows.append((m.name, pin, n))
    if not rows:
        raise LefError(f"{where}: no signal pin in any of its macros")
    return rows


@dataclass
class BlockCheck:
    """The checks of a routed block's merged GDS: one line each (Magic DRC, KLayout DRC,
    netgen LVS), whether all three passed, and <work>/report.md that holds the lines."""

    lines: list[str]
    clean: bool
    report: Path


def check_block(res_dir: Path, work: Path, jobs: int | None = None, progress=lambda m: None) -> BlockCheck:
    """Magic DRC (full) and the kit's KLayout deck on the merged GDS of a routed block, and
    netgen LVS of Magic's extraction of that GDS against the routed netlist expanded with the
    hand CDL of each cell.  Writes <work>/report.md."""
    from . import klayout, magic, netgen
    from .tools import cores, scratch_dir
    res_dir, work = Path(res_dir).resolve(), scratch_dir(work)
    (work / "report.md").unlink(missing_ok=True)
    gds = res_dir / "6_final.gds"
    for f in (gds, res_dir / "6_final.v", res_dir / "6_final.def"):
        if not f.is_file():
            raise FileNotFoundError(f"{f} is missing: the routed block's results are not complete")
    top, _, _ = read_verilog((res_dir / "6_final.v").read_text(), str(res_dir / "6_final.v"))
    lines = [f"# {top}: checks of {gds}", ""]
    progress(f"{top}: Magic DRC (full) of the merged GDS")
    s = magic.Session(work / "magic", "drc", ["block_gds.tcl"],
                      [(top, f"evlas_block_drc {magic._word(str(gds))} {top}")])
    mdrc = magic._parse_drc(magic._run(s, 3600), top, work / "magic" / "drc.log")
    lines.append(f"Magic DRC (full): {mdrc.count} errors {mdrc.rules or ''}")
    progress(lines[-1])
    progress(f"{top}: KLayout sky130A_mr.drc of the merged GDS")
    kdrc = klayout.drc(gds, top, work / "klayout", threads=jobs or cores(), timeout=3600)
    lines.append(f"KLayout sky130A_mr.drc: {kdrc.count} errors {kdrc.rules or ''}")
    progress(lines[-1])
    lvs_dir = scratch_dir(work / "lvs")
    progress(f"{top}: Magic extraction and netgen LVS")
    s = magic.Session(lvs_dir, "extract", ["block_gds.tcl"],
                      [(top, f"evlas_block_extract {magic._word(str(gds))} {top}")])
    magic._run(s, 3600)
    ref = lvs_dir / f"{top}_ref.spice"
    ref.write_text(spice_netlist((res_dir / "6_final.v").read_text(), (res_dir / "6_final.def").read_text(),
                                 where=(str(res_dir / "6_final.v"), str(res_dir / "6_final.def"))))
    lvs = netgen.lvs(lvs_dir / f"{top}_lvs.spice", top, ref, top, lvs_dir, timeout=3600)
    lines.append(f"netgen LVS: {'match' if lvs.passed else 'FAIL: ' + str(lvs.reason)} "
                 f"({lvs.report})")
    progress(lines[-1])
    (work / "report.md").write_text("\n".join(lines) + "\n")
    return BlockCheck(lines[2:], mdrc.count == 0 and kdrc.count == 0 and lvs.passed, work / "report.md")


def check(res_dir: Path, work: Path, jobs: int | None = None, progress=lambda m: None) -> int:
    """check_block, its lines printed; 0 only if all three checks pass."""
    c = check_block(res_dir, work, jobs, progress)
    print("\n".join(c.lines), flush=True)
    return 0 if c.clean else 1


# ---- the flow: views, netlist, ORFS to the merged GDS, taps, cells, checks -------------------

ROOT = CELLS_DIR.parent
TECH_LEF = ROOT / "lib" / "evlas_d7t__nom.tlef"
LIBERTY = ROOT / "lib" / "evlas_d7t__tt_025C_1v80.lib"   # the characterised cells; a stub for the rest
DESIGN_CONFIG = ROOT / "platform" / "designs" / "block.mk"
TAP_LIMIT = 27.6      # um: the largest left-edge distance between taps in a row (latch-up, LU.2/3)
FLOW_STAGES = ("views", "netlist", "orfs", "tapcheck", "cells", "check")
FLOW_TOOLS = ("make", "yosys", "openroad", "klayout", "magic", "netgen")


@dataclass
class Flow:
    """What the block flow of one design reached: the stages run to their end, and the stage
    that stopped it with the reason ('' for both when it ran to the end).  `used`: instances
    per cell of the routed DEF; `taps`: (count, largest gap in um); `checks`: the lines of
    the merged GDS's checks."""

    design: str
    work: Path
    reached: list[str] = field(default_factory=list)
    stopped: str = ""
    reason: str = ""
    used: dict[str, int] = field(default_factory=dict)
    taps: tuple[int, float] | None = None
    checks: list[str] = field(default_factory=list)

    @property
    def done(self) -> bool:
        return not self.stopped and list(self.reached) == list(FLOW_STAGES)

    def summary(self) -> str:
        if self.done:
            return f"{self.design}: every stage ran ({', '.join(self.reached)}); the checks are clean"
        return (f"{self.design}: stopped at {self.stopped} after {', '.join(self.reached) or 'no stage'}: "
                f"{self.reason}")


def write_netlist(n: Netlist, out: Path, lef_text: str = "", libs: list[str] = (),
                  lef_where: str = "LEF") -> list[str]:
    """<top>.v and <top>.sdc of a design into out, and with a cell LEF evlas_d7t_stub.lib for
    the LEF's cells that none of the Liberty texts holds; returns those cells."""
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{n.top}.v").write_text(verilog(n))
    (out / f"{n.top}.sdc").write_text(sdc(clock=n.top != "evlas_smoke"))
    if not lef_text:
        return []
    widths = lef_widths(lef_text, lef_where)
    have = set().union(*(liberty_cells(t) for t in libs)) if libs else set()
    need = sorted(c for c in widths if c not in have)
    (out / "evlas_d7t_stub.lib").write_text(stub_liberty(need, widths))
    return need


def run_flow(design: str, mag_dir: Path | str, work: Path | str, jobs: int | None = None,
             progress=lambda m: None, timeout: float = 7200.0) -> Flow:
    """The block flow of `make block` / `make block-smoke` in one folder: the cells' LEF and
    GDS from the .mag files of mag_dir (Magic), the structural netlist with its SDC and stub
    Liberty, ORFS from the netlist to the merged GDS on the platform platform/evlas_d7t
    (NUM_CORES = jobs, default the cores this process may use), the tap distances, the cells
    the routed DEF uses (evlas cells only), and the checks of the merged GDS (check_block).
    A stage that finds the block wrong (ORFS stopping at a step, a tap gap, a foreign cell,
    a failed check) stops the flow: the result says where and why.  A missing tool or
    $FLOW_HOME, a missing .mag, an unreadable output or a time-out raises."""
    from collections import Counter

    from . import orfs
    from .tools import cores, require, scratch_dir
    if design not in DESIGNS:
        raise ValueError(f"no design {design!r} (designs: {', '.join(DESIGNS)})")
    orfs.flow_home()
    for tool in FLOW_TOOLS:
        require(tool)
    library_cells(mag_dir)
    work = scratch_dir(work)
    jobs = jobs or cores()
    flow = Flow(design, work)

    progress(f"{design}: cell LEF and GDS (Magic) of {mag_dir}")
    lef_path = write_cell_lef(mag_dir, work / "evlas_d7t_cells.lef")
    gds = write_cell_gds(mag_dir, work / "gds")
    flow.reached.append("views")

    n = DESIGNS[design]()
    write_netlist(n, work, lef_path.read_text(), [LIBERTY.read_text()], str(lef_path))
    flow.reached.append("netlist")

    progress(f"{design}: ORFS to the merged GDS (NUM_CORES={jobs}; log {work / 'orfs' / 'make.log'})")
    home = work / "orfs"
    if home.exists():   # ORFS goes again from the netlist, as `rm -rf` before make did
        shutil.rmtree(home)
    env = {"EVLAS_ROOT": str(ROOT), "EVLAS_BLOCK": str(work), "EVLAS_DESIGN": n.top,
           "EVLAS_TECH_LEF": str(TECH_LEF), "EVLAS_CELL_LEF": str(lef_path),
           "EVLAS_LIBS": f"{LIBERTY} {work / 'evlas_d7t_stub.lib'}",
           "EVLAS_CELL_GDS": " ".join(str(g) for g in gds), "NUM_CORES": str(jobs)}
    stop = orfs.run(DESIGN_CONFIG, home, n.top, env, "finish", timeout)
    if stop is not None:
        flow.stopped, flow.reason = f"orfs {stop.what}", f"{stop.reason} (log: {stop.log})"
        return flow
    res = orfs.results_dir(home, n.top)
    for f in ("6_final.gds", "6_final.def", "6_final.v"):
        if not (res / f).is_file():
            raise orfs.OrfsLogError(f"ORFS reached finish, but {res / f} is missing")
    flow.reached.append("orfs")

    def_path = res / "6_final.def"
    d = def_path.read_text()
    gap, count = tap_gaps(d, where=str(def_path))
    flow.taps = (count, gap)
    if count == 0 or gap > TAP_LIMIT + 1e-9:
        flow.stopped = "tapcheck"
        flow.reason = f"{count} taps, largest left-edge gap {gap:.2f} um (limit {TAP_LIMIT:.2f} um) in {def_path}"
        return flow
    flow.reached.append("tapcheck")

    flow.used = dict(sorted(Counter(c for _, c in def_components(d, str(def_path))).items()))
    library = {PFX + p.stem for p in CELLS_DIR.glob("*.spice")}
    foreign = sorted(set(flow.used) - library)
    if foreign:
        flow.stopped, flow.reason = "cells", f"{def_path} places cells that are not evlas cells: {', '.join(foreign)}"
        return flow
    flow.reached.append("cells")

    c = check_block(res, work / "check", jobs, progress)
    flow.checks = c.lines
    if not c.clean:
        flow.stopped, flow.reason = "check", "; ".join(c.lines) + f" ({c.report})"
        return flow
    flow.reached.append("check")
    return flow


def main(argv: list[str]) -> int:
    cmd = argv[0] if argv else ""
    if cmd in ("views", "netlist", "check", "flow") and len(argv) > 2:
        try:   # the output folder before any work (evlas/files.py)
            output_dir(argv[3] if cmd == "flow" and len(argv) > 3 else argv[2])
        except OutputPathError as err:
            print(f"evlas.block: {err}", file=sys.stderr)
            return 2
    if cmd == "views":
        with Progress() as progress:
            progress(f"cell LEF (Magic lef write) of {argv[1]}")
            lef_out = write_cell_lef(argv[1], Path(argv[2]) / "evlas_d7t_cells.lef")
            progress(f"cell GDS (Magic) of {argv[1]}")
            gds = write_cell_gds(argv[1], Path(argv[2]) / "gds")
        print(f"{lef_out}; {len(gds)} GDS files in {Path(argv[2]) / 'gds'}")
        return 0
    if cmd == "netlist":
        # netlist DESIGN OUT_DIR [CELL_LEF [LIBERTY ...]]
        n = DESIGNS[argv[1]]()
        lef = Path(argv[3]).read_text() if len(argv) > 3 else ""
        need = write_netlist(n, Path(argv[2]), lef, [Path(p).read_text() for p in argv[4:]],
                             argv[3] if len(argv) > 3 else "LEF")
        if lef:
            print(f"stub Liberty: {len(need)} cells")
        cells = sorted({i.cell for i in n.insts})
        print(f"{n.top}: {len(n.insts)} instances, {len(cells)} cell types")
        return 0
    if cmd == "flow":
        # flow DESIGN MAG_DIR WORK_DIR
        if len(argv) != 4 or argv[1] not in DESIGNS:
            print(__doc__)
            return 2
        from .tools import PdkMissing, ToolError, ToolMissing
        try:
            with Progress() as progress:
                flow = run_flow(argv[1], argv[2], argv[3], progress=progress)
        except (ToolMissing, PdkMissing, ToolError, FileNotFoundError) as err:
            print(f"evlas.block flow: {err}", file=sys.stderr)
            return 2
        for line in flow.checks:
            print(line)
        print(flow.summary())
        return 0 if flow.done else 1
    if cmd == "check":
        with Progress() as progress:
            return check(Path(argv[1]), Path(argv[2]), progress=progress)
    if cmd == "tapcheck":
        gap, count = tap_gaps(Path(argv[1]).read_text(), where=argv[1])
        print(f"taps: {count}, largest left-edge gap {gap:.2f} um (limit {TAP_LIMIT:.2f})")
        return 0 if count and gap <= TAP_LIMIT + 1e-9 else 1
    if cmd == "pinaccess":
        if len(argv) != 2:
            print(__doc__)
            return 2
        try:
            rows = pin_access_report(Path(argv[1]).read_text(), argv[1])
        except (OSError, LefError) as err:
            print(f"evlas.block pinaccess: {err}", file=sys.stderr)
            return 2
        bad = [r for r in rows if r[2] == 0]
        for c, p, k in rows:
            print(f"{c:22s} {p:6s} {k:5d}{'   NO ACCESS' if k == 0 else ''}")
        print(f"{len(bad)} of {len(rows)} signal pins have no via access from met1")
        return 1 if bad else 0
    if cmd == "cells":
        # cells DEF: instances per cell, and the library cells the block does not use
        from collections import Counter
        count = Counter(c for _, c in def_components(Path(argv[1]).read_text(), argv[1]))
        for c, k in sorted(count.items()):
            print(f"{k:5d} {c}")
        unused = [PFX + p.stem for p in sorted(CELLS_DIR.glob("*.spice")) if PFX + p.stem not in count]
        print(f"{sum(count.values())} instances; library cells not used: {', '.join(unused) or 'none'}")
        return 0
    print(__doc__)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

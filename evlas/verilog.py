"""Behavioural Verilog of the library: lib/evlas_d7t.v, one module per cell.

Each logic cell is a continuous assignment of its function (the Liberty function, written
from evlas.behaviour or the transistor netlist by evlas.char) and a specify block with one
path delay per arc, (min:typ:max) = (tt:tt:ss) in ns at the datasheet's typical input
transition and load (evlas.datasheet.TYPICAL_SLEW / TYPICAL_LOAD), rise and fall.  Power
pins are ports only under `ifdef USE_POWER_PINS`, as in the kit.  Physical cells (tap, fill,
decap) are empty modules.  Clocked threshold gates (htbl_th*) latch their decision when CLK
rises and are precharged high while it is low, with CLK -> Y/Y_N paths and $setup/$hold
checks of every data input.  DCVS gates take the function of their true rails (A, B, ...);
the complement rails (A_N ...) are ports the model does not read.  Reads with Icarus
(iverilog -gspecify) and Yosys.
"""
from __future__ import annotations

from pathlib import Path

from .constraints import CONS_TYPICAL
from .liberty import lookup
from .files import write_text as write

__all__ = ["verilog_text", "write_verilog", "TYPICAL_SLEW", "TYPICAL_LOAD", "typical"]

TYPICAL_SLEW = 0.122474   # ns: the fourth input-transition index point
TYPICAL_LOAD = 0.005      # pF: about two inv_1 inputs plus wire
POWER_ORDER = ("VGND", "VNB", "VPB", "VPWR")


def typical(arc: dict, table: str, slew: float = TYPICAL_SLEW, load: float = TYPICAL_LOAD) -> float:
    return lookup(arc["index_1"], arc["index_2"], arc[table], slew, load)


def _expr(fn: str) -> str:
    fn = fn.strip()
    if fn == "1":
        return "1'b1"
    if fn == "0":
        return "1'b0"
    return fn.replace("!", "~")


def _module(name: str, corners: dict[str, dict]) -> list[str]:
    tt = corners["tt"]["cells"][name]
    ss = corners["ss"]["cells"][name]
    for what in ("arcs", "constraints"):
        a, b = tt.get(what, []), ss.get(what, [])
        keys = [[(x["pin"], x.get("out", x.get("related")), x["type"]) for x in v] for v in (a, b)]
        if keys[0] != keys[1]:
            raise ValueError(f"{name}: the {what} of the tt and ss characterisations differ "
                             f"(tt {keys[0]}, ss {keys[1]}): run `evlas char` again")
    sig = tt["inputs"] + tt["outputs"]
    pg = [p for p in POWER_ORDER if p in tt["pg_pins"]]
    kind = {"logic": "logic", "tie": "constant outputs", "physical": "physical only"}[tt["kind"]]
    out = [f"// {name}: {kind}; {tt['transistors']} transistors, {tt['width']:g} x {tt['height']:g} um",
           "`celldefine", f"module {name} ({', '.join(sig)}"]
    if pg:
        out += ["`ifdef USE_POWER_PINS", ("    , " if sig else "    ") + ", ".join(pg), "`endif"]
    out.append(");")
    for p in tt["inputs"]:
        out.append(f"    input {p};")
    for p in tt["outputs"]:
        out.append(f"    output {p};")
    if pg:
        out += ["`ifdef USE_POWER_PINS", f"    inout {', '.join(pg)};", "`endif"]
    if tt.get("clock"):
        out += _clocked_body(tt)
    else:
        for o in tt["outputs"]:
            out.append(f"    assign {o} = {_expr(tt['functions'][o])};")
    if tt.get("clock"):
        out += _clocked_specify(tt, ss)
    elif tt["arcs"]:
        out.append("    specify")
        for a, b in zip(tt["arcs"], ss["arcs"]):
            # timing sense: in the Liberty file (Yosys reads no +=> / -=> polarity)
            r = (typical(a, "cell_rise"), typical(b, "cell_rise"))
            f = (typical(a, "cell_fall"), typical(b, "cell_fall"))
            out.append(f"        ({a['pin']} => {a['out']}) = "
                       f"({r[0]:.4f}:{r[0]:.4f}:{r[1]:.4f}, {f[0]:.4f}:{f[0]:.4f}:{f[1]:.4f});")
        out.append("    endspecify")
    out += ["endmodule", "`endcelldefine", ""]
    return out


def _clocked_body(c: dict) -> list[str]:
    """A threshold gate: the decision (at least T data inputs high) taken when CLK rises and
    held while it is high; both outputs high (precharge) while CLK is low."""
    clk = c["clock"]
    data = [p for p in c["inputs"] if p != clk]
    width = len(data).bit_length() + 1
    total = " + ".join(data)
    return ["    reg decision;",
            f"    // threshold {c['threshold']}: Y = 1 when at least {c['threshold']} of {', '.join(data)} are 1",
            f"    always @(posedge {clk}) decision = ({total}) >= {width}'d{c['threshold']};",
            f"    assign Y = {clk} ? decision : 1'b1;",
            f"    assign Y_N = {clk} ? ~decision : 1'b1;"]


def _clocked_specify(tt: dict, ss: dict) -> list[str]:
    """CLK -> Y, Y_N (rise: precharge after CLK falls; fall: evaluation after CLK rises) and
    $setup/$hold of every data input at the typical point of the tables (constraints.CONS_TYPICAL), the worse of
    the data rising and falling, (tt:tt:ss); a negative limit is written as 0."""
    out = ["    specify"]
    for a, b in zip(tt["arcs"], ss["arcs"]):
        r = (typical(a, "cell_rise"), typical(b, "cell_rise"))
        f = (typical(a, "cell_fall"), typical(b, "cell_fall"))
        out.append(f"        ({a['pin']} => {a['out']}) = "
                   f"({r[0]:.4f}:{r[0]:.4f}:{r[1]:.4f}, {f[0]:.4f}:{f[0]:.4f}:{f[1]:.4f});")
    for k, m in zip(tt.get("constraints", []), ss.get("constraints", [])):
        vals = []
        for x in (k, m):
            mid = CONS_TYPICAL
            vals.append(max(0.0, x["rise_constraint"][mid][mid], x["fall_constraint"][mid][mid]))
        lim = f"{vals[0]:.4f}:{vals[0]:.4f}:{vals[1]:.4f}"
        if k["type"].startswith("setup"):
            out.append(f"        $setup({k['pin']}, posedge {k['related']}, {lim});")
        else:
            out.append(f"        $hold(posedge {k['related']}, {k['pin']}, {lim});")
    out.append("    endspecify")
    return out


def verilog_text(corners: dict[str, dict]) -> str:
    """The library's Verilog from the `evlas char` results of the tt (and ss) corners."""
    missing = [f"{k} ({slot})" for k, slot in (("tt", "min and typ"), ("ss", "max")) if k not in corners]
    if missing:
        raise ValueError(f"the Verilog models need the tt (min and typ delays) and ss (max delays) "
                         f"characterisations: {' and '.join(missing)} missing (evlas char --corners tt,ss)")
    cells = {k: set(corners[k]["cells"]) for k in ("tt", "ss")}
    if cells["tt"] != cells["ss"]:
        raise ValueError(f"the tt and ss characterisations cover other cells: only in tt "
                         f"{sorted(cells['tt'] - cells['ss'])}, only in ss {sorted(cells['ss'] - cells['tt'])}")
    out = ["// evlas d7t standard cells for SKY130: behavioural models with path delays.",
           "// Generated by `evlas verilog` (evlas/verilog.py) from the `evlas char` results; do not edit.",
           f"// Path delays (min:typ:max) = (tt:tt:ss) in ns at {TYPICAL_SLEW} ns input transition and "
           f"{TYPICAL_LOAD} pF load.",
           "`timescale 1ns / 1ps", ""]
    for name in sorted(corners["tt"]["cells"]):
        out += _module(name, corners)
    return "\n".join(out)


def write_verilog(corners: dict[str, dict], out: Path | str) -> Path:
    out = Path(out)
    write(out, verilog_text(corners))
    return out

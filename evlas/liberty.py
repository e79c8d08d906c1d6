"""The Liberty writer: lib/evlas_d7t__<corner>.lib from the results of `evlas char`.

NLDM tables (cell_rise/cell_fall, rise/fall_transition: input_net_transition x
total_output_net_capacitance, 7 x 7), internal energy per arc (rise_power/fall_power),
pin capacitances, leakage per input state and averaged, area from the layout's FIXED_BBOX
and pg_pins, in the units and thresholds of the kit's sky130_fd_sc_hd files (ns, pF, pJ
internal energy, nW leakage; delays 50 %, transitions 20-80 %).  Cells without signal pins
(tap, fill, decap) are physical-only: pg_pins, area and leakage, dont_touch and dont_use.

Dual-rail inputs (DCVS: A and A_N): the arcs are related to the true rail A and were simulated
with A_N switching the other way at the same time (a comment in each such timing group and
on the complement pin says so); the function is written over the true rails.  Clocked
threshold gates (htbl_th*): CLK is a clock pin; CLK -> Y and CLK -> Y_N are a rising_edge
group (evaluation: the losing output falls; cell_fall, fall_transition) and a falling_edge
group (precharge: it rises again; cell_rise, rise_transition); each data input has
setup_rising and hold_rising groups with 2 x 2 rise/fall_constraint tables (data transition x
CLK transition, template con_2_2).  Their outputs have no function: they are not
combinational (precharged high while CLK is low, the decision latched while it is high).
"""
from __future__ import annotations

import datetime as _dt
import re
from pathlib import Path

from .files import write_text as write

__all__ = ["LIBRARY", "lib_path", "liberty_text", "write_liberty", "lookup", "read_tables"]

LIBRARY = "evlas_d7t"
DATE_PREFIX = "    date : "
PG = {"VPWR": ("primary_power", "VPB"), "VGND": ("primary_ground", "VNB"),
      "VPB": ("nwell", None), "VNB": ("pwell", None)}
PHYSICAL_FLAG = {"SPACER": "is_filler_cell", "WELLTAP": "is_tap_cell"}


def lib_path(lib_dir: Path | str, res_or_name: dict | str) -> Path:
    name = res_or_name if isinstance(res_or_name, str) else res_or_name["lib_name"]
    return Path(lib_dir) / f"{LIBRARY}__{name}.lib"


def _f(x: float) -> str:
    s = f"{x:.6g}"
    if "e" in s:
        s = f"{x:.10f}".rstrip("0").rstrip(".")
        if s in ("-0", ""):
            s = "0"
    return s


def _row(vals) -> str:
    return ", ".join(_f(v) for v in vals)


def _table(name: str, template: str, i1, i2, values, ind: str) -> list[str]:
    out = [f"{ind}{name} (\"{template}\") {{",
           f"{ind}    index_1(\"{_row(i1)}\");",
           f"{ind}    index_2(\"{_row(i2)}\");"]
    rows = [f"\"{_row(r)}\"" for r in values]
    sep = ", \\\n" + ind + "           "
    out.append(f"{ind}    values({sep.join(rows)});")
    out.append(f"{ind}}}")
    return out


def _when(state: dict[str, int]) -> str:
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def _footprint(name: str) -> str:
    return re.sub(r"_\d+$", "", name)


def _pg_pins(pins: list[str], ind: str) -> list[str]:
    out = []
    for p in sorted(x for x in pins if x in PG):
        typ, bias = PG[p]
        out.append(f"{ind}pg_pin (\"{p}\") {{")
        out.append(f"{ind}    pg_type : \"{typ}\";")
        if typ in ("nwell", "pwell"):
            out.append(f"{ind}    physical_connection : \"device_layer\";")
        if bias and bias in pins:
            out.append(f"{ind}    related_bias_pin : \"{bias}\";")
        out.append(f"{ind}    voltage_name : \"{p}\";")
        out.append(f"{ind}}}")
    return out


def _cell(name: str, c: dict, slew_max: float) -> list[str]:
    i = "    "
    out = [f"{i}cell (\"{name}\") {{", f"{i}    area : {_f(c['area'])};",
           f"{i}    cell_footprint : \"{_footprint(name)}\";",
           f"{i}    cell_leakage_power : {_f(c['leakage_avg'])};"]
    if c["kind"] == "physical":
        out += [f"{i}    dont_touch : true;", f"{i}    dont_use : true;"]
        flag = PHYSICAL_FLAG.get(c.get("class", ""), "is_decap_cell" if c["transistors"] else None)
        if flag:
            out.append(f"{i}    {flag} : true;")
    if len(c["leakage"]) > 1:
        for e in c["leakage"]:
            out += [f"{i}    leakage_power () {{", f"{i}        value : {_f(e['value'])};",
                    f"{i}        when : \"{_when(e['when'])}\";", f"{i}    }}"]
    out += _pg_pins(c["pg_pins"], i + "    ")
    comps = {b: a for a, b in c.get("pairs", {}).items()}
    clock = c.get("clock")
    for p in c["inputs"]:
        cap = c["pins"][p]
        out += [f"{i}    pin (\"{p}\") {{", f"{i}        direction : \"input\";"]
        if p == clock:
            out.append(f"{i}        clock : true;")
        if p in comps:
            out.append(f"{i}        /* complement rail of {comps[p]}: switches with it (dual rail); the "
                       f"arcs of {comps[p]} include it */")
        out += [f"{i}        capacitance : {_f(cap['capacitance'])};",
                f"{i}        rise_capacitance : {_f(cap['rise_capacitance'])};",
                f"{i}        fall_capacitance : {_f(cap['fall_capacitance'])};",
                f"{i}        max_transition : {_f(slew_max)};",
                f"{i}        related_power_pin : \"VPWR\";", f"{i}        related_ground_pin : \"VGND\";"]
        for k in (x for x in c.get("constraints", []) if x["pin"] == p):
            ind = i + "            "
            out += [f"{i}        timing () {{", f"{ind}related_pin : \"{k['related']}\";",
                    f"{ind}timing_type : \"{k['type']}\";"]
            for t in ("rise_constraint", "fall_constraint"):
                out += _table(t, f"con_{len(k['index_1'])}_{len(k['index_2'])}", k["index_1"], k["index_2"], k[t], ind)
            out.append(f"{i}        }}")
        out.append(f"{i}    }}")
    for o in c["outputs"]:
        fn = c["functions"].get(o)
        out += [f"{i}    pin (\"{o}\") {{", f"{i}        direction : \"output\";"]
        if fn:
            out.append(f"{i}        function : \"{fn}\";")
        if o in c.get("max_capacitance", {}):
            out.append(f"{i}        max_capacitance : {_f(c['max_capacitance'][o])};")
        out += [f"{i}        power_down_function : \"(!VPWR + VGND)\";",
                f"{i}        related_power_pin : \"VPWR\";", f"{i}        related_ground_pin : \"VGND\";"]
        for a in (x for x in c["arcs"] if x["out"] == o):
            ind = i + "            "
            if a["type"] == "clock":
                # evaluation: CLK rises, the losing output falls; precharge: CLK falls, it rises
                groups = (("rising_edge", ("cell_fall", "fall_transition")),
                          ("falling_edge", ("cell_rise", "rise_transition")))
            else:
                groups = ((a["type"], ("cell_rise", "cell_fall", "rise_transition", "fall_transition")),)
            for typ, tabs in groups:
                out += [f"{i}        timing () {{", f"{ind}related_pin : \"{a['pin']}\";"]
                if a.get("comp"):
                    out.append(f"{ind}/* {a['pin']} with {a['comp']} switching the other way (dual rail) */")
                if a["type"] != "clock":
                    out.append(f"{ind}timing_sense : \"{a['sense']}\";")
                out.append(f"{ind}timing_type : \"{typ}\";")
                for k in tabs:
                    out += _table(k, "del_1_7_7", a["index_1"], a["index_2"], a[k], ind)
                out.append(f"{i}        }}")
            out += [f"{i}        internal_power () {{", f"{ind}related_pin : \"{a['pin']}\";"]
            for k in ("rise_power", "fall_power"):
                out += _table(k, "power_outputs_1", a["index_1"], a["index_2"], a[k], ind)
            out.append(f"{i}        }}")
        out.append(f"{i}    }}")
    out.append(f"{i}}}")
    return out


def liberty_text(res: dict, date: str | None = None, source: str = "") -> str:
    """The Liberty library of one corner's results (`evlas char` JSON)."""
    name = f"{LIBRARY}__{res['lib_name']}"
    date = date or _dt.datetime.now(_dt.timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")
    v, t = res["vdd"], res["temp"]
    slews = res["slews"]
    one_to_7 = "1, 2, 3, 4, 5, 6, 7"
    out = [f"/* evlas d7t standard cells for SKY130, corner {res['corner']}: {res['process']} models, "
           f"{v:.2f} V, {t:g} C. */",
           "/* Generated by `evlas lib` (evlas/liberty.py) from the ngspice characterisation of the "
           "extracted layouts (`evlas char`); do not edit. */",
           f"library (\"{name}\") {{",
           f"{DATE_PREFIX}\"{date}\";",
           f"    comment : \"{len(res['cells'])} cells; characterised with ngspice on Magic's parasitic "
           f"extraction of the layouts{(' (' + source + ')') if source else ''}\";",
           "    revision : 1.0;",
           "    technology (\"cmos\");",
           "    delay_model : \"table_lookup\";",
           "    time_unit : \"1ns\";", "    voltage_unit : \"1V\";", "    current_unit : \"1mA\";",
           "    leakage_power_unit : \"1nW\";", "    pulling_resistance_unit : \"1kohm\";",
           "    capacitive_load_unit (1.0, \"pf\");",
           "    input_threshold_pct_rise : 50.0;", "    input_threshold_pct_fall : 50.0;",
           "    output_threshold_pct_rise : 50.0;", "    output_threshold_pct_fall : 50.0;",
           "    slew_lower_threshold_pct_rise : 20.0;", "    slew_upper_threshold_pct_rise : 80.0;",
           "    slew_lower_threshold_pct_fall : 20.0;", "    slew_upper_threshold_pct_fall : 80.0;",
           "    slew_derate_from_library : 1.0;",
           f"    default_max_transition : {_f(max(slews))};",
           "    default_input_pin_cap : 0.0;", "    default_output_pin_cap : 0.0;",
           "    default_inout_pin_cap : 0.0;", "    default_cell_leakage_power : 0.0;",
           "    default_leakage_power_density : 0.0;", "    default_fanout_load : 1.0;",
           f"    nom_process : 1.0;", f"    nom_voltage : {_f(v)};", f"    nom_temperature : {_f(t)};",
           f"    operating_conditions (\"{res['lib_name']}\") {{",
           "        process : 1.0;", f"        voltage : {_f(v)};", f"        temperature : {_f(t)};",
           "        tree_type : \"balanced_tree\";", "    }",
           f"    default_operating_conditions : \"{res['lib_name']}\";",
           f"    voltage_map (\"VPWR\", {_f(v)});", "    voltage_map (\"VGND\", 0.0);",
           f"    voltage_map (\"VPB\", {_f(v)});", "    voltage_map (\"VNB\", 0.0);",
           "    lu_table_template (\"del_1_7_7\") {",
           "        variable_1 : input_net_transition;", "        variable_2 : total_output_net_capacitance;",
           f"        index_1 (\"{one_to_7}\");", f"        index_2 (\"{one_to_7}\");", "    }",
           "    power_lut_template (\"power_outputs_1\") {",
           "        variable_1 : input_transition_time;", "        variable_2 : total_output_net_capacitance;",
           f"        index_1 (\"{one_to_7}\");", f"        index_2 (\"{one_to_7}\");", "    }"]
    sizes = sorted({(len(k["index_1"]), len(k["index_2"])) for c in res["cells"].values()
                    for k in c.get("constraints", [])})
    for n1, n2 in sizes:
        out += [f"    lu_table_template (\"con_{n1}_{n2}\") {{",
                "        variable_1 : constrained_pin_transition;", "        variable_2 : related_pin_transition;",
                f"        index_1 (\"{', '.join(str(k + 1) for k in range(n1))}\");",
                f"        index_2 (\"{', '.join(str(k + 1) for k in range(n2))}\");", "    }"]
    for cname in sorted(res["cells"]):
        out.append("")
        out += _cell(cname, res["cells"][cname], max(slews))
    out.append("}")
    return "\n".join(out) + "\n"


def write_liberty(res: dict, lib_dir: Path | str, source: str = "", date: str | None = None) -> Path:
    path = lib_path(lib_dir, res)
    write(path, liberty_text(res, date, source))
    return path


def strip_date(text: str) -> str:
    """The text without its date line (for comparing a committed file with a fresh one)."""
    return "\n".join(ln for ln in text.splitlines() if not ln.startswith(DATE_PREFIX))


# --- reading tables back (tests, datasheets) -----------------------------------------------

def lookup(index_1: list[float], index_2: list[float], values: list[list[float]], x: float, y: float) -> float:
    """Bilinear interpolation in a table, as an STA tool does (extrapolating at the edges)."""
    def seg(idx, v):
        k = 0
        while k < len(idx) - 2 and v > idx[k + 1]:
            k += 1
        return k, (v - idx[k]) / (idx[k + 1] - idx[k])
    i, fx = seg(index_1, x)
    j, fy = seg(index_2, y)
    a, b = values[i][j], values[i][j + 1]
    c, d = values[i + 1][j], values[i + 1][j + 1]
    return (a * (1 - fy) + b * fy) * (1 - fx) + (c * (1 - fy) + d * fy) * fx


def split_cells(text: str) -> tuple[str, dict[str, str]]:
    """A Liberty file of ours as (its text before the first cell group, {cell: its group's
    text}), so that the cells regenerated in a shorter run can be compared one by one."""
    starts = [(m.start(), m.group(1)) for m in re.finditer(r'^    cell \("([^"]+)"\) \{$', text, re.M)]
    if not starts:
        return text, {}
    groups = {}
    for k, (at, name) in enumerate(starts):
        end = starts[k + 1][0] if k + 1 < len(starts) else text.rindex("\n}")
        groups[name] = text[at:end].rstrip("\n")
    return text[:starts[0][0]], groups


def _floats(s: str) -> list[float]:
    return [float(x) for x in re.findall(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?", s)]


def read_tables(text: str, cell: str, pin: str, related: str | None = None) -> dict[str, dict]:
    """Tables of the timing()/internal_power() groups of output `pin` of `cell` in Liberty text
    (for a Liberty file not written by us too, such as the kit's): name -> {index_1, index_2,
    values}.  Only the groups of input `related` are read (default: the first related pin)."""
    m = re.search(r'cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text)
    if not m:
        raise KeyError(f"no cell {cell}")
    body = _group(text, m.end() - 1)
    m = re.search(r'pin\s*\(\s*"?' + re.escape(pin) + r'"?\s*\)\s*\{', body)
    if not m:
        raise KeyError(f"{cell}: no pin {pin}")
    body = _group(body, m.end() - 1)
    out = {}
    for g in re.finditer(r'(?:timing|internal_power)\s*\(\s*\)\s*\{', body):
        group = _group(body, g.end() - 1)
        rel = re.search(r'related_pin\s*:\s*"?(\w+)"?', group)
        if rel is None:
            continue
        related = related or rel.group(1)
        if rel.group(1) != related:
            continue
        for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
            m = re.search(k + r'\s*\(\s*"?\w+"?\s*\)\s*\{', group)
            if not m or k in out:
                continue
            t = _group(group, m.end() - 1)
            i1 = _floats(re.search(r'index_1\s*\(([^)]*)\)', t).group(1))
            i2 = _floats(re.search(r'index_2\s*\(([^)]*)\)', t).group(1))
            vals = _floats(re.search(r'values\s*\((.*?)\)\s*;', t, re.S).group(1).replace("\\", " "))
            out[k] = {"index_1": i1, "index_2": i2,
                      "values": [vals[r * len(i2):(r + 1) * len(i2)] for r in range(len(i1))]}
    if related is not None and not out:
        raise KeyError(f"{cell}: no timing of {pin} related to {related}")
    return out


def _group(text: str, brace: int) -> str:
    depth = 0
    for k in range(brace, len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return text[brace + 1:k]
    raise ValueError("unbalanced braces")

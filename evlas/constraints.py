"""constraints: setup and hold of the clocked cells.  Each point of a 2 x 2 table is one
instance of one deck; its data edge is found by bisection, one transient of the deck per
step, in the corner's ngspice session that evlas.char runs."""
from __future__ import annotations

from dataclasses import dataclass

from .char import SLEWS, Behaviour, CharError, Corner, _fill, _get, _n, _ports, _table, parse_measures


# --------------------------------------------------------------------------------------------
# setup and hold of the clocked cells (bisection in the corner's session)
# --------------------------------------------------------------------------------------------
# 2 x 2 tables (data transition x CLK transition, points 4 and 6 of SLEWS: the typical 122 ps
# and 651 ps) to keep the run short: every point of every data input of a clocked cell is one
# instance of that cell's constraint deck, and each bisection step is one more transient of it
# (a 3 x 3 table took 15 min per cell and corner; measured on htbl_th4 at tt).
CONS_SLEWS = (SLEWS[3], SLEWS[5])
CONS_TYPICAL = 0           # the index point of the Verilog limits and the datasheet
CONS_LOAD = 0.005          # pF on Y and on Y_N (two htbl_y* inputs and wire)
CONS_STEPS = 7             # bisection steps after the two checks of the range's ends (15 ps)
# ns.  Cycle 0 evaluates the opposite decision (CLK up at 0.8, down at 1.6, 100 ps ramps);
# the other inputs take the test pattern at 1.7; CLK (50 %) rises at CONS_TC; the decision is
# read CONS_READ after it.  The bisected data edge crosses 50 % CONS_TC - t (setup) or
# CONS_TC + t (hold) with t in the range below (the latest passing t is reported).
CONS_TC, CONS_READ = 3.5, 1.8
CONS_RANGE = {"setup": (-1.0, 0.9), "hold": (-0.6, 1.2)}
CONS_Q = (0.3, 0.25, 0.75)  # data pin's first edge (100 ps) and its charge window: pin capacitance
RESOLVED = 0.5             # a decision is read when |V(Y) - V(Y_N)| > RESOLVED * VDD


@dataclass
class ConsPoint:
    """One constraint instance: a data pin, setup or hold, data rising or falling, a table
    point; lo fails, hi passes."""

    id: str
    cell: str
    pin: str
    kind: str      # setup / hold
    dir: str       # rise / fall (the data pin's edge)
    di: int
    ci: int
    expect: int    # Y when the constraint is met
    lo: float
    hi: float
    desc: str


def _cons_levels(kind: str, dir: str) -> tuple[int, int, int, int, int]:
    """(L0, L1, L2, L3, expected Y) of the data pin: L0 until its first edge, L1 in cycle 0
    (the previous vector: every input at the opposite decision), L2 the test pattern, L3 after
    the bisected edge.  Setup: the edge makes the right value; hold: the wrong one."""
    if kind == "setup":
        return (1, 0, 0, 1, 1) if dir == "rise" else (0, 1, 1, 0, 0)
    return (0, 1, 0, 1, 0) if dir == "rise" else (1, 0, 1, 0, 1)


def build_cons_deck(corner: Corner, cells: list[dict], models: str, select=None
                    ) -> tuple[str, list[ConsPoint], float]:
    """The constraint deck of every clocked cell of the corner (or of the (cell, pin) pairs
    for which `select` is true), its points and stop time (ns)."""
    v = corner.vdd
    tstop = CONS_TC + CONS_READ + 0.05
    shared = []
    for ci, cs in enumerate(CONS_SLEWS):
        r = cs / 0.6
        pts = [(0, 0), (0.75, 0), (0.85, v), (1.55, v), (1.65, 0), (CONS_TC - r / 2, 0), (CONS_TC + r / 2, v)]
        shared.append(_fill("char_pwl.spice", name=f"cclk{ci}", node=f"cclk{ci}",
                            points=" ".join(f"{_n(t)}n {_n(x)}" for t, x in pts)).rstrip("\n"))
    for prev in (0, 1):
        for pat in (0, 1):
            pts = [(0, prev * v), (1.7, prev * v), (1.8, pat * v)]
            shared.append(_fill("char_pwl.spice", name=f"ck{prev}{pat}", node=f"ck{prev}{pat}",
                                points=" ".join(f"{_n(t)}n {_n(x)}" for t, x in pts)).rstrip("\n"))
    body, points, includes = [], [], []
    for cx, c in enumerate(cells):
        beh: Behaviour | None = c["behaviour"]
        if not beh or not beh.clock:
            continue
        includes.append(f".include {c['pex']}")
        data = [p for p in beh.inputs if p != beh.clock]
        for pi, pin in enumerate(data):
            if select is not None and not select(c["cell"].name, pin):
                continue
            others = [p for p in data if p != pin]
            ones = set(others[:beh.threshold - 1])  # s = T-1 among the others
            for kind in ("setup", "hold"):
                for dir in ("rise", "fall"):
                    l0, l1, l2, l3, exp = _cons_levels(kind, dir)
                    prev = l1
                    lo, hi = CONS_RANGE[kind]
                    for di, ds in enumerate(CONS_SLEWS):
                        for ci, cs in enumerate(CONS_SLEWS):
                            pid = f"k{cx}x{pi}x{kind[0]}{dir[0]}x{di}x{ci}x"
                            nodes = {"VPWR": "cvdd", "VPB": "cvdd", "VGND": "0", "VNB": "0",
                                     beh.clock: f"cclk{ci}", pin: f"{pid}d", "Y": f"{pid}y", "Y_N": f"{pid}n"}
                            for p in others:
                                nodes[p] = f"ck{prev}{int(p in ones)}"
                            body.append(_fill(
                                "char_cons.spice", id=pid, cell=c["cell"].name, kind=kind, pin=pin, dir=dir,
                                dslew=_n(ds), cslew=_n(cs), side=" ".join(sorted(ones)) + " high" if ones else "low",
                                edge=_n(CONS_TC), tc=_n(CONS_TC), sign="-" if kind == "setup" else "+", t=_n(hi),
                                half=_n(ds / 1.2), l0=_n(l0 * v), l1=_n(l1 * v), l2=_n(l2 * v), l3=_n(l3 * v),
                                tq0=_n(CONS_Q[0]), tq1=_n(CONS_Q[0] + 0.1), tp0=_n(1.7), tp1=_n(1.8),
                                ports=_ports(c["ports"], nodes, c["cell"].name), load=_n(CONS_LOAD),
                                tchk=_n(CONS_TC + CONS_READ), tqa=_n(CONS_Q[1]), tqb=_n(CONS_Q[2])))
                            points.append(ConsPoint(pid, c["cell"].name, pin, kind, dir, di, ci, exp, lo, hi,
                                                    f"{c['cell'].name} {kind} of {pin} ({dir}) data slew {ds} ns, "
                                                    f"CLK slew {cs} ns"))
    deck = _fill("char_cons_deck.spice", corner=corner.name, process=corner.section, vdd=_n(v),
                 temp=_n(corner.temp), models=models, includes="\n".join(includes), shared="\n".join(shared),
                 body="\n".join(body), tstep="1p", tstop=f"{_n(tstop)}n", tmax="10p")
    return deck, points, tstop


def _decision(vals: dict[str, float], p: ConsPoint, v: float) -> int | None:
    d = _get(vals, p.id + "vy", f"{p.desc}: Y") - _get(vals, p.id + "vn", f"{p.desc}: Y_N")
    return None if abs(d) < RESOLVED * v else int(d > 0)


def bisect_constraints(session: "Session", corner: Corner, points: list[ConsPoint], progress, tag: str
                       ) -> tuple[dict[str, float], dict[str, float]]:
    """Bisect every point's data-edge time in the loaded constraint deck.  Returns (point id ->
    constraint in ns: the latest passing t, to within range / 2^CONS_STEPS; the measurements of
    the first run, for the pin capacitances)."""
    v = corner.vdd

    def run(label: str) -> dict[str, float]:
        progress(f"{tag}: setup/hold {label}")
        return parse_measures(session.run(), session.log.name)

    def setall(ts: dict[str, float]) -> None:
        session.alter({f"{pid}t": t for pid, t in ts.items()})

    first = run(f"check at the passing end ({len(points)} instances)")
    for p in points:
        if _decision(first, p, v) != p.expect:
            raise CharError(f"{p.desc}: wrong decision with the data edge at the safe end of the range "
                            f"(t = {p.hi} ns): the bench cannot measure this point")
    setall({p.id: p.lo for p in points})
    vals = run("check at the failing end")
    for p in points:
        if _decision(vals, p, v) == p.expect:
            raise CharError(f"{p.desc}: right decision even at t = {p.lo} ns: widen CONS_RANGE")
    lo = {p.id: p.lo for p in points}
    hi = {p.id: p.hi for p in points}
    for k in range(CONS_STEPS):
        mid = {pid: (lo[pid] + hi[pid]) / 2 for pid in lo}
        setall(mid)
        vals = run(f"bisection step {k + 1}/{CONS_STEPS}")
        for p in points:
            if _decision(vals, p, v) == p.expect:
                hi[p.id] = mid[p.id]
            else:
                lo[p.id] = mid[p.id]
    return hi, first


def collect_constraints(corner: Corner, res: dict, points: list[ConsPoint], found: dict[str, float],
                        first: dict[str, float]) -> None:
    """Put the setup/hold tables and the data pins' capacitances into the corner's results."""
    v = corner.vdd
    n = len(CONS_SLEWS)
    groups: dict[tuple, list[list[float]]] = {}
    for p in points:
        t = groups.setdefault((p.cell, p.pin, p.kind), {}).setdefault(p.dir, _table(n, n))
        t[p.di][p.ci] = round(found[p.id], 5)
        if p.kind == "setup" and p.di == 0 and p.ci == 0:
            q = _get(first, p.id + "q", f"{p.desc}: input charge")
            pins = res["cells"][p.cell]["pins"].setdefault(p.pin, {})
            # its first edge is the opposite of L0 -> L1: setup rise starts with a fall
            key = "fall_capacitance" if p.dir == "rise" else "rise_capacitance"
            c = q if p.dir == "rise" else -q
            if c * 1e12 <= 0:
                raise CharError(f"{p.desc}: input charge {c:.3g} C is not positive")
            pins[key] = round(c / v * 1e12, 7)
    for (cell, pin, kind), tabs in sorted(groups.items()):
        res["cells"][cell]["constraints"].append({
            "pin": pin, "related": res["cells"][cell]["clock"], "type": f"{kind}_rising",
            "index_1": list(CONS_SLEWS), "index_2": list(CONS_SLEWS),
            "rise_constraint": tabs["rise"], "fall_constraint": tabs["fall"]})
    for name, r in res["cells"].items():
        if not r.get("clock"):
            continue
        for pin in r["inputs"]:
            cp = r["pins"].get(pin)
            if not cp or "rise_capacitance" not in cp or "fall_capacitance" not in cp:
                raise CharError(f"{name}: no capacitance measured for {pin}")
            cp["capacitance"] = round((cp["rise_capacitance"] + cp["fall_capacitance"]) / 2, 7)



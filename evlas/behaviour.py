"""Behavioural models of the evlas cells: a function from input bits to output bits.

One model per cell, found by cell name (``htbl_th4`` or ``evlas__htbl_th4``).  The
simulation benches (evlas.sim) compare SPICE against these, and the Verilog writer reads
them.  A model also names the input vectors its cell is specified for (``domain``): all of
them for static gates, and for the htbl_y* gates only the codes that resolved threshold
gates can produce (``precharge_inputs`` gives what they see while those precharge).

Clocked cells (``clock`` set) give their outputs while the clock is high (evaluation);
during precharge both Y and Y_N are high, which ``precharge`` gives.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field
from typing import Callable

Bits = dict[str, int]

PREFIX = "evlas__"
# The 7-input threshold gates (paper Section II); wider ones (15/4, 31/5 counters) add
# entries with more inputs and the same model.
TH_INPUTS = 7


@dataclass(frozen=True)
class Model:
    """The logic of one cell."""

    name: str
    inputs: tuple[str, ...]  # data inputs in pin order (no clock, no supplies)
    outputs: tuple[str, ...]
    fn: Callable[[Bits], Bits]
    clock: str | None = None  # clock pin of a clocked cell (evaluate on high)
    dual_rail: tuple[tuple[str, str], ...] = ()  # (true, complement) input pairs
    kind: str = "static"  # "threshold", "htbl_stage2", "dcvs"
    threshold: int | None = None
    domain_fn: Callable[[], list[Bits]] | None = field(default=None, repr=False)

    def __call__(self, bits: Bits) -> Bits:
        missing = [p for p in self.inputs if p not in bits]
        if missing:
            raise KeyError(f"{self.name}: no value for input(s) {', '.join(missing)}")
        for p in self.inputs:
            if bits[p] not in (0, 1):
                raise ValueError(f"{self.name}: input {p} = {bits[p]!r}, want 0 or 1")
        return self.fn(bits)

    def domain(self) -> list[Bits]:
        """The input vectors the cell is specified for, in a fixed order."""
        if self.domain_fn is not None:
            return self.domain_fn()
        return [dict(zip(self.inputs, v)) for v in itertools.product((0, 1), repeat=len(self.inputs))]

    def precharge_inputs(self) -> Bits:
        """Inputs of an htbl_y* gate while the threshold gates precharge: all high."""
        if self.kind != "htbl_stage2":
            raise ValueError(f"{self.name} does not take threshold-gate outputs")
        return {p: 1 for p in self.inputs}

    def precharge(self) -> Bits:
        """Outputs of a clocked cell while its clock is low."""
        if self.clock is None:
            raise ValueError(f"{self.name} is not clocked")
        return {o: 1 for o in self.outputs}


def _short(name: str) -> str:
    return name[len(PREFIX):] if name.startswith(PREFIX) else name


# --- threshold gates (paper Section II) --------------------------------------------------

def th_inputs(n: int = TH_INPUTS) -> tuple[str, ...]:
    return tuple(f"A{i}" for i in range(n))


def _threshold(t: int, n: int) -> Model:
    ins = th_inputs(n)

    def fn(bits: Bits) -> Bits:
        y = int(sum(bits[p] for p in ins) >= t)
        return {"Y": y, "Y_N": 1 - y}

    return Model(f"htbl_th{t}", ins, ("Y", "Y_N"), fn, clock="CLK", kind="threshold", threshold=t)


# --- the Boolean stage of the 7/3 counter (paper Section IV, Eq. 4, rule of Fig. 2b) -------
# Tk is Y of htbl_thk (s >= k), Tk_N its Y_N.  A pfet conducts on a low gate, so the
# pull-up of each gate is the function below; the pull-down is its complement for every
# code in the domain.

def thermometer(s: int, n: int = TH_INPUTS) -> Bits:
    """Resolved threshold outputs for s ones among n inputs: Tk = (s >= k), Tk_N = (s < k)."""
    out: Bits = {}
    for k in range(1, n + 1):
        out[f"T{k}"] = int(s >= k)
        out[f"T{k}_N"] = int(s < k)
    return out


def _stage2(name: str, ins: tuple[str, ...], pull_up: Callable[[Bits], int], n: int = TH_INPUTS) -> Model:
    def fn(bits: Bits) -> Bits:
        return {"Y": int(pull_up(bits))}

    def domain() -> list[Bits]:
        codes: list[Bits] = []
        for s in range(n + 1):
            code = {p: thermometer(s, n)[p] for p in ins}
            if code not in codes:
                codes.append(code)
        return codes

    return Model(name, ins, ("Y",), fn, kind="htbl_stage2", domain_fn=domain)


def _y0(b: Bits) -> int:
    return ((not b["T1_N"]) and (not b["T2"])) or ((not b["T3_N"]) and (not b["T4"])) \
        or ((not b["T5_N"]) and (not b["T6"])) or (not b["T7_N"])


def _y1(b: Bits) -> int:
    return ((not b["T2_N"]) and (not b["T4"])) or (not b["T6_N"])


def _y2(b: Bits) -> int:
    return not b["T4_N"]


# --- static DCVS gates ---------------------------------------------------------------------

def _dcvs(name: str, letters: str, f: Callable[..., int]) -> Model:
    ins = tuple(p for c in letters for p in (c, f"{c}_N"))

    def fn(bits: Bits) -> Bits:
        for c in letters:
            if bits[c] == bits[f"{c}_N"]:
                raise ValueError(f"{name}: {c} and {c}_N must be complementary, both are {bits[c]}")
        y = int(f(*(bits[c] for c in letters)))
        return {"Y": y, "Y_N": 1 - y}

    def domain() -> list[Bits]:
        out = []
        for v in itertools.product((0, 1), repeat=len(letters)):
            d: Bits = {}
            for c, x in zip(letters, v):
                d[c], d[f"{c}_N"] = x, 1 - x
            out.append(d)
        return out

    pairs = tuple((c, f"{c}_N") for c in letters)
    return Model(name, ins, ("Y", "Y_N"), fn, dual_rail=pairs, kind="dcvs", domain_fn=domain)


MODELS: dict[str, Model] = {}
for _t in range(1, TH_INPUTS + 1):
    MODELS[f"htbl_th{_t}"] = _threshold(_t, TH_INPUTS)
MODELS["htbl_y0"] = _stage2("htbl_y0", ("T1_N", "T2", "T3_N", "T4", "T5_N", "T6", "T7_N"), _y0)
MODELS["htbl_y1"] = _stage2("htbl_y1", ("T2_N", "T4", "T6_N"), _y1)
MODELS["htbl_y2"] = _stage2("htbl_y2", ("T4_N",), _y2)
MODELS["dcvs_and2"] = _dcvs("dcvs_and2", "AB", lambda a, b: a & b)
MODELS["dcvs_xor2"] = _dcvs("dcvs_xor2", "AB", lambda a, b: a ^ b)
MODELS["dcvs_xor3"] = _dcvs("dcvs_xor3", "ABC", lambda a, b, c: a ^ b ^ c)
MODELS["dcvs_maj3"] = _dcvs("dcvs_maj3", "ABC", lambda a, b, c: (a & b) | (a & c) | (b & c))


def model(name: str) -> Model:
    """The model of a cell, by short or full name."""
    try:
        return MODELS[_short(name)]
    except KeyError:
        raise KeyError(f"no behavioural model for {name!r}; known: {', '.join(sorted(MODELS))}") from None


def evaluate(name: str, bits: Bits) -> Bits:
    """Outputs of cell `name` for input bits (clocked cells: while the clock is high)."""
    return model(name)(bits)


def counter73(s: int) -> tuple[int, int, int]:
    """(Y2, Y1, Y0) of the 7/3 counter built from these cells, for s ones (Eq. 4)."""
    t = thermometer(s)
    y = [model(f"htbl_y{i}")({p: t[p] for p in model(f"htbl_y{i}").inputs})["Y"] for i in range(3)]
    return y[2], y[1], y[0]

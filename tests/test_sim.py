"""Transistor-level tests of the HTBL and DCVS cells (evlas.sim, evlas.behaviour).

One ngspice transient per cell and corner: every input vector, compared with the
behavioural model, outputs at full swing.  Pre-layout netlists (from the hand CDL), the
FET-only SKY130 models.  The threshold gates also get the ss margin test at s = T-1, T.
Test names read like datasheet lines; the tests are generated per cell below.
"""
from __future__ import annotations

import itertools
from pathlib import Path

import pytest

from evlas import behaviour, cdl, sim, spice

CASES = Path(__file__).parent / "cases"
TH = [f"htbl_th{t}" for t in range(1, 8)]
STAGE2 = ["htbl_y0", "htbl_y1", "htbl_y2"]
DCVS = ["dcvs_and2", "dcvs_xor2", "dcvs_xor3", "dcvs_maj3"]


def _describe(r: sim.VectorResult) -> str:
    lines = [r.summary()] + [f"  {m.label} t={m.time * 1e9:.3f} ns {m.inputs}: {m.output} = "
                             f"{m.volts:.3f} V, want {m.expected}" for m in r.mismatches[:12]]
    return "\n".join(lines)


def _check(r: sim.VectorResult) -> None:
    assert not r.mismatches, _describe(r)
    assert r.min_high >= sim.HIGH_FRAC * r.vdd, f"a 1 below {sim.HIGH_FRAC:.0%} VDD:\n{_describe(r)}"
    assert r.max_low <= sim.LOW_FRAC * r.vdd, f"a 0 above {sim.LOW_FRAC:.0%} VDD:\n{_describe(r)}"


def expected_samples(cell: str) -> int:
    """Output samples the vector bench must compare, counted from the cell's kind: a threshold
    gate samples both outputs after evaluation and in precharge for each of its 2^7 vectors; an
    AND-OR gate both levels of each of its n codes up and down (2n - 1 steps); a DCVS gate both
    outputs after each edge of an Euler circuit of the complete graph on its n legal vectors."""
    m = behaviour.model(cell)
    n, outs = len(m.domain()), len(m.outputs)
    return {"threshold": 2 * n * outs, "htbl_stage2": 2 * (2 * n - 1) * outs}.get(m.kind, (n * n + 1) * outs)


def check_vectors(r: sim.VectorResult) -> None:
    """Every vector applied, every sample compared, right, and at full swing."""
    assert r.vectors == len(behaviour.model(r.cell.removeprefix("evlas__")).domain())
    assert r.samples == expected_samples(r.cell.removeprefix("evlas__")), r.summary()
    _check(r)


def _vector_test(cell: str, corner: str, expected_vectors: int):
    @pytest.mark.sim
    def test(tmp_path):
        r = sim.vectors(cell, corner, tmp_path)
        assert r.vectors == expected_vectors
        check_vectors(r)

    return test


def _name(cell: str, corner: str) -> str:
    m = behaviour.model(cell)
    n = len(m.domain()) if m.kind != "htbl_stage2" else None
    if m.kind == "threshold":
        what = f"all_{n}_vectors"
    elif m.kind == "htbl_stage2":
        what = "all_threshold_codes_and_precharge"
    else:
        what = f"all_{n}_dual_rail_vectors_all_transitions"
    return f"test_{cell}_{what}_pre_layout_{corner}"


def _expected_vectors(cell: str) -> int:
    m = behaviour.model(cell)
    return len(m.domain())


for _cell, _corner in itertools.product(TH + STAGE2 + DCVS, ("tt", "ss")):
    globals()[_name(_cell, _corner)] = _vector_test(_cell, _corner, _expected_vectors(_cell))


# --- margins of the threshold gates at ss ----------------------------------------------------

@pytest.fixture(scope="module")
def margins(tmp_path_factory) -> dict[str, sim.MarginResult]:
    work = tmp_path_factory.mktemp("margin")
    return {r.cell: r for r in sim.margin_table(work, "ss")}


def _margin_test(cell: str):
    @pytest.mark.sim
    def test(margins):
        r = margins[cell]
        assert len(r.rows) == 4  # s = T-1 and s = T, two placements of the ones each
        for row in r.rows:
            what = (f"{cell} s={row.s} ({row.pattern}): dV({sim.T_DIFF * 1e12:.0f} ps) = "
                    f"{row.diff:+.3f} V, t_res = {row.t_resolve}, resolved to {row.resolved_to}")
            assert row.t_resolve is not None, f"did not resolve within half a period: {what}"
            assert row.t_resolve < sim.PERIOD_CLOCKED / 2 - sim.T_SAMPLE_PRE, what
            assert row.resolved_to == row.expected, f"resolved the wrong way: {what}"
            assert (row.diff > 0) == bool(row.expected), f"differential of the wrong sign: {what}"

    return test


for _t in range(1, 8):
    globals()[f"test_htbl_th{_t}_resolves_s_eq_{_t - 1}_low_and_s_eq_{_t}_high_ss_late_inputs"] = \
        _margin_test(f"htbl_th{_t}")


@pytest.mark.sim
def test_margin_report_lists_every_threshold_gate(margins):
    text = sim.margin_markdown(list(margins.values()))
    rows = [ln for ln in text.splitlines() if ln.startswith("| htbl_th")]
    assert len(rows) == 7
    assert all(ln.rstrip().endswith("| yes |") for ln in rows), text


# --- the benches catch real errors ---------------------------------------------------------

@pytest.mark.sim
def test_vector_bench_catches_swapped_inputs_in_htbl_y1(tmp_path):
    bad = cdl.read_cell(CASES / "htbl_y1_t4_t6n_swapped.spice")
    net = tmp_path / "bad.spice"
    net.write_text(spice.subckt(bad))
    r = sim.vectors("htbl_y1", "tt", tmp_path / "run", netlist=net)
    # at s = 0, 1 the swapped pull-up fights the pull-down: a degraded 0, not a wrong bit
    assert not r.ok, f"a T4/T6_N swap inside htbl_y1 went unnoticed: {r.summary()}"
    assert r.max_low > sim.LOW_FRAC * r.vdd


@pytest.mark.sim
def test_vector_bench_catches_a_retied_threshold_bank_gate(tmp_path):
    # htbl_th5's netlist under htbl_th4's name: wrong exactly where four inputs are 1
    text = spice.subckt(cdl.read_cell(sim.cell_path("htbl_th5"))).replace("evlas__htbl_th5", "evlas__htbl_th4")
    net = tmp_path / "th4_as_th5.spice"
    net.write_text(text)
    r = sim.vectors("htbl_th4", "tt", tmp_path / "run", netlist=net)
    wrong = {tuple(sorted(m.inputs.items())) for m in r.mismatches}
    want = {tuple(sorted(v.items())) for v in behaviour.model("htbl_th4").domain() if sum(v.values()) == 4}
    assert wrong == want


# --- behavioural models (no simulator) -----------------------------------------------------

def test_behaviour_counter73_counts_ones():
    for s in range(8):
        assert behaviour.counter73(s) == ((s >> 2) & 1, (s >> 1) & 1, s & 1)


def test_behaviour_threshold_gates_count_to_t():
    for t in range(1, 8):
        m = behaviour.model(f"evlas__htbl_th{t}")
        for v in m.domain():
            y = m(v)
            assert y["Y"] == int(sum(v.values()) >= t) and y["Y_N"] == 1 - y["Y"]


def test_behaviour_stage2_low_during_precharge():
    for c in STAGE2:
        m = behaviour.model(c)
        assert m(m.precharge_inputs()) == {"Y": 0}


def test_behaviour_dcvs_rejects_non_complementary_inputs():
    with pytest.raises(ValueError, match="complementary"):
        behaviour.evaluate("dcvs_xor2", {"A": 1, "A_N": 1, "B": 0, "B_N": 1})


def test_behaviour_every_cell_file_has_a_model_with_its_pins():
    for c in TH + STAGE2 + DCVS:
        cell = cdl.read_cell(sim.cell_path(c))
        m = behaviour.model(cell.name)
        ins = [p for p in cell.pins if cell.direction(p) == "input" and p != m.clock]
        outs = [p for p in cell.pins if cell.direction(p) == "output"]
        assert tuple(ins) == m.inputs and tuple(outs) == m.outputs, c


def test_counter_loads_are_the_htbl_y_inputs_named_for_each_output():
    from evlas import behaviour
    assert sim.counter_loads(behaviour.model("htbl_th7")) == [("htbl_y0", {"T7_N": "Y_N"})]
    assert sim.counter_loads(behaviour.model("htbl_th4")) == [
        ("htbl_y0", {"T4": "Y"}), ("htbl_y1", {"T4": "Y"}), ("htbl_y2", {"T4_N": "Y_N"})]

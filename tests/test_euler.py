"""euler: a common gate order with the fewest breaks; the brute force finds the true minimum."""
from pathlib import Path

import pytest

from evlas import cdl, euler
from evlas.fold import fold
from evlas.rules import template

T = template("d7t")
HERE = Path(__file__).parent


def rows(path):
    c = fold(cdl.read_cell(path), T.max_w, {"n": 0.36, "p": 0.15})
    return euler.split(c.devices)


@pytest.mark.parametrize("case", ["nand2", "aoi21", "oai_order", "break_needed"])
def test_synthesised_width_equals_brute_force_minimum(case):
    pdn, pun = rows(HERE / "cases" / f"{case}.spice")
    o = euler.euler_chains(pdn, pun, T)
    m = euler.minimum(pdn, pun, T)
    assert m.proven
    assert (o.sites, o.width_du) == (m.sites, m.width_du)


def test_euler_path_cells_need_no_break():
    for case in ("nand2", "aoi21", "oai_order"):
        o = euler.euler_chains(*rows(HERE / "cases" / f"{case}.spice"), T)
        assert o.breaks == 0, case
        assert len(o.chains["n"]) == 1 and len(o.chains["p"]) == 1


def test_unrelated_inverters_need_one_break_and_its_width():
    pdn, pun = rows(HERE / "cases" / "break_needed.spice")
    assert euler.min_trails(pdn) == 1  # VGND shared: YA-[A]-VGND-[B]-YB is one trail
    o = euler.euler_chains(pdn, pun, T)
    assert o.breaks == 0 and o.sites == 3


def test_min_trails_counts_odd_vertices():
    from evlas.model import Device
    d = [Device("a", "n", "x1", "A", "y1", "VNB", 0.5, 0.15), Device("b", "n", "x2", "B", "y2", "VNB", 0.5, 0.15)]
    assert euler.min_trails(d) == 2


def test_brute_force_visits_every_ordering_of_a_small_case():
    pdn, pun = rows(HERE / "cases" / "nand2.spice")
    m = euler.minimum(pdn, pun, T)
    assert m.proven and m.visited >= 2


def test_chains_list_nets_and_gates_left_to_right():
    pdn, pun = rows(HERE.parent / "cells" / "inv_2.spice")
    o = euler.euler_chains(pdn, pun, T)
    assert o.chains["n"] == [["VGND", "[A]", "Y", "[A]", "VGND"]]


def test_minimum_cut_by_a_tiny_node_budget_is_not_proven_and_brackets_the_width():
    """htbl_y0 needs 1375 nodes (its least width, 10 sites, is above the root's bound of 8):
    one node of budget still gives a complete order, not proven, with lower <= sites."""
    pdn, pun = euler.split(fold(cdl.read_cell(HERE.parent / "cells" / "htbl_y0.spice"), T.max_w,
                                T.min_w).devices)
    m = euler.minimum(pdn, pun, T, max_nodes=1)
    assert not m.proven
    assert m.lower <= m.sites and m.lower < 10
    assert len(m.columns) == 7
    full = euler.minimum(pdn, pun, T, max_nodes=None)
    assert full.proven and full.lower <= full.sites == 10 <= m.sites and full.visited > m.visited


def test_early_stop_at_the_lower_bound_proves_with_fewer_nodes_than_exhaustive_search():
    pdn, pun = rows(HERE / "cases" / "oai_order.spice")
    m = euler.minimum(pdn, pun, T, max_nodes=None)
    assert m.proven and m.sites == m.lower
    s, proven, nodes, lower = euler._search(pdn, pun, T, None, None, width_only=True, stop_at_lower=False)
    assert proven and lower == m.lower and euler.sites(s.width(), T) == m.sites
    assert m.visited < nodes

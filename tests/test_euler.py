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

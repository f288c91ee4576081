import pytest

from chord_carry import ROOT, orders, spice, stick


@pytest.fixture(scope="module")
def half_adder():
    schematic = spice.read(ROOT / "cells" / "cc_ha_1.spice", "cc_ha_1")
    return schematic, orders.chains(schematic)


def test_every_order_shares_diffusion_in_both_rows(half_adder):
    schematic, found = half_adder
    assert found
    for columns, n_nets, p_nets in found:
        assert columns.count(stick.BREAK) == 1
        for n_strip, p_strip in zip(n_nets, p_nets):
            assert len(n_strip) == len(p_strip)


def test_no_order_without_a_break(half_adder):
    # nor, t, S and CO are odd nodes of the PMOS row, so one strip cannot hold it
    schematic, _ = half_adder
    assert orders.chains(schematic, breaks=0) == []


def test_drawn_order_crosses_nand_and_nor_only(half_adder):
    schematic, found = half_adder
    drawn = [entry for entry in stick.load_drawing(ROOT / "cells" / "cc_ha_1.draw.py").columns]
    matches = [order for order in found if orders.drawn_columns(schematic, order) == drawn]
    assert len(matches) == 1
    assert orders.crossings(schematic, matches[0]) == [("nand", "nor")]


def test_interleaved_terminals_are_a_crossing(half_adder):
    schematic, _ = half_adder
    # X/X beside Y/Y can be strapped side by side, X/Y beside Y/X cannot
    assert orders.crossings(schematic, ((), (("X", "Y", "VSS"),), (("X", "Y", "VDD"),))) == []
    assert orders.crossings(schematic, ((), (("X", "Y"),), (("Y", "X"),))) == [("X", "Y")]

"""Resistor array order, links and resistance."""

import pytest

import schematic_bench
from pencillayout.primitives import res_array
from pencillayout.primitives.hbt_array import ballast_ohm


def centroid(order, name):
    places = [index for index, found in enumerate(order) if found == name]
    return sum(places) / len(places)


@pytest.mark.parametrize("units", [4, 8, 16, 32])
def test_order_is_common_centroid(units):
    order = res_array.strip_order(units)
    print(units, "".join(order))
    assert order.count("A") == order.count("B") == units // 2
    assert centroid(order, "A") == centroid(order, "B")


def test_links_chain_every_strip():
    order = res_array.strip_order(8)
    links = res_array.series_links(order)
    print(links)
    assert [link for link in links if link[0] == "A"] == [
        ("A", 0, 3, "top"), ("A", 3, 4, "bottom"), ("A", 4, 7, "top")]
    for name in "AB":
        used = [(first, end) for link_name, first, second, end in links if link_name == name
                for first in (first, second)]
        assert len(used) == len(set(used)), "a strip end is linked twice"


def test_ports_at_free_ends():
    ports = res_array.port_ends(res_array.strip_order(8))
    print(ports)
    assert ports == {"A1": (0, "bottom"), "A2": (7, "bottom"), "B1": (1, "bottom"), "B2": (6, "bottom")}


def test_overlapping_links_get_their_own_tracks():
    links = [("A", 0, 3, "top"), ("B", 1, 2, "top"), ("A", 4, 7, "top"), ("B", 5, 6, "top")]
    numbers = res_array._tracks(links)
    print(numbers)
    assert numbers[0] != numbers[1] and numbers[2] != numbers[3]
    assert numbers[0] == numbers[2]


def test_two_units_are_single_strips():
    order = res_array.strip_order(2)
    ports = res_array.port_ends(order)
    print(order, ports)
    assert order == ["A", "B"]
    assert res_array.series_links(order) == []
    assert ports == {"A1": (0, "bottom"), "A2": (0, "top"), "B1": (1, "bottom"), "B2": (1, "top")}


@pytest.mark.parametrize("units, message", [(1, "units must be 2 to 32"), (36, "units must be 2 to 32"),
                                            (3, "units must be 2 or a multiple of 4"),
                                            (6, "units must be 2 or a multiple of 4")])
def test_units_out_of_range(units, message):
    with pytest.raises(ValueError, match=message):
        res_array.strip_order(units)


def test_resistance_against_hand():
    # four 1 x 5 um strips in series, by the kit's sheet and head resistance
    hand = 4 * ballast_ohm(1000, 5000)
    figures = schematic_bench.run("res_ratio_x8", "res_array_x8")
    print(f"hand {hand:.1f} ohm, simulated {figures['ra_ohm']:.1f} ohm")
    assert figures["ra_ohm"] == pytest.approx(hand, rel=0.01)
    assert abs(figures["ratio_error_pct"]) < 1e-6

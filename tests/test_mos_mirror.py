"""MOS mirror generator and its bounds."""

import itertools

import pytest

from pencillayout.primitives import mos_mirror


@pytest.mark.parametrize("name", ["polarity_n", "polarity_p", "ratio_1", "ratio_8", "units_1",
                                  "units_4", "width_1000", "width_10000", "length_500",
                                  "length_5000"])
def test_bound_is_accepted(verdicts, name):
    print("at the bound", name, verdicts["mirror_" + name])
    assert verdicts["mirror_" + name][0] == "ACCEPT"


@pytest.mark.parametrize("name, message", [
    ("polarity_q", "polarity must be one of n, p"),
    ("ratio_0", "ratio must be 1 to 8"), ("ratio_9", "ratio must be 1 to 8"),
    ("units_0", "units must be 1 to 4"), ("units_5", "units must be 1 to 4"),
    ("units_odd_ratio_3", "units must be even"),
    ("width_999", "width must be 1000 to 10000"), ("width_10001", "width must be 1000 to 10000"),
    ("width_1005", "width must be a multiple of 10 nm"),
    ("length_499", "length must be 500 to 5000"), ("length_5001", "length must be 500 to 5000"),
    ("length_505", "length must be a multiple of 10 nm")])
def test_past_the_bound_is_rejected(verdicts, name, message):
    print("past the bound", name, verdicts["mirror_" + name])
    verdict, text = verdicts["mirror_" + name]
    assert verdict == "REJECT"
    assert message in text


def test_default_lengths():
    print("default gate length of each polarity:", mos_mirror.DEFAULT_LENGTHS)
    assert mos_mirror.DEFAULT_LENGTHS == {"n": 2000, "p": 1000}


@pytest.mark.parametrize("default, explicit, other", [
    ("mirror_polarity_n", "mirror_n_at_2000", "mirror_n_at_1000"),
    ("mirror_polarity_p", "mirror_p_at_1000", "mirror_p_at_2000")])
def test_default_length_is_drawn(verdicts, default, explicit, other):
    # same size and ports as the explicit length, unlike the other
    print("default", verdicts[default], "explicit", verdicts[explicit], "other", verdicts[other])
    assert verdicts[default] == verdicts[explicit]
    assert verdicts[default] != verdicts[other]


@pytest.mark.parametrize("ratio, units, order", [
    (1, 2, "BAAB"), (4, 1, "BBABB"), (2, 1, "BAB"), (1, 4, "BABAABAB"), (4, 2, "BBABBBBABB")])
def test_known_orders(ratio, units, order):
    print(f"ratio {ratio}, {units} input units:", mos_mirror.arrangement(ratio, units))
    assert mos_mirror.arrangement(ratio, units) == order


def test_every_order_shares_one_centroid():
    checked = 0
    for ratio, units in itertools.product(range(1, 9), range(1, 5)):
        if ratio % 2 and units % 2:
            continue
        order = mos_mirror.arrangement(ratio, units)
        assert order == order[::-1]
        assert order.count("A") == units
        assert order.count("B") == ratio * units
        assert mos_mirror.centroid(order, "A") == mos_mirror.centroid(order, "B")
        checked += 1
    print(f"{checked} orders read the same both ways with one centroid")


def test_input_units_spread_over_each_half():
    # the input units of each half sit apart, never side by side
    order = mos_mirror.arrangement(8, 4)
    print("ratio 8, four input units:", order)
    assert "AA" not in order


def test_odd_counts_on_both_sides_are_refused():
    print("ratio 3 with one input unit")
    with pytest.raises(ValueError, match="units must be even"):
        mos_mirror.arrangement(3, 1)


def test_default_units_allow_a_centroid():
    print("default input units per ratio")
    for ratio in range(1, 9):
        mos_mirror.arrangement(ratio, mos_mirror.default_units(ratio))
    assert mos_mirror.default_units(1) == 2
    assert mos_mirror.default_units(4) == 1


def test_row_nets():
    nets = mos_mirror.row_nets("BBABB")
    print("rows of BBABB:", " ".join(nets))
    assert len(nets) == 2 * 5 + 3
    assert nets[:2] == ["S", "S"] and nets[-2:] == ["S", "S"]
    assert nets[2::2][:5] == ["OUT", "OUT", "IN", "OUT", "OUT"]
    assert all(net == "S" for net in nets[1::2])

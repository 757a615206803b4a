"""Primitive generators and their bounds."""

import inspect

import pytest

from pencillayout.primitives import hbt_array


@pytest.mark.parametrize("name", ["eb_fingers_2", "eb_fingers_16", "eb_width_500", "eb_width_5000",
                                  "bb_fingers_16", "bb_length_50000", "bb_strips_1", "bb_strips_3",
                                  "cc_fingers_4", "cc_ratio_24", "cn_units_1", "cn_units_24", "res_units_2", "res_units_4",
                                  "res_units_32", "res_width_500", "res_length_50000", "ring_2000", "ring_500000",
                                  "ring_width_19465"])
def test_bound_is_accepted(verdicts, name):
    print("at the bound", name, verdicts[name])
    assert verdicts[name][0] == "ACCEPT"


@pytest.mark.parametrize("name, parameter", [
    ("eb_fingers_1", "fingers"), ("eb_fingers_17", "fingers"),
    ("eb_width_495", "ballast_width"), ("eb_width_5005", "ballast_width"),
    ("eb_length_495", "ballast_length"), ("eb_length_50005", "ballast_length"),
    ("bb_fingers_1", "fingers"), ("bb_fingers_17", "fingers"), ("bb_width_495", "ballast_width"),
    ("bb_length_50005", "ballast_length"), ("bb_strips_0", "ballast_strips must be one of 1, 3"),
    ("bb_strips_2", "ballast_strips must be one of 1, 3"), ("bb_strips_4", "ballast_strips must be one of 1, 3"),
    ("bb_strips_text", "ballast_strips must be one of 1, 3"), ("cc_fingers_3", "fingers must be one of 1, 2, 4"),
    ("cc_ratio_2", "ratio must be one of 1, 8, 24"), ("cc_ratio_8_fingers_2", "fingers must be 1"),
    ("cn_units_0", "units must be 1 to 24"), ("cn_units_25", "units must be 1 to 24"),
    ("cn_units_odd_two_rows", "units must be a multiple of 2"),
    ("res_units_1", "units must be 2 to 32"), ("res_units_3", "units must be 2 or a multiple of 4"),
    ("res_units_36", "units must be 2 to 32"),
    ("res_width_495", "width must be 500 to 5000"), ("res_width_505", "width must be a multiple of 10"),
    ("res_width_5005", "width must be 500 to 5000"), ("res_length_995", "length must be 1000 to 50000"),
    ("res_length_50005", "length must be 1000 to 50000"),
    ("ring_1995", "inner_width must be 2000 to 500000"),
    ("ring_500005", "inner_width must be 2000 to 500000"),
    ("ring_height_1995", "inner_height must be 2000 to 500000"),
    ("ring_height_500005", "inner_height must be 2000 to 500000"),
    ("ring_width_19464", "inner_width must be a multiple of 5 nm"),
    ("ring_height_2002", "inner_height must be a multiple of 5 nm"),
    ("ring_width_float", "inner_width must be a whole number, got 19465.0"),
    ("ring_height_text", "inner_height must be a whole number, got '2000'")])
def test_past_the_bound_is_rejected(verdicts, name, parameter):
    print("past the bound", name, verdicts[name])
    verdict, message = verdicts[name]
    assert verdict == "REJECT"
    assert parameter in message


def test_ballast_against_kit():
    # the kit's rppd PCell labels a 1 um by 1.66 um strip as 499.026 ohm
    print("ballast resistance of the default strip")
    assert hbt_array.ballast_ohm(1000, 1660) == pytest.approx(499.026, abs=0.01)


def test_ballast_drop():
    # 0.5 mA a finger must drop well over the 150 mV that the array needs
    drop = 0.5e-3 * hbt_array.ballast_ohm(1000, 1660)
    print(f"ballast drop {drop * 1000:.1f} mV")
    assert 0.24 < drop < 0.26


def base_ballast(sheet=260.0):
    """Ohms of the default base ballast of hbt_array_bb at an rppd sheet."""
    defaults = inspect.signature(hbt_array.hbt_array_bb).parameters
    width, length, strips = (defaults[name].default for name in
                             ("ballast_width", "ballast_length", "ballast_strips"))
    return strips * hbt_array.ballast_ohm(width, length, sheet=sheet)


def test_base_ballast_default():
    # three 0.5 x 45 um strips: 3 x (140 + 260 x 45 / 0.506) ohm
    print("base ballast of the default folded strips")
    assert base_ballast() == pytest.approx(69787, abs=5)


# npn13G2 current gain at 0.5 mA and 85 C by the kit's model, and the rppd
# sheet of each corner
GAIN = {"tt": (507, 260.0), "slow": (286, 286.0), "fast": (949, 234.0)}


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_base_ballast_drop(corner):
    # The drop IC R / beta is what degenerates a finger. The fast corner needs
    # 33 mV to hold the worst finger near 15% over 200 samples, and the slow
    # corner's drop, which B loses, stays under 150 mV.
    gain, sheet = GAIN[corner]
    drop = 0.5e-3 * base_ballast(sheet) / gain
    print(f"{corner}: {base_ballast(sheet) / 1000:.1f} kohm, drop {drop * 1000:.1f} mV")
    assert 0.033 <= drop < 0.15


def test_leaves_need_the_kit():
    print("kit PCells outside klayout")
    from pencillayout import leaves
    with pytest.raises(leaves.KitError):
        leaves.new_layout()

"""MOS mirror generator and its bounds."""

import itertools
import os

import klayout.db as db
import pytest

from cases import shape_digest
from pencillayout.primitives import mos_mirror

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(REPO, "tests", "cases")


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


@pytest.mark.parametrize("name, ports", [("mirror_split_n", "ports G IN OUT S SUB"),
                                         ("mirror_split_p", "ports G IN OUT S")])
def test_split_gate_has_its_own_port(verdicts, name, ports):
    print("split gate", name, verdicts[name])
    verdict, message = verdicts[name]
    assert verdict == "ACCEPT"
    assert message.endswith(ports)


def test_diode_true_is_the_default(verdicts):
    print("diode=True", verdicts["mirror_diode_n"], "default", verdicts["mirror_default_n8"])
    assert verdicts["mirror_diode_n"] == verdicts["mirror_default_n8"]
    assert verdicts["mirror_diode_n"][1].endswith("ports IN OUT S SUB")


@pytest.mark.parametrize("name, message", [
    ("mirror_diode_one", "diode must be True or False, got 1"),
    ("mirror_diode_text", "diode must be True or False, got 'False'"),
    ("mirror_split_width_999", "width must be 1000 to 10000")])
def test_split_gate_refusals(verdicts, name, message):
    print("refused", name, verdicts[name])
    verdict, text = verdicts[name]
    assert verdict == "REJECT"
    assert message in text


def committed_digests():
    found = {}
    with open(os.path.join(CASES, "mos_mirror_shapes.txt")) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            name, count, value = line.split()
            found[name] = (int(count), value)
    return found


@pytest.mark.parametrize("name", ["mos_mirror_n1", "mos_mirror_n4", "mos_mirror_p1", "mos_mirror_p4"])
def test_default_cells_unchanged(name):
    # every shape of the cells drawn before the split-gate option
    built = shape_digest.digest(os.path.join(REPO, "build", "gds", name + ".gds"))
    print(f"{name}: built {built}, committed {committed_digests()[name]}")
    assert built == committed_digests()[name]


def test_digest_sees_one_shape_moved(tmp_path):
    source = os.path.join(REPO, "build", "gds", "mos_mirror_n4.gds")
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cells()[0]
    metal2 = layout.layer(10, 0)
    shape = next(iter(top.shapes(metal2).each()))
    shape.box = shape.box.moved(5, 0)
    target = str(tmp_path / "moved.gds")
    layout.write(target)
    print("one Metal2 box moved by 5 nm")
    assert shape_digest.digest(target) != shape_digest.digest(source)


def test_digest_refuses_bad_files(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    print("garbled and missing files must raise")
    with pytest.raises(RuntimeError):
        shape_digest.digest(str(garbled))
    with pytest.raises(FileNotFoundError):
        shape_digest.digest(str(tmp_path / "missing.gds"))

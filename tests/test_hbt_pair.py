"""Pair arrangements and the neutralising capacitance."""

import pytest

import schematic_bench
from pencillayout.primitives import hbt_pair
from pencillayout.primitives.hbt_array import FINGER_PITCH

# npn13G2 model card at Nx = 1 (cbco, cjc and cjep, each scaled by Nx * 0.25)
CBCO = 2.36e-15 * 0.25
CJC = 1.53e-15 * 0.25
CJEP = 3.56e-15 * 0.25


def centroid(rows, kind):
    places = [(column, row) for row, kinds in enumerate(rows)
              for column, found in enumerate(kinds) if found == kind]
    return (sum(place[0] for place in places) / len(places),
            sum(place[1] for place in places) / len(places))


def test_orders():
    print("device orders of the swept pairs")
    assert hbt_pair.arrangement(1) == [["D", "A", "B", "D"]]
    assert hbt_pair.arrangement(2) == [["D", "A", "B", "B", "A", "D"]]
    assert hbt_pair.arrangement(4) == [list("DABBAD"), list("DBAABD")]
    assert hbt_pair.arrangement(1, ratio=8) == [list("DBBBD"), list("DBABD"), list("DBBBD")]


@pytest.mark.parametrize("fingers", [2, 4])
def test_common_centroid(fingers):
    rows = hbt_pair.arrangement(fingers)
    print(f"{fingers} fingers: A at {centroid(rows, 'A')}, B at {centroid(rows, 'B')}")
    assert centroid(rows, "A") == centroid(rows, "B")


def test_ratio_unit_at_centre():
    rows = hbt_pair.arrangement(1, ratio=8)
    print("1:8 block", rows)
    assert centroid(rows, "A") == centroid(rows, "B") == (2, 1)
    assert sum(row.count("B") for row in rows) == 8


@pytest.mark.parametrize("fingers, units", [(1, 3), (2, 6), (4, 12), (1, 1), (2, 24)])
def test_units_a_side(fingers, units):
    rows = hbt_pair.arrangement(fingers, units=units)
    counts = [sum(row.count(kind) for row in rows) for kind in ("KA", "KB")]
    print(f"{fingers} fingers, {units} units: KA and KB counts {counts}")
    assert counts == [units, units]


def test_neutralised_row_mirrors():
    # the row reads the same from the right once A and B are swapped
    row = hbt_pair.arrangement(1, units=3)[0]
    print("cn_x1 row", row)
    assert row == ["D", "KB", "KA", "KB", "A", "B", "KA", "KB", "KA", "D"]
    swap = {"A": "B", "B": "A", "KA": "KB", "KB": "KA", "D": "D"}
    assert [swap[kind] for kind in reversed(row)] == row


def test_rows_step_with_the_ties():
    router = hbt_pair._Router(None, 3, 0, True)
    print("row heights", [router.row_y(row) for row in range(4)])
    assert [router.row_y(row) for row in range(4)] == [0, -6260, -13420, -19680]
    assert FINGER_PITCH == 6300


def test_zero_bias_unit_by_hand():
    unit = CBCO + CJC + CJEP
    print(f"one junction unit at zero bias: {unit * 1e15:.4f} fF")
    assert unit == pytest.approx(1.8625e-15, rel=1e-9)


@pytest.fixture(scope="module")
def schematic_run():
    return schematic_bench.run("cn_cap", "hbt_pair_cn_x1")


def test_neutralising_capacitance_against_hand(schematic_run):
    # three units a side at zero bias, from the model card
    hand = 3 * (CBCO + CJC + CJEP) * 1e15
    print(f"hand {hand:.4f} fF, simulated {schematic_run['cn_a_ff']:.4f} "
          f"and {schematic_run['cn_b_ff']:.4f} fF")
    assert schematic_run["cn_a_ff"] == pytest.approx(hand, rel=0.01)
    assert schematic_run["cn_b_ff"] == pytest.approx(hand, rel=0.01)
    assert abs(schematic_run["cn_diff_ff"]) < 0.01

"""Pair arrangements and the neutralising capacitance."""

import os
import re

import klayout.db as db
import pytest

import schematic_bench
from gds_reader import single_top
from pencillayout.primitives import hbt_pair
from pencillayout.primitives.hbt_array import FINGER_PITCH

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Built pair cells and the arrangement each layout script asks for
PAIR_CELLS = {
    "hbt_pair_cc_x1": {"fingers": 1},
    "hbt_pair_cc_x2": {"fingers": 2},
    "hbt_pair_cc_x4": {"fingers": 4},
    "hbt_pair_cc_r8": {"fingers": 1, "ratio": 8},
    "hbt_pair_cn_x1": {"fingers": 1, "units": 3},
    "hbt_pair_cn_x2": {"fingers": 2, "units": 6},
    "hbt_pair_cn_x4": {"fingers": 4, "units": 12},
}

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


def count_npn(path):
    """npn13G2 PCell instances anywhere under the one top cell of a GDS file."""
    _, top = single_top(path)
    count = 0
    instances = top.begin_instances_rec()
    while not instances.at_end():
        if re.fullmatch(r"npn13G2(\$\d+)?", instances.inst_cell().name):
            count += 1
        instances.next()
    return count


def arranged_devices(arguments):
    rows = hbt_pair.arrangement(**arguments)
    return sum(len(row) for row in rows), sum(row.count("D") for row in rows)


@pytest.mark.parametrize("name", sorted(PAIR_CELLS))
def test_every_device_drawn(name):
    # LVS drops the dummies, whose terminals all sit on SUB, so count them here
    path = os.path.join(REPO, "build", "gds", name + ".gds")
    expected, dummies = arranged_devices(PAIR_CELLS[name])
    found = count_npn(path)
    print(f"{name}: {found} npn13G2 drawn, {expected} arranged ({dummies} dummies)")
    assert found == expected


def drawn_without_one_device(source, target):
    """Copy of a built pair with its last npn13G2 instance deleted."""
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cells()[0]
    last = [inst for inst in top.each_inst() if inst.cell.name.startswith("npn13G2")][-1]
    last.delete()
    layout.write(target)


def test_missing_device_is_counted(tmp_path):
    source = os.path.join(REPO, "build", "gds", "hbt_pair_cn_x1.gds")
    target = str(tmp_path / "short.gds")
    drawn_without_one_device(source, target)
    expected, _ = arranged_devices(PAIR_CELLS["hbt_pair_cn_x1"])
    print(f"one device deleted: {count_npn(target)} against {expected}")
    assert count_npn(target) == expected - 1


def test_count_refuses_bad_files(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    print("garbled and missing files must raise")
    with pytest.raises(RuntimeError):
        count_npn(str(garbled))
    with pytest.raises(FileNotFoundError):
        count_npn(str(tmp_path / "missing.gds"))

"""Rectifier triplet: arrangement, drawn devices, size checks and share."""

import os
import subprocess
import sys

import pytest

import schematic_bench
from pencillayout.primitives import hbt_rect
from test_hbt_pair import count_npn

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RECT_CELLS = {"hbt_rect_x2": 2, "hbt_rect_x4": 4, "hbt_rect_x8": 8}


def gds(name):
    return os.path.join(REPO, "build", "gds", name + ".gds")


@pytest.mark.parametrize("units, row", [(2, "DRABRD"), (4, "DRRABRRD"), (8, "DRRRRABRRRRD")])
def test_rows(units, row):
    print(f"{units} units: {row}")
    assert hbt_rect.arrangement(units) == [list(row)]


@pytest.mark.parametrize("units", [2, 4, 8])
def test_inputs_share_the_reference_centroid(units):
    rows = hbt_rect.arrangement(units)
    inputs = hbt_rect.centroid(rows, ("A", "B"))
    reference = hbt_rect.centroid(rows, ("R",))
    print(f"{units} units: A and B at {inputs}, R at {reference}")
    assert inputs == reference
    assert sum(row.count("R") for row in rows) == units


def test_centroid_of_each_side():
    # A and B alone sit half a pitch either side of the common centroid
    rows = hbt_rect.arrangement(4)
    print("A", hbt_rect.centroid(rows, ("A",)), "B", hbt_rect.centroid(rows, ("B",)))
    assert hbt_rect.centroid(rows, ("A",)) == (3.0, 0.0)
    assert hbt_rect.centroid(rows, ("B",)) == (4.0, 0.0)


def test_centroid_of_no_device():
    print("centroid of a kind that is not drawn")
    with pytest.raises(ValueError, match="no device of kind K"):
        hbt_rect.centroid(hbt_rect.arrangement(2), ("K",))


@pytest.mark.parametrize("units, share", [(2, 0.5), (4, 1 / 3), (8, 0.2)])
def test_zero_signal_share_by_hand(units, share):
    print(f"{units} units: 2 / (2 + {units}) = {share:.4f}")
    assert hbt_rect.zero_signal_share(units) == pytest.approx(share)


@pytest.mark.parametrize("name", ["rect_units_2", "rect_units_4", "rect_units_8"])
def test_sizes_accepted(verdicts, name):
    print(name, verdicts[name])
    verdict, message = verdicts[name]
    assert verdict == "ACCEPT"
    for port in ("BA", "BB", "BR", "C", "CR", "E", "SUB"):
        assert f" {port}" in message


@pytest.mark.parametrize("name, message", [
    ("rect_units_1", "units must be 2 to 8, got 1"),
    ("rect_units_3", "units must be one of 2, 4, 8, got 3"),
    ("rect_units_6", "units must be one of 2, 4, 8, got 6"),
    ("rect_units_16", "units must be 2 to 8, got 16"),
    ("rect_units_text", "units must be a whole number, got '4'"),
    ("rect_units_float", "units must be a whole number, got 4.0")])
def test_sizes_refused(verdicts, name, message):
    print(name, verdicts[name])
    assert verdicts[name] == ("REJECT", message)


@pytest.mark.parametrize("name", sorted(RECT_CELLS))
def test_every_device_drawn(name):
    # LVS drops the dummies, whose terminals all sit on SUB, so count them here
    rows = hbt_rect.arrangement(RECT_CELLS[name])
    expected = sum(len(row) for row in rows)
    found = count_npn(gds(name))
    print(f"{name}: {found} npn13G2 drawn, {expected} arranged")
    assert found == expected


def ring_check(*paths):
    return subprocess.run([sys.executable, "-m", "pencillayout.checks.rings", "--hbt", *paths],
                          cwd=REPO, capture_output=True, text=True, timeout=300)


def test_ring_check_passes_built_cells():
    paths = [gds(name) for name in sorted(RECT_CELLS)]
    result = ring_check(*paths)
    print(result.stdout[-600:], result.stderr[-600:])
    assert result.returncode == 0
    assert "failed: 0 files, 0 devices, 0 rings" in result.stdout


def test_garbled_and_missing_gds_fail(tmp_path):
    garbled = tmp_path / "hbt_rect_x4.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not the rest of a layout")
    missing = tmp_path / "hbt_rect_x8.gds"
    print("garbled and missing rectifier files")
    with pytest.raises(RuntimeError):
        count_npn(str(garbled))
    with pytest.raises(FileNotFoundError):
        count_npn(str(missing))
    for path in (garbled, missing):
        result = ring_check(str(path))
        print(result.stdout[-300:], result.stderr[-300:])
        assert result.returncode != 0


@pytest.fixture(scope="module")
def schematic_share():
    return schematic_bench.run("rect_share", "hbt_rect_x4")


def test_share_against_hand(schematic_share):
    # Both collectors together carry alpha of the tail, and A and B 2 / 6 of that
    alpha = (schematic_share["share_pct"] + schematic_share["reference_pct"]) / 100
    hand = 100 * alpha * hbt_rect.zero_signal_share(4)
    print(f"alpha {alpha:.5f}, hand {hand:.4f}%, simulated {schematic_share['share_pct']:.4f}%")
    assert 0.99 < alpha < 1.0
    assert schematic_share["share_pct"] == pytest.approx(hand, rel=1e-3)

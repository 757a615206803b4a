"""Stage pair with multi-emitter junction units."""

import os

import pytest

import schematic_bench
from pencillayout.primitives import hbt_pair_nx
from test_hbt_pair import CBCO, CJC, CJEP, count_npn

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NX_CELLS = {"hbt_pair_nx2": 2, "hbt_pair_nx3": 3, "hbt_pair_nx4": 4}


def test_order():
    print("stage pair order", hbt_pair_nx.arrangement())
    assert hbt_pair_nx.arrangement() == ["R", "KB", "A", "B", "KA", "D"]
    assert hbt_pair_nx.arrangement(replica=False) == ["D", "KB", "A", "B", "KA", "D"]


@pytest.mark.parametrize("emitters", [1, 3, 6])
def test_units_mirror_about_the_pair(emitters):
    # KB A | B KA: the units sit the same distance either side of the centre
    kinds = hbt_pair_nx.arrangement()
    origins = dict(zip(kinds, hbt_pair_nx.origins(kinds, emitters)))
    span = hbt_pair_nx.span(emitters)
    centre = (origins["A"] + origins["B"]) / 2
    left = centre - (origins["KB"] + span / 2)
    right = origins["KA"] + span / 2 - centre
    print(f"{emitters} emitters: units {left} and {right} nm from the centre")
    assert left == right


@pytest.mark.parametrize("emitters", [1, 3, 6])
def test_neighbours_ties_abut(emitters):
    kinds = hbt_pair_nx.arrangement()
    origins = hbt_pair_nx.origins(kinds, emitters)
    for index in range(1, len(kinds)):
        previous = hbt_pair_nx.span(emitters if kinds[index - 1] in ("KA", "KB") else 1)
        gap = origins[index] - origins[index - 1] - previous
        assert gap == 2 * hbt_pair_nx.TIE_REACH, f"{kinds[index - 1]} to {kinds[index]}: {gap} nm"


@pytest.mark.parametrize("name", sorted(NX_CELLS))
def test_every_device_drawn(name):
    path = os.path.join(REPO, "build", "gds", name + ".gds")
    found = count_npn(path)
    print(f"{name}: {found} npn13G2 drawn, {len(hbt_pair_nx.arrangement())} arranged")
    assert found == len(hbt_pair_nx.arrangement())


@pytest.fixture(scope="module")
def schematic_run():
    return schematic_bench.run("nx_cap", "hbt_pair_nx3")


def test_neutralising_capacitance_against_hand(schematic_run):
    # one unit of three emitters at zero bias: its junction terms scale as Nx
    hand = 3 * (CBCO + CJC + CJEP) * 1e15
    print(f"hand {hand:.4f} fF, simulated {schematic_run['nx_a_ff']:.4f} "
          f"and {schematic_run['nx_b_ff']:.4f} fF")
    assert schematic_run["nx_a_ff"] == pytest.approx(hand, rel=0.01)
    assert schematic_run["nx_b_ff"] == pytest.approx(hand, rel=0.01)
    assert abs(schematic_run["nx_diff_ff"]) < 0.01

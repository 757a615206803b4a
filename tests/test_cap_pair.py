"""Coupling capacitor pair bounds and capacitances."""

import os
import subprocess

import pytest

from pencillayout.logdet import spice

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["cap_pair_100f", "cap_pair_200f", "cap_pair_300f"]
SIDES = {"cap_pair_100f": 8.11, "cap_pair_200f": 11.49, "cap_pair_300f": 14.09}

# cap_cmim model card, typical corner: area and edge capacitance
AREA_FF = 1.5
EDGE_FF = 0.04

# Magic's extraction rules for the kit, area (aF/um2) and perimeter (aF/um)
# capacitance to the substrate
METAL2 = (18.180, 34.798)
METAL3 = (11.994, 31.352)
METAL4 = (8.948, 29.083)
METAL5 = (7.136, 27.527)
TOPMETAL1_EDGE = 37.383

# Metal5 past the MIM (MIM.c), the via pads and the top plate's island, in um
PLATE_MARGIN = 0.6
PAD = 0.38
ISLAND = 0.62


def square_ff(side, metal):
    area, perimeter = metal
    return (side * side * area + 4 * side * perimeter) / 1000


def run_bench(netlists):
    """Figures of the cap_pair bench at the typical corner on the given netlists."""
    with open(os.path.join(REPO, "benches", "cap_pair.sp")) as handle:
        title, _, body = handle.read().partition("\n")
    includes = "".join(f".include {path}\n" for path in netlists)
    return spice.run(f"{title}\n{includes}{body}", "tt")


@pytest.fixture(scope="module")
def schematic_run():
    netlists = [os.path.join(REPO, "build", "netlist", cell + ".spice") for cell in CELLS]
    for path in netlists:
        assert os.path.exists(path), f"{path} is missing; run make netlists first"
    print("running cap_pair on the schematics")
    return run_bench(netlists)


@pytest.fixture(scope="module")
def extracted_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    print("extracting the three pairs with signoff")
    result = subprocess.run(["signoff", "extract", "signoff/primitives.toml", *CELLS,
                             "--out", str(folder / "logs"), "--to", str(folder)],
                            cwd=REPO, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    netlists = [str(folder / (cell + ".spice")) for cell in CELLS]
    print("running cap_pair on the extracted netlists")
    return run_bench(netlists)


@pytest.mark.parametrize("name", ["pair_width_2400", "pair_width_30000", "pair_length_2400",
                                  "pair_length_30000"])
def test_bound_is_accepted(verdicts, name):
    print("at the bound", name, verdicts[name])
    verdict, message = verdicts[name]
    assert verdict == "ACCEPT"
    assert message.endswith("ports BA BB SUB TA TB")


@pytest.mark.parametrize("name, message", [
    ("pair_width_2390", "width must be 2400 to 30000"), ("pair_width_30010", "width must be 2400 to 30000"),
    ("pair_width_2405", "width must be a multiple of 10 nm"),
    ("pair_length_2390", "length must be 2400 to 30000"), ("pair_length_30010", "length must be 2400 to 30000"),
    ("pair_length_10005", "length must be a multiple of 10 nm"),
    ("pair_width_float", "width must be a whole number"), ("pair_length_text", "length must be a whole number")])
def test_past_the_bound_is_rejected(verdicts, name, message):
    print("past the bound", name, verdicts[name])
    verdict, text = verdicts[name]
    assert verdict == "REJECT"
    assert message in text


@pytest.mark.parametrize("cell", CELLS)
def test_capacitance_against_model_card(schematic_run, cell):
    side = SIDES[cell]
    hand = AREA_FF * side * side + EDGE_FF * 4 * side
    size = cell.split("_")[-1]
    found = schematic_run[f"ca_{size}_ff"], schematic_run[f"cb_{size}_ff"]
    print(f"{cell}: hand {hand:.3f} fF, A {found[0]:.3f} fF, B {found[1]:.3f} fF")
    assert found[0] == pytest.approx(hand, rel=1e-3)
    assert found[1] == pytest.approx(hand, rel=1e-3)
    assert schematic_run[f"diff_{size}_ff"] == 0


@pytest.mark.parametrize("cell", CELLS)
def test_extracted_capacitance_near_model_card(extracted_run, cell):
    # Magic adds under 1 fF between the plates of each capacitor
    side = SIDES[cell]
    hand = AREA_FF * side * side + EDGE_FF * 4 * side
    size = cell.split("_")[-1]
    print(f"{cell}: hand {hand:.3f} fF, extracted A {extracted_run[f'ca_{size}_ff']:.3f} fF")
    assert extracted_run[f"ca_{size}_ff"] == pytest.approx(hand, rel=0.015)
    assert extracted_run[f"cb_{size}_ff"] == pytest.approx(hand, rel=0.015)


def bottom_plate_by_hand(side):
    """The Metal5 plate and the three pads under it, at Magic's rates."""
    plate = square_ff(side + 2 * PLATE_MARGIN, METAL5)
    pads = sum(square_ff(PAD, metal) for metal in (METAL2, METAL3, METAL4))
    return plate, pads


def top_plate_by_hand(side, inset):
    """The PCell's TopMetal1 edge as Magic counts it, the island, pads and the lead's free edge."""
    edge = 4 * (side - 2 * inset) * TOPMETAL1_EDGE / 1000
    island = square_ff(ISLAND, METAL5)
    pads = sum(square_ff(PAD, metal) for metal in (METAL2, METAL3, METAL4))
    # the lead leaves the Metal5 plate and runs 1.15 um past it, 1.64 um wide
    lead = (2 * 1.15 + 1.64) * TOPMETAL1_EDGE / 1000
    return edge + island + pads + lead


def test_bottom_plate_to_substrate_by_hand(extracted_run):
    # the ring's Metal1 edge within Magic's 8 um halo adds the rest, about 7%
    plate, pads = bottom_plate_by_hand(8.11)
    hand = plate + pads
    found = extracted_run["ba_sub_100f_ff"], extracted_run["bb_sub_100f_ff"]
    print(f"cap_pair_100f bottom plates: hand {plate:.3f} + {pads:.3f} = {hand:.3f} fF, "
          f"extracted {found[0]:.3f} and {found[1]:.3f} fF")
    assert found[0] == pytest.approx(hand, rel=0.1)
    assert found[1] == found[0]
    assert found[0] > plate


def test_top_plate_to_substrate_by_hand(extracted_run):
    # the cmim PCell insets its TopMetal1 by 275 nm in an 8.11 um MIM
    hand = top_plate_by_hand(8.11, 0.275)
    found = extracted_run["ta_sub_100f_ff"], extracted_run["tb_sub_100f_ff"]
    print(f"cap_pair_100f top plates: hand {hand:.3f} fF, extracted {found[0]:.3f} and {found[1]:.3f} fF")
    assert found[0] == pytest.approx(hand, rel=0.1)
    assert found[1] == found[0]


def test_plates_not_swapped(extracted_run):
    # each hand figure is more than 10% away from the other plate's figure
    plate, pads = bottom_plate_by_hand(8.11)
    top = top_plate_by_hand(8.11, 0.275)
    print(f"bottom by hand {plate + pads:.3f} fF against top extracted {extracted_run['ta_sub_100f_ff']:.3f} fF, "
          f"top by hand {top:.3f} fF against bottom extracted {extracted_run['ba_sub_100f_ff']:.3f} fF")
    assert abs(extracted_run["ta_sub_100f_ff"] / (plate + pads) - 1) > 0.1
    assert abs(extracted_run["ba_sub_100f_ff"] / top - 1) > 0.1


def test_no_coupling_from_a_to_b(extracted_run):
    figures = [extracted_run[f"cross_{cell.split('_')[-1]}_ff"] for cell in CELLS]
    print("A to B on the extracted pairs:", figures)
    assert all(abs(figure) < 0.01 for figure in figures)


def test_missing_cell_fails():
    netlist = os.path.join(REPO, "build", "netlist", "cap_pair_100f.spice")
    print("the bench with two of its three cells missing must fail")
    with pytest.raises(spice.SpiceError):
        run_bench([netlist])

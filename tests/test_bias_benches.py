"""Bias benches on stand-in cells whose currents are known."""

import os

import pytest

from pencillayout.logdet import spice

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PORTS = "S1 S2 S3 S4 S5 T1 T2 T3 T4 T5 T6 ZERO COMP VCC GND"

# Stage references PTAT with a factor each, one of them off T by a set slope;
# tap references with a temperature slope each; both with a supply slope
STAGE_FACTORS = [1.0, 1.008, 0.992, 1.004, 0.996]
STAGE_ERROR_PER_K = 0.0002
TAP_SLOPES = [0.0, 0.0001, -0.0001, 0.0002, -0.0002, 0.00005]
STAGE_PER_V = 0.04
TAP_PER_V = -0.02


def reference_cell():
    lines = [f".subckt logdet_bias {PORTS}"]
    for index, factor in enumerate(STAGE_FACTORS):
        error = f"*(1+{STAGE_ERROR_PER_K}*(temper-27))" if index == 0 else ""
        lines.append(f"B{index} VCC S{index + 1} I=56.25u*{factor}*(temper+273.15)/300.15{error}"
                     f"*(1+{STAGE_PER_V}*(v(VCC)-1.5))")
    for index, slope in enumerate(TAP_SLOPES):
        lines.append(f"BT{index} VCC T{index + 1} I=15u*(1+{slope}*(temper-27))*(1+{TAP_PER_V}*(v(VCC)-1.5))")
    lines += ["BZ ZERO GND I=120u",
              "BCP VCC COMP I=28u*(temper+273.15)/300.15*(1+0.01*(v(VCC)-1.5))",
              "BCZ COMP GND I=27.5u",
              ".ends"]
    return "\n".join(lines) + "\n"


def run_bench(bench, cell_text, corner, temp):
    with open(os.path.join(REPO, "benches", bench + ".sp")) as handle:
        title, _, body = handle.read().partition("\n")
    print(f"running {bench} on a stand-in cell at {corner}, {temp} C")
    return spice.run(f"{title}\n{cell_text}{body}", corner, temp=temp)


def values(found, name):
    return [value for key, value in found if key == name]


def run_bench_lines(bench, cell_text, corner, temp):
    """Every figure a run prints, in order, as spice.run keeps only the last of each name."""
    with open(os.path.join(REPO, "benches", bench + ".sp")) as handle:
        title, _, body = handle.read().partition("\n")
    print(f"running {bench} on a stand-in cell at {corner}, {temp} C")
    found = spice.figure_lines(spice.log_of(f"{title}\n{cell_text}{body}", corner, temp=temp, timeout=300))
    print("\n".join(f"{name} = {value:g}" for name, value in found))
    return found


@pytest.fixture(scope="module")
def reference():
    return run_bench_lines("bias", reference_cell(), "slow", 85)


def test_stage_reference_at_27c(reference):
    # at the slow corner's 1.35 V
    supply = 1 + STAGE_PER_V * (1.35 - 1.5)
    found = values(reference, "stage_ref_27c_ua")
    assert found == pytest.approx([56.25 * factor * supply for factor in STAGE_FACTORS], rel=1e-4)


def test_ptat_ratio_error(reference):
    # only S1 strays from T, by its slope over 58 K
    found = values(reference, "ptat_ratio_error_pct")
    hand = 100 * STAGE_ERROR_PER_K * 58
    print(f"S1 ratio error: bench {found[0]:.4f}%, hand {hand:.4f}%")
    assert found[0] == pytest.approx(hand, rel=1e-3)
    assert found[1:] == pytest.approx([0] * 4, abs=1e-4)


def test_stage_match_both_ways(reference):
    # the stand-in's factors sit above and below their mean, S1 carries its slope
    found = values(reference, "stage_match_pct")
    factors = list(STAGE_FACTORS)
    factors[0] *= 1 + STAGE_ERROR_PER_K * 58
    mean = sum(factors) / len(factors)
    hand = [100 * (factor / mean - 1) for factor in factors]
    print("stage match", found, "hand", hand)
    assert found == pytest.approx(hand, abs=1e-3)
    assert found[1] > 0 > found[2]


def test_supply_change(reference):
    # slow corner: 1.35 V against 1.5 V
    found = values(reference, "supply_change_pct")
    stage = 100 * ((1 + STAGE_PER_V * -0.15) - 1)
    tap = 100 * ((1 + TAP_PER_V * -0.15) - 1)
    print(f"supply change: stage {found[0]:.4f}% (hand {stage:.4f}%), tap {found[5]:.4f}% (hand {tap:.4f}%)")
    assert found[:5] == pytest.approx([stage] * 5, rel=1e-3)
    assert found[5:11] == pytest.approx([tap] * 6, rel=1e-3)
    assert found[11] == pytest.approx(0, abs=1e-4)
    assert len(found) == 12


def test_comp_figures(reference):
    ptat = 28 * (85 + 273.15) / 300.15
    assert values(reference, "comp_ua") == pytest.approx([ptat * (1 - 0.0015) - 27.5], rel=1e-4)
    assert values(reference, "comp_27c_ua") == pytest.approx([28 * (1 - 0.0015) - 27.5], rel=1e-3)
    assert values(reference, "comp_supply_change_ua") == pytest.approx([ptat * -0.0015], rel=1e-3)


RPPD_STRIP = """* rppd strip of R1's size
VMON MON 0 1
XRMON MON 0 0 rppd w=0.5e-6 l=16.8e-6 b=0 m=1
.control
op
let ohm = -1 / i(vmon)
echo "ohm = $&ohm"
.endc
.end
"""


def test_ztc_drift_against_resistor(reference):
    # the bench weighs each current's drift by the strip's, which a second run gives
    hot = spice.run(RPPD_STRIP, "slow", temp=85)["ohm"]
    room = spice.run(RPPD_STRIP, "slow", temp=27)["ohm"]
    currents = values(reference, "ztc_current_drift_pct")
    assert currents == pytest.approx([100 * slope * 58 for slope in TAP_SLOPES], abs=1e-4)
    hand = [100 * ((1 + slope * 58) * hot / room - 1) for slope in TAP_SLOPES] + [100 * (hot / room - 1)]
    found = values(reference, "ztc_drift_pct")
    print(f"strip {room:.1f} ohm at 27 C, {hot:.1f} ohm at 85 C; drift {found}, hand {hand}")
    assert found == pytest.approx(hand, abs=1e-3)


def test_missing_port_fails():
    cell = reference_cell().replace("BT5 VCC T6", "BT5 VCC T5")
    cell = cell.replace(" T6 ZERO", " ZERO", 1)
    with pytest.raises(spice.SpiceError):
        run_bench("bias", cell, "tt", 27)


def test_dead_reference_fails():
    # a stage reference of zero gives no finite ratio
    cell = reference_cell().replace("I=56.25u*1.008", "I=0*1.008")
    with pytest.raises(spice.SpiceError):
        run_bench("bias", cell, "tt", 85)


def startup_cell(stage=None, tap=None):
    """Stand-in whose references follow the given PWL lists, with PG 0.5 V above X after the ramp."""
    default = "0 0 2.5u 0 2.6u {value} 10u {value}"
    lines = [f".subckt logdet_bias {PORTS}"]
    for index in range(5):
        shape = (stage or {}).get(index, default).format(value="56u")
        lines.append(f"IS{index} VCC S{index + 1} PWL({shape})")
    for index in range(6):
        shape = (tap or {}).get(index, default).format(value="15u")
        lines.append(f"IT{index} VCC T{index + 1} PWL({shape})")
    lines += ["RX X GND 1k", "VPG PG X PWL(0 0 1u 0.5)", "RNG NG GND 1k", "RPD PD GND 1k", "RZN ZN GND 1k",
              "RZERO ZERO GND 1k", "RCOMP COMP GND 1k", ".ends"]
    return "\n".join(lines) + "\n"


def test_settle_of_a_step():
    lines = run_bench_lines("bias_startup", startup_cell(), "tt", 27)
    # a step from 0 to its value over 2.5 to 2.6 us passes 90% at 2.59 us
    assert values(lines, "settle_us") == pytest.approx([1.59] * 11, abs=0.1)


def test_settle_takes_the_last_departure():
    # S3 overshoots by 50% until 4 us; T4 dips to half from 6 to 6.2 us after settling early
    stage = {2: "0 0 2u 0 2.01u 84u 4u 84u 4.01u 56u 10u 56u"}
    tap = {3: "0 0 1.5u 0 1.51u 15u 6u 15u 6.01u 7.5u 6.2u 7.5u 6.21u 15u 10u 15u"}
    found = values(run_bench_lines("bias_startup", startup_cell(stage, tap), "tt", 27), "settle_us")
    print("settle", found)
    assert found[2] == pytest.approx(3.0, abs=0.1)
    assert found[8] == pytest.approx(5.2, abs=0.1)
    assert found[0] == pytest.approx(1.59, abs=0.1)


def test_dead_or_small_reference_never_settles():
    tap = {1: "0 0 10u 0", 4: "0 0 2.5u 0 2.6u 0.5u 10u 0.5u"}
    found = values(run_bench_lines("bias_startup", startup_cell(tap=tap), "tt", 27), "settle_us")
    assert found[6] == pytest.approx(9.0, abs=1e-6)
    assert found[9] == pytest.approx(9.0, abs=1e-6)


DIODE = """* npn13G2 diode at 0.5 V
VD D 0 0.5
XQ D D 0 0 npn13G2 Nx=1
.control
op
let current = -i(vd)
echo "diode_a = $&current"
.endc
.end
"""


def test_branch_share_against_diode():
    # the copy in the bench carries what an npn13G2 diode carries at 0.5 V, against a quarter of 56 uA
    diode = spice.run(DIODE, "tt", temp=27)["diode_a"]
    found = values(run_bench_lines("bias_startup", startup_cell(), "tt", 27), "branch_pct")
    hand = 100 * diode / 14e-6
    print(f"diode {diode:.4g} A, share bench {found[0]:.4g}%, hand {hand:.4g}%")
    assert found[0] == pytest.approx(hand, rel=1e-3)


def test_startup_without_pg_fails():
    cell = startup_cell().replace("VPG PG X", "VPG PGX X")
    with pytest.raises(spice.SpiceError):
        run_bench_lines("bias_startup", cell, "tt", 27)

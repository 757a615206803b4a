"""Sizing model against hand calculations and ngspice."""

import math
import os
import shutil
import subprocess
import sys
from dataclasses import replace

import pytest

from pencillayout.logdet import netlist, sizing, spice, successive
from pencillayout.measure import conformance

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = [("tt", 27.0), ("slow", -40.0), ("fast", 85.0)]

# the chosen design with its parasitic capacitance on every node
DESIGN = sizing.PLAIN


def test_table_interpolates_between_rows():
    table = sizing.read_table()
    low = table.device("tt", 27.0, 100e-6)
    high = table.device("tt", 27.0, 150e-6)
    middle = table.device("tt", 27.0, math.sqrt(100e-6 * 150e-6))
    print(f"gm at 100, 122 and 150 uA: {low.gm * 1e3:.3f}, {middle.gm * 1e3:.3f}, {high.gm * 1e3:.3f} mS")
    assert low.gm < middle.gm < high.gm
    assert middle.gm == pytest.approx((low.gm + high.gm) / 2, rel=1e-9)


@pytest.mark.parametrize("current, temperature", [(1e-6, 27.0), (900e-6, 27.0), (100e-6, 90.0),
                                                  (100e-6, -45.0), (-1e-6, 27.0)])
def test_table_refuses_points_outside(current, temperature):
    with pytest.raises(ValueError):
        sizing.read_table().device("tt", temperature, current)


def test_missing_or_garbled_table(tmp_path):
    with pytest.raises(OSError):
        sizing.read_table(str(tmp_path / "absent.csv"))
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("corner,temp_c,ic_ua\ntt,27,abc\n")
    with pytest.raises((KeyError, ValueError)):
        sizing.read_table(str(garbled))
    empty = tmp_path / "empty.csv"
    empty.write_text("# nothing\n")
    with pytest.raises(ValueError):
        sizing.read_table(str(empty))


def test_tail_is_ptat_over_the_sheet():
    design = sizing.Design()
    hot = sizing.tail_current(design, sizing.CORNERS["tt"], 85.0)
    # by hand: 400 uA * 358.15 / 300.15, over the rppd at 85 C (1 + 170e-6 * 58 + 0.4e-6 * 58^2)
    hand = 400e-6 * 358.15 / 300.15 / (1 + 170e-6 * 58 + 0.4e-6 * 58 ** 2)
    print(f"tail at 85 C: {hot * 1e6:.2f} uA, by hand {hand * 1e6:.2f} uA")
    assert hot == pytest.approx(hand, rel=1e-9)
    assert sizing.tail_current(design, sizing.CORNERS["slow"], 27.0) < sizing.tail_current(
        design, sizing.CORNERS["fast"], 27.0)


def test_unit_capacitance_by_hand():
    # zero bias at the typical corner: cbco + cjc + cjep of the model card
    found = sizing.unit_capacitance(sizing.CORNERS["tt"], 0.0)
    print(f"unit at zero bias {found * 1e15:.4f} fF")
    assert found == pytest.approx(1.8625e-15, rel=1e-6)
    assert sizing.unit_capacitance(sizing.CORNERS["slow"], 0.0) > found > sizing.unit_capacitance(
        sizing.CORNERS["fast"], 0.0)


def test_stage_gain_by_hand_without_capacitance():
    # gm RL r_pi / (r_pi + r_b): 5 mS, 600 ohm, 100 kohm, 50 ohm gives 2.99850
    device = sizing.Device(200e-6, 5e-3, 100e3, 0.0, 0.0, 50.0, 0.0)
    collector, admittance = sizing.stage_nodes(device, 600.0, 0.0, 0.0, 0.0, 2 * math.pi * 1e6)
    print(f"gain {abs(collector):.5f}, input admittance {abs(admittance) * 1e6:.4f} uS")
    assert abs(collector) == pytest.approx(5e-3 * 600 * 100e3 / 100050, rel=1e-6)
    assert admittance.real == pytest.approx(1 / 100050, rel=1e-6)


def test_neutralisation_cancels_feedback():
    # with C_n equal to C_mu the input sees no Miller term, only C_mu + C_n and C_pi
    device = sizing.Device(200e-6, 5e-3, 1e9, 4e-15, 2e-15, 1e-3, 0.0)
    omega = 2 * math.pi * 1e9
    _, admittance = sizing.stage_nodes(device, 600.0, 2e-15, 0.0, 0.0, omega)
    print(f"input capacitance {admittance.imag / omega * 1e15:.4f} fF")
    assert admittance.imag / omega == pytest.approx(8e-15, rel=1e-3)


def test_miller_wiring_by_hand():
    # A collector-to-own-base capacitor C_m with gain -A at low frequency puts
    # C_m (1 + A) on the input: 1 fF with A = 3 gives 4 fF.
    device = sizing.Device(200e-6, 5e-3, 1e9, 0.0, 0.0, 1e-3, 0.0)
    omega = 2 * math.pi * 1e6
    collector, admittance = sizing.stage_nodes(device, 600.0, 0.0, 0.0, 0.0, omega, c_miller=1e-15)
    print(f"gain {abs(collector):.4f}, input capacitance {admittance.imag / omega * 1e15:.4f} fF")
    assert admittance.imag / omega == pytest.approx(1e-15 * (1 + abs(collector)), rel=1e-3)


def test_cmim_size_by_hand():
    # 0.2 pF: 1.5 s^2 + 0.16 s = 200 fF gives s = 11.494 um, and back
    side = sizing.cmim_side_um(0.2e-12)
    print(f"side {side} um, {sizing.cmim_capacitance(side) * 1e15:.3f} fF")
    assert side == pytest.approx(11.49, abs=0.005)
    assert sizing.cmim_capacitance(side) == pytest.approx(1.5e-15 * 11.49 ** 2 + 0.04e-15 * 4 * 11.49)
    assert sizing.cmim_capacitance(side, "wcs") > sizing.cmim_capacitance(side) > sizing.cmim_capacitance(
        side, "bcs")


def test_plate_capacitance_by_hand():
    # Metal5 plate 11.49 + 1.2 um square: 7.136 aF/um2 * 161.04 um2 + 27.527 aF/um * 50.76 um
    # = 1.1492 + 1.3973 = 2.5465 fF, and a 0.3 fF lead; the top plate is its lead alone
    bottom, top = sizing.plate_capacitance(11.49)
    print(f"bottom plate {bottom * 1e15:.4f} fF, top plate {top * 1e15:.4f} fF")
    assert bottom == pytest.approx(2.8465e-15, rel=1e-4)
    assert top == pytest.approx(0.4e-15)


def test_plates_sit_where_the_design_puts_them():
    on_base = sizing.coupling_parts(DESIGN)
    on_collector = sizing.coupling_parts(replace(DESIGN, bottom_plate="collector"))
    print(f"collector and base side: {on_base} with the bottom plate on the base, {on_collector} on the collector")
    # both sides carry 0.5 fF of wiring, so turning the capacitor swaps the two
    bottom, top = sizing.plate_capacitance(sizing.cmim_side_um(DESIGN.c_couple_f))
    assert on_base == pytest.approx((0.5e-15 + top, 0.5e-15 + bottom))
    assert on_collector == pytest.approx((0.5e-15 + bottom, 0.5e-15 + top))


def test_rppd_capacitance_against_ngspice():
    # the kit's card puts cax * a + cpx * p on each terminal; compare with an AC run
    length = netlist.load_length_m(16e3, 0.5e-6)
    hand = sizing.rppd_end_capacitance(0.5e-6, length)
    deck = ("* rppd terminal capacitance\n"
            "V1 a 0 DC 0 AC 1\n"
            f"XR a 0 0 rppd w=5e-07 l={length:.6g} b=0 m=1\n"
            ".control\nac lin 1 1g 1g\nlet c = imag(-i(v1)) / (2 * pi * 1e9)\n"
            "let cf = c * 1e15\necho \"c_ff = $&cf\"\n.endc\n")
    found = spice.run(deck, "tt", expect=["c_ff"])["c_ff"]
    # the grounded far end carries its own half, so ngspice reads one end's share
    print(f"rppd end {hand * 1e15:.4f} fF by the card, ngspice {found:.4f} fF")
    assert found * 1e-15 == pytest.approx(hand, rel=0.02)


def test_with_parasitics_sets_by_name():
    changed = sizing.with_parasitics(DESIGN, pair_collector_f=1e-15, tap_wiring_f=0.0)
    assert changed.parasitics.pair_collector_f == 1e-15 and changed.parasitics.tap_wiring_f == 0.0
    assert changed.parasitics.pair_bases_f == DESIGN.parasitics.pair_bases_f


@pytest.mark.parametrize("values, message", [({"pair_colector_f": 1e-15}, "unknown"),
                                             ({"tap_wiring_f": -1e-18}, "zero or more"),
                                             ({"tap_wiring_f": "1f"}, "zero or more"),
                                             ({"tap_wiring_f": float("nan")}, "zero or more")])
def test_with_parasitics_refuses_bad_values(values, message):
    with pytest.raises(ValueError, match=message):
        sizing.with_parasitics(DESIGN, **values)


@pytest.mark.parametrize("changes, message", [({"bottom_plate": "top"}, "bottom_plate"),
                                              ({"units": 3, "unit_nx": 2}, "whole npn13G2"),
                                              ({"units": 5, "unit_nx": 5}, "whole npn13G2"),
                                              ({"c_couple_f": 0.0}, "positive")])
def test_design_refuses_bad_values(changes, message):
    with pytest.raises(ValueError, match=message):
        replace(DESIGN, **changes)


def test_nx_units_carry_less_collector_substrate():
    # one Nx = 3 device: cjcp scales as Nx^0.8, so 3^0.8 / 3 of three Nx = 1 units
    separate = sizing.Model(DESIGN, "tt", 27.0)
    joined = sizing.Model(replace(DESIGN, unit_nx=3), "tt", 27.0)
    print(f"units' C_cs {separate.c_units_cs * 1e15:.3f} fF as three devices, "
          f"{joined.c_units_cs * 1e15:.3f} fF as one")
    assert joined.c_units_cs == pytest.approx(separate.c_units_cs * 3 ** 0.8 / 3, rel=1e-9)
    assert joined.c_n == pytest.approx(separate.c_n)


@pytest.fixture(scope="module", params=CORNERS, ids=[corner for corner, _ in CORNERS])
def stage_pair(request):
    corner, temperature = request.param
    model = sizing.Model(DESIGN, corner, temperature)
    predicted = model.stage(following=netlist.STAGE_DECK_STAGES - 1)
    print(f"running the stage deck at {corner}")
    simulated = netlist.stage_ac(sizing.netlist_params(DESIGN, model), corner)
    print(f"{corner}: model {predicted}, ngspice {simulated}")
    return predicted, simulated


def within(model_db, spice_db, share):
    return abs(10 ** ((model_db - spice_db) / 20) - 1) <= share


def test_stage_gain_against_ngspice(stage_pair):
    predicted, simulated = stage_pair
    for frequency in ("1ghz", "6ghz"):
        model_db = getattr(predicted, f"gain_{frequency}_db")
        spice_db = simulated[f"gain_{frequency}_db"]
        print(f"gain at {frequency}: model {model_db:.3f} dB, ngspice {spice_db:.3f} dB")
        assert within(model_db, spice_db, 0.10)


def test_bandwidth_against_ngspice(stage_pair):
    predicted, simulated = stage_pair
    print(f"-3 dB: model {predicted.f3db_ghz:.2f} GHz, ngspice {simulated['f3db_ghz']:.2f} GHz")
    assert predicted.f3db_ghz == pytest.approx(simulated["f3db_ghz"], rel=0.10)
    print(f"droop at 6 GHz: model {predicted.droop_6ghz_db:.3f} dB, "
          f"ngspice {simulated['droop_6ghz_db']:.3f} dB")
    assert abs(predicted.droop_6ghz_db - simulated["droop_6ghz_db"]) < 0.15


def test_cell_against_ngspice(stage_pair):
    predicted, simulated = stage_pair
    print(f"cell gain at 1 GHz: model {predicted.cell_1ghz_db:.3f} dB, ngspice {simulated['cell_1ghz_db']:.3f} dB")
    print(f"cell droop: model {predicted.cell_droop_6ghz_db:.3f} dB, "
          f"ngspice {simulated['cell_droop_6ghz_db']:.3f} dB")
    print(f"coupling corner: model {predicted.corner_mhz:.2f} MHz, ngspice {simulated['corner_mhz']:.2f} MHz")
    assert within(predicted.cell_1ghz_db, simulated["cell_1ghz_db"], 0.10)
    assert abs(predicted.cell_droop_6ghz_db - simulated["cell_droop_6ghz_db"]) < 0.15
    assert predicted.corner_mhz == pytest.approx(simulated["corner_mhz"], rel=0.05)


def test_probing_one_collector_fails_the_comparison(tmp_path):
    # apply the deliberate test bug to a copy and run the comparison there
    copy = tmp_path / "project"
    shutil.copytree(os.path.join(ROOT, "pencillayout"), copy / "pencillayout")
    shutil.copy(os.path.join(ROOT, "pencillayout", "logdet", "npn13g2_table.csv"),
                copy / "pencillayout" / "logdet")
    patch = os.path.join(ROOT, "tests", "faults", "probe_one_collector.patch")
    subprocess.run(["patch", "-p1", "-i", patch], cwd=copy, check=True, capture_output=True)
    script = ("import sys\nfrom pencillayout.logdet import netlist, sizing\n"
              "model = sizing.Model(sizing.PLAIN, 'tt', 27.0)\n"
              "predicted = model.stage(following=netlist.STAGE_DECK_STAGES - 1)\n"
              "simulated = netlist.stage_ac(sizing.netlist_params(sizing.PLAIN, model), 'tt')\n"
              "share = abs(10 ** ((predicted.gain_1ghz_db - simulated['gain_1ghz_db']) / 20) - 1)\n"
              "print(f'gain differs by {share:.3f}')\nsys.exit(0 if share <= 0.10 else 1)\n")
    result = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True,
                            text=True, timeout=300, env=dict(os.environ, PYTHONPATH=str(copy)))
    print(result.stdout, result.stderr)
    assert "gain differs by" in result.stdout
    assert result.returncode == 1


def test_tap_noise_against_ngspice():
    model = sizing.Model(DESIGN, "tt", 27.0)
    print("running the chain's noise at every tap at tt")
    simulated = netlist.chain_noise(sizing.netlist_params(DESIGN, model), "tt")
    for tap in (3, 5):
        predicted = model.tap_noise(tap) * 1e3
        found = simulated[f"tap{tap}_noise_mv"]
        print(f"tap {tap}: model {predicted:.2f} mV rms, ngspice {found:.2f} mV rms")
        assert predicted == pytest.approx(found, rel=0.20)


def test_supply_branches_by_hand():
    # fast corner, 85 C: PTAT tail 450 uA * 358.15 / 300.15 over the bcs sheet
    # at 85 C (0.9 * 1.011206) gives 590.0 uA; zero-TC currents scale by 260 / 234
    model = sizing.Model(DESIGN, "fast", 85.0)
    branches = dict(model.supply_branches())
    tail = 450e-6 * 358.15 / 300.15 / (234 / 260 * (1 + 170e-6 * 58 + 0.4e-6 * 58 ** 2))
    sheet = 260 / 234
    hand = {"stage tails": 5 * tail, "stage tail references": 5 * tail / 8, "PTAT core": 2 * tail / 8,
            "tap tails": 6 * 60e-6 * sheet, "tap tail references": 6 * 15e-6 * sheet,
            "zero-TC core": 2 * 15e-6 * sheet, "fold standing current": 120e-6 * sheet,
            "replica fold": 120e-6 * sheet, "zero-signal subtraction": 120e-6 * sheet}
    for name, current in hand.items():
        print(f"{name}: {branches[name] * 1e6:.2f} uA, by hand {current * 1e6:.2f} uA")
        assert branches[name] == pytest.approx(current, rel=1e-9)
    assert set(branches) == set(hand)
    assert model.supply_current() == pytest.approx(sum(hand.values()), rel=1e-9)


@pytest.fixture(scope="module")
def transient_runs():
    """The chosen chain at the typical corner: the shift bench's 1 and 6 GHz curves and the 1 GHz staircase.

    Two ngspice processes run at once: the 6 GHz curve on one, the 1 GHz
    curve and then the staircase on the other.
    """
    model = sizing.Model(DESIGN, "tt", 27.0)
    params = sizing.netlist_params(DESIGN, model)
    levels = sizing.shift_levels(sizing.SHIFT_CENTRE_DBM[DESIGN.name])
    tasks = {"6ghz": lambda: netlist.chain_curve(params, "tt", 6e9, levels),
             "1ghz": lambda: netlist.chain_curve(params, "tt", 1e9, levels),
             "range": lambda: netlist.chain_curve(params, "tt", 1e9, list(successive.SWEEP_DBM))}
    print("running the 1 and 6 GHz curves and the 1 GHz staircase at tt, two at once")
    results, errors = netlist.side_by_side(tasks, workers=2)
    print(f"finished; failed: {sorted(errors) or 'none'}")
    return model, levels, results, errors


def shift_of(transient_runs):
    _, _, results, errors = transient_runs
    for key in ("1ghz", "6ghz"):
        assert key not in errors, f"the {key} curve failed: {errors.get(key)}"
    return conformance.pair_figures(*(conformance.make_curve(*zip(*results[key])) for key in ("1ghz", "6ghz")))


def test_transient_shift_is_the_committed_one(transient_runs):
    # the study's table of corner shifts carries this run at the typical corner
    simulated = shift_of(transient_runs)
    committed = sizing.TRANSIENT_SHIFTS[DESIGN.name][("tt", 27.0)]
    print(f"intercept shift {simulated['intercept_shift_db']:.3f} dB, committed {committed:.3f} dB")
    assert simulated["intercept_shift_db"] == pytest.approx(committed, abs=0.02)


@pytest.mark.xfail(strict=True, reason="the model's shift is 1.28 dB above the chain transient's at the "
                   "typical corner (8.12 against 6.83 dB): at 2 dB of droop a stage the model, which "
                   "never rounds the limited waveforms, misses by more than the 1 dB allowed")
def test_chain_shift_against_transient(transient_runs):
    model, levels, _, _ = transient_runs
    predicted = model.predict(reference_centre_dbm=sizing.SHIFT_CENTRE_DBM[DESIGN.name])
    simulated = shift_of(transient_runs)
    print(f"intercept shift over {levels[0]:g} to {levels[-1]:g} dBm: model "
          f"{predicted['intercept_shift_db']:.3f} dB, ngspice {simulated['intercept_shift_db']:.3f} dB")
    assert abs(predicted["intercept_shift_db"] - simulated["intercept_shift_db"]) <= 1.0


def test_shift_levels_sit_inside_the_typical_range(transient_runs):
    # the levels are centred on the simulated range, so every one lies inside it
    _, levels, results, errors = transient_runs
    assert "range" not in errors, f"the staircase failed: {errors.get('range')}"
    curve = conformance.make_curve(*zip(*results["range"]))
    run = conformance.conformance_range(curve)
    low, high = curve.pin_dbm[run.first], curve.pin_dbm[run.last]
    print(f"range {low:g} to {high:g} dBm, levels {levels[0]:g} to {levels[-1]:g} dBm")
    assert low <= levels[0] and levels[-1] <= high


@pytest.mark.xfail(strict=True, reason="the numpy model credits more range at the typical corner "
                   "than the schematic chain gives: the chain compresses at the top, which the "
                   "model's ideal tanh stages and rectifiers leave out")
def test_chain_range_against_transient(transient_runs):
    model, _, results, errors = transient_runs
    assert "range" not in errors, f"the staircase failed: {errors.get('range')}"
    predicted = model.predict()
    simulated = conformance.figures(conformance.make_curve(*zip(*results["range"])))[0]
    print(f"range: model {predicted['range_1ghz_db']:.1f} dB, ngspice {simulated['range_1ghz_db']:.1f} dB")
    assert abs(predicted["range_1ghz_db"] - simulated["range_1ghz_db"]) <= 1.0


def test_committed_table_is_current():
    path = sizing.TABLE_OUT
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if not line.startswith("#")]
    print(f"{len(lines)} lines in {path}")
    assert lines == sizing.sizing_lines()


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_takes_the_largest_shift_either_way(order):
    shifts = {("tt", 27.0): {"intercept_shift_db": 0.9}, ("slow", -40.0): {"intercept_shift_db": -1.3},
              ("fast", 85.0): {"intercept_shift_db": 1.2}}
    ordered = dict(list(shifts.items())[::order])
    margin, where = sizing.worst_margin(ordered)
    print(f"margin {margin:.2f} dB at {where}")
    assert where == ("slow", -40.0)
    assert margin == pytest.approx(0.7)


@pytest.mark.parametrize("order", [1, -1])
def test_window_edges_either_way(order):
    # margins 0.2, 0.6, 0.8, 0.6, 0.2 on 0 to 4: 0.5 is crossed at 0.75 and 3.25
    levels = [0.0, 1.0, 2.0, 3.0, 4.0][::order]
    margins = [0.2, 0.6, 0.8, 0.6, 0.2]
    least, greatest = sorted(sizing.window_edges(levels, margins, 0.5))
    print(f"window {least:.3f} to {greatest:.3f}")
    assert (least, greatest) == pytest.approx((0.75, 3.25))


def test_window_edges_just_past_and_at_the_limit():
    assert sizing.window_edges([0.0, 1.0, 2.0], [0.49, 0.499, 0.3], 0.5) is None
    assert sizing.window_edges([0.0, 1.0, 2.0], [0.3, 0.5, 0.3], 0.5) == pytest.approx((1.0, 1.0))
    # a window that reaches the end of the grid stays at the end
    assert sizing.window_edges([0.0, 1.0, 2.0], [0.6, 0.6, 0.2], 0.5) == pytest.approx((0.0, 1.25))
    with pytest.raises(ValueError, match="more than one run"):
        sizing.window_edges([0.0, 1.0, 2.0, 3.0], [0.6, 0.2, 0.6, 0.2], 0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_droop_edges_either_way(order):
    # shift = 4 (droop - 0.1): -1.5 at droop -0.275, +1.5 at droop 0.475
    droops = [-0.5, -0.25, 0.0, 0.25, 0.5, 0.75][::order]
    shifts = [4 * (droop - 0.1) for droop in droops]
    low, high = sizing.droop_edges(shifts, droops, 1.5)
    print(f"droop {low:.4f} to {high:.4f} dB")
    assert (low, high) == pytest.approx((-0.275, 0.475))


def test_droop_edges_need_both_ends():
    with pytest.raises(ValueError, match="does not reach"):
        sizing.droop_edges([-1.0, 0.0, 1.0], [0.0, 0.1, 0.2], 1.5)
    with pytest.raises(ValueError, match="length"):
        sizing.droop_edges([-2.0, 2.0], [0.0], 1.5)


def test_collector_window_on_a_made_up_shift(monkeypatch):
    # shift = 0.3 dB per fF above -1 dB at no extra: the margin holds 0.5 dB
    # from -1.67 fF (shift -1.5) to +8.33 fF (shift +1.5)
    def made_up(design, table, centre, offsets, extra_collector_f):
        shift = -1.0 + 0.3 * extra_collector_f * 1e15
        return {case: {"intercept_shift_db": shift + offsets[case]} for case in sizing.CASES}

    monkeypatch.setattr(sizing, "shift_table", made_up)
    offsets = {case: 0.0 for case in sizing.CASES}
    least, greatest = sizing.collector_window(DESIGN, offsets, -30.0, low_f=-5e-15, high_f=10e-15)
    print(f"window {least * 1e15:.3f} to {greatest * 1e15:.3f} fF")
    assert least == pytest.approx(-5e-15 / 3, rel=1e-6)
    assert greatest == pytest.approx(25e-15 / 3, rel=1e-6)

    # one case 0.6 dB higher narrows the top only
    offsets[("slow", -40.0)] = 0.6
    least, greatest = sizing.collector_window(DESIGN, offsets, -30.0, low_f=-5e-15, high_f=10e-15)
    assert least == pytest.approx(-5e-15 / 3, rel=1e-6)
    assert greatest == pytest.approx(19e-15 / 3, rel=1e-6)


def test_offsets_need_every_case():
    transients = {case: 0.0 for case in sizing.CASES[:-1]}
    with pytest.raises(ValueError, match="no transient shift"):
        sizing.offsets_of(DESIGN, transients, -30.0)


def test_transient_shifts_pair_the_runs_and_keep_failures(monkeypatch):
    # a made-up chain: the 6 GHz curve sits 1 dB to the right, except that
    # the slow corner at -40 C fails to converge
    # a made-up chain: the 6 GHz curve sits 1 dB to the right; the slow
    # corner at -40 C fails to converge, and the fast corner at 85 C needs
    # half the step at 1 GHz
    def made_up(params, corner, frequency, levels, temp=None, step_limit_s=netlist.STEP_LIMIT_S):
        if corner == "slow" and temp == -40.0:
            raise spice.SpiceError("ngspice reported an error: no convergence")
        if corner == "fast" and temp == 85.0 and frequency < 3e9 and step_limit_s > 6e-12:
            raise spice.SpiceError("doAnalyses: TRAN:  Timestep too small; time = 1.09e-06")
        move = 1.0 if frequency > 3e9 else 0.0
        return [(level, 0.02 * (level - move + 60.0), 3.0) for level in levels]

    monkeypatch.setattr(netlist, "chain_curve", made_up)
    found = sizing.transient_shifts(DESIGN, -30.0, workers=2)
    print(found)
    assert found[("tt", 27.0)]["intercept_shift_db"] == pytest.approx(1.0)
    assert found[("tt", 27.0)]["step_ps_1ghz"] == pytest.approx(10.0)
    assert found[("fast", 85.0)]["intercept_shift_db"] == pytest.approx(1.0)
    assert found[("fast", 85.0)]["step_ps_1ghz"] == pytest.approx(5.0)
    assert "no convergence" in found[("slow", -40.0)]["error"]
    assert set(found) == set(sizing.CASES)


def test_bias_resistor_is_the_least_that_holds_the_corner():
    aim = sizing.COUPLING_CORNER_AIM_HZ
    corners = sizing.coupling_corners(DESIGN)
    lower = sizing.coupling_corners(replace(DESIGN, r_bias_ohm=DESIGN.r_bias_ohm - 1e3))
    print(f"worst corner {max(corners.values()) / 1e6:.2f} MHz at {DESIGN.r_bias_ohm / 1e3:g} kohm, "
          f"{max(lower.values()) / 1e6:.2f} MHz 1 kohm lower")
    assert max(corners.values()) <= aim < max(lower.values())
    assert max(corners.values()) < sizing.COUPLING_CORNER_LIMIT_HZ


def test_fold_residual_by_hand():
    # 6 taps of 60 uA with n = 4 stand 120 uA on the fold; 0.07% of it into 5 kohm at 20 mV/dB
    model = sizing.Model(DESIGN, "tt", 27.0)
    print(f"standing {model.standing_current() * 1e6:.1f} uA, residual {model.fold_residual_db():.4f} dB")
    assert model.standing_current() == pytest.approx(120e-6)
    assert model.fold_residual_db() == pytest.approx(120e-6 * 0.0007 * 5000 / 0.02)


def test_sizing_command_refuses_unknown_arguments():
    result = subprocess.run([sys.executable, "-m", "pencillayout.logdet.sizing", "--bogus"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    print(result.stderr)
    assert result.returncode == 2
    assert "usage" in result.stderr

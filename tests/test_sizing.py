"""Sizing model against hand calculations and ngspice."""

import math
import os
import shutil
import subprocess
import sys

import pytest

from pencillayout.logdet import netlist, sizing, successive
from pencillayout.measure import conformance

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = [("tt", 27.0), ("slow", -40.0), ("fast", 85.0)]

# the chosen design with its wiring budget on every collector
DESIGN = sizing.CHOSEN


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


@pytest.fixture(scope="module", params=CORNERS, ids=[corner for corner, _ in CORNERS])
def stage_pair(request):
    corner, temperature = request.param
    model = sizing.Model(DESIGN, corner, temperature)
    predicted = model.stage(following=netlist.STAGE_DECK_STAGES - 1)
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


def test_probing_one_collector_fails_the_comparison(tmp_path):
    # apply the deliberate test bug to a copy and run the comparison there
    copy = tmp_path / "project"
    shutil.copytree(os.path.join(ROOT, "pencillayout"), copy / "pencillayout")
    shutil.copy(os.path.join(ROOT, "pencillayout", "logdet", "npn13g2_table.csv"),
                copy / "pencillayout" / "logdet")
    patch = os.path.join(ROOT, "tests", "faults", "probe_one_collector.patch")
    subprocess.run(["patch", "-p1", "-i", patch], cwd=copy, check=True, capture_output=True)
    script = ("import sys\nfrom pencillayout.logdet import netlist, sizing\n"
              "model = sizing.Model(sizing.CHOSEN, 'tt', 27.0)\n"
              "predicted = model.stage(following=netlist.STAGE_DECK_STAGES - 1)\n"
              "simulated = netlist.stage_ac(sizing.netlist_params(sizing.CHOSEN, model), 'tt')\n"
              "share = abs(10 ** ((predicted.gain_1ghz_db - simulated['gain_1ghz_db']) / 20) - 1)\n"
              "print(f'gain differs by {share:.3f}')\nsys.exit(0 if share <= 0.10 else 1)\n")
    result = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True,
                            text=True, timeout=300, env=dict(os.environ, PYTHONPATH=str(copy)))
    print(result.stdout, result.stderr)
    assert "gain differs by" in result.stdout
    assert result.returncode == 1


def test_tap_noise_against_ngspice():
    model = sizing.Model(DESIGN, "tt", 27.0)
    simulated = netlist.chain_noise(sizing.netlist_params(DESIGN, model), "tt")
    for tap in (3, 5):
        predicted = model.tap_noise(tap) * 1e3
        found = simulated[f"tap{tap}_noise_mv"]
        print(f"tap {tap}: model {predicted:.2f} mV rms, ngspice {found:.2f} mV rms")
        assert predicted == pytest.approx(found, rel=0.20)


@pytest.fixture(scope="module")
def shift_runs():
    """The chosen chain at the typical corner, 1 and 6 GHz, over the shift bench's 11 levels."""
    model = sizing.Model(DESIGN, "tt", 27.0)
    predicted = model.predict()
    levels = [predicted["centre_dbm"] - 20 + 4 * index for index in range(11)]
    params = sizing.netlist_params(DESIGN, model)
    curves = []
    for frequency in (1e9, 6e9):
        rows = netlist.chain_curve(params, "tt", frequency, levels)
        curves.append(conformance.make_curve(*zip(*rows)))
    simulated = conformance.pair_figures(*curves)
    print(f"model {predicted}, ngspice {simulated}")
    return predicted, simulated


def test_chain_shift_against_transient(shift_runs):
    predicted, simulated = shift_runs
    print(f"intercept shift: model {predicted['intercept_shift_db']:.3f} dB, "
          f"ngspice {simulated['intercept_shift_db']:.3f} dB")
    assert abs(predicted["intercept_shift_db"] - simulated["intercept_shift_db"]) <= 1.0


def test_shift_offset_is_the_transients(shift_runs):
    # the offset that the corner predictions carry is this run's difference
    predicted, simulated = shift_runs
    difference = simulated["intercept_shift_db"] - predicted["intercept_shift_db"]
    print(f"ngspice less model {difference:.3f} dB, offset in use {sizing.SHIFT_OFFSET_DB:.3f} dB")
    assert difference == pytest.approx(sizing.SHIFT_OFFSET_DB, abs=0.1)


@pytest.mark.xfail(strict=True, reason="the numpy model credits 52 dB where the schematic chain "
                   "gives 46 dB: the chain compresses above -10 dBm, which the model's ideal "
                   "tanh stages and rectifiers leave out")
def test_chain_range_against_transient():
    model = sizing.Model(DESIGN, "tt", 27.0)
    predicted = model.predict()
    rows = netlist.chain_curve(sizing.netlist_params(DESIGN, model), "tt", 1e9,
                               list(successive.SWEEP_DBM))
    simulated = conformance.figures(conformance.make_curve(*zip(*rows)))[0]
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

"""Schematic-level decks of the detector chain"""

import math
import os

import pytest

from pencillayout.logdet import netlist, spice


@pytest.fixture(scope="module")
def typical_stage():
    print("running one loaded stage, AC, at tt")
    figures = netlist.stage_ac(netlist.Params(), "tt")
    print({name: round(value, 3) for name, value in figures.items()})
    return figures


# stage decks at tt
def test_stage_gain_in_broad_window(typical_stage):
    print(f"gain_1ghz_db = {typical_stage['gain_1ghz_db']:.2f} against 9.8 dB in the plan")
    assert 7.0 <= typical_stage["gain_1ghz_db"] <= 13.0


def test_one_collector_reads_about_6_db_low(typical_stage):
    below = typical_stage["gain_1ghz_db"] - typical_stage["single_1ghz_db"]
    print(f"one collector reads {below:.2f} dB below the differential gain")
    assert 5.0 <= below <= 7.0


def test_stage_figures_agree(typical_stage):
    droop = typical_stage["gain_1ghz_db"] - typical_stage["gain_6ghz_db"]
    assert typical_stage["droop_6ghz_db"] == pytest.approx(droop, abs=1e-4)
    assert 6.0 < typical_stage["f3db_ghz"] < 100.0


def test_wiring_lowers_bandwidth(typical_stage):
    print("running the stage with 5 fF on every collector")
    loaded = netlist.stage_ac(netlist.Params(collector_f=5e-15), "tt")
    print(f"f3db_ghz {typical_stage['f3db_ghz']:.2f} -> {loaded['f3db_ghz']:.2f}")
    assert loaded["f3db_ghz"] < typical_stage["f3db_ghz"]
    assert loaded["droop_6ghz_db"] > typical_stage["droop_6ghz_db"]


def test_cell_reads_through_its_coupling(typical_stage):
    # the coupling capacitor and the base form a divider, so the cell reads below the pair
    loss = typical_stage["gain_1ghz_db"] - typical_stage["cell_1ghz_db"]
    print(f"cell {loss:.3f} dB below the pair at 1 GHz, coupling corner {typical_stage['corner_mhz']:.1f} MHz")
    assert 0.0 < loss < 3.0
    assert 10.0 < typical_stage["corner_mhz"] < 300.0


def test_base_capacitance_lowers_the_cell_gain(typical_stage):
    print("running the stage with 10 fF more on every base")
    loaded = netlist.stage_ac(netlist.Params(couple_in_f=10e-15), "tt")
    print(f"cell_1ghz_db {typical_stage['cell_1ghz_db']:.3f} -> {loaded['cell_1ghz_db']:.3f}, "
          f"corner {typical_stage['corner_mhz']:.1f} -> {loaded['corner_mhz']:.1f} MHz")
    assert loaded["cell_1ghz_db"] < typical_stage["cell_1ghz_db"] - 0.3
    assert loaded["corner_mhz"] < typical_stage["corner_mhz"]


def test_coupling_corner_by_hand():
    # With ideal loads, no taps' effect on the base and a large bias resistor
    # beside the base's input resistance, the cell's corner is near
    # 1 / (2 pi R (C_c + C_b)); the hand figure takes C_b from the pair's
    # gain loss, C_c / (C_c + C_b).
    params = netlist.Params(ideal_load=True)
    figures = netlist.stage_ac(params, "tt")
    divider = 10 ** ((figures["cell_1ghz_db"] - figures["gain_1ghz_db"]) / 20)
    capacitance = 1.5e-15 * 11.49 ** 2 + 40e-18 * 4 * 11.49
    total = capacitance / divider
    # the bias resistor beside the base's own input resistance at 200 uA
    # (r_b + r_pi, 131.5 kohm in the npn13G2 table)
    resistance = 1 / (1 / params.r_bias_ohm + 1 / 131.5e3)
    hand = 1 / (2 * math.pi * resistance * total)
    print(f"corner {figures['corner_mhz']:.2f} MHz, by hand {hand / 1e6:.2f} MHz")
    assert figures["corner_mhz"] == pytest.approx(hand / 1e6, rel=0.10)


def test_stage_noise_runs():
    print("running one loaded stage, noise, at tt")
    figures = netlist.stage_noise(netlist.Params(), "tt")
    print(figures)
    assert figures["out_density_nv"] > figures["in_density_nv"] > 0
    assert figures["out_noise_mv"] > 0


def test_chain_noise_grows_along_the_chain():
    print("running the chain, noise at every tap, at tt")
    figures = netlist.chain_noise(netlist.Params(stages=2), "tt")
    print(figures)
    taps = [figures[f"tap{k}_noise_mv"] for k in range(3)]
    assert taps[0] < taps[1] < taps[2]


def test_ideal_load_runs():
    print("running the stage with ideal loads")
    figures = netlist.stage_ac(netlist.Params(ideal_load=True), "tt")
    assert 7.0 <= figures["gain_1ghz_db"] <= 13.0


def test_rppd_length_gives_the_load():
    print("measuring a 600 ohm rppd load at tt")
    length = netlist.load_length_m(600.0)
    deck = ("* rppd load\n"
            "V1 a 0 DC 0.1\n"
            f"XR a 0 0 rppd w=1e-06 l={length:.6g} b=0 m=1\n"
            ".control\nop\nlet ohm = -0.1 / i(v1)\necho \"ohm = $&ohm\"\n.endc\n")
    ohm = spice.run(deck, "tt", expect=["ohm"])["ohm"]
    print(f"ohm = {ohm:.2f}")
    assert ohm == pytest.approx(600.0, abs=1.0)


# curve set-up
def test_amplitude_of_available_power():
    assert netlist.amplitude_v(0.0) == pytest.approx(2 * math.sqrt(0.1), rel=1e-9)
    assert netlist.amplitude_v(-20.0) == pytest.approx(netlist.amplitude_v(0.0) / 10, rel=1e-9)


def test_curve_timing():
    settle, window, step = netlist.curve_timing(netlist.Params(), 1e9)
    assert settle >= 6 * 5000 * 3e-12 * 0.99
    assert window == pytest.approx(10e-9)
    assert step == pytest.approx(settle + window)
    _, slow_window, _ = netlist.curve_timing(netlist.Params(), 0.5e9)
    assert slow_window == pytest.approx(20e-9)


def test_zero_share():
    assert netlist.zero_share_a(netlist.Params(), 6) == pytest.approx(120e-6)


def test_step_never_past_the_limit():
    # 10 ps at 1 GHz (100 steps a period), a fiftieth of the period at 6 GHz
    for frequency, step in ((1e9, 10e-12), (6e9, 1 / 6e9 / 50), (0.5e9, 10e-12)):
        deck, _ = netlist.curve_deck(netlist.Params(stages=1), frequency, [-30.0])
        line = next(line for line in deck.splitlines() if line.startswith("tran "))
        print(f"{frequency / 1e9:g} GHz: {line}")
        assert float(line.split()[-1]) == pytest.approx(step, rel=1e-5)


def test_common_mode_capacitor_can_be_left_out():
    with_cap = netlist.tap(netlist.Params(), 2, "c2a", "c2b")
    without = netlist.tap(netlist.Params(rect_cm_f=0.0), 2, "c2a", "c2b")
    assert any(line.startswith("CM2 m2 0 1e-12") for line in with_cap)
    assert not any(line.startswith("CM2") for line in without)


def test_extra_capacitors_sit_on_their_nodes():
    params = netlist.Params(collector_f=1e-15, collectors_f=2e-15, neutralising_f=3e-15, miller_f=4e-15,
                            base_f=5e-15, bases_f=6e-15, tap_f=7e-15, couple_out_f=8e-15,
                            couple_in_f=9e-15)
    lines = netlist.stage(params, 2) + netlist.tap(params, 2, "c2a", "c2b") + netlist.coupling(
        params, 3, "c2a", "c2b")
    joined = {tuple(line.split()[1:4]) for line in lines if line.startswith("C")}
    expected = {("c2a", "0", "1e-15"), ("c2b", "0", "1e-15"), ("c2a", "c2b", "2e-15"),
                ("c2a", "b2b", "3e-15"), ("c2b", "b2a", "3e-15"), ("c2a", "b2a", "4e-15"),
                ("b2a", "0", "5e-15"), ("b2a", "b2b", "6e-15"), ("c2a", "0", "7e-15"),
                ("c2a", "0", "8e-15"), ("b3a", "0", "9e-15"), ("b3b", "0", "9e-15")}
    print(sorted(joined))
    assert expected <= joined


def test_coupling_is_a_cmim_into_an_rppd():
    lines = netlist.coupling(netlist.Params(couple_side_m=11.494e-6, r_bias_ohm=16e3), 2, "c1a", "c1b")
    print(lines)
    assert "XCC2A c1a b2a cap_cmim w=1.149e-05 l=1.149e-05" in lines
    assert any(line.startswith("XRB2A b2a vb 0 rppd w=5e-07") for line in lines)


def test_nx_units_draw_fewer_devices():
    lines = netlist.stage(netlist.Params(units=3, unit_nx=3), 1)
    print(lines)
    assert "XN1A c1a b1b b1b 0 npn13G2 Nx=3 m=1" in lines


def test_side_by_side_runs_at_once_and_keeps_errors():
    import threading

    # each task waits for the other, so they pass only when both run at once
    meeting = threading.Barrier(2, timeout=10)

    def meet(value):
        meeting.wait()
        return value

    def broken():
        raise spice.SpiceError("no figure")

    results, errors = netlist.side_by_side({"b": lambda: meet(2), "a": lambda: meet(1), "c": broken},
                                           workers=2)
    print(results, errors)
    assert list(results) == ["b", "a"] and results == {"b": 2, "a": 1}
    assert list(errors) == ["c"] and "no figure" in str(errors["c"])


@pytest.mark.parametrize("workers", [0, 1.5, True, "2"])
def test_side_by_side_refuses_bad_workers(workers):
    with pytest.raises(ValueError, match="workers"):
        netlist.side_by_side({}, workers=workers)


def test_curve_rejects_bad_levels():
    with pytest.raises(ValueError, match="no input power"):
        netlist.curve_deck(netlist.Params(), 1e9, [])
    with pytest.raises(ValueError, match="finite"):
        netlist.curve_deck(netlist.Params(), 1e9, [-10.0, float("nan")])
    with pytest.raises(ValueError, match="frequency"):
        netlist.chain(netlist.Params(), freq_hz=0)
    with pytest.raises(ValueError, match="drive"):
        netlist.chain(netlist.Params(), drive="base")


# parameter limits
@pytest.mark.parametrize("changes", [{"stages": 1}, {"units": 0}, {"rect_n": 1}, {"ef_tail_a": 0.0},
                                     {"load_ohm": 71.0}, {"collector_f": 0.0}, {"rect_cm_f": 0.0},
                                     {"units": 4, "unit_nx": 4}, {"bias_width_m": 0.5e-6},
                                     {"r_bias_ohm": 141.0}, {"couple_side_m": 1.14e-6}])
def test_parameters_at_their_limits_pass(changes):
    assert netlist.params_of(changes)


@pytest.mark.parametrize("changes, message", [
    ({"stages": 0}, "stages"), ({"units": -1}, "units"), ({"rect_n": 0}, "rect_n"),
    ({"stages": 2.0}, "stages"), ({"tail_a": 0.0}, "tail_a"), ({"ef_tail_a": -1e-6}, "ef_tail_a"),
    ({"load_ohm": 70.0}, "heads"), ({"v_b": float("nan")}, "v_b"), ({"r_out_ohm": "5k"}, "r_out_ohm"),
    ({"ideal_load": 1}, "ideal_load"), ({"tails": 1}, "unknown"), ({"wiring_f": 5e-15}, "unknown"),
    ({"units": 4, "unit_nx": 5}, "unit_nx"), ({"units": 3, "unit_nx": 2}, "whole number"),
    ({"bias_width_m": 0.49e-6}, "Rppd.a"), ({"r_bias_ohm": 140.0}, "heads"),
    ({"couple_side_m": 1.13e-6}, "Mim.a"), ({"tap_f": -1e-18}, "tap_f"), ({"bases_f": float("inf")}, "bases_f"),
])
def test_parameters_past_their_limits_fail(changes, message):
    with pytest.raises(ValueError, match=message):
        netlist.params_of(changes)


# ngspice runner
def test_unknown_corner_fails():
    with pytest.raises(spice.SpiceError, match="unknown corner"):
        spice.header("typical")


def test_crossing_needs_a_temperature():
    with pytest.raises(spice.SpiceError, match="no temperature"):
        spice.header("fast_hbt")
    lines = spice.header("fast_hbt", -40)
    assert "hbt_bcs" in lines and "res_wcs" in lines and "cap_wcs" in lines and "mos_ff" in lines
    assert ".param vdd=1.5" in lines and ".temp -40" in lines


def test_seed_takes_the_mismatch_sections():
    lines = spice.header("fast", 85, seed=73010001)
    print(lines)
    assert "hbt_bcs_mismatch" in lines and "res_bcs_mismatch" in lines and "mos_ff_mismatch" in lines
    assert ".option seed=73010001" in lines and ".temp 85" in lines
    assert "_mismatch" not in spice.header("fast") and "seed" not in spice.header("fast")


@pytest.mark.parametrize("seed", [0, -3, 2.5, "7", True])
def test_garbled_seed_fails(seed):
    with pytest.raises(spice.SpiceError, match="seed"):
        spice.header("tt", seed=seed)


def test_broken_deck_fails_clearly():
    print("running a deck with an unknown subcircuit")
    deck = "* broken\nV1 a 0 DC 1\nXQ a a 0 0 no_such_device\n.control\nop\necho \"x = 1\"\n.endc\n"
    with pytest.raises(spice.SpiceError, match="ngspice"):
        spice.run(deck, "tt")


def test_failed_measurement_fails_clearly():
    print("running a deck whose measurement falls outside its sweep")
    deck = ("* measurement outside the sweep\nV1 a 0 DC 0 AC 1\nR1 a b 1k\nC1 b 0 1p\n"
            ".control\nac dec 10 1meg 1g\nlet g = db(v(b))\nmeas ac f3 when g=-100 fall=1\n"
            "echo \"f3 = $&f3\"\n.endc\n")
    with pytest.raises(spice.SpiceError, match="error"):
        spice.run(deck, "tt")


def test_silent_deck_fails_clearly():
    deck = "* silent\nV1 a 0 DC 1\nR1 a 0 1k\n.control\nop\n.endc\n"
    with pytest.raises(spice.SpiceError, match="no figure"):
        spice.run(deck, "tt")


def test_missing_figure_fails_clearly():
    deck = "* one figure\nV1 a 0 DC 1\nR1 a 0 1k\n.control\nop\necho \"x = 1\"\n.endc\n"
    with pytest.raises(spice.SpiceError, match="did not print y"):
        spice.run(deck, "tt", expect=["x", "y"])


def test_garbled_figure_fails_clearly():
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.figures_of("gain = 1.2dB\n")
    assert spice.figures_of("gain = 1.25\nnoise  =  3\n") == {"gain": 1.25}


def test_missing_ngspice_fails_clearly(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.run("* any\nR1 a 0 1k\n", "tt")


def test_empty_deck_fails():
    with pytest.raises(spice.SpiceError, match="empty deck"):
        spice.run("  \n", "tt")


def test_ngspice_found():
    assert os.path.exists(os.path.join(spice.NGSPICE, ".spiceinit"))

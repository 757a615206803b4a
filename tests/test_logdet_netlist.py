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
    loaded = netlist.stage_ac(netlist.Params(wiring_f=5e-15), "tt")
    print(f"f3db_ghz {typical_stage['f3db_ghz']:.2f} -> {loaded['f3db_ghz']:.2f}")
    assert loaded["f3db_ghz"] < typical_stage["f3db_ghz"]
    assert loaded["droop_6ghz_db"] > typical_stage["droop_6ghz_db"]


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


def test_curve_rejects_bad_levels():
    with pytest.raises(ValueError, match="no input power"):
        netlist.curve_deck(netlist.Params(), 1e9, [])
    with pytest.raises(ValueError, match="finite"):
        netlist.curve_deck(netlist.Params(), 1e9, [-10.0, float("nan")])
    with pytest.raises(ValueError, match="frequency"):
        netlist.chain(netlist.Params(), freq_hz=0)


# parameter limits
@pytest.mark.parametrize("changes", [{"stages": 1}, {"units": 0}, {"rect_n": 1}, {"ef_tail_a": 0.0},
                                     {"load_ohm": 71.0}, {"wiring_f": 0.0}])
def test_parameters_at_their_limits_pass(changes):
    assert netlist.params_of(changes)


@pytest.mark.parametrize("changes, message", [
    ({"stages": 0}, "stages"), ({"units": -1}, "units"), ({"rect_n": 0}, "rect_n"),
    ({"stages": 2.0}, "stages"), ({"tail_a": 0.0}, "tail_a"), ({"ef_tail_a": -1e-6}, "ef_tail_a"),
    ({"load_ohm": 70.0}, "heads"), ({"v_b": float("nan")}, "v_b"), ({"r_out_ohm": "5k"}, "r_out_ohm"),
    ({"ideal_load": 1}, "ideal_load"), ({"tails": 1}, "unknown"),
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

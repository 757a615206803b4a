"""Successive-detection model."""

import math

import numpy as np
import pytest

from pencillayout.logdet import successive

FIVE_STAGES = dict(stages=5, gain_db=9.8)


def middle(pin, vout):
    """Centre of the span between 10% and 90% of the top of a curve."""
    low = pin[np.argmax(vout > 0.1 * vout.max())]
    high = pin[np.argmax(vout > 0.9 * vout.max())]
    return 0.5 * (low + high)


def intercept(pin, vout):
    slope, offset = np.polyfit(pin, vout, 1)
    return -offset / slope


def test_cell_law_by_hand():
    print("rectifier cell of n = 4 and 60 uA at 27 C against the law worked by hand")
    # VT = 1.380649e-23 * 300.15 / 1.602176634e-19 = 25.8649 mV
    # at v = 2 VT ln 2, e^(v/2VT) = 2 and e^(-v/2VT) = 0.5
    # I = 60 uA * (2 + 0.5) / (2 + 0.5 + 4) = 60 uA * 2.5 / 6.5 = 23.0769 uA
    # less the zero-signal share 60 uA * 2 / 6 = 20 uA leaves 3.0769 uA
    vt = 0.0258649
    current = successive.cell_current(2 * vt * math.log(2), rect_tail_a=60e-6, rect_n=4)
    print(f"  {current * 1e6:.4f} uA, by hand 23.0769 uA, above the share {(current - 20e-6) * 1e6:.4f} uA")
    assert current == pytest.approx(23.0769e-6, rel=1e-5)
    assert successive.cell_current(0.0, rect_tail_a=60e-6, rect_n=4) == pytest.approx(20e-6, rel=1e-12)
    assert successive.cell_current(-2.0, rect_tail_a=60e-6, rect_n=4) == pytest.approx(60e-6, rel=1e-12)


def test_one_stage_by_hand():
    print("VOUT of one 80 dB stage at -40 dBm against a hand calculation")
    # input peak = sqrt(2 * 50 * 1e-7) = 3.1623 mV, u = 3.1623 mV / 51.730 mV = 0.061132
    # input tap, small signal: I_R n u^2 / (2 + n)^2 averaged over a sine, so
    #   60 uA * 4 / 36 * 0.061132^2 / 2 = 12.457 nA
    # stage: 10^4 * 3.1623 mV = 31.6 V drives a square wave of +-L, and with
    #   L = 2 VT ln(2 + sqrt(3)) = 68.126 mV, 2 cosh(u) = (2 + sqrt(3)) + (2 - sqrt(3)) = 4
    #   tap = 60 uA * (4 / 6 - 4 / (4 + 4)) = 10 uA
    # VOUT = 5 kohm * (10 uA + 12.457 nA) = 50.062 mV
    limit = 2 * 0.0258649 * math.log(2 + math.sqrt(3))
    vout = successive.curve(-40.0, stages=1, gain_db=80.0, limit_v=limit)
    print(f"  VOUT {vout * 1e3:.4f} mV, by hand 50.062 mV")
    # The zero crossings of the limited wave are left out by hand, and they
    # cost about 0.13% of the stage tap at this drive.
    assert vout == pytest.approx(50.062e-3, rel=3e-3)


@pytest.mark.parametrize("chain", [dict(stages=16, gain_db=10.0, limit_v=2.0),
                                   dict(stages=10, gain_db=16.0, limit_v=4.0)],
                         ids=["10db", "16db"])
def test_slope_and_ripple_of_ideal_stages(chain):
    print(f"least-squares slope and ripple of {chain} against the analytic figures")
    period = chain["gain_db"]
    pin = np.arange(-260.0, 20.0, 0.1)
    vout = successive.curve(pin, **chain)
    centre = middle(pin, vout)

    # fit four gain periods about the middle
    window = (pin >= centre - 2 * period) & (pin < centre + 2 * period)
    slope, offset = np.polyfit(pin[window], vout[window], 1)
    ripple = np.max(np.abs(vout[window] - slope * pin[window] - offset)) / slope
    expected_slope = successive.analytic_slope(**chain)
    expected_ripple = successive.analytic_ripple(**chain)
    print(f"  slope {slope * 1e3:.4f} mV/dB, analytic {expected_slope * 1e3:.4f} mV/dB")
    print(f"  ripple about the fitted line {ripple:.4f} dB, analytic {expected_ripple:.4f} dB")
    assert slope == pytest.approx(expected_slope, rel=0.02)
    assert abs(ripple - expected_ripple) <= max(0.1 * expected_ripple, 0.05)

    # check one period about the mean line as well
    period_window = (pin >= centre - period / 2) & (pin < centre + period / 2)
    error = vout[period_window] / expected_slope - pin[period_window]
    mean_line_ripple = np.max(np.abs(error - error.mean()))
    print(f"  ripple about the mean line over one period {mean_line_ripple:.4f} dB")
    assert mean_line_ripple == pytest.approx(expected_ripple, rel=0.1)


def test_curves_rise_everywhere():
    pin = np.arange(-90.0, 10.0 + 1e-9, 0.5)
    for name, chain in (("reference", successive.REFERENCE_CHAIN), ("five stages", FIVE_STAGES)):
        print(f"VOUT of the {name} chain rises at every step from -90 to +10 dBm")
        step = np.diff(successive.curve(pin, **chain))
        print(f"  smallest step {step.min() * 1e6:.3f} uV")
        assert np.all(step > 0)


def test_droop_moves_intercept_up():
    print("stage droop raises the intercept and peaking lowers it")
    levels = np.arange(-50.0, -10.0 + 1e-9, 4.0)
    base = intercept(levels, successive.curve(levels, **FIVE_STAGES))
    for droop in (0.3, -0.3):
        first, second = successive.frequency_pair(levels, droop, **FIVE_STAGES)
        assert np.array_equal(first, successive.curve(levels, **FIVE_STAGES))
        shift = intercept(levels, second) - base
        print(f"  droop {droop:+.1f} dB a stage shifts the intercept by {shift:+.3f} dB")
        assert np.sign(shift) == np.sign(droop)
        assert abs(shift) > 0.5


def test_noise_raises_floor_not_top():
    print("input noise of -58 dBm lifts VOUT at -70 dBm and leaves it at +6 dBm")
    noise = float(successive.input_peak_v(-58.0)) / math.sqrt(2)
    pin = np.array([-70.0, 6.0])
    quiet = successive.curve(pin, **FIVE_STAGES)
    noisy = successive.curve(pin, noise_v_rms=noise, **FIVE_STAGES)
    slope = successive.analytic_slope(**FIVE_STAGES)
    print(f"  noise {noise * 1e3:.4f} mV rms")
    print(f"  floor {quiet[0] * 1e3:.2f} mV, with noise {noisy[0] * 1e3:.2f} mV")
    print(f"  top {quiet[1] * 1e3:.4f} mV, with noise {noisy[1] * 1e3:.4f} mV")
    assert noisy[0] - quiet[0] > slope
    assert abs(noisy[1] - quiet[1]) < 0.01 * slope

    # repeat to show the noise is fixed
    assert np.array_equal(noisy, successive.curve(pin, noise_v_rms=noise, **FIVE_STAGES))


def test_reference_curve():
    print("reference curve: three 9.7 dB stages on the standard sweep")
    pin, vout = successive.reference_curve()
    print(f"  {pin.size} points, VOUT {vout[0] * 1e3:.2f} mV to {vout[-1] * 1e3:.2f} mV")
    assert pin.size == 39 and pin[0] == -70.0 and pin[-1] == 6.0
    assert np.all(np.diff(pin) == 2.0)
    assert np.all(np.diff(vout) > 0)
    # 60 uA * 4 / 6 * 5 kohm / 9.7 dB
    assert successive.analytic_slope(**successive.REFERENCE_CHAIN) == pytest.approx(0.2 / 9.7)


GOOD = dict(stages=2, gain_db=10.0)


@pytest.mark.parametrize("change, bad", [
    (dict(stages=1), dict(stages=0)),
    (dict(stages=3), dict(stages=2.5)),
    (dict(stages=1), dict(stages=True)),
    (dict(gain_db=0.01), dict(gain_db=0.0)),
    (dict(gain_db=0.01), dict(gain_db=-3.0)),
    (dict(rect_n=0.01), dict(rect_n=0.0)),
    (dict(rect_n=0.01), dict(rect_n=-4.0)),
    (dict(limit_v=1e-3), dict(limit_v=0.0)),
    (dict(rect_tail_a=1e-9), dict(rect_tail_a=-60e-6)),
    (dict(r_out_ohm=1.0), dict(r_out_ohm=0.0)),
    (dict(temperature_c=-273.0), dict(temperature_c=-273.15)),
    (dict(noise_v_rms=0.0), dict(noise_v_rms=-1e-6)),
    (dict(droop_db=9.99), dict(droop_db=10.0)),
    (dict(gain_db=10.0), dict(gain_db=float("nan"))),
    (dict(floor_v=0.1), dict(floor_v=float("inf"))),
    (dict(rect_n=4.0), dict(rect_n="4")),
], ids=lambda case: ",".join(f"{key}={value}" for key, value in case.items()))
def test_parameter_limits(change, bad):
    print(f"{change} is accepted and {bad} raises ValueError")
    assert np.isfinite(successive.curve(-30.0, **{**GOOD, **change}))
    with pytest.raises(ValueError) as error:
        successive.curve(-30.0, **{**GOOD, **bad})
    print(f"  {error.value}")
    with pytest.raises(ValueError):
        successive.analytic_slope(**{**GOOD, **bad})


@pytest.mark.parametrize("powers", [[-30.0, float("nan")], [float("inf")], [-float("inf"), 0.0],
                                    [], ["-30 dBm"], None],
                         ids=["nan", "inf", "minus-inf", "empty", "text", "none"])
def test_bad_powers(powers):
    print(f"input powers {powers} raise ValueError")
    with pytest.raises(ValueError) as error:
        successive.curve(powers, **GOOD)
    print(f"  {error.value}")


def test_bad_cell_input():
    print("a rectifier input that is not finite raises ValueError")
    with pytest.raises(ValueError):
        successive.cell_current([0.0, float("nan")])
    with pytest.raises(ValueError):
        successive.cell_current(0.1, rect_n=0.0)


def test_droop_given_twice():
    print("frequency_pair refuses a droop_db beside its own 6 GHz droop")
    with pytest.raises(ValueError):
        successive.frequency_pair([-30.0], 0.3, droop_db=0.3, **GOOD)


def test_equal_stage_gains_match_one_gain():
    pin = np.arange(-70.0, 6.0 + 1e-9, 4.0)
    one = successive.curve(pin, stages=5, gain_db=9.8)
    each = successive.curve(pin, stages=5, gain_db=(9.8,) * 5)
    assert np.array_equal(one, each)


@pytest.mark.parametrize("gains", [(12.0, 8.0, 10.0), (8.0, 12.0, 10.0)])
def test_unequal_stage_gains_in_either_order(gains):
    # the first stage's gain moves every later tap, so the order matters; by
    # hand, the small-signal level at the last tap is the sum of the gains
    pin = np.arange(-90.0, -50.0 + 1e-9, 10.0)
    curve = successive.curve(pin, stages=3, gain_db=gains)
    swapped = successive.curve(pin, stages=3, gain_db=gains[::-1])
    print(f"gains {gains}: VOUT {curve * 1e3} mV, reversed {swapped * 1e3} mV")
    assert not np.allclose(curve, swapped)
    levels = successive.tap_levels(-90.0, stages=3, gain_db=gains)
    # far below the knee the tap law is square, so tap 3 over tap 0 is (30 dB of voltage) squared
    assert levels[3] / levels[0] == pytest.approx(10 ** (2 * sum(gains) / 20), rel=0.01)
    with pytest.raises(ValueError, match="differ in gain"):
        successive.analytic_slope(stages=3, gain_db=gains)


@pytest.mark.parametrize("gains, message", [((10.0, 10.0), "2 gains for 3 stages"),
                                            ((10.0, -1.0, 10.0), "positive"),
                                            ((10.0, float("nan"), 10.0), "finite")])
def test_bad_stage_gains(gains, message):
    with pytest.raises(ValueError, match=message):
        successive.curve(-30.0, stages=3, gain_db=gains)

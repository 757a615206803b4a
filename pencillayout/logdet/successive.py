"""Successive-detection model."""

import math
import statistics
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SOURCE_OHM = 50.0

SWEEP_DBM = np.arange(-70.0, 6.0 + 1e-9, 2.0)

# Phase grid over a quarter period, in composite Gauss-Legendre segments that
# shrink geometrically towards the zero crossing. A hard-limited waveform
# crosses zero in a sliver of phase, and a uniform grid would miss it and put
# a false ripple on the curve.
PHASE_SEGMENTS = 40
PHASE_NODES = 10
PHASE_SMALLEST = 1e-9

NOISE_POINTS = 64
POWER_CHUNK = 32

# Three 9.7 dB stages. The limit of 0.25 V is a 0.4 mA tail into 600 ohm
# loads, and a 60 uA rectifier tail with n = 4 into 5 kohm gives 200 mV a tap.
REFERENCE_CHAIN = dict(stages=3, gain_db=9.7, limit_v=0.25, rect_tail_a=60e-6, rect_n=4.0,
                       r_out_ohm=5e3, temperature_c=27.0)


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return float(value)


def _positive(name, value):
    if _number(name, value) <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return float(value)


def thermal_voltage(temperature_c):
    """kT/q in V."""
    if _number("temperature_c", temperature_c) <= -273.15:
        raise ValueError(f"temperature must be above absolute zero, got {temperature_c} C")
    return BOLTZMANN * (temperature_c + 273.15) / CHARGE


def input_peak_v(pin_dbm):
    """Peak sine amplitude in V at the terminated input for a source of pin_dbm.

    The source has 50 ohm and the available power P, so its open-circuit peak
    is sqrt(8 * 50 * P). The on-chip 50 ohm termination halves it, which gives
    sqrt(2 * 50 * P) across the first stage's differential input (the other
    input is AC-grounded). A noise power in dBm has the rms voltage
    input_peak_v(dBm) / sqrt(2) at the same point.
    """
    power = _powers(pin_dbm)
    return np.sqrt(2.0 * SOURCE_OHM * 1e-3 * 10.0 ** (power / 10.0))


@dataclass(frozen=True)
class Chain:
    """A limiting chain with its rectifier taps.

    stages: number of limiting stages N, with N + 1 taps
    gain_db: small-signal differential gain of one stage, A, or a tuple of
        N gains, stage 1 first
    limit_v: differential output peak at full limiting, L
    rect_tail_a: rectifier tail current I_R
    rect_n: size of the rectifier's reference device in unit devices
    r_out_ohm: resistance that the summed tap currents flow into
    temperature_c: sets VT of the rectifiers
    droop_db: gain lost by every stage at the frequency of interest
    noise_v_rms: input-referred noise voltage at the first stage's input
    floor_v: offset added to VOUT

    The chain is memoryless, so only the rms of the noise enters, whatever its
    bandwidth.
    """

    stages: int
    gain_db: float | tuple
    limit_v: float = 0.25
    rect_tail_a: float = 60e-6
    rect_n: float = 4.0
    r_out_ohm: float = 5e3
    temperature_c: float = 27.0
    droop_db: float = 0.0
    noise_v_rms: float = 0.0
    floor_v: float = 0.0

    def __post_init__(self):
        if isinstance(self.stages, bool) or not isinstance(self.stages, (int, np.integer)):
            raise ValueError(f"stages must be a whole number, got {self.stages!r}")
        if self.stages < 1:
            raise ValueError(f"stages must be at least 1, got {self.stages}")
        for name in ("limit_v", "rect_tail_a", "rect_n", "r_out_ohm"):
            _positive(name, getattr(self, name))
        for name in ("droop_db", "noise_v_rms", "floor_v"):
            _number(name, getattr(self, name))
        if self.noise_v_rms < 0:
            raise ValueError(f"noise_v_rms must not be negative, got {self.noise_v_rms}")
        for gain in self.gains_db:
            _positive("gain_db", gain)
            if gain - self.droop_db <= 0:
                raise ValueError(f"a droop of {self.droop_db} dB leaves no gain of {gain} dB")
        thermal_voltage(self.temperature_c)

    @property
    def gains_db(self):
        """Gain of every stage in dB, stage 1 first."""
        if isinstance(self.gain_db, (tuple, list, np.ndarray)):
            if len(self.gain_db) != self.stages:
                raise ValueError(f"gain_db holds {len(self.gain_db)} gains for {self.stages} stages")
            return tuple(self.gain_db)
        return (self.gain_db,) * self.stages

    @property
    def vt(self):
        return thermal_voltage(self.temperature_c)

    @property
    def stage_gain(self):
        """Linear gain of one stage; only for a chain of equal stages."""
        if len(set(self.gains_db)) != 1:
            raise ValueError("the stages differ in gain, so no single stage gain stands for them")
        return 10.0 ** ((self.gains_db[0] - self.droop_db) / 20.0)

    @property
    def stage_gains(self):
        return [10.0 ** ((gain - self.droop_db) / 20.0) for gain in self.gains_db]

    @property
    def tap_swing_a(self):
        """Full-scale tap current, I_R n / (2 + n)."""
        return self.rect_tail_a * self.rect_n / (2.0 + self.rect_n)


def cell_current(v_diff, *, rect_tail_a=60e-6, rect_n=4.0, temperature_c=27.0):
    """Summed collector current in A of the rectifier's two input devices.

    The input bases sit at +v/2 and -v/2 about the base of the reference device
    of n units, and the three emitters share the tail I_R. With a collector
    current of Is * units * exp((VB - VE) / VT) and base current neglected, the
    common emitter factor cancels against the tail:

        I_in = I_R (e^(v/2VT) + e^(-v/2VT)) / (e^(v/2VT) + e^(-v/2VT) + n)
             = I_R 2 cosh(u) / (2 cosh(u) + n),  u = v / 2VT

    which is 2 I_R / (2 + n) at v = 0 and tends to I_R for large |v|.
    """
    tail = _positive("rect_tail_a", rect_tail_a)
    units = _positive("rect_n", rect_n)
    vt = thermal_voltage(temperature_c)
    try:
        voltage = np.asarray(v_diff, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"rectifier input must be numbers: {error}") from None
    if not np.all(np.isfinite(voltage)):
        raise ValueError("rectifier input must be finite")
    return tail - _shortfall(voltage, tail, units, vt)


def tap_levels(pin_dbm, **chain):
    """Tap currents less their zero-signal share in A, shape (powers, stages + 1).

    Column 0 is the input tap and column k the output of stage k. Each stage is
    the memoryless limiter out = L tanh(A in / L), applied to the sampled
    waveform, so the harmonics of a limited stage reach the next stage and its
    tap. The rectifier law of cell_current is averaged over one period, and a
    quarter period suffices because the limiter is odd and the law even.

    Noise is a Gaussian of noise_v_rms added to the input waveform. The average
    over a period becomes an average over phase and noise amplitude jointly.
    The noise is taken as NOISE_POINTS strata of equal probability, each at its
    conditional mean, so the result is repeatable without random draws.
    """
    model = Chain(**chain)
    peaks = input_peak_v(pin_dbm).reshape(-1)
    sines, phase_weights = _phase_grid()

    # take noise strata, or one noiseless point
    if model.noise_v_rms > 0:
        noise = model.noise_v_rms * _noise_strata(NOISE_POINTS)
    else:
        noise = np.zeros(1)
    weights = np.outer(phase_weights, np.full(noise.size, 1.0 / noise.size))

    # pass each waveform down the chain
    gains = model.stage_gains
    levels = np.empty((peaks.size, model.stages + 1))
    for start in range(0, peaks.size, POWER_CHUNK):
        block = slice(start, start + POWER_CHUNK)
        wave = peaks[block, None, None] * sines[None, :, None] + noise[None, None, :]
        for tap in range(model.stages + 1):
            if tap:
                wave = model.limit_v * np.tanh(gains[tap - 1] * wave / model.limit_v)
            shortfall = _shortfall(wave, model.rect_tail_a, model.rect_n, model.vt)
            levels[block, tap] = model.tap_swing_a - np.einsum("pjk,jk->p", shortfall, weights)
    return levels.reshape(np.shape(pin_dbm) + (model.stages + 1,))


def curve(pin_dbm, **chain):
    """VOUT in V for input powers in dBm, R_out times the summed tap levels plus floor_v."""
    model = Chain(**chain)
    return model.r_out_ohm * tap_levels(pin_dbm, **chain).sum(axis=-1) + model.floor_v


def frequency_pair(pin_dbm, droop_6ghz_db, **chain):
    """VOUT at 1 GHz, taken as no droop, and at 6 GHz with every stage down by droop_6ghz_db.

    The model has no frequency of its own, so the 6 GHz curve differs only in
    stage gain. The rounding of limited waveforms at 6 GHz is not modelled.
    """
    if "droop_db" in chain:
        raise ValueError("give the 6 GHz droop as droop_6ghz_db, not droop_db")
    return curve(pin_dbm, **chain), curve(pin_dbm, droop_db=droop_6ghz_db, **chain)


def analytic_slope(**chain):
    """Slope in V/dB of ideal stages, I_R n / (2 + n) * R_out / (gain_db - droop_db)."""
    model = Chain(**chain)
    return model.tap_swing_a * model.r_out_ohm / (20 * math.log10(model.stage_gain))


def analytic_ripple(**chain):
    """Peak log error in dB of the ideal-stage curve about its mean line.

    Ideal stages pass an undistorted sine of gain A until their own tap has
    saturated, so the taps see an endless ladder of amplitudes A^k a. Their sum
    less its mean line is periodic in 20 log10(a) with a period of
    gain_db - droop_db, and its peak error depends only on that period and on
    n. There is no closed form, so the ladder is summed on 400 points over one
    period, with the law averaged over a sine on the phase grid of tap_levels.
    """
    model = Chain(**chain)
    period_db = 20 * math.log10(model.stage_gain)
    level_db = np.linspace(0.0, period_db, 400, endpoint=False)

    # reach 160 dB either side of the knee
    reach = math.ceil(160.0 / period_db)
    rungs = np.arange(-reach, reach + 1)
    amplitude_db = level_db[:, None] + period_db * rungs[None, :]
    sines, weights = _phase_grid()
    peaks = 2.0 * model.vt * 10.0 ** (amplitude_db / 20.0)
    shortfall = _shortfall(peaks[..., None] * sines, model.rect_tail_a, model.rect_n, model.vt)
    levels = model.tap_swing_a - shortfall @ weights

    # Full scale is taken off every rung above the knee so that the ladder
    # converges. This moves the sum by a constant and leaves the ripple.
    levels = levels - np.where(rungs > 0, model.tap_swing_a, 0.0)[None, :]
    error_db = levels.sum(axis=1) * period_db / model.tap_swing_a - level_db
    return float(np.max(np.abs(error_db - error_db.mean())))


def reference_curve():
    """(pin_dbm, vout) of REFERENCE_CHAIN on the standard sweep, -70 to +6 dBm in 2 dB steps."""
    pin = SWEEP_DBM.copy()
    return pin, curve(pin, **REFERENCE_CHAIN)


def _powers(pin_dbm):
    if pin_dbm is None:
        raise ValueError("no input powers given")
    try:
        power = np.asarray(pin_dbm, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"input powers must be numbers: {error}") from None
    if power.size == 0:
        raise ValueError("no input powers given")
    if not np.all(np.isfinite(power)):
        raise ValueError("input powers must be finite")
    return power


def _shortfall(voltage, tail, units, vt):
    # I_R less the input devices' current, I_R n / (2 cosh u + n). u is capped
    # so that cosh cannot overflow.
    u = np.minimum(np.abs(voltage) / (2.0 * vt), 300.0)
    return tail * units / (2.0 * np.cosh(u) + units)


def _phase_grid():
    edges = np.concatenate(([0.0], np.geomspace(PHASE_SMALLEST, math.pi / 2, PHASE_SEGMENTS)))
    nodes, weights = np.polynomial.legendre.leggauss(PHASE_NODES)
    low, high = edges[:-1, None], edges[1:, None]
    phases = (0.5 * (high - low) * nodes + 0.5 * (high + low)).ravel()
    phase_weights = (0.5 * (high - low) * weights).ravel() / (math.pi / 2)
    return np.sin(phases), phase_weights


def _noise_strata(count):
    normal = statistics.NormalDist()
    edges = [normal.inv_cdf(index / count) for index in range(1, count)]
    density = np.array([0.0] + [normal.pdf(edge) for edge in edges] + [0.0])
    return count * (density[:-1] - density[1:])

"""Detector sizing model"""

import csv
import math
import os
from dataclasses import dataclass, field, replace

import numpy as np

from pencillayout.logdet import spice, successive
from pencillayout.measure import conformance

TABLE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "npn13g2_table.csv")

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# rppd sheet resistance by corner (ohm per square) and its temperature
# coefficients, from the kit's rppd model card
RPPD_SHEET = {"tt": 260.0, "wcs": 286.0, "bcs": 234.0}
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6

# npn13G2 base-collector junction at Nx = 1, from the model card: cbco, cjc
# and cjep, the grading pc and mc, and the corner factor on cjc and cjep
UNIT_CBCO = 2.36e-15 * 0.25
UNIT_CJC = 1.53e-15 * 0.25
UNIT_CJEP = 3.56e-15 * 0.25
UNIT_PC = 0.558
UNIT_MC = 0.12
CJC_FACTOR = {"tt": 1.0, "wcs": 1.13, "bcs": 0.87}

# Each rectifier's reference base sits on its tap's common mode through this
# resistor from each tap node
RECT_COMMON_OHM = 50e3

# A replica fold at the same VDS cancels the standing current. What is left
# after a 27 C, 1.5 V trim is taken as the largest move of the mean error of
# mos_mirror_p4 with its output at its input's voltage between the three
# corners of the primitives sign-off (0.25%, 0.30%, 0.23%).
FOLD_RATIO_DRIFT = 0.0007


@dataclass(frozen=True)
class Corner:
    """Process corner of the study: HBT corner, rppd corner, supply."""

    name: str
    hbt: str
    res: str
    vdd: float


def _corners():
    """The corners of the study runner, by the HBT and rppd sections they load."""
    hbt = {"hbt_typ": "tt", "hbt_wcs": "wcs", "hbt_bcs": "bcs"}
    res = {"res_typ": "tt", "res_wcs": "wcs", "res_bcs": "bcs"}
    return {name: Corner(name, hbt[corner.hbt], res[corner.res], corner.vdd)
            for name, corner in spice.CORNERS.items()}


CORNERS = _corners()
TEMPERATURES = (-40.0, 27.0, 85.0)


@dataclass(frozen=True)
class Design:
    """One candidate chain. Currents and resistances are their 27 C, typical values."""

    name: str = "plain"
    stages: int = 5
    tail_a: float = 400e-6
    load_ohm: float = 600.0
    units: int = 3
    ef_tail_a: float = 0.0
    rect_tail_a: float = 60e-6
    rect_n: int = 4
    r_out_ohm: float = 5000.0
    wiring_f: float = 5e-15
    c_couple_f: float = 2e-12
    r_bias_ohm: float = 20e3
    v_b: float = 1.10


@dataclass
class Device:
    """Hybrid-pi parameters of one npn13G2 at its operating point."""

    ic: float
    gm: float
    r_pi: float
    c_pi: float
    c_mu: float
    r_b: float
    c_cs: float


@dataclass
class Table:
    rows: list = field(default_factory=list)

    def device(self, hbt, temp_c, ic):
        """Interpolate the table in log current at one HBT corner and temperature."""
        if ic <= 0:
            raise ValueError(f"collector current must be positive, got {ic}")
        temps = sorted({row["temp_c"] for row in self.rows if row["corner"] == hbt})
        if not temps:
            raise ValueError(f"no rows for HBT corner {hbt}")
        if not temps[0] <= temp_c <= temps[-1]:
            raise ValueError(f"temperature {temp_c} C is outside the table ({temps[0]} to {temps[-1]} C)")

        # interpolate in temperature between the two nearest tables
        values = []
        weights = []
        for index in range(len(temps) - 1):
            low, high = temps[index], temps[index + 1]
            if low <= temp_c <= high:
                share = (temp_c - low) / (high - low)
                values = [self._at(hbt, low, ic), self._at(hbt, high, ic)]
                weights = [1 - share, share]
                break
        mixed = {key: sum(weight * value[key] for weight, value in zip(weights, values))
                 for key in values[0]}
        return Device(ic, mixed["gm"], mixed["r_pi"], mixed["c_pi"], mixed["c_mu"],
                      mixed["r_b"], mixed["c_cs"])

    def _at(self, hbt, temp_c, ic):
        rows = sorted((row for row in self.rows if row["corner"] == hbt and row["temp_c"] == temp_c),
                      key=lambda row: row["ic"])
        currents = np.log([row["ic"] for row in rows])
        if not currents[0] <= math.log(ic) <= currents[-1]:
            raise ValueError(f"collector current {ic * 1e6:.1f} uA is outside the table")
        found = {}
        for key in ("gm", "r_pi", "c_pi", "c_mu", "r_b", "c_cs"):
            found[key] = float(np.interp(math.log(ic), currents, [row[key] for row in rows]))
        return found


def read_table(path=TABLE):
    """The committed npn13G2 characterisation table, in SI units."""
    scale = {"ic_ua": ("ic", 1e-6), "gm_ms": ("gm", 1e-3), "r_pi_kohm": ("r_pi", 1e3),
             "c_pi_ff": ("c_pi", 1e-15), "c_mu_ff": ("c_mu", 1e-15), "r_b_ohm": ("r_b", 1.0),
             "c_cs_ff": ("c_cs", 1e-15)}
    table = Table()
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    for row in csv.DictReader(lines):
        entry = {"corner": row["corner"], "temp_c": float(row["temp_c"])}
        for column, (key, factor) in scale.items():
            entry[key] = float(row[column]) * factor
        table.rows.append(entry)
    if not table.rows:
        raise ValueError(f"{path} holds no rows")
    return table


def sheet_factor(corner, temp_c):
    """rppd resistance against its typical 27 C value."""
    delta = temp_c - 27.0
    return RPPD_SHEET[corner.res] / RPPD_SHEET["tt"] * (1 + RPPD_TC1 * delta + RPPD_TC2 * delta ** 2)


def tail_current(design, corner, temp_c):
    """PTAT tail: delta-VBE over an rppd resistor, so it follows T and falls with the sheet."""
    return design.tail_a * (temp_c + 273.15) / 300.15 / sheet_factor(corner, temp_c)


def unit_capacitance(corner, reverse_v):
    """Base-collector capacitance of one junction unit at a reverse bias."""
    grading = (1 + max(reverse_v, -0.3) / UNIT_PC) ** -UNIT_MC
    return UNIT_CBCO + (UNIT_CJC + UNIT_CJEP) * CJC_FACTOR[corner.hbt] * grading


def stage_nodes(device, load_ohm, c_n, c_collector, load_admittance, omega):
    """Half-circuit gain and input admittance of a neutralised pair, driven at its outer base.

    The collector sees the load, its own C_cs and wiring, the junction units'
    C_cs and the neutralising capacitance, and the next stage through
    `load_admittance`. In differential mode the far end of each neutralising
    capacitor moves opposite to its own side.
    """
    s = 1j * omega
    g_b = 1 / device.r_b
    y_pi = 1 / device.r_pi + s * device.c_pi
    y_mu = s * device.c_mu
    y_n = s * c_n

    # nodal equations of the inner base and the collector, outer base at 1 V
    matrix = np.array([
        [g_b + y_pi + y_mu, -y_mu],
        [device.gm - y_mu, 1 / load_ohm + s * c_collector + y_mu + y_n + load_admittance],
    ])
    drive = np.array([g_b, -y_n])
    base, collector = np.linalg.solve(matrix, drive)
    y_in = (1 - base) * g_b + y_n * (1 + collector)
    return collector, y_in


@dataclass
class StageResult:
    gain_1ghz_db: float
    gain_6ghz_db: float
    droop_6ghz_db: float
    f3db_ghz: float
    tail_a: float
    load_ohm: float
    c_n: float


class Model:
    """Small-signal and large-signal budget of one design at one corner and temperature."""

    def __init__(self, design, corner, temp_c, table=None):
        self.design = design
        self.corner = CORNERS[corner] if isinstance(corner, str) else corner
        self.temp_c = temp_c
        self.table = table or read_table()
        self.tail = tail_current(design, self.corner, temp_c)
        self.load = design.load_ohm * sheet_factor(self.corner, temp_c)
        self.device = self.table.device(self.corner.hbt, temp_c, self.tail / 2)
        # the rectifier tails are zero-TC, so each input device carries its
        # zero-signal share at every corner and temperature
        self.rect_device = self.table.device(self.corner.hbt, temp_c,
                                             design.rect_tail_a / (2 + design.rect_n))
        self.follower_device = None
        if design.ef_tail_a > 0:
            self.follower_device = self.table.device(self.corner.hbt, temp_c,
                                                     design.ef_tail_a * self.tail / design.tail_a)
        # junction units between collector and opposite base
        collector_v = self.corner.vdd - self.tail / 2 * self.load
        self.c_n = design.units * unit_capacitance(self.corner, collector_v - design.v_b)
        self.c_collector = (self.device.c_cs + design.units * self.device.c_cs + design.wiring_f)

    def tap_admittance(self, omega):
        """One rectifier input device seen from its base, with its common-mode resistor."""
        device = self.rect_device
        s = 1j * omega
        inner = 1 / device.r_pi + s * (device.c_pi + device.c_mu)
        return 1 / (device.r_b + 1 / inner) + 1 / RECT_COMMON_OHM

    def input_admittance(self, omega, collector_load):
        _, y_in = stage_nodes(self.device, self.load, self.c_n, self.c_collector,
                              collector_load, omega)
        return y_in

    def coupled(self, y_in, omega):
        """The next stage's input seen through its coupling capacitor and bias resistor."""
        coupling = 1j * omega * self.design.c_couple_f
        return 1 / (1 / y_in + 1 / coupling) + 1 / self.design.r_bias_ohm

    def follower(self, omega, emitter_admittance):
        """Input admittance of an emitter follower and its gain, for the load on its emitter."""
        device = self.follower_device
        s = 1j * omega
        z_pi = 1 / (1 / device.r_pi + s * device.c_pi)
        z_load = 1 / emitter_admittance
        z_in = device.r_b + z_pi + (1 + device.gm * z_pi) * z_load
        gain = (1 + device.gm * z_pi) * z_load / z_in
        return s * device.c_mu + 1 / z_in, gain

    def output_load(self, omega, following):
        """Load on a stage's output node (collector, or follower emitter): its tap and the stages behind it."""
        load = self.tap_admittance(omega)
        for _ in range(following):
            load = self.tap_admittance(omega) + self.coupled(
                self.input_admittance(omega, self.collector_load(omega, load)), omega)
        return load

    def collector_load(self, omega, output_load):
        if self.follower_device is None:
            return output_load
        admittance, _ = self.follower(omega, output_load)
        return admittance

    def loaded_gain(self, omega, following=None):
        """Differential gain of the first stage, loaded as it is in the chain."""
        following = self.design.stages - 1 if following is None else following
        output = self.output_load(omega, following)
        collector, _ = stage_nodes(self.device, self.load, self.c_n, self.c_collector,
                                   self.collector_load(omega, output), omega)
        gain = -collector
        if self.follower_device is not None:
            gain *= self.follower(omega, output)[1]
        return gain

    def stage(self, following=None):
        """Gain at 1 and 6 GHz, droop and -3 dB frequency of a loaded stage."""
        def gain_db(frequency):
            return 20 * math.log10(abs(self.loaded_gain(2 * math.pi * frequency, following)))

        reference = gain_db(100e6)
        frequencies = np.logspace(8, 11, 600)
        gains = np.array([gain_db(frequency) for frequency in frequencies])
        below = np.nonzero(gains < reference - 3)[0]
        if len(below) == 0:
            raise ValueError("the stage gain never falls 3 dB below its 100 MHz value up to 100 GHz")
        index = below[0]
        f3db = float(np.interp(reference - 3, [gains[index], gains[index - 1]],
                               [frequencies[index], frequencies[index - 1]]))
        g1, g6 = gain_db(1e9), gain_db(6e9)
        return StageResult(g1, g6, g1 - g6, f3db / 1e9, self.tail, self.load, self.c_n)

    def input_noise_density(self, source_ohm=25.0):
        """Differential input-referred noise density of one stage in V2/Hz, at low frequency.

        Each side adds the thermal noise of r_b, collector shot noise over gm
        squared, the load's thermal noise over gm squared and base shot noise
        through r_b and the source resistance of that side.
        """
        device = self.device
        kt = BOLTZMANN * (self.temp_c + 273.15)
        ic = self.tail / 2
        ib = ic / (device.gm * device.r_pi)
        side = (4 * kt * device.r_b + 2 * CHARGE * ic / device.gm ** 2
                + 4 * kt / (self.load * device.gm ** 2)
                + 2 * CHARGE * ib * (device.r_b + source_ohm) ** 2)
        return 2 * side

    def chain_input_noise(self, stages=None, source_ohm=25.0):
        """Input-referred density of the source and termination and of the first `stages` stages, in V2/Hz."""
        stages = self.design.stages if stages is None else stages
        kt = BOLTZMANN * (self.temp_c + 273.15)
        gain = abs(self.loaded_gain(2 * math.pi * 1e9)) ** 2
        density = 4 * kt * source_ohm
        stage = self.input_noise_density(source_ohm)
        for index in range(stages):
            density += stage / gain ** index
        return density

    def tap_noise(self, tap, low_hz=10e6, high_hz=20e9, points=400):
        """Integrated rms noise at a tap, from the noise of everything ahead of it through the loaded stages."""
        density = self.chain_input_noise(tap)
        frequencies = np.logspace(math.log10(low_hz), math.log10(high_hz), points)
        gains = np.array([abs(self.loaded_gain(2 * math.pi * frequency)) ** (2 * tap)
                          for frequency in frequencies])
        return math.sqrt(float(np.trapezoid(density * gains, frequencies)))

    def input_noise_rms(self, low_hz=10e6, high_hz=20e9):
        """Input-referred rms noise at RFIN over the band of the chain."""
        return self.tap_noise(self.design.stages, low_hz, high_hz) / abs(
            self.loaded_gain(2 * math.pi * 1e9)) ** self.design.stages

    def supply_current(self, reference_a=200e-6, fold_a=None):
        """Stage, follower and rectifier tails, references and the fold's standing current."""
        design = self.design
        tails = design.stages * self.tail
        followers = 2 * design.stages * design.ef_tail_a * self.tail / design.tail_a
        rectifiers = (design.stages + 1) * design.rect_tail_a
        fold = self.standing_current() if fold_a is None else fold_a
        return tails + followers + rectifiers + reference_a + fold

    def standing_current(self):
        """Zero-signal share of every tap, which the summing node carries and cancels."""
        design = self.design
        return (design.stages + 1) * design.rect_tail_a * 2 / (2 + design.rect_n)

    def tap_swing(self):
        """Tap current from zero input to full limiting."""
        design = self.design
        return design.rect_tail_a * design.rect_n / (2 + design.rect_n)

    def output_span(self, mirror_saturation_v=0.2):
        """VOUT floor with the chain's noise, top at the sweep's end, and the summing mirror's ceiling."""
        found = self.predict(noise=True)
        return found["vout_floor_v"], found["vout_top_v"], self.corner.vdd - mirror_saturation_v

    def fold_residual_db(self, slope_v_per_db=20e-3):
        """Error at VOUT, in dB, that the fold's standing current leaves after the replica and the trim."""
        return self.standing_current() * FOLD_RATIO_DRIFT * self.design.r_out_ohm / slope_v_per_db

    def chain(self, noise=False):
        """Parameters of the numpy successive-detection model for this design and corner."""
        design = self.design
        return dict(stages=design.stages, gain_db=self.stage().gain_1ghz_db,
                    limit_v=self.tail * self.load, rect_tail_a=design.rect_tail_a,
                    rect_n=float(design.rect_n), r_out_ohm=design.r_out_ohm,
                    temperature_c=self.temp_c,
                    noise_v_rms=self.input_noise_rms() if noise else 0.0)

    def predict(self, noise=False, reference_centre_dbm=None):
        """Range, slope and intercept at 1 GHz, and the 6 GHz shift, through the numpy model.

        The shift is fitted over 11 levels 4 dB apart centred on the 1 GHz
        range, or on `reference_centre_dbm` (the typical corner's centre, as
        the shift bench uses it).
        """
        result = self.stage()
        chain = self.chain(noise)
        sweep = successive.SWEEP_DBM
        low_curve = conformance.make_curve(sweep, successive.curve(sweep, **chain))
        run = conformance.conformance_range(low_curve)
        centre = (low_curve.pin_dbm[run.first] + low_curve.pin_dbm[run.last]) / 2
        if reference_centre_dbm is not None:
            centre = reference_centre_dbm
        levels = centre + np.arange(-20.0, 20.0 + 1e-9, 4.0)
        one, six = successive.frequency_pair(levels, result.droop_6ghz_db, **chain)
        pair = conformance.pair_figures(conformance.make_curve(levels, one),
                                        conformance.make_curve(levels, six))
        return {"gain_1ghz_db": result.gain_1ghz_db, "droop_6ghz_db": result.droop_6ghz_db,
                "f3db_ghz": result.f3db_ghz, "range_1ghz_db": run.span_db,
                "slope_mv_per_db": 1e3 * run.line.slope_v_per_db,
                "intercept_dbm": run.line.intercept_dbm, "centre_dbm": centre,
                "vout_floor_v": low_curve.vout_v[0], "vout_top_v": low_curve.vout_v[-1], **pair}


# Five plain neutralised stages, 450 uA and 550 ohm at 27 C, three junction
# units a side (hbt_pair_cn_x1), with 5 fF of wiring budgeted on every collector
CHOSEN = Design(name="plain", tail_a=450e-6, load_ohm=550.0, units=3, wiring_f=5e-15)


def netlist_params(design, model):
    """The study netlist of a design at the model's corner: its tail scaled as the PTAT core would."""
    from pencillayout.logdet import netlist

    return netlist.Params(stages=design.stages, tail_a=model.tail, load_ohm=design.load_ohm,
                          units=design.units, ef_tail_a=design.ef_tail_a * model.tail / design.tail_a,
                          rect_tail_a=design.rect_tail_a, rect_n=design.rect_n,
                          r_out_ohm=design.r_out_ohm, c_couple_f=design.c_couple_f,
                          r_bias_ohm=design.r_bias_ohm, v_b=design.v_b, wiring_f=design.wiring_f)


# the shift row's limit, and the margin the plan asks of it at every corner
SHIFT_LIMIT_DB = 2.0
SHIFT_MARGIN_DB = 0.5

# The numpy model changes only the stage gain at 6 GHz, so it leaves out the
# rounding of the limited waveforms. A schematic-level transient of CHOSEN at
# the typical corner gave a shift of -0.325 dB against the model's +0.387 dB,
# and the predictions at the other corners carry that difference.
SHIFT_OFFSET_DB = -0.712
CASES = [(corner, temperature) for corner in ("tt", "slow", "fast") for temperature in TEMPERATURES]
CASES += [(corner, temperature) for corner in ("fast_hbt", "slow_hbt") for temperature in (-40.0, 85.0)]


def shift_table(design, table=None, offset_db=0.0):
    """Predicted intercept shift at every corner, temperature and crossing.

    The shift is fitted over the typical corner's window, as the shift bench
    does, and `offset_db` adds what the model leaves out (see the study).
    """
    table = table or read_table()
    centre = Model(design, "tt", 27.0, table).predict()["centre_dbm"]
    found = {}
    for corner, temperature in CASES:
        model = Model(design, corner, temperature, table)
        found[(corner, temperature)] = model.predict(reference_centre_dbm=centre)
        found[(corner, temperature)]["intercept_shift_db"] += offset_db
    return found


def worst_margin(shifts):
    """Least distance of any predicted shift from the 2 dB limit, and where."""
    where = max(shifts, key=lambda key: abs(shifts[key]["intercept_shift_db"]))
    return SHIFT_LIMIT_DB - abs(shifts[where]["intercept_shift_db"]), where


def wiring_allowance(design, table=None, offset_db=0.0, keep_db=0.0, step_f=0.25e-15, most_f=10e-15):
    """Collector capacitance that may be added to, and taken from, the design's own.

    Each is the largest change on a step grid that keeps `keep_db` of margin
    on the shift row at every corner, temperature and crossing.
    """
    table = table or read_table()
    found = []
    for sign in (1, -1):
        change = 0.0
        while change + step_f <= most_f:
            wiring = design.wiring_f + sign * (change + step_f)
            if wiring < 0:
                break
            margin, _ = worst_margin(shift_table(replace(design, wiring_f=wiring), table, offset_db))
            if margin < keep_db:
                break
            change += step_f
        found.append(change)
    return tuple(found)


TABLE_OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "sizing_table.txt")


def load_geometry(load_ohm):
    """rppd strip of the stage load: width and length in nm, by the study netlist's formula."""
    from pencillayout.logdet import netlist

    length_nm = netlist.load_length_m(load_ohm) * 1e9
    return int(round(netlist.LOAD_WIDTH_M * 1e9)), int(round(length_nm / 10)) * 10


def sizing_lines(design=None, offset_db=None, table=None):
    """The sizing table of a design, as name = value lines."""
    design = design or CHOSEN
    offset_db = SHIFT_OFFSET_DB if offset_db is None else offset_db
    table = table or read_table()
    typical = Model(design, "tt", 27.0, table)
    width, length = load_geometry(design.load_ohm)
    lines = [f"stages = {design.stages}",
             f"stage_tail_ua = {design.tail_a * 1e6:.1f}",
             f"stage_load_ohm = {design.load_ohm:.1f}",
             f"stage_load_rppd_w_nm = {width}",
             f"stage_load_rppd_l_nm = {length}",
             f"neutralising_units = {design.units}",
             f"neutralising_ff = {typical.c_n * 1e15:.3f}",
             f"follower_tail_ua = {design.ef_tail_a * 1e6:.1f}",
             f"rectifier_tail_ua = {design.rect_tail_a * 1e6:.1f}",
             f"rectifier_reference_units = {design.rect_n}",
             f"output_ohm = {design.r_out_ohm:.1f}",
             f"coupling_pf = {design.c_couple_f * 1e12:.3f}",
             f"bias_kohm = {design.r_bias_ohm / 1e3:.3f}",
             f"base_bias_v = {design.v_b:.3f}",
             f"wiring_budget_ff = {design.wiring_f * 1e15:.2f}"]
    shifts = shift_table(design, table, offset_db)
    margin, where = worst_margin(shifts)
    for (corner, temperature), found in shifts.items():
        key = f"{corner}_{int(temperature)}c".replace("-", "m")
        lines.append(f"gain_1ghz_db_{key} = {found['gain_1ghz_db']:.3f}")
        lines.append(f"droop_6ghz_db_{key} = {found['droop_6ghz_db']:.3f}")
        lines.append(f"intercept_shift_db_{key} = {found['intercept_shift_db']:.3f}")
    lines.append(f"shift_margin_db = {margin:.3f}")
    lines.append(f"shift_margin_at = {where[0]} {where[1]:g} C")

    # noise, span, current and the summing node
    for tap in range(design.stages + 1):
        lines.append(f"tap{tap}_noise_mv_tt = {typical.tap_noise(tap) * 1e3:.3f}")
    noise = typical.input_noise_rms()
    lines.append(f"input_noise_floor_dbm_tt = {10 * math.log10(noise ** 2 / 50 / 1e-3):.2f}")
    slow = Model(design, "slow", -40.0, table)
    floor, top, ceiling = slow.output_span()
    lines += [f"vout_floor_v_slow_m40c = {floor:.3f}", f"vout_top_v_slow_m40c = {top:.3f}",
              f"vout_ceiling_v_slow = {ceiling:.3f}",
              f"fold_standing_ua = {typical.standing_current() * 1e6:.1f}",
              f"fold_residual_db = {typical.fold_residual_db():.3f}",
              f"supply_ma_tt_27c = {typical.supply_current() * 1e3:.3f}",
              f"supply_ma_fast_85c = {Model(design, 'fast', 85.0, table).supply_current() * 1e3:.3f}"]
    slopes = [found["slope_mv_per_db"] for found in shifts.values()]
    lines += [f"slope_mv_per_db_least = {min(slopes):.2f}",
              f"slope_mv_per_db_greatest = {max(slopes):.2f}"]
    return lines


def write_table(path=TABLE_OUT, design=None):
    lines = sizing_lines(design)
    with open(path, "w") as handle:
        handle.write("# Written by python3 -m pencillayout.logdet.sizing from the npn13G2 table. "
                     "Do not edit, run it again.\n")
        handle.write("\n".join(lines) + "\n")
    print(f"sizing: wrote {len(lines)} lines to {path}")


def main(argv=None):
    import sys

    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--table"]):
        print("usage: python3 -m pencillayout.logdet.sizing [--table]", file=sys.stderr)
        return 2
    if argv:
        write_table()
        return 0
    for line in sizing_lines():
        print(line)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

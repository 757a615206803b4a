"""Detector sizing model"""

import csv
import math
import os
import time
from dataclasses import dataclass, field, fields, replace

import numpy as np

from pencillayout.logdet import netlist, spice, successive
from pencillayout.measure import conformance

TABLE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "npn13g2_table.csv")

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# rppd sheet resistance by corner (ohm per square) and its temperature
# coefficients, from the kit's rppd model card
RPPD_SHEET = {"tt": 260.0, "wcs": 286.0, "bcs": 234.0}
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6

# rppd capacitance to the substrate, which the kit's card puts half on each
# terminal: area and edge terms (cax, cpx) over the body and one head length
RPPD_AREA_F_UM2 = 90e-18
RPPD_EDGE_F_UM = 25e-18
RPPD_HEAD_UM = 0.86

# npn13G2 base-collector junction at Nx = 1, from the model card: cbco, cjc
# and cjep, the grading pc and mc, and the corner factor on cjc and cjep.
# All three scale as Nx, and the collector-substrate cjcp as Nx^0.8.
UNIT_CBCO = 2.36e-15 * 0.25
UNIT_CJC = 1.53e-15 * 0.25
UNIT_CJEP = 3.56e-15 * 0.25
UNIT_PC = 0.558
UNIT_MC = 0.12
CJC_FACTOR = {"tt": 1.0, "wcs": 1.13, "bcs": 0.87}
CJCP_EXPONENT = 0.8

# cap_cmim from the kit's capacitors card: area and edge capacitance, and the
# corner factor on the area term (cap_carea)
CMIM_AREA_F_UM2 = 1.5e-15
CMIM_EDGE_F_UM = 40e-18
CMIM_FACTOR = {"tt": 1.0, "wcs": 1.1, "bcs": 0.9}

# cap_cmim's bottom plate is Metal5, 0.6 um past the MIM on every side (Mim.c)
MIM_PLATE_MARGIN_UM = 0.6

# Each rectifier's reference base sits on its tap's common mode through this
# resistor from each tap node
RECT_COMMON_OHM = 50e3

# A replica fold at the same VDS cancels the standing current. What is left
# after a 27 C, 1.5 V trim is taken as the largest move of the mean error of
# mos_mirror_p4 with its output at its input's voltage between the three
# corners of the primitives sign-off (0.25%, 0.30%, 0.23%).
FOLD_RATIO_DRIFT = 0.0007

# source resistance of the terminated input, 50 ohm on either side
SOURCE_OHM = 25.0

COUPLING_CORNER_LIMIT_HZ = 100e6


@dataclass(frozen=True)
class Corner:
    """Process corner of the study: HBT, rppd and cap_cmim corners, supply."""

    name: str
    hbt: str
    res: str
    cap: str
    vdd: float


def _corners():
    """The corners of the study runner, by the HBT, rppd and cap_cmim sections they load."""
    hbt = {"hbt_typ": "tt", "hbt_wcs": "wcs", "hbt_bcs": "bcs"}
    res = {"res_typ": "tt", "res_wcs": "wcs", "res_bcs": "bcs"}
    cap = {"cap_typ": "tt", "cap_wcs": "wcs", "cap_bcs": "bcs"}
    return {name: Corner(name, hbt[corner.hbt], res[corner.res], cap[corner.cap], corner.vdd)
            for name, corner in spice.CORNERS.items()}


CORNERS = _corners()
TEMPERATURES = (-40.0, 27.0, 85.0)
CASES = [(corner, temperature) for corner in ("tt", "slow", "fast") for temperature in TEMPERATURES]
CASES += [(corner, temperature) for corner in ("fast_hbt", "slow_hbt") for temperature in (-40.0, 85.0)]


@dataclass(frozen=True)
class Parasitics:
    """Capacitance in F that the layout adds to one side of a stage.

    The pair figures are the wiring capacitors of hbt_pair_cn_x1 as Magic
    extracts it (signoff extract signoff/primitives.toml hbt_pair_cn_x1, on
    commit e65372f), by the nets they join. The others are estimates until
    the stage cell is extracted. Set them with with_parasitics().
    """

    # collector: to SUB and E (2.772 + 0.210 fF), to the other collector,
    # to the opposite base (beyond the junction units) and to its own base
    pair_collector_f: float = 2.982e-15
    pair_collectors_f: float = 2.281e-15
    pair_neutralising_f: float = 0.710e-15
    pair_miller_f: float = 0.090e-15
    # base: to SUB and E (3.301 + 0.586 fF), and to the other base
    pair_base_f: float = 3.887e-15
    pair_bases_f: float = 2.596e-15
    # estimates: about 6 um of 0.5 um Metal2 each (79 aF/um by Magic's rules)
    load_wiring_f: float = 0.5e-15
    tap_wiring_f: float = 0.5e-15
    next_input_wiring_f: float = 0.5e-15
    base_wiring_f: float = 0.5e-15
    # cap_cmim's model has no substrate term. Magic's extraction rules for
    # the kit give its Metal5 bottom plate these to the substrate. The
    # TopMetal1 top plate lies over the bottom plate, so only its lead does.
    plate_area_f_um2: float = 7.136e-18
    plate_edge_f_um: float = 27.527e-18
    # estimates: a 4 um Metal5 lead on the bottom plate and a 4 um, 1.64 um
    # TopMetal1 lead on the top plate
    bottom_lead_f: float = 0.3e-15
    top_lead_f: float = 0.4e-15


@dataclass(frozen=True)
class Design:
    """One candidate chain. Currents and resistances are their 27 C, typical values.

    units is the neutralising capacitance in Nx = 1 units, drawn as
    units / unit_nx npn13G2 devices of unit_nx emitters each. bottom_plate
    says which node the coupling capacitor's Metal5 plate sits on.
    """

    name: str = "plain"
    stages: int = 5
    tail_a: float = 400e-6
    load_ohm: float = 600.0
    units: int = 3
    unit_nx: int = 1
    ef_tail_a: float = 0.0
    rect_tail_a: float = 60e-6
    rect_n: int = 4
    rect_cm_f: float = 1e-12
    r_out_ohm: float = 5000.0
    c_couple_f: float = 0.2e-12
    r_bias_ohm: float = 16e3
    bias_width_m: float = 0.5e-6
    bottom_plate: str = "base"
    v_b: float = 1.10
    parasitics: Parasitics = Parasitics()

    def __post_init__(self):
        if self.bottom_plate not in ("base", "collector"):
            raise ValueError(f"bottom_plate must be 'base' or 'collector', got {self.bottom_plate!r}")
        if self.unit_nx not in (1, 2, 3, 4) or self.units % self.unit_nx:
            raise ValueError(f"units ({self.units}) must be whole npn13G2 devices of 1 to 4 "
                             f"emitters, got unit_nx {self.unit_nx!r}")
        if not self.c_couple_f > 0 or not self.r_bias_ohm > 0:
            raise ValueError("the coupling capacitor and bias resistor must be positive")


def with_parasitics(design, **values):
    """The design with some of its parasitic capacitances set, by name."""
    known = {item.name for item in fields(Parasitics)}
    unknown = sorted(set(values) - known)
    if unknown:
        raise ValueError(f"unknown parasitic(s): {', '.join(unknown)}; known: {', '.join(sorted(known))}")
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value < 0:
            raise ValueError(f"{name} must be a capacitance of zero or more, got {value!r}")
    return replace(design, parasitics=replace(design.parasitics, **values))


def cmim_side_um(capacitance_f):
    """Side of a square cap_cmim of this typical capacitance, on the PCell's 10 nm grid."""
    area, edge = CMIM_AREA_F_UM2, 4 * CMIM_EDGE_F_UM
    side = (-edge + math.sqrt(edge ** 2 + 4 * area * capacitance_f)) / (2 * area)
    return round(side * 100) / 100


def cmim_capacitance(side_um, cap_corner="tt"):
    """Capacitance of a square cap_cmim at a cap_cmim corner, by the kit's card."""
    return CMIM_AREA_F_UM2 * CMIM_FACTOR[cap_corner] * side_um ** 2 + CMIM_EDGE_F_UM * 4 * side_um


def plate_capacitance(side_um, parasitics=Parasitics()):
    """Capacitance to the substrate of the bottom and top plates of a square cap_cmim, leads included."""
    plate = side_um + 2 * MIM_PLATE_MARGIN_UM
    bottom = parasitics.plate_area_f_um2 * plate ** 2 + parasitics.plate_edge_f_um * 4 * plate
    return bottom + parasitics.bottom_lead_f, parasitics.top_lead_f


def rppd_end_capacitance(width_m, length_m):
    """Substrate capacitance that the kit's rppd card puts on each terminal (b = 0)."""
    width, length = width_m * 1e6, length_m * 1e6
    area = 0.5 * (length + RPPD_HEAD_UM) * width
    edge = length + RPPD_HEAD_UM + width
    return RPPD_AREA_F_UM2 * area + RPPD_EDGE_F_UM * edge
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




def stage_nodes(device, load_ohm, c_n, c_collector, load_admittance, omega, c_miller=0.0):
    """Half-circuit gain and input admittance of a neutralised pair, driven at its outer base.

    The collector sees the load, its own C_cs and wiring, the junction units'
    C_cs and the neutralising capacitance, and the next stage through
    `load_admittance`. In differential mode the far end of each neutralising
    capacitor moves opposite to its own side. c_miller joins the collector to
    its own outer base.
    """
    s = 1j * omega
    g_b = 1 / device.r_b
    y_pi = 1 / device.r_pi + s * device.c_pi
    y_mu = s * device.c_mu
    y_n = s * c_n
    y_m = s * c_miller

    # nodal equations of the inner base and the collector, outer base at 1 V
    matrix = np.array([
        [g_b + y_pi + y_mu, -y_mu],
        [device.gm - y_mu, 1 / load_ohm + s * c_collector + y_mu + y_n + y_m + load_admittance],
    ])
    drive = np.array([g_b, -y_n + y_m])
    base, collector = np.linalg.solve(matrix, drive)
    y_in = (1 - base) * g_b + y_n * (1 + collector) + y_m * (1 - collector)
    return collector, y_in


@dataclass
class StageResult:
    gain_1ghz_db: float
    gain_6ghz_db: float
    droop_6ghz_db: float
    f3db_ghz: float
    cell_1ghz_db: float
    cell_6ghz_db: float
    cell_droop_6ghz_db: float
    corner_mhz: float
    tail_a: float
    load_ohm: float
    c_n: float


@dataclass
class Response:
    """Small-signal transfer of a chain at one frequency, stage 1 first.

    pairs: base to output node of each stage. dividers: driving node to base,
    through the coupling capacitor. bases: admittance on each base apart from
    its coupling capacitor. source: terminated input to base 1.
    """

    pairs: list
    dividers: list
    bases: list
    source: complex


class Model:
    """Small-signal and large-signal budget of one design at one corner and temperature.

    extra_collector_f adds capacitance to ground on every collector, for
    sweeps of the collector budget.
    """

    def __init__(self, design, corner, temp_c, table=None, extra_collector_f=0.0):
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
        parasitics = design.parasitics

        # junction units between collector and opposite base
        collector_v = self.corner.vdd - self.tail / 2 * self.load
        self.c_n = (design.units * unit_capacitance(self.corner, collector_v - design.v_b)
                    + parasitics.pair_neutralising_f)
        self.c_miller = parasitics.pair_miller_f
        devices = design.units // design.unit_nx
        self.c_units_cs = devices * self.device.c_cs * design.unit_nx ** CJCP_EXPONENT

        # every other capacitance on a collector and on a base, in differential mode
        self.c_load = rppd_end_capacitance(netlist.LOAD_WIDTH_M, netlist.load_length_m(design.load_ohm))
        self.c_collector = (self.device.c_cs + self.c_units_cs + self.c_load
                            + collector_parts(design) + extra_collector_f)
        self.c_base = parasitics.pair_base_f + 2 * parasitics.pair_bases_f

        # coupling network
        side = cmim_side_um(design.c_couple_f)
        self.c_couple = cmim_capacitance(side, self.corner.cap)
        self.c_couple_out, self.c_couple_in = coupling_parts(design)
        self.c_bias = rppd_end_capacitance(design.bias_width_m,
                                           netlist.load_length_m(design.r_bias_ohm, design.bias_width_m))
        self.r_bias = design.r_bias_ohm * sheet_factor(self.corner, temp_c)

    def tap_admittance(self, omega):
        """One rectifier input device seen from its base, with its common-mode resistor."""
        device = self.rect_device
        s = 1j * omega
        inner = 1 / device.r_pi + s * (device.c_pi + device.c_mu)
        return 1 / (device.r_b + 1 / inner) + 1 / RECT_COMMON_OHM

    def tap_load(self, omega):
        return self.tap_admittance(omega) + 1j * omega * self.design.parasitics.tap_wiring_f

    def follower(self, omega, emitter_admittance):
        """Input admittance of an emitter follower and its gain, for the load on its emitter."""
        device = self.follower_device
        s = 1j * omega
        z_pi = 1 / (1 / device.r_pi + s * device.c_pi)
        z_load = 1 / emitter_admittance
        z_in = device.r_b + z_pi + (1 + device.gm * z_pi) * z_load
        gain = (1 + device.gm * z_pi) * z_load / z_in
        return s * device.c_mu + 1 / z_in, gain

    def collector_load(self, omega, output_load):
        if self.follower_device is None:
            return output_load
        admittance, _ = self.follower(omega, output_load)
        return admittance

    def response(self, omega, stages, input_tap=True):
        """Transfer of a chain of `stages` stages, from the last stage back to the input.

        The last stage carries only its tap. Every other output carries its
        tap and the next stage's coupling network. With input_tap, tap 0 sits
        on base 1, as in the chain; without it base 1 is as a bench that
        drives the stage cell leaves it.
        """
        s = 1j * omega
        y_couple = s * self.c_couple
        pairs, dividers, bases = [], [], []
        output = self.tap_load(omega)
        for index in reversed(range(stages)):
            collector, y_in = stage_nodes(self.device, self.load, self.c_n, self.c_collector,
                                          self.collector_load(omega, output), omega, self.c_miller)
            gain = -collector
            if self.follower_device is not None:
                gain *= self.follower(omega, output)[1]
            y_base = y_in + s * (self.c_base + self.c_couple_in + self.c_bias) + 1 / self.r_bias
            if index == 0 and input_tap:
                y_base += self.tap_load(omega)
            pairs.insert(0, gain)
            bases.insert(0, y_base)
            dividers.insert(0, y_couple / (y_couple + y_base))

            # the load this stage's input puts on the stage before it
            network = s * self.c_couple_out + 1 / (1 / y_couple + 1 / y_base)
            output = self.tap_load(omega) + network

        # the 25 ohm source drops a little across the input network
        source = dividers[0] / (1 + SOURCE_OHM * network)
        return Response(pairs, dividers, bases, source)

    def stage(self, following=None):
        """Gain at 1 and 6 GHz, droop, -3 dB frequency and coupling corner of a loaded stage.

        The pair's figures are from its bases, the cell's from its coupling
        capacitors' inputs. The stage is loaded by `following` stages, each
        with its tap.
        """
        following = self.design.stages - 1 if following is None else following

        def transfer(frequency):
            response = self.response(2 * math.pi * frequency, following + 1, input_tap=False)
            return response.pairs[0], response.pairs[0] * response.dividers[0]

        def db(value):
            return 20 * math.log10(abs(value))

        # pair bandwidth against its 100 MHz gain
        reference = db(transfer(100e6)[0])
        frequencies = np.logspace(8, 11, 600)
        gains = np.array([db(transfer(frequency)[0]) for frequency in frequencies])
        below = np.nonzero(gains < reference - 3)[0]
        if len(below) == 0:
            raise ValueError("the stage gain never falls 3 dB below its 100 MHz value up to 100 GHz")
        index = below[0]
        f3db = float(np.interp(reference - 3, [gains[index], gains[index - 1]],
                               [frequencies[index], frequencies[index - 1]]))

        # coupling corner against the cell's 1 GHz gain
        pair_1, cell_1 = (db(value) for value in transfer(1e9))
        pair_6, cell_6 = (db(value) for value in transfer(6e9))
        corner = self.coupling_corner(lambda frequency: db(transfer(frequency)[1]), cell_1)
        return StageResult(pair_1, pair_6, pair_1 - pair_6, f3db / 1e9, cell_1, cell_6,
                           cell_1 - cell_6, corner / 1e6, self.tail, self.load, self.c_n)

    @staticmethod
    def coupling_corner(gain_db, reference_db):
        """Lowest frequency from 100 kHz at which a gain comes within 3 dB of its 1 GHz value."""
        frequencies = np.logspace(5, 9, 400)
        gains = np.array([gain_db(frequency) for frequency in frequencies])
        above = np.nonzero(gains >= reference_db - 3)[0]
        if len(above) == 0 or above[0] == 0:
            raise ValueError("no coupling corner between 100 kHz and 1 GHz")
        index = above[0]
        return float(np.exp(np.interp(reference_db - 3, [gains[index - 1], gains[index]],
                                      np.log([frequencies[index - 1], frequencies[index]]))))

    def input_corner(self):
        """Coupling corner of the first stage, from the terminated input."""
        def gain_db(frequency):
            return 20 * math.log10(abs(self.response(2 * math.pi * frequency, self.design.stages).source))
        return self.coupling_corner(gain_db, gain_db(1e9))

    def chain_gains(self, frequency):
        """Gain of every stage in dB from the tap before it to its own tap, and the input's in dB."""
        response = self.response(2 * math.pi * frequency, self.design.stages)
        gains = [abs(response.pairs[0])]
        gains += [abs(pair * divider) for pair, divider in zip(response.pairs[1:], response.dividers[1:])]
        return [20 * math.log10(gain) for gain in gains], 20 * math.log10(abs(response.source))

    def input_noise_density(self, source_ohm=SOURCE_OHM):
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

    def base_current_noise(self):
        """Current noise density on each base in A2/Hz: the bias resistor and the base current."""
        kt = BOLTZMANN * (self.temp_c + 273.15)
        ib = self.tail / 2 / (self.device.gm * self.device.r_pi)
        return 4 * kt / self.r_bias + 2 * CHARGE * ib

    def tap_noise(self, tap, low_hz=10e6, high_hz=20e9, points=400):
        """Integrated rms noise at a tap, from the noise of everything ahead of it.

        Everything is referred to the terminated input: the source and
        termination, each stage's input noise and, through the impedance on
        each base, the noise current of its bias resistor and base current.
        """
        stages = self.design.stages
        kt = BOLTZMANN * (self.temp_c + 273.15)
        stage_density = self.input_noise_density()
        base_density = 2 * self.base_current_noise()
        frequencies = np.logspace(math.log10(low_hz), math.log10(high_hz), points)
        values = []
        for frequency in frequencies:
            omega = 2 * math.pi * frequency
            response = self.response(omega, stages)
            to_base = [response.source]
            for index in range(1, stages):
                to_base.append(to_base[-1] * response.pairs[index - 1] * response.dividers[index])
            to_tap = [response.source] + [to_base[index] * response.pairs[index] for index in range(stages)]

            # referred to the input
            density = 4 * kt * SOURCE_OHM
            for index in range(min(tap, stages)):
                density += stage_density / abs(to_base[index]) ** 2
            for index in range(min(max(tap, 1), stages)):
                impedance = 1 / (response.bases[index] + 1j * omega * self.c_couple)
                density += base_density * abs(impedance) ** 2 / abs(to_base[index]) ** 2
            values.append(density * abs(to_tap[tap]) ** 2)
        return math.sqrt(float(np.trapezoid(values, frequencies)))

    def input_noise_rms(self, low_hz=10e6, high_hz=20e9):
        """Noise at the last tap referred to the terminated input through the 1 GHz gain."""
        gains, input_db = self.chain_gains(1e9)
        gain_db = input_db + sum(gains)
        return self.tap_noise(self.design.stages, low_hz, high_hz) / 10 ** (gain_db / 20)

    def supply_branches(self):
        """Current from VCC by branch, with the references and the summing node's branches.

        The stage tails and their references are PTAT. The tap tails, their
        references and the summing node's currents are zero-TC, which holds
        them over temperature but not over the rppd sheet.
        """
        design = self.design
        zero_tc = RPPD_SHEET["tt"] / RPPD_SHEET[self.corner.res]
        taps = design.stages + 1
        follower = design.ef_tail_a * self.tail / design.tail_a
        standing = self.standing_current() * zero_tc
        branches = [
            ("stage tails", design.stages * self.tail),
            ("stage tail references", design.stages * self.tail / STAGE_MIRROR_RATIO),
            ("PTAT core", BIAS_CORE_BRANCHES * self.tail / STAGE_MIRROR_RATIO),
            ("tap tails", taps * design.rect_tail_a * zero_tc),
            ("tap tail references", taps * design.rect_tail_a / TAP_MIRROR_RATIO * zero_tc),
            ("zero-TC core", BIAS_CORE_BRANCHES * design.rect_tail_a / TAP_MIRROR_RATIO * zero_tc),
            ("fold standing current", standing),
            ("replica fold", standing),
            ("zero-signal subtraction", standing),
        ]
        if follower:
            branches.insert(1, ("follower tails", 2 * design.stages * follower))
        return branches

    def supply_current(self):
        return sum(current for _, current in self.supply_branches())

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

    def chain(self, frequency=1e9, noise=False, gain_change_db=0.0):
        """Parameters of the numpy successive-detection model, and the input's gain in dB."""
        design = self.design
        gains, input_db = self.chain_gains(frequency)
        noise_v = self.input_noise_rms() * 10 ** (input_db / 20) if noise else 0.0
        return dict(stages=design.stages, gain_db=tuple(gain + gain_change_db for gain in gains),
                    limit_v=self.tail * self.load, rect_tail_a=design.rect_tail_a,
                    rect_n=float(design.rect_n), r_out_ohm=design.r_out_ohm,
                    temperature_c=self.temp_c, noise_v_rms=noise_v), input_db

    def predict(self, noise=False, reference_centre_dbm=None, gain_change_db=0.0):
        """Range, slope and intercept at 1 GHz, and the 6 GHz shift, through the numpy model.

        The shift is fitted over 11 levels 4 dB apart centred on the 1 GHz
        range, or on `reference_centre_dbm` (the typical corner's centre, as
        the shift bench uses it). gain_change_db moves every stage's gain at
        both frequencies.
        """
        result = self.stage(following=netlist.STAGE_DECK_STAGES - 1)
        low, low_input_db = self.chain(1e9, noise, gain_change_db)
        high, high_input_db = self.chain(6e9, noise, gain_change_db)
        sweep = successive.SWEEP_DBM
        low_curve = conformance.make_curve(sweep, successive.curve(sweep + low_input_db, **low))
        run = conformance.conformance_range(low_curve)
        centre = (low_curve.pin_dbm[run.first] + low_curve.pin_dbm[run.last]) / 2
        if reference_centre_dbm is not None:
            centre = reference_centre_dbm
        levels = centre + np.arange(-20.0, 20.0 + 1e-9, 4.0)
        one = successive.curve(levels + low_input_db, **low)
        six = successive.curve(levels + high_input_db, **high)
        pair = conformance.pair_figures(conformance.make_curve(levels, one),
                                        conformance.make_curve(levels, six))
        return {"gain_1ghz_db": result.cell_1ghz_db, "droop_6ghz_db": result.cell_droop_6ghz_db,
                "pair_gain_1ghz_db": result.gain_1ghz_db, "f3db_ghz": result.f3db_ghz,
                "corner_mhz": result.corner_mhz, "range_1ghz_db": run.span_db,
                "slope_mv_per_db": 1e3 * run.line.slope_v_per_db,
                "intercept_dbm": run.line.intercept_dbm, "centre_dbm": centre,
                "vout_floor_v": low_curve.vout_v[0], "vout_top_v": low_curve.vout_v[-1], **pair}


def collector_parts(design):
    """Layout capacitance on each collector in differential mode, without the next stage's input."""
    parts = design.parasitics
    return parts.pair_collector_f + 2 * parts.pair_collectors_f + parts.load_wiring_f


def coupling_parts(design):
    """Capacitance of a coupling network on the node that drives it and on the base it feeds."""
    parts = design.parasitics
    bottom, top = plate_capacitance(cmim_side_um(design.c_couple_f), parts)
    collector_plate, base_plate = (top, bottom) if design.bottom_plate == "base" else (bottom, top)
    return parts.next_input_wiring_f + collector_plate, parts.base_wiring_f + base_plate


def collector_budget(design):
    """Every layout capacitance on an inner collector in differential mode: pair, load, tap and next input."""
    return collector_parts(design) + design.parasitics.tap_wiring_f + coupling_parts(design)[0]


# Supply budget: ratio-8 stage tail mirrors fed by a PTAT reference of an
# eighth of the tail, 1:4 tap tail mirrors fed by 15 uA (zero-TC), and each
# bias core taken as two branches at its reference current
STAGE_MIRROR_RATIO = 8
TAP_MIRROR_RATIO = 4
BIAS_CORE_BRANCHES = 2

# Five plain neutralised stages, 450 uA and 550 ohm at 27 C, three junction
# units a side (hbt_pair_cn_x1), coupled by 0.2 pF into 16 kohm
PLAIN = Design(name="plain", tail_a=450e-6, load_ohm=550.0, units=3, c_couple_f=0.2e-12,
               r_bias_ohm=16e3)

# The bias resistor is chosen for a coupling corner 10% below the limit, so
# that the model's few percent against ngspice and the drawn resistor's own
# tolerance keep the corner under 100 MHz.
COUPLING_CORNER_AIM_HZ = 90e6


def netlist_params(design, model):
    """The study netlist of a design at the model's corner: its tail scaled as the PTAT core would."""
    parts = design.parasitics
    couple_out, couple_in = coupling_parts(design)
    extra = model.c_collector - (model.device.c_cs + model.c_units_cs + model.c_load
                                 + collector_parts(design))
    return netlist.Params(stages=design.stages, tail_a=model.tail, load_ohm=design.load_ohm,
                          units=design.units, unit_nx=design.unit_nx,
                          ef_tail_a=design.ef_tail_a * model.tail / design.tail_a,
                          rect_tail_a=design.rect_tail_a, rect_n=design.rect_n,
                          rect_cm_f=design.rect_cm_f, r_out_ohm=design.r_out_ohm,
                          couple_side_m=cmim_side_um(design.c_couple_f) * 1e-6,
                          r_bias_ohm=design.r_bias_ohm, bias_width_m=design.bias_width_m,
                          v_b=design.v_b,
                          collector_f=parts.pair_collector_f + parts.load_wiring_f + extra,
                          collectors_f=parts.pair_collectors_f,
                          neutralising_f=parts.pair_neutralising_f, miller_f=parts.pair_miller_f,
                          base_f=parts.pair_base_f, bases_f=parts.pair_bases_f,
                          tap_f=parts.tap_wiring_f, couple_out_f=couple_out, couple_in_f=couple_in)


# the shift row's limit, and the margin the plan asks of it at every corner
SHIFT_LIMIT_DB = 2.0
SHIFT_MARGIN_DB = 0.5


def shift_table(design, table=None, centre_dbm=None, offsets=None, extra_collector_f=0.0,
                gain_change_db=0.0):
    """Predicted intercept shift at every corner, temperature and crossing.

    The shift is fitted over 11 levels 4 dB apart about centre_dbm, or about
    the model's own typical 1 GHz range, as the shift bench does. offsets
    adds to each case what the transient gave beyond the model.
    """
    table = table or read_table()
    if centre_dbm is None:
        centre_dbm = Model(design, "tt", 27.0, table).predict()["centre_dbm"]
    found = {}
    for case in CASES:
        model = Model(design, *case, table, extra_collector_f=extra_collector_f)
        found[case] = model.predict(reference_centre_dbm=centre_dbm, gain_change_db=gain_change_db)
        if offsets is not None:
            found[case]["intercept_shift_db"] += offsets[case]
    return found


def worst_margin(shifts):
    """Least distance of any shift from the 2 dB limit, and where."""
    where = max(shifts, key=lambda key: abs(shifts[key]["intercept_shift_db"]))
    return SHIFT_LIMIT_DB - abs(shifts[where]["intercept_shift_db"]), where


def coupling_corners(design, table=None):
    """Worst coupling corner in Hz at every case: the stage cell's and the first stage's from RFIN."""
    table = table or read_table()
    found = {}
    for case in CASES:
        model = Model(design, *case, table)
        cell = model.stage(following=netlist.STAGE_DECK_STAGES - 1).corner_mhz * 1e6
        found[case] = max(cell, model.input_corner())
    return found


def bias_for_corner(design, aim_hz, table=None, step_ohm=1e3, most_ohm=200e3):
    """Least bias resistor on a step grid that keeps every coupling corner at or below aim_hz."""
    table = table or read_table()
    if not 0 < aim_hz < COUPLING_CORNER_LIMIT_HZ * 10:
        raise ValueError(f"aim must be a frequency in Hz, got {aim_hz!r}")

    def holds(ohm):
        return max(coupling_corners(replace(design, r_bias_ohm=ohm), table).values()) <= aim_hz

    # start where the corner would fall as 1/R, then walk to the least that holds
    worst = max(coupling_corners(design, table).values())
    ohm = max(step_ohm, round(design.r_bias_ohm * worst / aim_hz / step_ohm) * step_ohm)
    if holds(ohm):
        while ohm - step_ohm >= step_ohm and holds(ohm - step_ohm):
            ohm -= step_ohm
        return replace(design, r_bias_ohm=ohm)
    while ohm <= most_ohm:
        ohm += step_ohm
        if holds(ohm):
            return replace(design, r_bias_ohm=ohm)
    raise ValueError(f"no bias resistor up to {most_ohm / 1e3:g} kohm holds the corner at {aim_hz / 1e6:g} MHz")


def timed(task):
    """A task that hands back its result and its run time in seconds."""
    def run():
        began = time.monotonic()
        result = task()
        return result, time.monotonic() - began
    return run


def shift_levels(centre_dbm):
    """The shift bench's 11 levels, 4 dB apart about a centre."""
    return [centre_dbm - 20.0 + 4.0 * index for index in range(11)]


def curve_with_retry(params, case, frequency, levels):
    """Rows of one stepped transient, and the step limit that it needed.

    A run that stops on a too small time step (the npn13G2 self-heating node
    takes a NaN temperature) is run once more at half the step limit.
    """
    limit = netlist.STEP_LIMIT_S
    try:
        return netlist.chain_curve(params, case[0], frequency, levels, temp=case[1]), limit
    except spice.SpiceError as error:
        if "Timestep too small" not in str(error):
            raise
    limit /= 2
    return netlist.chain_curve(params, case[0], frequency, levels, temp=case[1], step_limit_s=limit), limit


def transient_shifts(design, centre_dbm, cases=None, workers=3, table=None, report=print):
    """Chain transients at 1 and 6 GHz at every case, run side by side, and their shift figures.

    Returns, by case, the pair figures with the longest run time and the
    step limit of each curve, or the error of a run that failed.
    """
    table = table or read_table()
    cases = CASES if cases is None else cases
    levels = shift_levels(centre_dbm)
    tasks = {}
    for case in cases:
        params = netlist_params(design, Model(design, *case, table))
        for frequency in netlist.SHIFT_FREQUENCIES:
            tasks[case, frequency] = timed(
                lambda params=params, case=case, frequency=frequency: curve_with_retry(
                    params, case, frequency, levels))
    report(f"running {len(tasks)} chain transients, {workers} at once")
    results, errors = netlist.side_by_side(tasks, workers)

    # pair the two frequencies of each case
    found = {}
    for case in cases:
        keys = [(case, frequency) for frequency in netlist.SHIFT_FREQUENCIES]
        failed = [str(errors[key]).splitlines()[0] for key in keys if key in errors]
        if failed:
            found[case] = {"error": "; ".join(failed)}
            report(f"{case[0]} {case[1]:g} C: failed: {found[case]['error']}")
            continue
        curves = [conformance.make_curve(*zip(*results[key][0][0])) for key in keys]
        found[case] = dict(conformance.pair_figures(*curves),
                           seconds=max(results[key][1] for key in keys),
                           step_ps_1ghz=results[keys[0]][0][1] * 1e12)
        report(f"{case[0]} {case[1]:g} C: shift {found[case]['intercept_shift_db']:+.3f} dB, "
               f"slope ratio {found[case]['slope_ratio_6ghz']:.3f}, step limit "
               f"{found[case]['step_ps_1ghz']:g} ps at 1 GHz, {found[case]['seconds']:.0f} s")
    return found


def typical_range(design, table=None, report=print):
    """The 1 GHz staircase transient at the typical corner, its figures and the centre of its range."""
    model = Model(design, "tt", 27.0, table)
    began = time.monotonic()
    rows = netlist.chain_curve(netlist_params(design, model), "tt", 1e9, list(successive.SWEEP_DBM))
    curve = conformance.make_curve(*zip(*rows))
    figures, _ = conformance.figures(curve)
    run = conformance.conformance_range(curve)
    figures["centre_dbm"] = (curve.pin_dbm[run.first] + curve.pin_dbm[run.last]) / 2
    figures["seconds"] = time.monotonic() - began
    report(f"typical 1 GHz range {figures['range_1ghz_db']:.1f} dB centred on "
           f"{figures['centre_dbm']:.1f} dBm, {figures['seconds']:.0f} s")
    return figures, rows


def case_key(case):
    corner, temperature = case
    return f"{corner}_{int(temperature)}c".replace("-", "m")


def offsets_of(design, transients, centre_dbm, table=None):
    """What each case's transient shift has beyond the model's, over the same levels."""
    table = table or read_table()
    found = {}
    for case in CASES:
        if case not in transients:
            raise ValueError(f"no transient shift for {case[0]} at {case[1]:g} C")
        model = Model(design, *case, table).predict(reference_centre_dbm=centre_dbm)
        found[case] = transients[case] - model["intercept_shift_db"]
    return found


def crossing(values, levels, target):
    """Level at which a sequence of values first reaches target, by straight lines between points.

    None when no two neighbouring values lie on either side of target.
    """
    if len(values) != len(levels):
        raise ValueError("values and levels differ in length")
    for index in range(1, len(values)):
        low, high = values[index - 1], values[index]
        if (low - target) * (high - target) <= 0 and low != high:
            return levels[index - 1] + (target - low) / (high - low) * (levels[index] - levels[index - 1])
    return None


def window_edges(levels, margins, keep_db):
    """Least and greatest level of the run of levels whose margin is at least keep_db.

    The edges are placed between grid points by straight lines, and an edge
    at the end of the grid stays there. None when no level holds; ValueError
    when the holding levels are not one run.
    """
    holding = [index for index, margin in enumerate(margins) if margin >= keep_db]
    if not holding:
        return None
    first, last = holding[0], holding[-1]
    if holding != list(range(first, last + 1)):
        raise ValueError("the margin holds over more than one run of levels")
    least = levels[first] if first == 0 else crossing(
        margins[first - 1:first + 1], levels[first - 1:first + 1], keep_db)
    greatest = levels[last] if last == len(levels) - 1 else crossing(
        margins[last:last + 2], levels[last:last + 2], keep_db)
    return float(least), float(greatest)


def collector_window(design, offsets, centre_dbm, keep_db=SHIFT_MARGIN_DB, table=None,
                     low_f=None, high_f=10e-15, step_f=0.25e-15):
    """Extra capacitance on every collector, least and greatest, that keeps keep_db of margin.

    Each case's shift is the model's plus its offset. The sweep runs on a
    grid from low_f (by default, no layout capacitance on the collector at
    all) to high_f. Returns None where no capacitance on the grid keeps the
    margin.
    """
    table = table or read_table()
    low_f = -collector_budget(design) if low_f is None else low_f
    extras = [float(extra) for extra in np.arange(low_f, high_f + step_f / 2, step_f)]
    margins = [worst_margin(shift_table(design, table, centre_dbm, offsets, extra_collector_f=extra))[0]
               for extra in extras]
    return window_edges(extras, margins, keep_db)


def droop_edges(shifts, droops, bound_db):
    """Droops at which a swept shift reaches -bound_db and +bound_db."""
    edges = (crossing(shifts, droops, -bound_db), crossing(shifts, droops, bound_db))
    if None in edges:
        raise ValueError(f"the sweep does not reach a shift of -{bound_db:g} and +{bound_db:g} dB")
    return edges


def droop_window(design, offsets, droop_spice, centre_dbm, table=None, keep_db=SHIFT_MARGIN_DB,
                 low_f=-10e-15, high_f=40e-15, step_f=0.5e-15):
    """Stage cell droop at 6 GHz that keeps the shift within the limit less keep_db, by case.

    At each case the model's collector capacitance is swept, so that its
    droop and shift move together; the sweep may take off more than the
    layout's own capacitance, only to move the droop. The shift carries the
    case's transient offset, and the droop the case's ngspice droop less the
    model's at the design's own capacitance. Returns the droop edges by case
    and their intersection.
    """
    table = table or read_table()
    bound = SHIFT_LIMIT_DB - keep_db
    extras = np.arange(low_f, high_f + step_f / 2, step_f)
    found = {}
    for case in CASES:
        shifts, droops = [], []
        for extra in extras:
            model = Model(design, *case, table, extra_collector_f=float(extra))
            predicted = model.predict(reference_centre_dbm=centre_dbm)
            shifts.append(predicted["intercept_shift_db"] + offsets[case])
            droops.append(predicted["droop_6ghz_db"])
        own = Model(design, *case, table).stage(following=netlist.STAGE_DECK_STAGES - 1)
        correction = droop_spice[case] - own.cell_droop_6ghz_db
        low, high = droop_edges(shifts, droops, bound)
        found[case] = (low + correction, high + correction)
    return found, (max(low for low, _ in found.values()), min(high for _, high in found.values()))


def gain_sensitivity(design, centre_dbm, change_db=0.5, table=None):
    """Shift in dB for each dB of stage gain at 1 and 6 GHz alike, by case."""
    table = table or read_table()
    found = {}
    for case in CASES:
        model = Model(design, *case, table)
        up = model.predict(reference_centre_dbm=centre_dbm, gain_change_db=change_db)
        down = model.predict(reference_centre_dbm=centre_dbm, gain_change_db=-change_db)
        found[case] = (up["intercept_shift_db"] - down["intercept_shift_db"]) / (2 * change_db)
    return found


# The extracted logdet_stage (signoff extract signoff/logdet.toml logdet_stage
# and hbt_pair_nx3, mean of the two sides): the pair's own wiring from
# hbt_pair_nx3, the loads and the collector routing to the output pad as the
# rest of the collector's capacitance to ground and to the tail node, the
# coupling capacitor's bottom plate by Magic's figure for cap_pair_200f
# (2.871 fF) less the plate that the area and edge terms give, its top plate
# as the whole capacitance of the input net to ground, the base routing as
# the rest of the base's capacitance to ground, the tail node and VB, and the
# tap's input wiring from the extracted logdet_tap
DRAWN_PARASITICS = Parasitics(pair_collector_f=1.635e-15, pair_collectors_f=0.628e-15,
                              pair_neutralising_f=0.51e-15, pair_miller_f=0.021e-15,
                              pair_base_f=1.594e-15, pair_bases_f=0.002e-15,
                              load_wiring_f=1.96e-15, tap_wiring_f=2.33e-15, next_input_wiring_f=0.0,
                              base_wiring_f=2.19e-15, bottom_lead_f=0.325e-15, top_lead_f=1.93e-15)

# The chosen stage with no layout capacitance at all, the best that the
# architecture can do
BARE = replace(PLAIN, name="bare", parasitics=Parasitics(**{item.name: 0.0 for item in fields(Parasitics)}))

# The stage as drawn in logdet_stage: one junction unit of three emitters a
# side (hbt_pair_nx3), with the capacitance of the extracted cell by node
DRAWN = replace(PLAIN, name="drawn", unit_nx=3, parasitics=DRAWN_PARASITICS)

# The layout reads the sizing table of this design
CHOSEN = DRAWN
DESIGNS = {"plain": PLAIN, "bare": BARE, "drawn": DRAWN}

# Centre of the simulated typical 1 GHz range of each design, on which the
# shift levels are centred (python3 -m pencillayout.logdet.sizing --range)
SHIFT_CENTRE_DBM = {"plain": -32.0, "bare": -32.0, "drawn": -32.0}

# Chain transient shifts at 1 and 6 GHz by case
# (python3 -m pencillayout.logdet.sizing --transients)
TRANSIENT_SHIFTS = {
    "plain": {("tt", -40.0): 7.059, ("tt", 27.0): 6.834, ("tt", 85.0): 6.550,
              ("slow", -40.0): 9.160, ("slow", 27.0): 8.443, ("slow", 85.0): 7.755,
              ("fast", -40.0): 4.711, ("fast", 27.0): 4.781, ("fast", 85.0): 4.811,
              ("fast_hbt", -40.0): 7.333, ("fast_hbt", 85.0): 7.235,
              ("slow_hbt", -40.0): 6.342, ("slow_hbt", 85.0): 5.382},
    "bare": {("tt", -40.0): -1.452, ("tt", 27.0): -1.273, ("tt", 85.0): -1.050,
             ("slow", -40.0): -0.686, ("slow", 27.0): -0.464, ("slow", 85.0): -0.161,
             ("fast", -40.0): -1.839, ("fast", 27.0): -1.670, ("fast", 85.0): -1.496,
             ("fast_hbt", -40.0): -2.118, ("fast_hbt", 85.0): -1.753,
             ("slow_hbt", -40.0): -0.719, ("slow_hbt", 85.0): -0.279},
}

# Stage cell droop from 1 to 6 GHz in ngspice AC runs of the stage deck by case
# (python3 -m pencillayout.logdet.sizing --droops)
SPICE_DROOPS = {
    "plain": {("tt", -40.0): 1.9158, ("tt", 27.0): 1.9783, ("tt", 85.0): 2.0490,
              ("slow", -40.0): 2.6319, ("slow", 27.0): 2.7055, ("slow", 85.0): 2.7905,
              ("fast", -40.0): 1.3121, ("fast", 27.0): 1.3657, ("fast", 85.0): 1.4239,
              ("fast_hbt", -40.0): 1.9252, ("fast_hbt", 85.0): 2.0755, ("slow_hbt", -40.0): 1.8689,
              ("slow_hbt", 85.0): 1.9799},
    "bare": {("tt", -40.0): -0.0831, ("tt", 27.0): -0.0514, ("tt", 85.0): -0.0177,
             ("slow", -40.0): 0.0589, ("slow", 27.0): 0.1090, ("slow", 85.0): 0.1644,
             ("fast", -40.0): -0.1318, ("fast", 27.0): -0.1103, ("fast", 85.0): -0.0886,
             ("fast_hbt", -40.0): -0.2026, ("fast_hbt", 85.0): -0.1443, ("slow_hbt", -40.0): 0.0497,
             ("slow_hbt", 85.0): 0.1178},
}

# Windows that keep 0.5 dB of margin on the shift row at every case, from the
# runs of the bare design (python3 -m pencillayout.logdet.sizing --windows
# --design bare): the layout capacitance on each collector in differential
# mode with none on the base side, and the stage cell's droop from 1 to 6 GHz
COLLECTOR_WINDOW_F = (2.49e-15, 3.50e-15)
DROOP_WINDOW_DB = (-0.067, 0.503)

TABLE_OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "sizing_table.txt")


def load_geometry(load_ohm, width_m=netlist.LOAD_WIDTH_M):
    """rppd strip of a resistor: width and length in nm, by the study netlist's formula."""
    length_nm = netlist.load_length_m(load_ohm, width_m) * 1e9
    return int(round(width_m * 1e9)), int(round(length_nm / 10)) * 10


def spice_droops(design, table=None):
    """Stage cell gain, droop and coupling corner in ngspice AC runs of the stage deck, by case."""
    table = table or read_table()
    found = {}
    for case in CASES:
        params = netlist_params(design, Model(design, *case, table))
        found[case] = netlist.stage_ac(params, case[0], case[1])
    return found


def sizing_lines(design=None, table=None):
    """The sizing table of a design, as name = value lines."""
    design = design or CHOSEN
    table = table or read_table()
    typical = Model(design, "tt", 27.0, table)
    width, length = load_geometry(design.load_ohm)
    bias_width, bias_length = load_geometry(design.r_bias_ohm, design.bias_width_m)
    side = cmim_side_um(design.c_couple_f)
    bottom, top = plate_capacitance(side, design.parasitics)
    lines = [f"stages = {design.stages}",
             f"stage_tail_ua = {design.tail_a * 1e6:.1f}",
             f"stage_load_ohm = {design.load_ohm:.1f}",
             f"stage_load_rppd_w_nm = {width}",
             f"stage_load_rppd_l_nm = {length}",
             f"neutralising_units = {design.units}",
             f"neutralising_unit_nx = {design.unit_nx}",
             f"neutralising_ff = {typical.c_n * 1e15:.3f}",
             f"follower_tail_ua = {design.ef_tail_a * 1e6:.1f}",
             f"rectifier_tail_ua = {design.rect_tail_a * 1e6:.1f}",
             f"rectifier_reference_units = {design.rect_n}",
             f"rectifier_common_mode_pf = {design.rect_cm_f * 1e12:.3f}",
             f"output_ohm = {design.r_out_ohm:.1f}",
             f"coupling_pf = {cmim_capacitance(side) * 1e12:.4f}",
             f"coupling_cmim_side_um = {side:.2f}",
             f"coupling_bottom_plate_on = {design.bottom_plate}",
             f"coupling_bottom_plate_ff = {bottom * 1e15:.3f}",
             f"coupling_top_plate_ff = {top * 1e15:.3f}",
             f"bias_kohm = {design.r_bias_ohm / 1e3:.3f}",
             f"bias_rppd_w_nm = {bias_width}",
             f"bias_rppd_l_nm = {bias_length}",
             f"base_bias_v = {design.v_b:.3f}"]

    # every layout capacitance of a side, and what an inner collector carries
    for item in fields(Parasitics):
        value = getattr(design.parasitics, item.name)
        if "_f_um" in item.name:
            lines.append(f"{item.name.replace('_f_um', '_af_um')} = {value * 1e18:.3f}")
        else:
            lines.append(f"{item.name[:-2]}_ff = {value * 1e15:.3f}")
    lines.append(f"collector_layout_ff = {collector_budget(design) * 1e15:.3f}")

    # each case: the stage cell, its coupling corner and the shift
    centre = SHIFT_CENTRE_DBM.get(design.name)
    if centre is None:
        centre = typical.predict()["centre_dbm"]
    lines.append(f"shift_centre_dbm = {centre:.1f}")
    shifts = shift_table(design, table, centre)
    corners = coupling_corners(design, table)
    transients = TRANSIENT_SHIFTS.get(design.name, {})
    for case, found in shifts.items():
        key = case_key(case)
        lines.append(f"gain_1ghz_db_{key} = {found['gain_1ghz_db']:.3f}")
        lines.append(f"droop_6ghz_db_{key} = {found['droop_6ghz_db']:.3f}")
        lines.append(f"coupling_corner_mhz_{key} = {corners[case] / 1e6:.1f}")
        lines.append(f"model_shift_db_{key} = {found['intercept_shift_db']:.3f}")
        if case in transients:
            lines.append(f"transient_shift_db_{key} = {transients[case]:.3f}")
    lines += [f"collector_window_ff_least = {COLLECTOR_WINDOW_F[0] * 1e15:.2f}",
              f"collector_window_ff_greatest = {COLLECTOR_WINDOW_F[1] * 1e15:.2f}",
              f"droop_window_db_least = {DROOP_WINDOW_DB[0]:.3f}",
              f"droop_window_db_greatest = {DROOP_WINDOW_DB[1]:.3f}"]
    margin, where = worst_margin(shifts)
    lines.append(f"model_shift_margin_db = {margin:.3f}")
    lines.append(f"model_shift_margin_at = {where[0]} {where[1]:g} C")
    if len(transients) == len(CASES):
        margin, where = worst_margin({case: {"intercept_shift_db": value}
                                      for case, value in transients.items()})
        lines.append(f"transient_shift_margin_db = {margin:.3f}")
        lines.append(f"transient_shift_margin_at = {where[0]} {where[1]:g} C")

    # noise, span and the summing node
    for tap in range(design.stages + 1):
        lines.append(f"tap{tap}_noise_mv_tt = {typical.tap_noise(tap) * 1e3:.3f}")
    noise = typical.input_noise_rms()
    lines.append(f"input_noise_floor_dbm_tt = {10 * math.log10(noise ** 2 / 50 / 1e-3):.2f}")
    slow = Model(design, "slow", -40.0, table)
    floor, top_v, ceiling = slow.output_span()
    lines += [f"vout_floor_v_slow_m40c = {floor:.3f}", f"vout_top_v_slow_m40c = {top_v:.3f}",
              f"vout_ceiling_v_slow = {ceiling:.3f}",
              f"fold_standing_ua = {typical.standing_current() * 1e6:.1f}",
              f"fold_residual_db = {typical.fold_residual_db():.3f}"]

    # supply current by branch at the fast corner, 85 C and 1.65 V
    fast = Model(design, "fast", 85.0, table)
    for name, current in fast.supply_branches():
        key = name.lower().replace(" ", "_").replace("-", "_")
        lines.append(f"supply_ua_fast_85c_{key} = {current * 1e6:.1f}")
    lines += [f"supply_ma_fast_85c = {fast.supply_current() * 1e3:.3f}",
              f"supply_ma_tt_27c = {typical.supply_current() * 1e3:.3f}"]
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


def shift_per_femtofarad(design, centre_dbm, step_f=0.5e-15, table=None):
    """Shift in dB for each fF added to every collector and to every base, by case."""
    table = table or read_table()
    on_base = with_parasitics(design, base_wiring_f=design.parasitics.base_wiring_f + step_f)
    found = {}
    for case in CASES:
        own = Model(design, *case, table).predict(reference_centre_dbm=centre_dbm)["intercept_shift_db"]
        collector = Model(design, *case, table, extra_collector_f=step_f).predict(
            reference_centre_dbm=centre_dbm)["intercept_shift_db"]
        base = Model(on_base, *case, table).predict(reference_centre_dbm=centre_dbm)["intercept_shift_db"]
        found[case] = ((collector - own) / (step_f * 1e15), (base - own) / (step_f * 1e15))
    return found


# Variants of the chosen design that the study compares: (label, changes)
VARIANTS = [(f"{tail * 1e6:.0f} uA, {load:.0f} ohm, {units} units",
             dict(tail_a=tail, load_ohm=load, units=units))
            for tail, load in ((400e-6, 600.0), (450e-6, 500.0), (450e-6, 550.0), (500e-6, 450.0),
                               (500e-6, 500.0)) for units in (2, 3, 4)]
VARIANTS += [("0.1 pF into 55 kohm", dict(c_couple_f=0.1e-12, r_bias_ohm=55e3)),
             ("0.3 pF into 13 kohm", dict(c_couple_f=0.3e-12, r_bias_ohm=13e3)),
             ("bottom plate on the collector", dict(bottom_plate="collector")),
             ("one Nx = 3 device a side", dict(unit_nx=3))]


def compare_lines(design=None, table=None):
    """Model shifts, droops, gain and current of the variants of a design, over its shift levels."""
    design = design or CHOSEN
    table = table or read_table()
    centre = SHIFT_CENTRE_DBM.get(design.name)
    lines = []
    for label, changes in VARIANTS:
        variant = replace(design, **changes)
        shifts = shift_table(variant, table, centre)
        values = [found["intercept_shift_db"] for found in shifts.values()]
        droops = [found["droop_6ghz_db"] for found in shifts.values()]
        fast = Model(variant, "fast", 85.0, table)
        lines.append(f"{label}: gain {shifts[('tt', 27.0)]['gain_1ghz_db']:.2f} dB, droop "
                     f"{min(droops):.2f} to {max(droops):.2f} dB, shift {min(values):+.2f} to "
                     f"{max(values):+.2f} dB, collector {Model(variant, 'tt', 27.0, table).c_collector * 1e15:.2f} fF, "
                     f"{fast.supply_current() * 1e3:.2f} mA at fast 85 C")
    return lines


def print_windows(design, report=print):
    """Collector capacitance window, droop window and gain sensitivity of a design from its runs."""
    centre = SHIFT_CENTRE_DBM[design.name]
    transients = TRANSIENT_SHIFTS[design.name]
    offsets = offsets_of(design, transients, centre)
    for case in CASES:
        report(f"offset_db_{case_key(case)} = {offsets[case]:.3f}")
    window = collector_window(design, offsets, centre)
    budget = collector_budget(design)
    if window is None:
        report(f"collector_window = none from {-budget * 1e15:.2f} to +10 fF")
    else:
        report(f"collector_extra_ff = {window[0] * 1e15:.2f} to {window[1] * 1e15:.2f}")
        report(f"collector_layout_ff = {(budget + window[0]) * 1e15:.2f} to {(budget + window[1]) * 1e15:.2f}")
    try:
        by_case, (least, greatest) = droop_window(design, offsets, SPICE_DROOPS[design.name], centre)
    except ValueError as error:
        report(f"droop_window = none: {error}")
    else:
        for case, (low, high) in by_case.items():
            report(f"droop_db_{case_key(case)} = {low:.3f} to {high:.3f}")
        report(f"droop_window_db = {least:.3f} to {greatest:.3f}")
    for case, value in gain_sensitivity(design, centre).items():
        report(f"shift_per_gain_db_{case_key(case)} = {value:.3f}")
    for case, (collector, base) in shift_per_femtofarad(design, centre).items():
        report(f"shift_per_ff_db_{case_key(case)} = {collector:.3f} collector, {base:.3f} base")


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python3 -m pencillayout.logdet.sizing",
                                     description="sizing table and study runs of the detector chain")
    parser.add_argument("--table", action="store_true", help="write the committed sizing table")
    parser.add_argument("--range", action="store_true", help="typical 1 GHz staircase transient")
    parser.add_argument("--transients", action="store_true",
                        help="1 and 6 GHz chain transients at every case")
    parser.add_argument("--droops", action="store_true", help="ngspice AC of the stage deck at every case")
    parser.add_argument("--windows", action="store_true",
                        help="collector and droop windows from the committed runs")
    parser.add_argument("--compare", action="store_true", help="model figures of the design's variants")
    parser.add_argument("--design", choices=sorted(DESIGNS), default="plain")
    parser.add_argument("--workers", type=int, default=3)
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as error:
        return error.code
    design = DESIGNS[arguments.design]

    if arguments.table:
        write_table()
    elif arguments.range:
        figures, _ = typical_range(design)
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
    elif arguments.transients:
        centre = SHIFT_CENTRE_DBM[design.name]
        for case, found in transient_shifts(design, centre, workers=arguments.workers).items():
            if "error" not in found:
                print(f"transient_shift_db_{case_key(case)} = {found['intercept_shift_db']:.3f}")
    elif arguments.droops:
        for case, found in spice_droops(design).items():
            print(f"cell_droop_6ghz_db_{case_key(case)} = {found['cell_droop_6ghz_db']:.4f}"
                  f"  (gain {found['cell_1ghz_db']:.3f} dB, corner {found['corner_mhz']:.1f} MHz)")
    elif arguments.windows:
        print_windows(design)
    elif arguments.compare:
        for line in compare_lines(design):
            print(line)
    else:
        for line in sizing_lines(design):
            print(line)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

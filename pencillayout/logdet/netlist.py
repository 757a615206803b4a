"""Schematic-level decks of the detector chain"""

import argparse
import concurrent.futures
import csv
import dataclasses
import math
import sys
import time

from . import spice

# rppd w=1u heads and width growth, from the kit's model card and checked at
# the typical corner (2 um and 4 um strips read 583.9 and 1097.7 ohm)
SHEET_OHM = 260.0
HEAD_OHM_M = 35e-6
WIDTH_GROWTH_M = 0.012e-6
LOAD_WIDTH_M = 1e-6

# cap_cmim lengths go to the PCell on a 10 nm grid
CMIM_GRID_M = 10e-9

RECT_CM_OHM = 50e3
BENCH_LOAD_OHM = 1e6
BENCH_LOAD_F = 1e-12
# least rppd width (Rppd.a) and least MIM width (Mim.a) of the kit's layout rules
BIAS_WIDTH_LEAST_M = 0.5e-6
CMIM_SIDE_LEAST_M = 1.14e-6
# Transient steps: at 20 ps most 1 GHz curves away from the typical corner
# stopped on a too small time step in a rectifier device, and at 10 ps all
# but one of 52 ran
STEP_LIMIT_S = 10e-12
NOISE_BAND = (10e6, 20e9)
NOISE_POINTS = 100


# The capacitances in F beyond the devices are per side. collectors_f and
# bases_f join the two sides, so in differential mode each counts twice.
@dataclasses.dataclass(frozen=True)
class Params:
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
    couple_side_m: float = 11.49e-6
    r_bias_ohm: float = 16e3
    bias_width_m: float = 0.5e-6
    v_b: float = 1.10
    c_filter_f: float = 2e-12
    collector_f: float = 0.0
    collectors_f: float = 0.0
    neutralising_f: float = 0.0
    miller_f: float = 0.0
    base_f: float = 0.0
    bases_f: float = 0.0
    tap_f: float = 0.0
    couple_out_f: float = 0.0
    couple_in_f: float = 0.0
    ideal_load: bool = False


def params_of(given=None):
    """A checked Params from a Params, a dict of its names or None."""
    if given is None:
        chosen = Params()
    elif isinstance(given, Params):
        chosen = given
    elif isinstance(given, dict):
        unknown = sorted(set(given) - {field.name for field in dataclasses.fields(Params)})
        if unknown:
            raise ValueError(f"unknown parameter(s): {', '.join(unknown)}")
        chosen = Params(**given)
    else:
        raise ValueError(f"parameters must be a Params or a dict, got {type(given).__name__}")

    counts = {"stages": 1, "units": 0, "unit_nx": 1, "rect_n": 1}
    for name, least in counts.items():
        value = getattr(chosen, name)
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise ValueError(f"{name} must be an integer of at least {least}, got {value!r}")
    if chosen.unit_nx > 4:
        raise ValueError(f"unit_nx must be 1 to 4 emitters, got {chosen.unit_nx}")
    if chosen.units % chosen.unit_nx:
        raise ValueError(f"units ({chosen.units}) must be a whole number of "
                         f"Nx={chosen.unit_nx} devices")
    positive = ["tail_a", "load_ohm", "rect_tail_a", "r_out_ohm", "couple_side_m", "r_bias_ohm",
                "bias_width_m", "v_b"]
    for name in positive:
        value = getattr(chosen, name)
        if not _finite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, got {value!r}")
    extras = ["ef_tail_a", "rect_cm_f", "c_filter_f", "collector_f", "collectors_f",
              "neutralising_f", "miller_f", "base_f", "bases_f", "tap_f", "couple_out_f",
              "couple_in_f"]
    for name in extras:
        value = getattr(chosen, name)
        if not _finite(value) or value < 0:
            raise ValueError(f"{name} must be zero or positive, got {value!r}")
    if not isinstance(chosen.ideal_load, bool):
        raise ValueError(f"ideal_load must be True or False, got {chosen.ideal_load!r}")
    if not chosen.ideal_load and chosen.load_ohm <= load_head_ohm():
        raise ValueError(f"an rppd load must exceed its heads of {load_head_ohm():.0f} ohm, "
                         f"got {chosen.load_ohm}")
    if chosen.bias_width_m < BIAS_WIDTH_LEAST_M - 1e-12:
        raise ValueError(f"bias_width_m must be at least {BIAS_WIDTH_LEAST_M * 1e6:g} um (Rppd.a), "
                         f"got {chosen.bias_width_m!r}")
    if chosen.r_bias_ohm <= load_head_ohm(chosen.bias_width_m):
        raise ValueError(f"an rppd bias resistor must exceed its heads of "
                         f"{load_head_ohm(chosen.bias_width_m):.0f} ohm, got {chosen.r_bias_ohm}")
    if chosen.couple_side_m < CMIM_SIDE_LEAST_M - 1e-12:
        raise ValueError(f"couple_side_m must be at least {CMIM_SIDE_LEAST_M * 1e6:g} um (Mim.a), "
                         f"got {chosen.couple_side_m!r}")
    return chosen


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def load_head_ohm(width_m=LOAD_WIDTH_M):
    return 2 * HEAD_OHM_M / width_m


def load_length_m(ohm, width_m=LOAD_WIDTH_M):
    """rppd length that gives `ohm` at the typical sheet, heads included."""
    return (ohm - load_head_ohm(width_m)) * (width_m + WIDTH_GROWTH_M) / SHEET_OHM


def rppd_line(name, node_a, node_b, ohm, width_m=LOAD_WIDTH_M):
    return (f"{name} {node_a} {node_b} 0 rppd w={width_m:.6g} "
            f"l={load_length_m(ohm, width_m):.6g} b=0 m=1")


def cmim_side_m(side_m):
    """A cap_cmim side on the PCell's grid."""
    return round(side_m / CMIM_GRID_M) * CMIM_GRID_M


def ideal_tail_a(params):
    """Sum of the ideal tail currents (stages, followers, rectifiers)."""
    chosen = params_of(params)
    followers = 2 * chosen.stages * chosen.ef_tail_a
    return chosen.stages * chosen.tail_a + followers + (chosen.stages + 1) * chosen.rect_tail_a


def zero_share_a(params, taps):
    """Tap current at zero input that the ideal summing node subtracts."""
    chosen = params_of(params)
    return taps * 2.0 / (2.0 + chosen.rect_n) * chosen.rect_tail_a


def outputs(params, k):
    """Nodes that stage k drives: its collectors, or its follower emitters."""
    if params.ef_tail_a > 0:
        return f"f{k}a", f"f{k}b"
    return f"c{k}a", f"c{k}b"


def stage(params, k):
    """Netlist lines of stage k, from its bases b{k}a/b{k}b to its outputs."""
    p = params_of(params)
    lines = [f"* stage {k}",
             f"XQ{k}A c{k}a b{k}a e{k} 0 npn13G2 Nx=1",
             f"XQ{k}B c{k}b b{k}b e{k} 0 npn13G2 Nx=1",
             f"IT{k} e{k} 0 DC {p.tail_a:.6g}"]
    for side in "ab":
        if p.ideal_load:
            lines.append(f"RL{k}{side.upper()} vcc c{k}{side} {p.load_ohm:.6g}")
        else:
            lines.append(rppd_line(f"XRL{k}{side.upper()}", "vcc", f"c{k}{side}", p.load_ohm))

    # unit collector on one collector, unit base and emitter on the opposite base
    if p.units:
        count = p.units // p.unit_nx
        lines.append(f"XN{k}A c{k}a b{k}b b{k}b 0 npn13G2 Nx={p.unit_nx} m={count}")
        lines.append(f"XN{k}B c{k}b b{k}a b{k}a 0 npn13G2 Nx={p.unit_nx} m={count}")

    # capacitance beyond the devices
    extras = [("CG", "c{k}a", "0", p.collector_f), ("CG", "c{k}b", "0", p.collector_f),
              ("CX", "c{k}a", "c{k}b", p.collectors_f),
              ("CN", "c{k}a", "b{k}b", p.neutralising_f), ("CN", "c{k}b", "b{k}a", p.neutralising_f),
              ("CM", "c{k}a", "b{k}a", p.miller_f), ("CM", "c{k}b", "b{k}b", p.miller_f),
              ("CB", "b{k}a", "0", p.base_f), ("CB", "b{k}b", "0", p.base_f),
              ("CY", "b{k}a", "b{k}b", p.bases_f)]
    for index, (prefix, node_a, node_b, value) in enumerate(extras):
        if value > 0:
            lines.append(f"{prefix}{k}_{index} {node_a.format(k=k)} {node_b.format(k=k)} {value:.6g}")

    if p.ef_tail_a > 0:
        for side in "ab":
            lines.append(f"XF{k}{side.upper()} vcc c{k}{side} f{k}{side} 0 npn13G2 Nx=1")
            lines.append(f"IF{k}{side.upper()} f{k}{side} 0 DC {p.ef_tail_a:.6g}")
    return lines


def coupling(params, k, source_a, source_b):
    """AC coupling of two nodes into stage k's bases, biased from V_B through rppd.

    cap_cmim has no substrate term, so the plates and their wiring are
    capacitors of their own, on the driving node and on the base.
    """
    p = params_of(params)
    side = cmim_side_m(p.couple_side_m)
    lines = [f"* coupling into stage {k}",
             f"XCC{k}A {source_a} b{k}a cap_cmim w={side:.6g} l={side:.6g}",
             f"XCC{k}B {source_b} b{k}b cap_cmim w={side:.6g} l={side:.6g}",
             rppd_line(f"XRB{k}A", f"b{k}a", "vb", p.r_bias_ohm, p.bias_width_m),
             rppd_line(f"XRB{k}B", f"b{k}b", "vb", p.r_bias_ohm, p.bias_width_m)]
    for name, node, value in ((f"CP{k}A", source_a, p.couple_out_f), (f"CP{k}B", source_b, p.couple_out_f),
                              (f"CQ{k}A", f"b{k}a", p.couple_in_f), (f"CQ{k}B", f"b{k}b", p.couple_in_f)):
        if value > 0 and node != "0":
            lines.append(f"{name} {node} 0 {value:.6g}")
    return lines


def tap(params, k, node_a, node_b):
    """Rectifier cell k across two nodes, collectors on the summing node.

    The inputs are DC-coupled, so they sit at the collector level (or the
    follower level). At the slow corner (1.35 V, -40 C) the default stage
    puts its collectors at 1.22 V, which leaves the tap inputs 0.13 V below
    their collectors at rest and none at full limiting, and the rectifier
    tail node at 0.41 V. With 200 uA followers the taps sit at 0.34 V and
    the rectifier tail node at -0.47 V, which only an ideal sink allows.
    """
    p = params_of(params)
    lines = [f"* tap {k}",
             f"XD{k}A sum {node_a} r{k} 0 npn13G2 Nx=1",
             f"XD{k}B sum {node_b} r{k} 0 npn13G2 Nx=1",
             f"XD{k}R vcc m{k} r{k} 0 npn13G2 Nx=1 m={p.rect_n}",
             f"RM{k}A {node_a} m{k} {RECT_CM_OHM:.6g}",
             f"RM{k}B {node_b} m{k} {RECT_CM_OHM:.6g}",
             f"IR{k} r{k} 0 DC {p.rect_tail_a:.6g}"]
    if p.rect_cm_f > 0:
        lines.append(f"CM{k} m{k} 0 {p.rect_cm_f:.6g}")
    if p.tap_f > 0:
        lines += [f"CT{k}A {node_a} 0 {p.tap_f:.6g}", f"CT{k}B {node_b} 0 {p.tap_f:.6g}"]
    return lines


DRIVES = ("rfin", "bases", "cell")


def chain(params, drive="rfin", freq_hz=1e9):
    """Netlist of the whole chain, without title, libraries or analyses.

    drive "rfin": a 50 ohm source into RFIN. Its open-circuit voltage is the
    node `amp` times a sine at freq_hz, plus AC 1 through VS for small-signal
    runs. drive "bases": VIN is the differential input of stage 1, placed
    half on each base in opposite phase about V_B by ideal E sources, and
    tap 0 is left out. drive "cell": the same at the inputs i1a/i1b of stage
    1's coupling capacitors, as a bench drives the stage cell.
    """
    p = params_of(params)
    if drive not in DRIVES:
        raise ValueError(f"drive must be one of {', '.join(DRIVES)}, got {drive!r}")
    if not _finite(freq_hz) or freq_hz <= 0:
        raise ValueError(f"frequency must be positive, got {freq_hz!r}")
    taps = p.stages + 1 if drive == "rfin" else p.stages

    # Ideal sources stand in for the references. V_B is 1.10 V at every corner
    # by default and carries every base current. The tails are ideal sinks, so
    # their current reaches ground through VCC and the devices, but no mirror
    # reference branch, fold or reference core draws from VCC.
    lines = ["* supply and base bias",
             "VCC vcc 0 DC {vdd}",
             f"VB vb 0 DC {p.v_b:.6g}"]

    if drive == "rfin":
        lines += ["* 50 ohm source and termination",
                  "VAMP amp 0 DC 0",
                  f"BSRC src0 0 V = v(amp) * sin({2 * math.pi * freq_hz:.9g} * time)",
                  "VS src src0 DC 0 AC 1",
                  "RS src rfin 50",
                  "RT rfin 0 50"]
        lines += coupling(p, 1, "rfin", "0")
        lines += tap(p, 0, "b1a", "b1b")
    elif drive == "bases":
        lines += ["* differential drive at stage 1's bases",
                  "VIN vin 0 DC 0 AC 1",
                  "EDA b1a vb vin 0 0.5",
                  "EDB b1b vb vin 0 -0.5"]
    else:
        lines += ["* differential drive at stage 1's coupling capacitors",
                  "VIN vin 0 DC 0 AC 1",
                  "EDA i1a vb vin 0 0.5",
                  "EDB i1b vb vin 0 -0.5"]
        lines += coupling(p, 1, "i1a", "i1b")

    # stages and their taps
    for k in range(1, p.stages + 1):
        if k > 1:
            lines += coupling(p, k, *outputs(p, k - 1))
        lines += stage(p, k)
        lines += tap(p, k, *outputs(p, k))

    # Collectors of the tap inputs sit at VCC through the ammeter, and the
    # output is an ideal copy of the summed current less the zero-signal share.
    lines += ["* summing node and output",
              "VSUM vcc sum DC 0",
              f"BOUT 0 vout I = i(vsum) - {zero_share_a(p, taps):.9g}",
              f"ROUT vout 0 {p.r_out_ohm:.6g}",
              f"CFIL vout 0 {p.c_filter_f:.6g}" if p.c_filter_f > 0 else "",
              f"RLOAD vout 0 {BENCH_LOAD_OHM:.6g}",
              f"CLOAD vout 0 {BENCH_LOAD_F:.6g}"]
    return "\n".join(line for line in lines if line) + "\n"


def _echo(name, expression):
    return [f"let {name} = {expression}", f'echo "{name} = $&{name}"']


def _deck(title, netlist, control):
    return f"* {title}\n{netlist}.control\nset num_threads=1\n" + "\n".join(control) + "\n.endc\n.end\n"


# stage 1 of a three-stage chain, so it is loaded by a whole stage and its tap
STAGE_DECK_STAGES = 3


def stage_deck(params):
    p = dataclasses.replace(params_of(params), stages=STAGE_DECK_STAGES)
    return chain(p, drive="cell")


def stage_ac(params, corner, temp=None):
    """Differential gain, droop and bandwidth of one loaded stage.

    The stage cell is driven at its coupling capacitors, and its output is
    taken at the nodes that its tap sees. gain_* and f3db_ghz are from the
    bases to that output (the pair alone), cell_* from the coupling
    capacitors' inputs (the whole stage cell), and corner_mhz is where the
    cell's gain is 3 dB below its 1 GHz value.
    """
    p = params_of(params)
    out_a, out_b = outputs(p, 1)
    control = ["op"]
    control += _echo("vb_v", "v(b1a)")
    control += _echo("vc_v", "v(c1a)")
    control += _echo("ve_v", "v(e1)")
    control += _echo("vtap_v", f"v({out_a})")
    control += _echo("vrect_v", "v(r1)")
    control += ["ac dec 50 10meg 200g",
                f"let gain = db((v({out_a}) - v({out_b})) / (v(b1a) - v(b1b)))",
                f"let single = db(v({out_a}) / (v(b1a) - v(b1b)))",
                "meas ac gain_100mhz_db find gain at=100meg",
                "meas ac gain_1ghz_db find gain at=1g",
                "meas ac gain_6ghz_db find gain at=6g",
                "meas ac single_1ghz_db find single at=1g",
                "let below = gain - gain_100mhz_db + 3",
                "meas ac f3db_hz when below=0 fall=1"]
    control += _echo("gain_100mhz_db", "gain_100mhz_db")
    control += _echo("gain_1ghz_db", "gain_1ghz_db")
    control += _echo("gain_6ghz_db", "gain_6ghz_db")
    control += _echo("droop_6ghz_db", "gain_1ghz_db - gain_6ghz_db")
    control += _echo("f3db_ghz", "f3db_hz / 1e9")
    control += _echo("peak_db", "vecmax(gain) - gain_100mhz_db")
    control += _echo("single_1ghz_db", "single_1ghz_db")

    # the whole cell, from its coupling capacitors
    control += [f"let cell = db((v({out_a}) - v({out_b})) / (v(i1a) - v(i1b)))",
                "meas ac cell_1ghz_db find cell at=1g",
                "meas ac cell_6ghz_db find cell at=6g"]
    control += _echo("cell_1ghz_db", "cell_1ghz_db")
    control += _echo("cell_6ghz_db", "cell_6ghz_db")
    control += _echo("cell_droop_6ghz_db", "cell_1ghz_db - cell_6ghz_db")

    # The coupling corner needs a sweep from further down. A new analysis
    # makes a new plot, so the 1 GHz figure comes along as a variable.
    control += ["set cell_1ghz = \"$&cell_1ghz_db\"",
                "ac dec 50 100k 2g",
                f"let low = db((v({out_a}) - v({out_b})) / (v(i1a) - v(i1b))) - $cell_1ghz + 3",
                "meas ac corner_hz when low=0 rise=1"]
    control += _echo("corner_mhz", "corner_hz / 1e6")
    deck = _deck("one loaded stage, AC", stage_deck(p), control)
    return spice.run(deck, corner, temp, expect=["gain_1ghz_db", "f3db_ghz", "single_1ghz_db",
                                                 "cell_1ghz_db", "cell_droop_6ghz_db", "corner_mhz"])


# ngspice's integrated input noise moves by 0.4 dB between 40 and 80 points a
# decade at the last tap and by 0.1 dB between 160 and 320, so sweep finely
def _noise_sweep():
    low, high = NOISE_BAND
    return f"dec {NOISE_POINTS} {low:.6g} {high:.6g}"


def stage_noise(params, corner, temp=None):
    """Differential output noise of one loaded stage and its input-referred noise.

    out_noise_mv and in_noise_uv are integrated over the noise band, the input
    referred one by ngspice at every frequency (so it grows where the gain
    falls). The densities are at 1 GHz.
    """
    p = params_of(params)
    out_a, out_b = outputs(p, 1)
    at_1ghz = round(math.log10(1e9 / NOISE_BAND[0]) * NOISE_POINTS)
    control = [f"noise v({out_a},{out_b}) vin {_noise_sweep()}"]
    control += _echo("out_noise_mv", "onoise_total * 1e3")
    control += _echo("in_noise_uv", "inoise_total * 1e6")
    control += ["setplot noise1"]
    control += _echo("density_freq_hz", f"frequency[{at_1ghz}]")
    control += _echo("out_density_nv", f"onoise_spectrum[{at_1ghz}] * 1e9")
    control += _echo("in_density_nv", f"inoise_spectrum[{at_1ghz}] * 1e9")
    deck = _deck("one loaded stage, noise", stage_deck(p), control)
    figures = spice.run(deck, corner, temp, expect=["out_noise_mv", "in_density_nv"])
    if abs(figures["density_freq_hz"] / 1e9 - 1) > 1e-6:
        raise spice.SpiceError(f"noise density taken at {figures['density_freq_hz']} Hz, not 1 GHz")
    return figures


def _dbm(volts_rms):
    """Available power in dBm of a 50 ohm source whose EMF has this rms."""
    return 10 * math.log10(volts_rms ** 2 / (4 * 50) / 1e-3)


def chain_noise(params, corner, temp=None):
    """Integrated differential noise at every tap, and its input-referred power.

    tap{k}_noise_mv is over the noise band. tap{k}_in_dbm is ngspice's
    input-referred noise at the source EMF, as available power.
    tap{k}_in_1ghz_dbm refers the tap's noise back through the 1 GHz gain
    instead, which is how a tone of that power would compare with it.
    """
    p = params_of(params)
    nodes = [("b1a", "b1b")] + [outputs(p, k) for k in range(1, p.stages + 1)]
    control = ["ac lin 1 1g 1g"]
    for k, (node_a, node_b) in enumerate(nodes):
        control += _echo(f"gain{k}", f"mag(v({node_a}) - v({node_b}))")
    for k, (node_a, node_b) in enumerate(nodes):
        control += [f"noise v({node_a},{node_b}) vs {_noise_sweep()}"]
        control += _echo(f"tap{k}_noise_mv", "onoise_total * 1e3")
        control += _echo(f"tap{k}_in_uv", "inoise_total * 1e6")
    deck = _deck("chain, noise at every tap", chain(p, drive="rfin"), control)
    expect = [f"tap{k}_noise_mv" for k in range(len(nodes))]
    raw = spice.run(deck, corner, temp, expect=expect)

    # refer every tap back to RFIN
    figures = {}
    for k in range(len(nodes)):
        rms = raw[f"tap{k}_noise_mv"] * 1e-3
        figures[f"tap{k}_noise_mv"] = raw[f"tap{k}_noise_mv"]
        figures[f"tap{k}_in_dbm"] = _dbm(raw[f"tap{k}_in_uv"] * 1e-6)
        figures[f"tap{k}_in_1ghz_dbm"] = _dbm(rms / raw[f"gain{k}"])
        figures[f"tap{k}_gain_1ghz_db"] = 20 * math.log10(raw[f"gain{k}"])
    return figures


def amplitude_v(pin_dbm):
    """Peak open-circuit voltage of a 50 ohm source of this available power."""
    return 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))


def curve_timing(params, freq_hz):
    """Settling time, averaging window and step length of a stepped curve."""
    p = params_of(params)
    period = 1 / freq_hz
    load = p.r_out_ohm * BENCH_LOAD_OHM / (p.r_out_ohm + BENCH_LOAD_OHM)
    tau = load * (p.c_filter_f + BENCH_LOAD_F)
    # six time constants leave 0.25% of a step, well inside 0.1 dB of a 2 dB step
    settle = math.ceil(6 * tau / period) * period
    window = math.ceil(max(10e-9, 10 * period) / period - 1e-9) * period
    return settle, window, settle + window


def curve_deck(params, freq_hz, pin_dbm_list, steps_per_period=50, step_limit_s=STEP_LIMIT_S):
    p = params_of(params)
    levels = [float(level) for level in pin_dbm_list]
    if not levels:
        raise ValueError("no input power given")
    for level in levels:
        if not math.isfinite(level):
            raise ValueError(f"input power must be finite, got {level!r}")
    settle, window, step = curve_timing(p, freq_hz)
    period = 1 / freq_hz
    edge = period / 10

    # Hold the first level for one more settling time, because it starts from
    # zero signal rather than from the level before. Steps take a tenth of a period.
    lead = settle
    points = [(0.0, amplitude_v(levels[0]))]
    for index, level in enumerate(levels[1:], start=1):
        points.append((lead + index * step, amplitude_v(levels[index - 1])))
        points.append((lead + index * step + edge, amplitude_v(level)))
    stop = lead + len(levels) * step
    shape = " ".join(f"{when:.6g} {value:.6g}" for when, value in points)
    netlist = chain(p, drive="rfin", freq_hz=freq_hz).replace(
        "VAMP amp 0 DC 0", f"VAMP amp 0 PWL({shape})")

    # At 25 points a period the 1 GHz curve at tt stops on a NaN in an npn13G2
    # self-heating node (timestep too small), so the default is 50, and never
    # more than step_limit_s
    largest = min(period / steps_per_period, step_limit_s)
    control = ["save vout vcc#branch vsum#branch",
               f"tran {period / 4:.6g} {stop:.6g} 0 {largest:.6g}"]
    # average the last window of every step, and the window before it
    for index in range(len(levels)):
        end = lead + (index + 1) * step
        start = end - window
        control += [f"meas tran vout{index} avg v(vout) from={start:.9g} to={end:.9g}",
                    f"meas tran vpre{index} avg v(vout) from={start - window:.9g} to={start:.9g}",
                    f"meas tran icc{index} avg i(vcc) from={start:.9g} to={end:.9g}"]
        control += _echo(f"vout_{index}", f"vout{index}")
        control += _echo(f"vpre_{index}", f"vpre{index}")
        control += _echo(f"idd_{index}", f"-1e3 * icc{index}")
    control += _echo("tails_ma", f"{ideal_tail_a(p) * 1e3:.6g}")
    title = f"chain, VOUT against input power at {freq_hz / 1e9:g} GHz"
    return _deck(title, netlist, control), levels


def curve_figures(params, corner, freq_hz, pin_dbm_list, temp=None, steps_per_period=50,
                  step_limit_s=STEP_LIMIT_S):
    """All figures of a stepped curve: VOUT, the window before it, and supply current."""
    deck, levels = curve_deck(params, freq_hz, pin_dbm_list, steps_per_period, step_limit_s)
    expect = [f"vout_{index}" for index in range(len(levels))]
    expect += [f"idd_{index}" for index in range(len(levels))]
    return spice.run(deck, corner, temp, expect=expect, timeout=1800), levels


def chain_curve(params, corner, freq_hz, pin_dbm_list, csv_path=None, temp=None,
                step_limit_s=STEP_LIMIT_S):
    """Rows (pin_dbm, vout_v, idd_ma) of one stepped transient, written as CSV if asked."""
    figures, levels = curve_figures(params, corner, freq_hz, pin_dbm_list, temp,
                                    step_limit_s=step_limit_s)
    rows = [(level, figures[f"vout_{index}"], figures[f"idd_{index}"])
            for index, level in enumerate(levels)]
    if csv_path:
        with open(csv_path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["pin_dbm", "vout_v", "idd_ma"])
            for level, vout, idd in rows:
                writer.writerow([f"{level:g}", f"{vout:.6g}", f"{idd:.6g}"])
    return rows


def side_by_side(tasks, workers=2):
    """Run independent callables in threads, each of which starts one ngspice.

    Returns the results and the errors, each a dict by the tasks' keys, in
    the order the tasks were given.
    """
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise ValueError(f"workers must be a whole number from 1, got {workers!r}")
    results, errors = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(task) for key, task in tasks.items()}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except Exception as error:  # noqa: BLE001 - every failure is handed back by key
                errors[key] = error
    return results, errors


SHIFT_FREQUENCIES = (1e9, 6e9)


def shift_curves(params, corner, pin_dbm_list, temp=None):
    """Rows of the 1 and 6 GHz stepped transients over the same levels, run side by side."""
    tasks = {frequency: (lambda frequency=frequency: chain_curve(params, corner, frequency,
                                                                 pin_dbm_list, temp=temp))
             for frequency in SHIFT_FREQUENCIES}
    results, errors = side_by_side(tasks, workers=2)
    if errors:
        frequency, error = next(iter(errors.items()))
        raise spice.SpiceError(f"the {frequency / 1e9:g} GHz curve at {corner} failed: {error}")
    return results[1e9], results[6e9]


def main(argv=None):
    parser = argparse.ArgumentParser(description="schematic-level runs of the detector chain")
    parser.add_argument("run", choices=["ac", "noise", "chain_noise", "curve", "shift"])
    parser.add_argument("corner", choices=sorted(spice.CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="parameter to change, for example collector_f=5e-15")
    parser.add_argument("--freq", type=float, default=1e9)
    parser.add_argument("--pin", default="-70:6:2", help="first:last:step in dBm")
    parser.add_argument("--csv")
    arguments = parser.parse_args(argv)

    # read parameter changes
    changes = {}
    defaults = Params()
    for item in arguments.set:
        name, _, word = item.partition("=")
        if not hasattr(defaults, name):
            parser.error(f"unknown parameter {name}")
        kind = type(getattr(defaults, name))
        changes[name] = (word.lower() in ("1", "true", "yes")) if kind is bool else kind(float(word))
    params = params_of(changes)

    began = time.monotonic()
    if arguments.run in ("curve", "shift"):
        first, last, step = (float(word) for word in arguments.pin.split(":"))
        count = int(round((last - first) / step)) + 1
        levels = [first + index * step for index in range(count)]
    if arguments.run == "curve":
        rows = chain_curve(params, arguments.corner, arguments.freq, levels, arguments.csv,
                           arguments.temp)
        print("pin_dbm,vout_v,idd_ma")
        for row in rows:
            print(f"{row[0]:g},{row[1]:.6g},{row[2]:.6g}")
    elif arguments.run == "shift":
        from pencillayout.measure import conformance

        print(f"running the 1 and 6 GHz curves side by side at {arguments.corner}")
        curves = shift_curves(params, arguments.corner, levels, arguments.temp)
        print("pin_dbm,vout_1ghz_v,vout_6ghz_v,idd_ma")
        for low, high in zip(*curves):
            print(f"{low[0]:g},{low[1]:.6g},{high[1]:.6g},{max(low[2], high[2]):.6g}")
        pair = conformance.pair_figures(*(conformance.make_curve(*zip(*rows)) for rows in curves))
        conformance.print_figures(pair)
    else:
        run = {"ac": stage_ac, "noise": stage_noise, "chain_noise": chain_noise}[arguments.run]
        for name, value in run(params, arguments.corner, arguments.temp).items():
            print(f"{name} = {value:.6g}")
    print(f"seconds = {time.monotonic() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

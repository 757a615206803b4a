"""Chain bench decks of the extracted detector cells"""

import argparse
import math
import os
import sys

from . import netlist

STAGES = 5
TAP_REFERENCE_A = 15e-6
TAP_BELOW_SUPPLY_V = 0.12
TAP_COUPLING_F = 1e-12
TAP_BIAS_OHM = 5e3
OUTPUT_OHM = 5000.0
STEPS_PER_PERIOD = 100

SHIFT_FREQUENCIES = (1e9, 6e9)
SHIFT_LEVELS = 11
SHIFT_SPACING_DB = 4.0
RANGE_FREQUENCIES = (1e9,)
RANGE_FIRST_DBM = -70.0
RANGE_LAST_DBM = 6.0
RANGE_STEP_DB = 2.0

# Centre of the widest conformance run of chain_range at tt and 27 C, -54 to
# -8 dBm in the range_tt run on b372ef6, so the shift levels run from -51 to
# -11 dBm
SHIFT_CENTRE_DBM = -31.0

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DECKS = {"chain_shift": "benches/chain_shift.sp", "chain_range": "benches/chain_range.sp"}


def shift_levels(centre_dbm=SHIFT_CENTRE_DBM):
    if not isinstance(centre_dbm, (int, float)) or not math.isfinite(centre_dbm):
        raise ValueError(f"centre must be a finite power in dBm, got {centre_dbm!r}")
    half = (SHIFT_LEVELS - 1) // 2
    return [centre_dbm + (index - half) * SHIFT_SPACING_DB for index in range(SHIFT_LEVELS)]


def range_levels():
    count = int(round((RANGE_LAST_DBM - RANGE_FIRST_DBM) / RANGE_STEP_DB)) + 1
    return [RANGE_FIRST_DBM + index * RANGE_STEP_DB for index in range(count)]


def frequency_tag(freq_hz):
    """Figure name part of a frequency: 1g, 6g, 2p5g."""
    ghz = freq_hz / 1e9
    if not math.isfinite(ghz) or ghz <= 0:
        raise ValueError(f"frequency must be positive, got {freq_hz!r}")
    return f"{ghz:g}".replace(".", "p") + "g"


def timing(frequencies):
    """Settling time, averaging window and step length shared by every frequency.

    The output is 5 kohm against the bench load of 1 Mohm and 1 pF with no
    filter capacitor of its own, and each frequency's settling time and
    window are whole periods of that frequency by the schematic chain's rule.
    The longest of each is taken, and it must still be whole periods of
    every frequency, so that every average spans whole cycles.
    """
    params = netlist.params_of({"r_out_ohm": OUTPUT_OHM, "c_filter_f": 0.0})
    settle = max(netlist.curve_timing(params, freq)[0] for freq in frequencies)
    window = max(netlist.curve_timing(params, freq)[1] for freq in frequencies)
    for freq in frequencies:
        for name, length in (("settling time", settle), ("window", window)):
            periods = length * freq
            if abs(periods - round(periods)) > 1e-6:
                raise ValueError(f"{name} of {length:.6g} s is not whole periods at {freq:g} Hz")
    return settle, window, settle + window


def _circuit(first_freq_hz):
    lines = ["* stages 1 to 5, each driving the next, stage 1 on RFIN with INB grounded"]
    inputs = ("RFIN", "0")
    for k in range(1, STAGES + 1):
        lines.append(f"XS{k} {inputs[0]} {inputs[1]} C{k}A C{k}B VB IS{k} VCC 0 logdet_stage")
        inputs = (f"C{k}A", f"C{k}B")
    lines.append("")

    lines.append("* taps on the input and on every stage output, SUM in common")
    lines.append("XT0 T0A T0B SUM VCC IT0 0 logdet_tap")
    for k in range(1, STAGES + 1):
        lines.append(f"XT{k} C{k}A C{k}B SUM VCC IT{k} 0 logdet_tap")
    lines.append("")

    lines += ["* Stand-in for the input tap's coupling: ideal capacitors from RFIN and",
              "* from ground, and ideal resistors to a level 0.12 V below the supply,",
              "* where the stage collectors sit at rest.",
              f"CT0A RFIN T0A {TAP_COUPLING_F:.6g}",
              f"CT0B 0 T0B {TAP_COUPLING_F:.6g}",
              f"RT0A T0A TCM {TAP_BIAS_OHM:.6g}",
              f"RT0B T0B TCM {TAP_BIAS_OHM:.6g}",
              f"VTCM TCM 0 {{vdd-{TAP_BELOW_SUPPLY_V:g}}}",
              ""]

    lines += ["* Stand-in for the PTAT reference: VT ln 8 at 27 C over an rppd strip,",
              "* scaled by T / 300.15 K, into every stage's IREF",
              "VPT PT 0 53.75m",
              "XRPT PT PTX 0 rppd w=1e-6 l=3.44e-6 b=0 m=1",
              "VPTS PTX 0 0"]
    for k in range(1, STAGES + 1):
        lines.append(f"BIS{k} VCC IS{k} I = i(VPTS) * (temper + 273.15) / 300.15")
    lines.append("")

    lines += ["* Stand-in for the base bias: VBE of a diode at a pair side's current,",
              "* plus 0.3 V for the tail",
              "BBD VCC D I = 4 * i(VPTS) * (temper + 273.15) / 300.15",
              "XQBD D D 0 0 npn13G2 Nx=1",
              "VBO VBO D 0.3",
              "EVB VB 0 VBO 0 1",
              ""]

    lines.append("* Stand-in for the zero-TC tap references")
    for k in range(STAGES + 1):
        lines.append(f"IT{k} VCC IT{k} {TAP_REFERENCE_A:.6g}")
    lines.append("")

    lines += ["* 50 ohm source and ideal 50 ohm termination. VAMP is the EMF's peak",
              "* and VFREQ the frequency in GHz.",
              "VAMP AMP 0 PWL(AMPLITUDE)",
              f"VFREQ FGHZ 0 {first_freq_hz / 1e9:g}",
              "BSRC SRC 0 V = v(AMP) * sin(6.283185307e9 * v(FGHZ) * time)",
              "RS SRC RFIN 50",
              "RT RFIN 0 50",
              ""]

    lines += ["* Stand-in for the summing node and output: SUM held on the supply",
              "* through an ammeter, and an ideal copy of its current, less the",
              "* zero-signal share that VZERO holds in uA, into 5 kohm and the bench load",
              "VSUM VCC SUM 0",
              "VZERO ZERO 0 0",
              "BOUT 0 VOUT I = i(VSUM) - 1e-6 * v(ZERO)",
              f"ROUT VOUT 0 {OUTPUT_OHM:.6g}",
              f"RLOAD VOUT 0 {netlist.BENCH_LOAD_OHM:.6g}",
              f"CLOAD VOUT 0 {netlist.BENCH_LOAD_F:.6g}",
              "",
              "VCC VCC 0 {vdd}",
              ""]
    return lines


def _amplitude(levels, step, edge):
    """PWL of the source peak: one step at zero, then one step a level."""
    points = [(0.0, 0.0), (step, 0.0), (step + edge, netlist.amplitude_v(levels[0]))]
    for index in range(1, len(levels)):
        start = (index + 1) * step
        points.append((start, netlist.amplitude_v(levels[index - 1])))
        points.append((start + edge, netlist.amplitude_v(levels[index])))
    pairs = [f"{when:.9g} {value:.6g}" for when, value in points]
    rows = [" ".join(pairs[start:start + 4]) for start in range(0, len(pairs), 4)]
    return "\n+ ".join(rows)


def deck(title, frequencies, levels):
    """Deck text: a zero step and one step a level, one transient a frequency."""
    if not frequencies:
        raise ValueError("no frequency given")
    levels = [float(level) for level in levels]
    if not levels:
        raise ValueError("no input power given")
    for level in levels:
        if not math.isfinite(level):
            raise ValueError(f"input power must be finite, got {level!r}")
    if any(upper <= lower for lower, upper in zip(levels, levels[1:])):
        raise ValueError("input powers must rise from step to step")
    tags = [frequency_tag(freq) for freq in frequencies]
    if len(set(tags)) != len(tags):
        raise ValueError("a frequency is given twice")

    settle, window, step = timing(frequencies)
    edge = min(1 / freq for freq in frequencies) / 10
    stop = (len(levels) + 1) * step
    circuit = "\n".join(_circuit(frequencies[0])).replace(
        "PWL(AMPLITUDE)", f"PWL(\n+ {_amplitude(levels, step, edge)})")

    control = [".control",
               "* measure the zero-signal share at zero input and subtract it from here on",
               "op",
               "let zero_share = 1e6 * i(vsum)",
               'echo "zero_share_ua = $&zero_share"',
               "alter vzero dc = $&zero_share",
               "save vout vcc#branch vsum#branch"]
    for index, level in enumerate(levels, start=1):
        control.append(f'echo "pin_{index:02d} = {level:g}"')

    # one transient a frequency, averages over the last window of every step
    for freq, tag in zip(frequencies, tags):
        period = 1 / freq
        control += ["",
                    f"* {freq / 1e9:g} GHz",
                    f"alter vfreq dc = {freq / 1e9:g}",
                    f"tran {period / 4:.6g} {stop:.9g} 0 {period / STEPS_PER_PERIOD:.6g}"]
        for index in range(len(levels) + 1):
            end = (index + 1) * step
            name = "zero" if index == 0 else f"{index:02d}"
            control += [f"meas tran vout_{tag}_{name} avg v(vout) from={end - window:.9g} to={end:.9g}",
                        f"meas tran vpre_{tag}_{name} avg v(vout) from={end - 2 * window:.9g} "
                        f"to={end - window:.9g}",
                        f"meas tran icc_{tag}_{name} avg i(vcc) from={end - window:.9g} to={end:.9g}"]
    control += [".endc", ".end"]

    head = [f"* {title}",
            "",
            "* Written by python3 -m pencillayout.logdet.chain_bench. Edit the generator,",
            "* not this file.",
            f"* Every step is {step * 1e9:.6g} ns long: {settle * 1e9:.6g} ns for VOUT to settle on 5 kohm",
            f"* and the bench load, then {window * 1e9:.6g} ns averaged. The time step is capped at",
            f"* 1/{STEPS_PER_PERIOD} of a period, because ngspice stopped on a time step too",
            "* small at 1/50.",
            ""]
    return "\n".join(head + [circuit] + control) + "\n"


def decks():
    """Name to text of every chain deck."""
    return {
        "chain_shift": deck("logdet chain of extracted stages and taps, 1 GHz and 6 GHz at the shift levels",
                            SHIFT_FREQUENCIES, shift_levels()),
        "chain_range": deck("logdet chain of extracted stages and taps, 1 GHz from -70 to +6 dBm",
                            RANGE_FREQUENCIES, range_levels()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the chain bench decks")
    parser.add_argument("--check", action="store_true",
                        help="compare the committed decks with the generated ones and write nothing")
    arguments = parser.parse_args(argv)

    stale = []
    for name, text in decks().items():
        path = os.path.join(ROOT, DECKS[name])
        if arguments.check:
            try:
                with open(path) as handle:
                    same = handle.read() == text
            except OSError:
                same = False
            print(f"{DECKS[name]}: {'current' if same else 'stale or missing'}")
            if not same:
                stale.append(path)
        else:
            with open(path, "w") as handle:
                handle.write(text)
            print(f"wrote {DECKS[name]}")
    return 1 if stale else 0


if __name__ == "__main__":
    sys.exit(main())

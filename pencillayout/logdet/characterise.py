"""npn13G2 small-signal table"""

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import tempfile
import time

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
NGSPICE = os.path.join(KIT, "libs.tech", "ngspice")
LIBRARY = os.path.join(NGSPICE, "models", "cornerHBT.lib")
TABLE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "npn13g2_table.csv")

SECTIONS = {"tt": "hbt_typ", "wcs": "hbt_wcs", "bcs": "hbt_bcs"}
TEMPERATURES = (-40, 27, 85)
CURRENTS_UA = (5, 10, 25, 50, 100, 150, 200, 300, 500)
DEVICE = "Nx=1 le=0.9u"
# The stage devices sit near 1.0 to 1.2 V across collector and emitter at the
# three corners, with the base-collector junction reverse-biased
VCE = 1.0

# DC sweep of VBE, and how close the solved bias must come to its current
SWEEP = (0.5, 1.1, 0.001)
CURRENT_TOLERANCE = 0.002

LOW = 1e6
MIDDLE = 1e9
FT_FREQUENCY = 5e9
HIGH = 20e9
FREQUENCIES = (LOW, MIDDLE, FT_FREQUENCY, HIGH)

TITLE = ("# Written by python3 -m pencillayout.logdet.characterise "
         f"(npn13G2 {DEVICE}, VCE {VCE} V). Do not edit, run the generator again.")
FIELDS = ("corner", "temp_c", "ic_ua", "vbe_v", "gm_ms", "r_pi_kohm", "c_pi_ff", "c_mu_ff",
          "r_b_ohm", "c_cs_ff", "ft_ghz")
QUANTITIES = FIELDS[3:]


class CharacterisationError(RuntimeError):
    pass


def section_of(corner):
    try:
        return SECTIONS[corner]
    except (KeyError, TypeError):
        raise CharacterisationError(
            f"unknown HBT corner {corner!r}, known: {', '.join(SECTIONS)}") from None


def simulate(deck, folder, outputs):
    """Run a deck in its folder and return the text of each output file."""
    program = shutil.which("ngspice")
    if program is None:
        raise CharacterisationError("ngspice is not on PATH")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    shutil.copy(os.path.join(NGSPICE, ".spiceinit"), os.path.join(folder, ".spiceinit"))
    for name in outputs:
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.path.dirname(KIT),
                       OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([program, "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CharacterisationError(f"ngspice could not run: {error}") from None
    log = result.stdout + result.stderr
    tail = "\n".join(log.strip().splitlines()[-8:])
    if result.returncode != 0:
        raise CharacterisationError(f"ngspice failed (exit {result.returncode}):\n{tail}")
    found = {}
    for name in outputs:
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            raise CharacterisationError(f"ngspice wrote no {name}:\n{tail}")
        with open(path) as handle:
            found[name] = handle.read()
    return found, log


def numbers(text, name, count):
    """The rows of a wrdata file as floats, each of exactly count columns."""
    rows = []
    for line in text.splitlines():
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise CharacterisationError(f"{name}: not a number in {line.strip()!r}") from None
        if len(row) != count or not all(math.isfinite(value) for value in row):
            raise CharacterisationError(f"{name}: expected {count} finite columns, got {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise CharacterisationError(f"{name} is empty")
    return rows


def header(corner, temperature, title):
    return (f"* {title}\n"
            f".lib {LIBRARY} {section_of(corner)}\n"
            f".temp {temperature}\n")


def sweep(corner, temperature, folder):
    """Collector current against VBE of the kit's four-terminal npn13G2 at VCE, with self-heating.

    Each table current is forced by the VBE that this sweep gives for it, interpolated in
    log current, with the collector held at VCE (1.0 V) by a source.
    """
    start, stop, step = SWEEP
    deck = (header(corner, temperature, f"npn13G2 VBE sweep, {corner}, {temperature} C")
            + f"vbase base 0 dc {start}\n"
            + f"vcollector collector 0 dc {VCE}\n"
            + "vsubstrate substrate 0 dc 0\n"
            + f"xq collector base 0 substrate npn13G2 {DEVICE}\n"
            + ".control\nset num_threads=1\nset wr_singlescale\n"
            + f"dc vbase {start} {stop} {step}\n"
            + "let ic = -i(vcollector)\nwrdata sweep.txt ic\n.endc\n.end\n")
    files, _ = simulate(deck, folder, ["sweep.txt"])
    return [tuple(row) for row in numbers(files["sweep.txt"], "sweep.txt", 2)]


def solve_vbe(points, current):
    """VBE that gives the current, interpolated in log current between sweep points."""
    for (v0, i0), (v1, i1) in zip(points, points[1:]):
        if 0 < i0 <= current <= i1:
            share = math.log(current / i0) / math.log(i1 / i0)
            return v0 + share * (v1 - v0)
    raise CharacterisationError(
        f"{current * 1e6:g} uA is outside the VBE sweep ({points[0][0]:g} to {points[-1][0]:g} V)")


def check_current(measured, target):
    if not abs(measured / target - 1) <= CURRENT_TOLERANCE:
        raise CharacterisationError(
            f"collector current {measured * 1e6:.3f} uA misses {target * 1e6:g} uA "
            f"by more than {100 * CURRENT_TOLERANCE:g}%")


def small_signal_deck(corner, temperature, biases):
    """Two copies of the device at every bias, one driven at the base and one at the collector.

    The five-terminal npn13G2_5t carries the same model card as npn13G2 and brings out
    the thermal node. A 1 mF capacitor holds that node at its DC rise in AC, so the
    operating point includes self-heating while the small-signal figures are isothermal,
    as the device sees them at 1 GHz and above (the card's thermal pole is near 33 MHz).
    With the node left free, gm at 1 MHz comes out 1.8% lower at 100 uA and 5% lower at
    500 uA (tt, 27 C).
    """
    lines = [header(corner, temperature, f"npn13G2 small signal, {corner}, {temperature} C")]
    for index, vbe in enumerate(biases):
        for port in ("base", "collector"):
            name = f"{port[0]}{index}"
            drive_base = " ac 1" if port == "base" else ""
            drive_collector = " ac 1" if port == "collector" else ""
            lines.append(f"vb{name} base{name} 0 dc {vbe:.6f}{drive_base}\n"
                         f"vc{name} collector{name} 0 dc {VCE}{drive_collector}\n"
                         f"vs{name} substrate{name} 0 dc 0\n"
                         f"xq{name} collector{name} base{name} 0 substrate{name} thermal{name} "
                         f"npn13G2_5t {DEVICE}\n"
                         f"cth{name} thermal{name} 0 1m\n")
    vectors = " ".join(f"i(vbb{index}) i(vcb{index}) i(vbc{index}) i(vcc{index}) i(vsc{index})"
                       for index in range(len(biases)))

    # operating point, then one AC point a frequency
    lines.append(".control\nset num_threads=1\nset wr_singlescale\nop\n")
    for index in range(len(biases)):
        lines.append(f"let ic{index} = -i(vcb{index})\n")
    currents = " ".join(f"ic{index}" for index in range(len(biases)))
    lines.append(f"wrdata op.txt {currents}\n")
    for number, frequency in enumerate(FREQUENCIES):
        lines.append(f"ac lin 1 {frequency:g} {frequency:g}\nwrdata ac{number}.txt {vectors}\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def extract(points):
    """Hybrid-pi figures of one bias from its y-parameters.

    points maps each frequency to (y11, y21, y12, y22, ysub) with the emitter and
    substrate grounded, port 1 at the base and port 2 at the collector. ysub is the
    current out of the substrate terminal for 1 V on the collector.

    gm is Re(y21) at 1 MHz. C_mu is -Im(y12)/omega and C_pi is Im(y11 + y12)/omega at
    1 GHz. r_b and r_pi are fitted so that the hybrid-pi input admittance
    1 / (r_b + 1 / (1/r_pi + j omega (C_pi + C_mu))) equals y11 at 20 GHz and at 1 MHz.
    Re(1/y11) at 20 GHz alone overstates r_b by the real part of the intrinsic input
    (8 ohm at tt, 27 C, 100 uA), which the hybrid-pi adds again. Fitted at 50 GHz
    instead, r_b moves by less than 0.3%. At 5 GHz it moves by up to 6% (wcs, 85 C,
    500 uA), because the intrinsic part to remove is then large.

    C_cs is Im(ysub)/omega at 1 GHz and holds the junction in series with the substrate
    network (Rsub 400 ohm parallel to Csub 21.5 fF), whose impedance is negligible there.
    ft is f |h21| at 5 GHz, where |h21| falls at 20 dB a decade (f beta is below 0.7 GHz
    at every point).

    The sizing code's hybrid-pi has no emitter resistance, so every figure is taken at
    the terminals, and gm and C_pi already hold the degeneration by re (28.5 ohm).

    Note that r_b reproduces y11 but is not the noise resistance of the base. At tt,
    27 C and 100 uA an ngspice noise run gives 2.25 nV/rtHz at 1 GHz at the base,
    against 2.01 nV/rtHz from 4kT r_b with collector and base shot noise.
    """
    y11_low, y21_low = points[LOW][:2]
    gm = y21_low.real

    # capacitances at 1 GHz
    omega = 2 * math.pi * MIDDLE
    y11_middle, _, y12_middle, _, ysub_middle = points[MIDDLE]
    c_mu = -y12_middle.imag / omega
    c_pi = (y11_middle + y12_middle).imag / omega
    c_cs = ysub_middle.imag / omega

    # fit r_b and r_pi together
    omega_high = 2 * math.pi * HIGH
    y11_high = points[HIGH][0]
    r_b = 0.0
    for _ in range(4):
        g_pi = (1 / (1 / y11_low - r_b)).real
        r_b = (1 / y11_high).real - (1 / complex(g_pi, omega_high * (c_pi + c_mu))).real

    # ft from the current gain
    y11_ft, y21_ft = points[FT_FREQUENCY][:2]
    ft = FT_FREQUENCY * abs(y21_ft / y11_ft)
    return {"gm": gm, "r_pi": 1 / g_pi, "c_pi": c_pi, "c_mu": c_mu, "r_b": r_b,
            "c_cs": c_cs, "ft": ft}


def characterise(corner, temperature, currents_ua=CURRENTS_UA):
    """Table rows of one HBT corner and temperature."""
    section_of(corner)
    if not currents_ua:
        raise CharacterisationError("no collector current given")

    # bias from the sweep, then the small-signal run
    with tempfile.TemporaryDirectory(prefix="npn13g2_") as folder:
        points = sweep(corner, temperature, folder)
        biases = [solve_vbe(points, current * 1e-6) for current in currents_ua]
        outputs = ["op.txt"] + [f"ac{number}.txt" for number in range(len(FREQUENCIES))]
        files, _ = simulate(small_signal_deck(corner, temperature, biases), folder, outputs)

    # read the operating currents and the y-parameters
    operating = numbers(files["op.txt"], "op.txt", 1 + len(biases))[0][1:]
    columns = 1 + 10 * len(biases)
    responses = {}
    for number, frequency in enumerate(FREQUENCIES):
        row = numbers(files[f"ac{number}.txt"], f"ac{number}.txt", columns)[0]
        if not math.isclose(row[0], frequency, rel_tol=1e-6):
            raise CharacterisationError(f"ac{number}.txt is at {row[0]:g} Hz, not {frequency:g} Hz")
        # negate each source current to get the current into the device
        responses[frequency] = [-complex(row[1 + 2 * k], row[2 + 2 * k]) for k in range(5 * len(biases))]

    # one row a bias, the 5t operating point checked against the 4t sweep
    rows = []
    for index, (current, vbe) in enumerate(zip(currents_ua, biases)):
        check_current(operating[index], current * 1e-6)
        points = {}
        for frequency, values in responses.items():
            y11, y21, y12, y22, ysub = values[5 * index:5 * index + 5]
            points[frequency] = (y11, y21, y12, y22, -ysub)
        figures = extract(points)
        rows.append({"corner": corner, "temp_c": temperature, "ic_ua": current,
                     "vbe_v": vbe, "gm_ms": figures["gm"] * 1e3,
                     "r_pi_kohm": figures["r_pi"] * 1e-3, "c_pi_ff": figures["c_pi"] * 1e15,
                     "c_mu_ff": figures["c_mu"] * 1e15, "r_b_ohm": figures["r_b"],
                     "c_cs_ff": figures["c_cs"] * 1e15, "ft_ghz": figures["ft"] * 1e-9})

    # refuse any figure that is not a positive number
    for row in rows:
        for name in QUANTITIES:
            if not (math.isfinite(row[name]) and row[name] > 0):
                raise CharacterisationError(
                    f"{name} is {row[name]:g} at {corner}, {temperature} C, {row['ic_ua']} uA")
    return rows


def write_table(rows, path=TABLE):
    with open(path, "w", newline="") as handle:
        handle.write(TITLE + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(FIELDS)
        for row in rows:
            writer.writerow([row["corner"], f"{row['temp_c']:g}", f"{row['ic_ua']:g}"]
                            + [f"{row[name]:.5g}" for name in QUANTITIES])


def read_table(path=TABLE):
    """Rows of a table as written by write_table, with every quantity checked."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CharacterisationError(f"cannot read the npn13G2 table: {error}") from None
    if not lines or not lines[0].startswith("# Written by python3 -m pencillayout.logdet.characterise"):
        raise CharacterisationError(f"{path}: first line is not the generator's comment")
    if len(lines) < 2 or tuple(lines[1].split(",")) != FIELDS:
        raise CharacterisationError(f"{path}: header is not {','.join(FIELDS)}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        words = line.split(",")
        if len(words) != len(FIELDS):
            raise CharacterisationError(f"{path}:{number}: expected {len(FIELDS)} fields, got {line!r}")
        row = {"corner": words[0]}
        if words[0] not in SECTIONS:
            raise CharacterisationError(f"{path}:{number}: unknown corner {words[0]!r}")
        for name, word in zip(FIELDS[1:], words[1:]):
            try:
                row[name] = float(word)
            except ValueError:
                raise CharacterisationError(f"{path}:{number}: {name} is not a number: {word!r}") from None
            if not math.isfinite(row[name]):
                raise CharacterisationError(f"{path}:{number}: {name} is not finite: {word!r}")
            if name in QUANTITIES and row[name] <= 0:
                raise CharacterisationError(f"{path}:{number}: {name} must be positive, got {word}")
        rows.append(row)
    if not rows:
        raise CharacterisationError(f"{path} holds no rows")
    return rows


def plain(value):
    return int(value) if float(value).is_integer() else value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pencillayout.logdet.characterise",
                                     description="Write the npn13G2 small-signal table from ngspice runs.")
    parser.add_argument("--corner", action="append", choices=sorted(SECTIONS),
                        help="HBT corner (repeat for more), all three by default")
    parser.add_argument("--temperature", action="append", type=float,
                        help="temperature in C (repeat for more), -40, 27 and 85 by default")
    parser.add_argument("--current", action="append", type=float,
                        help="collector current in uA (repeat for more), the seven table currents by default")
    parser.add_argument("--output", default=TABLE, help="table to write")
    arguments = parser.parse_args(argv)
    corners = arguments.corner or list(SECTIONS)
    temperatures = [plain(value) for value in arguments.temperature or TEMPERATURES]
    currents = [plain(value) for value in arguments.current or CURRENTS_UA]
    partial = arguments.corner or arguments.temperature or arguments.current
    if partial and os.path.abspath(arguments.output) == TABLE:
        print("characterise: error: a partial run must name its own --output, "
              "the committed table holds every point", file=sys.stderr)
        return 1

    # run every corner and temperature before the table is touched
    started = time.monotonic()
    rows = []
    try:
        for corner in corners:
            for temperature in temperatures:
                begun = time.monotonic()
                found = characterise(corner, temperature, currents)
                rows.extend(found)
                print(f"{corner} {temperature:g} C: {len(found)} points in "
                      f"{time.monotonic() - begun:.2f} s", flush=True)
    except CharacterisationError as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1
    write_table(rows, arguments.output)
    print(f"wrote {len(rows)} rows to {arguments.output} in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""ngspice runs at the project's corners"""

import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
NGSPICE = os.path.join(KIT, "libs.tech", "ngspice")
MODELS = os.path.join(NGSPICE, "models")

FIGURE = re.compile(r"^(\w+) = (\S+)$")
FAILURE = re.compile(r"^\s*(Error\b|.*simulation\(s\) aborted|.*\bfailed!)", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    mos: str
    hbt: str
    res: str
    cap: str
    vdd: float
    temp: float | None


# The crossings have no temperature of their own, so a run there must name one.
CORNERS = {
    "tt": Corner("mos_tt", "hbt_typ", "res_typ", "cap_typ", 1.5, 27.0),
    "slow": Corner("mos_ss", "hbt_wcs", "res_wcs", "cap_wcs", 1.35, -40.0),
    "fast": Corner("mos_ff", "hbt_bcs", "res_bcs", "cap_bcs", 1.65, 85.0),
    "fast_hbt": Corner("mos_ff", "hbt_bcs", "res_wcs", "cap_wcs", 1.5, None),
    "slow_hbt": Corner("mos_ss", "hbt_wcs", "res_bcs", "cap_bcs", 1.5, None),
}


def corner_of(name):
    """The Corner of a name, with a clear error for an unknown one."""
    try:
        return CORNERS[name]
    except (KeyError, TypeError):
        raise SpiceError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}") from None


def vdd_of(name):
    return corner_of(name).vdd


def header(corner, temp=None, seed=None):
    """Library, supply and temperature lines of a corner.

    With a seed, the libraries' mismatch sections are taken and the seed set,
    so that the run is one repeatable mismatch sample.
    """
    chosen = corner_of(corner)
    if temp is None:
        temp = chosen.temp
    if temp is None:
        raise SpiceError(f"corner {corner!r} has no temperature of its own; pass temp")
    if not isinstance(temp, (int, float)) or not math.isfinite(temp):
        raise SpiceError(f"temperature must be a finite number, got {temp!r}")
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise SpiceError(f"seed must be a whole number from 1, got {seed!r}")
    suffix = "" if seed is None else "_mismatch"
    lines = [f".lib {os.path.join(MODELS, 'cornerHBT.lib')} {chosen.hbt}{suffix}",
             f".lib {os.path.join(MODELS, 'cornerRES.lib')} {chosen.res}{suffix}",
             f".lib {os.path.join(MODELS, 'cornerCAP.lib')} {chosen.cap}{suffix}",
             f".lib {os.path.join(MODELS, 'cornerMOSlv.lib')} {chosen.mos}{suffix}",
             f".param vdd={chosen.vdd}",
             f".temp {temp}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def figure_lines(text):
    """The `name = value` lines of an ngspice log, in order, as (name, float) pairs."""
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise SpiceError(f"figure {name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"figure {name} is not finite: {word!r}")
        found.append((name, value))
    return found


def figures_of(text):
    """The `name = value` lines of an ngspice log, as floats, the last of each name."""
    return dict(figure_lines(text))


def log_of(deck_text, corner, temp=None, timeout=900, keep=None):
    """What a deck prints at a corner, once ngspice has exited cleanly and reported no error.

    The deck's first line is its title. The corner's libraries, `vdd` and
    temperature are placed after it. `keep` names a folder that receives a
    copy of the deck and log.
    """
    if not isinstance(deck_text, str) or not deck_text.strip():
        raise SpiceError("empty deck")
    lead = header(corner, temp)
    title, _, body = deck_text.partition("\n")
    deck = f"{title}\n{lead}{body}"
    if not deck.rstrip().lower().endswith(".end"):
        deck = deck.rstrip() + "\n.end\n"

    # find ngspice
    program = shutil.which("ngspice")
    if program is None:
        raise SpiceError("ngspice is not on PATH")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.path.dirname(KIT),
                       OMP_NUM_THREADS="1")

    # run beside the kit's .spiceinit
    with tempfile.TemporaryDirectory(prefix="logdet_spice_") as folder:
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(deck)
        shutil.copy(os.path.join(NGSPICE, ".spiceinit"), os.path.join(folder, ".spiceinit"))
        try:
            result = subprocess.run([program, "-b", "run.sp"], cwd=folder, env=environment,
                                    capture_output=True, text=True, timeout=timeout)
        except FileNotFoundError:
            raise SpiceError(f"ngspice could not be started ({program})") from None
        except subprocess.TimeoutExpired:
            raise SpiceError(f"ngspice ran past {timeout} s at corner {corner}") from None
        log = result.stdout + result.stderr
        if keep:
            os.makedirs(keep, exist_ok=True)
            shutil.copy(os.path.join(folder, "run.sp"), os.path.join(keep, "run.sp"))
            with open(os.path.join(keep, "run.log"), "w") as handle:
                handle.write(log)

    # judge the log
    tail = "\n".join(log.strip().splitlines()[-15:])
    if result.returncode != 0:
        raise SpiceError(f"ngspice failed at corner {corner} (exit {result.returncode}):\n{tail}")
    faults = [line.strip() for line in log.splitlines() if FAILURE.match(line)]
    if faults:
        raise SpiceError(f"ngspice reported an error at corner {corner}: {faults[0]}\n{tail}")
    return result.stdout


def run(deck_text, corner, temp=None, expect=(), timeout=900, keep=None):
    """Figures that a deck prints at a corner, as `log_of` runs it.

    `expect` names figures that must be printed.
    """
    output = log_of(deck_text, corner, temp, timeout, keep)
    tail = "\n".join(output.strip().splitlines()[-15:])
    figures = figures_of(output)
    if not figures:
        raise SpiceError(f"ngspice printed no figure at corner {corner}:\n{tail}")
    missing = [name for name in expect if name not in figures]
    if missing:
        raise SpiceError(f"ngspice did not print {', '.join(missing)} at corner {corner}:\n{tail}")
    return figures

"""Figures of the chain benches"""

import math
import os
import re
import sys

from . import conformance
from .conformance import ConformanceError

LOG = "run.log"
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)")
STEP = re.compile(r"^(vout|vpre|icc)_(\w+?)_(zero|\d{2})$")
PIN = re.compile(r"^pin_(\d{2})$")
FAILURE = re.compile(r"^\s*(Error\b|.*simulation\(s\) aborted|.*\bfailed!)", re.IGNORECASE)
FREQUENCIES = {"1g": 1e9, "6g": 6e9}
CURVE_FILES = {"1g": "curve_1ghz.csv", "6g": "curve_6ghz.csv"}


class ChainError(ValueError):
    pass


def figures_of(text):
    """The `name = value` lines of an ngspice log, as floats.

    A name printed twice with two values, or a value that is no finite
    number, fails, because either means the log cannot be trusted."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise ChainError(f"line {number}: {name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise ChainError(f"line {number}: {name} is not finite: {word!r}")
        if name in found and found[name] != value:
            raise ChainError(f"line {number}: {name} printed twice, {found[name]:g} and {value:g}")
        found[name] = value
    return found


class Steps:
    """Levels and step averages of one chain run."""

    def __init__(self, found):
        indices = sorted(int(PIN.match(name).group(1)) for name in found if PIN.match(name))
        if not indices:
            raise ChainError("the log gives no input power (pin_NN)")
        if indices != list(range(1, len(indices) + 1)):
            raise ChainError(f"input powers are not numbered 1 to {len(indices)}")
        self.pin_dbm = [found[f"pin_{index:02d}"] for index in indices]
        if "zero_share_ua" not in found:
            raise ChainError("the log gives no zero-signal share (zero_share_ua)")
        self.zero_share_ua = found["zero_share_ua"]

        # every frequency that has any step figure must have all of them
        tags = sorted({STEP.match(name).group(2) for name in found if STEP.match(name)})
        if not tags:
            raise ChainError("the log gives no step average (vout_TAG_NN)")
        unknown = [tag for tag in tags if tag not in FREQUENCIES]
        if unknown:
            raise ChainError(f"unknown frequency tag(s): {', '.join(unknown)}")
        self.tags = tags
        self.values = {}
        for tag in tags:
            for kind in ("vout", "vpre", "icc"):
                for step in ["zero"] + [f"{index:02d}" for index in indices]:
                    name = f"{kind}_{tag}_{step}"
                    if name not in found:
                        raise ChainError(f"the log lacks {name}")
                    self.values[name] = found[name]

    def curve(self, tag):
        """VOUT and supply current against input power at one frequency."""
        count = len(self.pin_dbm)
        vout = [self.values[f"vout_{tag}_{index:02d}"] for index in range(1, count + 1)]
        idd = [-1e3 * self.values[f"icc_{tag}_{index:02d}"] for index in range(1, count + 1)]
        return conformance.make_curve(self.pin_dbm, vout, idd, source=f"{tag} curve")

    def settle_error_db(self, tag, slope_v_per_db):
        """Largest change between the last two windows of a step, in dB at this slope."""
        count = len(self.pin_dbm)
        changes = [abs(self.values[f"vout_{tag}_{index:02d}"] - self.values[f"vpre_{tag}_{index:02d}"])
                   for index in range(1, count + 1)]
        return max(changes) / slope_v_per_db


def write_curve(path, curve):
    with open(path, "w") as handle:
        handle.write(conformance.HEADER + "\n")
        for pin, vout, idd in zip(curve.pin_dbm, curve.vout_v, curve.idd_ma):
            handle.write(f"{pin:g},{vout:.6g},{idd:.6g}\n")


def shift_figures(steps):
    """Intercept shift, slope ratio and reading error, with both lines."""
    low, high = steps.curve("1g"), steps.curve("6g")
    found = dict(conformance.pair_figures(low, high))
    for tag, curve in (("1ghz", low), ("6ghz", high)):
        line = conformance.fit_line(curve.pin_dbm, curve.vout_v)
        found[f"slope_{tag}_mv_per_db"] = 1e3 * line.slope_v_per_db
        found[f"intercept_{tag}_dbm"] = line.intercept_dbm
    line = conformance.fit_line(low.pin_dbm, low.vout_v)
    found["settle_max_db"] = max(steps.settle_error_db(tag, line.slope_v_per_db) for tag in ("1g", "6g"))
    return found, {"1g": low, "6g": high}


def range_figures(steps):
    """Conformance figures at 1 GHz, with the ends and centre of the widest run."""
    curve = steps.curve("1g")
    found, notes = conformance.figures(curve)
    run = conformance.conformance_range(curve)
    found["range_first_dbm"] = curve.pin_dbm[run.first]
    found["range_last_dbm"] = curve.pin_dbm[run.last]
    found["range_centre_dbm"] = (curve.pin_dbm[run.first] + curve.pin_dbm[run.last]) / 2
    found["settle_max_db"] = steps.settle_error_db("1g", run.line.slope_v_per_db)
    return found, notes, {"1g": curve}


def evaluate(text):
    """Figures, notes and curves of one run's log; a log with an ngspice error fails."""
    for line in text.splitlines():
        if FAILURE.match(line):
            raise ChainError(f"ngspice reported: {line.strip()}")
    steps = Steps(figures_of(text))
    if steps.tags == ["1g", "6g"]:
        found, curves = shift_figures(steps)
        notes = []
    elif steps.tags == ["1g"]:
        found, notes, curves = range_figures(steps)
    else:
        raise ChainError(f"no figures for the frequencies {', '.join(steps.tags)}")
    found["zero_share_ua"] = steps.zero_share_ua
    for tag in steps.tags:
        found[f"vout_zero_{tag}_mv"] = 1e3 * steps.values[f"vout_{tag}_zero"]
    return found, notes, curves


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1 or (argv and argv[0].startswith("-")):
        print("usage: chain [RUN.log]", file=sys.stderr)
        return 2
    directory = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[0] if argv else os.path.join(directory, LOG)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        print(f"chain: cannot read the log: {error}", file=sys.stderr)
        return 1
    try:
        found, notes, curves = evaluate(text)
    except (ChainError, ConformanceError) as error:
        print(f"chain: {path}: {error}", file=sys.stderr)
        return 1

    # keep the curves beside the log for the conformance script
    folder = os.path.dirname(os.path.abspath(path))
    for tag, curve in curves.items():
        write_curve(os.path.join(folder, CURVE_FILES[tag]), curve)
    for note in notes:
        print(f"chain: note: {note}", file=sys.stderr)
    conformance.print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Log conformance fit of a detector sweep."""

import math
import os
import sys
from typing import NamedTuple

HEADER = "pin_dbm,vout_v,idd_ma"
FILE = "curve.csv"
PAIR_FILES = ("curve_1ghz.csv", "curve_6ghz.csv")

LIMIT_DB = 1.0
WINDOW_DB = 40.0
LEAST_POINTS = 3

# Powers and errors closer than this are taken as equal, so float noise
# never decides a window edge, a 40 dB run or a tie
TOLERANCE_DB = 1e-6


class ConformanceError(ValueError):
    pass


class Curve(NamedTuple):
    pin_dbm: tuple
    vout_v: tuple
    idd_ma: tuple


class Line(NamedTuple):
    """VOUT = slope (Pin - intercept), slope in V/dB."""
    slope_v_per_db: float
    intercept_dbm: float

    def vout(self, pin_dbm):
        return self.slope_v_per_db * (pin_dbm - self.intercept_dbm)


class Run(NamedTuple):
    first: int
    last: int
    span_db: float
    line: Line
    peak_error_db: float


def make_curve(pin_dbm, vout_v, idd_ma=None, source="curve"):
    """Check a swept curve and sort it by input power."""
    pin = [float(value) for value in pin_dbm]
    vout = [float(value) for value in vout_v]
    idd = None if idd_ma is None else [float(value) for value in idd_ma]

    # check lengths and values
    if len(vout) != len(pin) or (idd is not None and len(idd) != len(pin)):
        raise ConformanceError(f"{source}: columns differ in length")
    for name, column in (("pin_dbm", pin), ("vout_v", vout), ("idd_ma", idd or [])):
        for value in column:
            if not math.isfinite(value):
                raise ConformanceError(f"{source}: {name} must be finite, got {value}")
    for value in idd or []:
        if value <= 0:
            raise ConformanceError(f"{source}: supply current must be positive (mA drawn from VCC), got {value:g}")
    if len(pin) < LEAST_POINTS:
        raise ConformanceError(f"{source}: need at least {LEAST_POINTS} points, got {len(pin)}")

    # sort by power, then refuse repeats
    order = sorted(range(len(pin)), key=lambda index: pin[index])
    pin = tuple(pin[index] for index in order)
    vout = tuple(vout[index] for index in order)
    idd = None if idd is None else tuple(idd[index] for index in order)
    for lower, upper in zip(pin, pin[1:]):
        if upper - lower <= TOLERANCE_DB:
            raise ConformanceError(f"{source}: input power {lower:g} dBm appears twice")
    return Curve(pin, vout, idd)


def read_curve(path):
    """Curve from a bench file: header line, then pin_dbm,vout_v,idd_ma rows."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ConformanceError(f"cannot read curve: {error}") from error
    if not lines:
        raise ConformanceError(f"{path}: empty file")
    if lines[0].strip() != HEADER:
        raise ConformanceError(f"{path}: first line must be {HEADER!r}, got {lines[0]!r}")

    # parse the rows
    columns = ([], [], [])
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split(",")
        if len(fields) != 3:
            raise ConformanceError(f"{path}:{number}: need 3 columns, got {len(fields)}: {line!r}")
        for column, field in zip(columns, fields):
            try:
                value = float(field)
            except ValueError:
                raise ConformanceError(f"{path}:{number}: not a number: {field.strip()!r}") from None
            if not math.isfinite(value):
                raise ConformanceError(f"{path}:{number}: not a finite number: {field.strip()!r}")
            column.append(value)

    return make_curve(*columns, source=path)


def fit_line(pin_dbm, vout_v):
    """Least-squares line through the points."""
    count = len(pin_dbm)
    if count < 2:
        raise ConformanceError(f"a line needs at least 2 points, got {count}")
    pin_mean = sum(pin_dbm) / count
    vout_mean = sum(vout_v) / count
    sxx = sum((pin - pin_mean) ** 2 for pin in pin_dbm)
    sxy = sum((pin - pin_mean) * (vout - vout_mean) for pin, vout in zip(pin_dbm, vout_v))
    if sxx <= 0:
        raise ConformanceError("a line needs two distinct input powers")
    slope = sxy / sxx
    if not slope > 0:
        raise ConformanceError(f"fitted slope is {slope:g} V/dB, not positive, so no reading can be judged")
    return Line(slope, pin_mean - vout_mean / slope)


def errors_db(line, pin_dbm, vout_v):
    """Error of each point against the line, in dB of input power."""
    return [(vout - line.vout(pin)) / line.slope_v_per_db for pin, vout in zip(pin_dbm, vout_v)]


def central_window(pin_dbm, first, last):
    """Indices of the run's points within 20 dB of its centre; the whole run up to 40 dB.

    A point exactly 20 dB from the centre is inside. Where a window edge falls
    between grid points the window holds fewer than 40 dB."""
    if pin_dbm[last] - pin_dbm[first] <= WINDOW_DB + TOLERANCE_DB:
        return list(range(first, last + 1))
    centre = (pin_dbm[first] + pin_dbm[last]) / 2
    half = WINDOW_DB / 2 + TOLERANCE_DB
    return [index for index in range(first, last + 1) if abs(pin_dbm[index] - centre) <= half]


def judge_run(curve, first, last):
    """Run from first to last against the line over its central 40 dB, or None with no positive slope."""
    window = central_window(curve.pin_dbm, first, last)
    try:
        line = fit_line([curve.pin_dbm[i] for i in window], [curve.vout_v[i] for i in window])
    except ConformanceError:
        return None
    errors = errors_db(line, curve.pin_dbm[first:last + 1], curve.vout_v[first:last + 1])
    span = curve.pin_dbm[last] - curve.pin_dbm[first]
    return Run(first, last, span, line, max(abs(error) for error in errors))


def conformance_range(curve):
    """Widest run of consecutive points all within +-1 dB of its own central line.

    A run holds at least three points. Of runs equally wide, the one with the
    smaller peak error wins, then the one at lower power."""
    best = None
    judged = False
    count = len(curve.pin_dbm)

    # try every run
    for first in range(count):
        for last in range(first + LEAST_POINTS - 1, count):
            run = judge_run(curve, first, last)
            if run is None:
                continue
            judged = True
            if run.peak_error_db > LIMIT_DB:
                continue
            if best is None or run.span_db > best.span_db + TOLERANCE_DB:
                best = run
            elif run.span_db > best.span_db - TOLERANCE_DB and run.peak_error_db < best.peak_error_db - TOLERANCE_DB:
                best = run

    if not judged:
        raise ConformanceError("no run has a positive fitted slope, so no range can be judged")
    if best is None:
        raise ConformanceError(f"no run of {LEAST_POINTS} or more points lies within +-{LIMIT_DB:g} dB of its line")
    return best


def ripple_db(curve):
    """Smallest peak error of any run spanning exactly 40 dB, about its own line."""
    pin = curve.pin_dbm
    peaks = []
    spans = False
    for first in range(len(pin)):
        for last in range(first + 1, len(pin)):
            if abs(pin[last] - pin[first] - WINDOW_DB) > TOLERANCE_DB:
                continue
            spans = True
            run = judge_run(curve, first, last)
            if run is not None:
                peaks.append(run.peak_error_db)
    if not spans:
        raise ConformanceError(f"no two input powers are exactly {WINDOW_DB:g} dB apart")
    if not peaks:
        raise ConformanceError(f"no {WINDOW_DB:g} dB run has a positive fitted slope")
    return min(peaks)


def figures(curve):
    """Conformance bench figures, name to value in print order, and notes on what was left out.

    A ripple that cannot be measured is left out with a note, so its own row
    fails as unread while the other figures still stand."""
    if curve.idd_ma is None:
        raise ConformanceError("the curve has no supply current")
    run = conformance_range(curve)
    found = {
        "range_1ghz_db": run.span_db,
        "slope_mv_per_db": 1e3 * run.line.slope_v_per_db,
        "intercept_dbm": run.line.intercept_dbm,
    }
    notes = []
    try:
        found["ripple_1ghz_db"] = ripple_db(curve)
    except ConformanceError as error:
        notes.append(f"ripple_1ghz_db left out: {error}")
    found["idd_max_ma"] = max(curve.idd_ma)
    found["vout_floor_v"] = curve.vout_v[0]
    found["vout_top_v"] = curve.vout_v[-1]
    return found, notes


def pair_figures(curve_1ghz, curve_6ghz):
    """Shift bench figures of two curves taken at the same input powers."""
    if len(curve_1ghz.pin_dbm) != len(curve_6ghz.pin_dbm) or any(
            abs(low - high) > TOLERANCE_DB for low, high in zip(curve_1ghz.pin_dbm, curve_6ghz.pin_dbm)):
        raise ConformanceError("the two curves are not taken at the same input powers")
    try:
        line_1ghz = fit_line(curve_1ghz.pin_dbm, curve_1ghz.vout_v)
    except ConformanceError as error:
        raise ConformanceError(f"1 GHz curve: {error}") from None
    try:
        line_6ghz = fit_line(curve_6ghz.pin_dbm, curve_6ghz.vout_v)
    except ConformanceError as error:
        raise ConformanceError(f"6 GHz curve: {error}") from None

    # keep the sign of the largest reading error; on equal size the lower power's
    readings = errors_db(line_1ghz, curve_6ghz.pin_dbm, curve_6ghz.vout_v)
    worst = max(readings, key=abs)
    return {
        "intercept_shift_db": line_6ghz.intercept_dbm - line_1ghz.intercept_dbm,
        "slope_ratio_6ghz": line_6ghz.slope_v_per_db / line_1ghz.slope_v_per_db,
        "reading_error_max_db": worst,
    }


def print_figures(found):
    for name, value in found.items():
        print(f"{name} = {value:.4f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if argv and argv[0] == "--pair":
            paths = argv[1:] or [os.path.join(directory, name) for name in PAIR_FILES]
            if len(paths) != 2:
                print("usage: conformance --pair [CURVE_1GHZ.csv CURVE_6GHZ.csv]", file=sys.stderr)
                return 2
            print_figures(pair_figures(read_curve(paths[0]), read_curve(paths[1])))
            return 0
        if len(argv) > 1 or (argv and argv[0].startswith("-")):
            print("usage: conformance [CURVE.csv] | --pair [CURVE_1GHZ.csv CURVE_6GHZ.csv]", file=sys.stderr)
            return 2
        found, notes = figures(read_curve(argv[0] if argv else os.path.join(directory, FILE)))
    except ConformanceError as error:
        print(f"conformance: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"conformance: note: {note}", file=sys.stderr)
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())

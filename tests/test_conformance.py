"""Log conformance fit of the conformance and shift benches."""

import math
import os
import subprocess
import sys

import pytest

from pencillayout.measure import conformance

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write_curve(path, pin, vout, idd=None, header=conformance.HEADER):
    idd = [1.0] * len(pin) if idd is None else idd
    rows = [f"{p!r},{v!r},{i!r}" for p, v, i in zip(pin, vout, idd)]
    path.write_text("\n".join([header] + rows) + "\n")
    return str(path)


def run_post(directory, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, "-m", "pencillayout.measure.conformance", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def parse(stdout):
    found = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def softplus(x):
    return math.log1p(math.exp(-abs(x))) + max(x, 0.0)


def detector_like(pin):
    # 20 mV/dB from -60 to 0 dBm, soft ends, a small log ripple of 9.7 dB period
    return [0.1 * softplus((p + 60) / 5) - 0.1 * softplus(p / 5) + 0.003 * math.sin(2 * math.pi * p / 9.7)
            for p in pin]


def grid(low, high, step):
    return [low + step * index for index in range(round((high - low) / step) + 1)]


def line(pin, slope, intercept):
    return [slope * (p - intercept) for p in pin]


# Straight lines

@pytest.mark.parametrize("low, high, step", [(-60, -20, 4), (-70, 6, 2)])
def test_straight_line(low, high, step):
    # VOUT = 0.02 (Pin + 80) passes through every point, so the fit is that line
    print(f"straight line on {low} to {high} dBm in {step} dB steps")
    pin = grid(low, high, step)
    vout = line(pin, 0.02, -80.0)
    found, notes = conformance.figures(conformance.make_curve(pin, vout, [1.0] * len(pin)))
    assert notes == []
    assert found["range_1ghz_db"] == pytest.approx(high - low)
    assert found["slope_mv_per_db"] == pytest.approx(20.0)
    assert found["intercept_dbm"] == pytest.approx(-80.0)
    assert found["ripple_1ghz_db"] == pytest.approx(0.0, abs=1e-9)
    assert found["vout_floor_v"] == pytest.approx(0.02 * (low + 80))
    assert found["vout_top_v"] == pytest.approx(0.02 * (high + 80))


def test_five_points_by_hand():
    # Pin -40 -30 -20 -10 0, mean -20; VOUT .60 .81 1.00 1.19 1.40, mean 1.00
    # Sxx = 400 + 100 + 0 + 100 + 400 = 1000
    # Sxy = 20 (.40) + 10 (.19) + 0 + 10 (.19) + 20 (.40) = 19.8
    # s = 0.0198 V/dB, Pint = -20 - 1.00 / 0.0198 = -70.50505 dBm
    # line .604 .802 1.000 1.198 1.396, errors in dB -0.20202 0.40404 0 -0.40404 0.20202
    # the run spans 40 dB, so it is fitted whole and is also the only 40 dB run
    print("five points worked by hand")
    curve = conformance.make_curve([-40, -30, -20, -10, 0], [0.60, 0.81, 1.00, 1.19, 1.40],
                                   [1.2, 1.3, 1.4, 1.5, 1.9])
    fitted = conformance.fit_line(curve.pin_dbm, curve.vout_v)
    assert fitted.slope_v_per_db == pytest.approx(0.0198)
    assert fitted.intercept_dbm == pytest.approx(-20 - 1 / 0.0198)
    assert conformance.errors_db(fitted, curve.pin_dbm, curve.vout_v) == pytest.approx(
        [-0.004 / 0.0198, 0.008 / 0.0198, 0.0, -0.008 / 0.0198, 0.004 / 0.0198], abs=1e-9)
    found, _ = conformance.figures(curve)
    assert found == pytest.approx({
        "range_1ghz_db": 40.0, "slope_mv_per_db": 19.8, "intercept_dbm": -70.505050505,
        "ripple_1ghz_db": 0.404040404, "idd_max_ma": 1.9, "vout_floor_v": 0.60, "vout_top_v": 1.40})


def test_post_prints_figures(tmp_path):
    print("post script on the five-point curve")
    write_curve(tmp_path / "curve.csv", [-40, -30, -20, -10, 0], [0.60, 0.81, 1.00, 1.19, 1.40],
                [1.2, 1.3, 1.4, 1.5, 1.9])
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "range_1ghz_db = 40.0000",
        "slope_mv_per_db = 19.8000",
        "intercept_dbm = -70.5051",
        "ripple_1ghz_db = 0.4040",
        "idd_max_ma = 1.9000",
        "vout_floor_v = 0.6000",
        "vout_top_v = 1.4000",
    ]


# Run limits and window

@pytest.mark.parametrize("end", ["top", "bottom"])
@pytest.mark.parametrize("error_db, range_db", [(0.99, 44.0), (1.01, 42.0)])
def test_end_point_either_side_of_one_db(end, error_db, range_db):
    # -40 to +4 dBm on a line, one end point off by error_db. The 44 dB run is
    # fitted over -38 to +2 dBm, which leaves out both ends, so its line is the
    # exact one and the end point's error is error_db itself.
    print(f"{end} point {error_db} dB off the line")
    pin = grid(-40, 4, 2)
    vout = line(pin, 0.02, -60.0)
    index = -1 if end == "top" else 0
    vout[index] += error_db * 0.02
    run = conformance.conformance_range(conformance.make_curve(pin, vout))
    assert run.span_db == pytest.approx(range_db)
    assert run.line.slope_v_per_db == pytest.approx(0.02)
    assert run.line.intercept_dbm == pytest.approx(-60.0)
    assert run.peak_error_db == pytest.approx(error_db if range_db == 44 else 0.0, abs=1e-9)


@pytest.mark.parametrize("low, high, window", [
    (0, 44, (2, 42)),     # centre on the grid, both edges on points and kept
    (0, 42, (2, 40)),     # edges at 1 and 41 dB fall between points
    (0, 40, (0, 40)),     # 40 dB or less is fitted whole
    (0, 30, (0, 30)),
])
def test_central_window(low, high, window):
    print(f"central window of a run from {low} to {high} dB")
    pin = grid(low, high, 2)
    kept = conformance.central_window(pin, 0, len(pin) - 1)
    assert (pin[kept[0]], pin[kept[-1]]) == window
    assert kept == list(range(kept[0], kept[-1] + 1))


def split_curve(lower_ripple_db=0.0, upper_ripple_db=0.0):
    # -40 to +40 dBm with the 0 dBm point 10 dB off, so no run may cross it and
    # the two 38 dB halves tie on width; the upper half sits 0.5 dB higher
    pin = grid(-40, 40, 2)
    vout = []
    for index, p in enumerate(pin):
        if p < 0:
            error = lower_ripple_db * (-1) ** index
        elif p > 0:
            error = -0.5 + upper_ripple_db * (-1) ** index
        else:
            error = 10.0
        vout.append(0.02 * (p + 60 + error))
    return pin, vout


@pytest.mark.parametrize("descending", [False, True])
@pytest.mark.parametrize("lower_ripple, upper_ripple, intercept", [
    (0.0, 0.0, -60.0),    # equal peak error: the lower run
    (0.0, 0.3, -60.0),    # smaller peak error below
    (0.3, 0.0, -59.5),    # smaller peak error above
])
def test_tie_on_width(descending, lower_ripple, upper_ripple, intercept):
    print(f"two 38 dB runs, ripple {lower_ripple} dB below and {upper_ripple} dB above, "
          f"{'descending' if descending else 'ascending'}")
    pin, vout = split_curve(lower_ripple, upper_ripple)
    if descending:
        pin, vout = pin[::-1], vout[::-1]
    run = conformance.conformance_range(conformance.make_curve(pin, vout))
    assert run.span_db == pytest.approx(38.0)
    assert run.line.intercept_dbm == pytest.approx(intercept, abs=0.05)


def test_ripple_is_the_best_window():
    # a 0.3 dB alternating error below 0 dBm and a clean line above
    print("ripple from the cleaner of several 40 dB runs")
    pin = grid(-40, 40, 2)
    vout = [0.02 * (p + 60 + (0.3 * (-1) ** index if p < 0 else 0.0)) for index, p in enumerate(pin)]
    assert conformance.ripple_db(conformance.make_curve(pin, vout)) == pytest.approx(0.0, abs=1e-9)
    vout = [0.02 * (p + 60 + 0.3 * (-1) ** index) for index, p in enumerate(pin)]
    # an odd count of alternating points pulls the line by 0.3 / 21 at its ends
    assert 0.28 < conformance.ripple_db(conformance.make_curve(pin, vout)) < 0.32


# File order

def test_both_orders_give_the_same_figures(tmp_path):
    print("ascending and descending files of one curve")
    pin = grid(-70, 6, 2)
    vout = detector_like(pin)
    idd = [2.0 + 0.01 * index for index in range(len(pin))]
    up = run_post(tmp_path, write_curve(tmp_path / "up.csv", pin, vout, idd))
    down = run_post(tmp_path, write_curve(tmp_path / "down.csv", pin[::-1], vout[::-1], idd[::-1]))
    assert up.returncode == 0 and down.returncode == 0, up.stderr + down.stderr
    assert up.stdout == down.stdout
    found = parse(up.stdout)
    print(up.stdout)
    assert 40 <= found["range_1ghz_db"] <= 70
    assert found["slope_mv_per_db"] == pytest.approx(20.0, rel=0.03)


@pytest.mark.parametrize("descending", [False, True])
@pytest.mark.parametrize("where", ["first", "last", "middle"])
def test_largest_supply_current(tmp_path, descending, where):
    print(f"largest supply current {where} in a {'descending' if descending else 'ascending'} file")
    pin = grid(-70, 6, 2)
    idd = [3.0 - 0.01 * index for index in range(len(pin))]
    position = {"first": 0, "last": len(pin) - 1, "middle": 17}[where]
    idd[position] = 4.25
    vout = line(pin, 0.02, -80.0)
    if descending:
        pin, vout, idd = pin[::-1], vout[::-1], idd[::-1]
    curve = conformance.read_curve(write_curve(tmp_path / "curve.csv", pin, vout, idd))
    found, _ = conformance.figures(curve)
    assert found["idd_max_ma"] == 4.25
    assert found["vout_floor_v"] == pytest.approx(0.2)
    assert found["vout_top_v"] == pytest.approx(1.72)


# Bad input

HEADER = conformance.HEADER
BAD_FILES = [
    ("", "empty file"),
    (f"{HEADER}\n", "need at least 3 points, got 0"),
    (f"{HEADER}\n-20,0.8,2\n-10,1.0,2\n", "need at least 3 points, got 2"),
    (f"{HEADER}\n-20,0.8,2\n-10,1.0,2\n-10,1.1,2\n", "-10 dBm appears twice"),
    (f"{HEADER}\n-20,0.8,2\n-10,1.O,2\n0,1.2,2\n", "not a number: '1.O'"),
    (f"{HEADER}\n-20,0.8,2\n-10,,2\n0,1.2,2\n", "not a number: ''"),
    ("pin_dbm,idd_ma,vout_v\n-20,2,0.8\n-10,2,1.0\n0,2,1.2\n", "first line must be"),
    ("-20,0.8,2\n-10,1.0,2\n0,1.2,2\n", "first line must be"),
    (f"{HEADER}\n-20,0.8,2\n-10,1.0\n0,1.2,2\n", "need 3 columns, got 2"),
    (f"{HEADER}\n-20,0.8,2\n-10,1.0,2,7\n0,1.2,2\n", "need 3 columns, got 4"),
    (f"{HEADER}\n-20,0.8,2\n-10,nan,2\n0,1.2,2\n", "not a finite number: 'nan'"),
    (f"{HEADER}\n-20,0.8,2\n-10,1.0,inf\n0,1.2,2\n", "not a finite number: 'inf'"),
    (f"{HEADER}\n-20,0.8,-2\n-10,1.0,-2\n0,1.2,-2\n", "supply current must be positive"),
    (f"{HEADER}\n-20,1.0,2\n-10,1.0,2\n0,1.0,2\n", "no run has a positive fitted slope"),
    (f"{HEADER}\n-20,1.2,2\n-10,1.0,2\n0,0.8,2\n", "no run has a positive fitted slope"),
    (f"{HEADER}\n0,0,2\n10,0.5,2\n20,0.2,2\n", "no run of 3 or more points lies within"),
]


@pytest.mark.parametrize("text, message", BAD_FILES)
def test_bad_file_fails_in_the_function(tmp_path, text, message):
    print("function on a bad file:", message)
    path = tmp_path / "curve.csv"
    path.write_text(text)
    with pytest.raises(conformance.ConformanceError, match=message.replace("(", r"\(")):
        conformance.figures(conformance.read_curve(str(path)))


@pytest.mark.parametrize("text, message", BAD_FILES)
def test_bad_file_fails_in_the_command(tmp_path, text, message):
    print("command on a bad file:", message)
    (tmp_path / "curve.csv").write_text(text)
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("conformance:")
    assert message in result.stderr


def test_missing_file_fails(tmp_path):
    print("no bench file")
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cannot read curve" in result.stderr


def test_bad_arrays_fail():
    print("bad arrays from a bench")
    with pytest.raises(conformance.ConformanceError, match="columns differ"):
        conformance.make_curve([0, 10, 20], [0.1, 0.2])
    with pytest.raises(conformance.ConformanceError, match="must be finite"):
        conformance.make_curve([0, 10, 20], [0.1, float("nan"), 0.3])
    with pytest.raises(conformance.ConformanceError, match="no supply current"):
        conformance.figures(conformance.make_curve([0, 10, 20], [0.1, 0.2, 0.3]))


@pytest.mark.parametrize("pin", [grid(-60, 6, 3), grid(-40, -6, 2)])
def test_no_40db_run_leaves_out_ripple(tmp_path, pin):
    print(f"no two points 40 dB apart on {pin[0]} to {pin[-1]} dBm")
    curve = conformance.make_curve(pin, line(pin, 0.02, -80.0), [1.0] * len(pin))
    with pytest.raises(conformance.ConformanceError, match="exactly 40 dB apart"):
        conformance.ripple_db(curve)
    result = run_post(tmp_path, write_curve(tmp_path / "curve.csv", pin, line(pin, 0.02, -80.0)))
    assert result.returncode == 0, result.stderr
    assert "ripple_1ghz_db" not in result.stdout
    assert "note: ripple_1ghz_db left out: no two input powers are exactly 40 dB apart" in result.stderr
    assert parse(result.stdout)["range_1ghz_db"] == pytest.approx(pin[-1] - pin[0])


# Pair of curves

SHIFT_LEVELS = grid(-50, -10, 4)


def shift_pair(tmp_path, vout_1ghz, vout_6ghz, descending=False):
    pin = SHIFT_LEVELS
    if descending:
        pin, vout_1ghz, vout_6ghz = pin[::-1], vout_1ghz[::-1], vout_6ghz[::-1]
    return (write_curve(tmp_path / "curve_1ghz.csv", pin, vout_1ghz),
            write_curve(tmp_path / "curve_6ghz.csv", pin, vout_6ghz))


@pytest.mark.parametrize("swapped, shift_db", [(False, 1.5), (True, -1.5)])
def test_pair_shift(tmp_path, swapped, shift_db):
    # the 6 GHz curve reaches each VOUT 1.5 dB higher in power
    print(f"6 GHz curve 1.5 dB to the right, {'swapped' if swapped else 'in order'}")
    vout_1ghz = line(SHIFT_LEVELS, 0.02, -80.0)
    vout_6ghz = line(SHIFT_LEVELS, 0.02, -78.5)
    paths = shift_pair(tmp_path, vout_1ghz, vout_6ghz)
    if swapped:
        paths = paths[::-1]
    found = conformance.pair_figures(*(conformance.read_curve(path) for path in paths))
    assert found["intercept_shift_db"] == pytest.approx(shift_db)
    assert found["slope_ratio_6ghz"] == pytest.approx(1.0)
    assert found["reading_error_max_db"] == pytest.approx(-shift_db)


def test_pair_scaled_slope(tmp_path):
    # 0.9 of the slope about the same intercept: reading error -0.1 (Pin + 80),
    # largest at -10 dBm, -7 dB
    print("6 GHz slope at 0.9 of the 1 GHz slope")
    found = conformance.pair_figures(*(conformance.read_curve(path) for path in shift_pair(
        tmp_path, line(SHIFT_LEVELS, 0.02, -80.0), line(SHIFT_LEVELS, 0.018, -80.0))))
    assert found["intercept_shift_db"] == pytest.approx(0.0, abs=1e-9)
    assert found["slope_ratio_6ghz"] == pytest.approx(0.9)
    assert found["reading_error_max_db"] == pytest.approx(-7.0)


@pytest.mark.parametrize("descending", [False, True])
@pytest.mark.parametrize("errors, worst", [({-50: 2.0, -14: -3.0}, -3.0), ({-50: -2.0, -14: 3.0}, 3.0),
                                           ({-50: -3.0, -14: 2.0}, -3.0), ({-50: 3.0, -14: -2.0}, 3.0)])
def test_pair_reading_error_keeps_its_sign(tmp_path, descending, errors, worst):
    print(f"6 GHz reading errors {errors}, {'descending' if descending else 'ascending'}")
    vout_1ghz = line(SHIFT_LEVELS, 0.02, -80.0)
    vout_6ghz = [v + 0.02 * errors.get(p, 0.0) for p, v in zip(SHIFT_LEVELS, vout_1ghz)]
    found = conformance.pair_figures(*(conformance.read_curve(path) for path in shift_pair(
        tmp_path, vout_1ghz, vout_6ghz, descending)))
    assert found["reading_error_max_db"] == pytest.approx(worst)


def test_pair_command(tmp_path):
    print("pair command, named files and the bench's own files")
    shift_pair(tmp_path, line(SHIFT_LEVELS, 0.02, -80.0), line(SHIFT_LEVELS, 0.0185, -78.5))
    named = run_post(tmp_path, "--pair", str(tmp_path / "curve_1ghz.csv"), str(tmp_path / "curve_6ghz.csv"))
    default = run_post(tmp_path, "--pair")
    assert named.returncode == 0 and default.returncode == 0, named.stderr + default.stderr
    assert named.stdout == default.stdout
    print(named.stdout)
    found = parse(named.stdout)
    assert found["intercept_shift_db"] == pytest.approx(1.5)
    assert found["slope_ratio_6ghz"] == pytest.approx(0.925)


@pytest.mark.parametrize("levels_6ghz", [grid(-50, -10, 5), grid(-50, -14, 4), grid(-49, -9, 4)])
def test_pair_on_other_levels_fails(tmp_path, levels_6ghz):
    print("6 GHz curve on other levels", levels_6ghz[0], levels_6ghz[-1], len(levels_6ghz))
    path_1ghz = write_curve(tmp_path / "curve_1ghz.csv", SHIFT_LEVELS, line(SHIFT_LEVELS, 0.02, -80.0))
    path_6ghz = write_curve(tmp_path / "curve_6ghz.csv", levels_6ghz, line(levels_6ghz, 0.02, -80.0))
    with pytest.raises(conformance.ConformanceError, match="same input powers"):
        conformance.pair_figures(conformance.read_curve(path_1ghz), conformance.read_curve(path_6ghz))
    result = run_post(tmp_path, "--pair", path_1ghz, path_6ghz)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "not taken at the same input powers" in result.stderr


def test_pair_with_flat_curve_fails(tmp_path):
    print("flat 6 GHz curve")
    paths = shift_pair(tmp_path, line(SHIFT_LEVELS, 0.02, -80.0), [0.5] * len(SHIFT_LEVELS))
    result = run_post(tmp_path, "--pair", *paths)
    assert result.returncode == 1
    assert "6 GHz curve: fitted slope is 0 V/dB, not positive" in result.stderr


def test_pair_needs_two_files(tmp_path):
    print("pair with one file")
    path = write_curve(tmp_path / "curve.csv", SHIFT_LEVELS, line(SHIFT_LEVELS, 0.02, -80.0))
    result = run_post(tmp_path, "--pair", path)
    assert result.returncode == 2
    assert "usage" in result.stderr


# Successive-detection model

def test_three_stage_model_curve():
    # the least-squares line gives 36 dB here, where a minimax line credits 38
    from pencillayout.logdet import successive
    print("three 9.7 dB stages on -70 to +6 dBm")
    pin, vout = successive.reference_curve()
    run = conformance.conformance_range(conformance.make_curve(pin, vout))
    print(f"range {run.span_db} dB from {run.line}")
    assert run.span_db == pytest.approx(36.0)


@pytest.mark.parametrize("stages, gain_db", [(8, 9.7), (4, 20.0)])
def test_slope_against_ideal_stages(stages, gain_db):
    # the stages limit at 2 V, far above the rectifier knee, so every tap
    # saturates before its stage does
    from pencillayout.logdet import successive
    print(f"{stages} stages of {gain_db} dB limiting at 2 V")
    chain = dict(stages=stages, gain_db=gain_db, limit_v=2.0)
    pin = grid(-120, 10, 2)
    curve = conformance.make_curve(pin, successive.curve(pin, **chain))
    run = conformance.conformance_range(curve)
    print(f"fit {run.line.slope_v_per_db} V/dB, analytic {successive.analytic_slope(**chain)} V/dB")
    assert run.line.slope_v_per_db == pytest.approx(successive.analytic_slope(**chain), rel=0.02)


def test_ripple_against_ideal_stages():
    # 40 dB is exactly two periods of a 20 dB stage, so the window's own line
    # is the ladder's mean line
    from pencillayout.logdet import successive
    print("ripple of four 20 dB stages limiting at 2 V")
    chain = dict(stages=4, gain_db=20.0, limit_v=2.0)
    pin = grid(-120, 10, 2)
    ripple = conformance.ripple_db(conformance.make_curve(pin, successive.curve(pin, **chain)))
    print(f"fit {ripple} dB, analytic {successive.analytic_ripple(**chain)} dB")
    assert ripple == pytest.approx(successive.analytic_ripple(**chain), abs=0.05)

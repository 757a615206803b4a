"""Chain bench decks and their post script"""

import json
import math
import os
import subprocess
import sys

import pytest

from pencillayout.logdet import chain_bench, netlist, spice
from pencillayout.measure import chain, chain_runs, conformance

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SHIFT_PINS = [-53.0 + 4 * index for index in range(11)]


def log_text(pins, curves, zero_share=135.8, settle=None, extra=()):
    """An ngspice log as the chain decks print it, from VOUT functions of power."""
    lines = ["Circuit: * chain", "", f"zero_share_ua = {zero_share!r}"]
    lines += [f"pin_{index:02d} = {pin:g}" for index, pin in enumerate(pins, start=1)]
    for tag, vout in curves.items():
        lines.append(f"vout_{tag}_zero        =  1.0e-12 from=  3.0e-08 to=  4.0e-08")
        lines.append(f"vpre_{tag}_zero        =  1.0e-12 from=  2.0e-08 to=  3.0e-08")
        lines.append(f"icc_{tag}_zero         =  -2.5e-03 from=  3.0e-08 to=  4.0e-08")
        for index, pin in enumerate(pins, start=1):
            value = vout(pin)
            change = (settle or {}).get((tag, index), 0.0)
            lines.append(f"vout_{tag}_{index:02d}          =  {value!r} from=  1e-07 to=  1.1e-07")
            lines.append(f"vpre_{tag}_{index:02d}          =  {value - change!r} from=  9e-08 to=  1e-07")
            lines.append(f"icc_{tag}_{index:02d}           =  -3.0e-03 from=  1e-07 to=  1.1e-07")
    return "\n".join(lines + list(extra)) + "\n"


def line_of(slope, intercept):
    return lambda pin: slope * (pin - intercept)


def shift_log(**keywords):
    return log_text(SHIFT_PINS, {"1g": line_of(0.020, -60.0), "6g": line_of(0.018, -58.0)}, **keywords)


# shift figures against hand values
def test_shift_of_two_lines():
    print("1 GHz line 20 mV/dB through -60 dBm, 6 GHz line 18 mV/dB through -58 dBm")
    found, notes, curves = chain.evaluate(shift_log())
    print(found)
    assert found["intercept_shift_db"] == pytest.approx(2.0, abs=1e-9)
    assert found["slope_ratio_6ghz"] == pytest.approx(0.9, abs=1e-9)
    assert found["slope_1ghz_mv_per_db"] == pytest.approx(20.0, abs=1e-9)
    assert found["intercept_6ghz_dbm"] == pytest.approx(-58.0, abs=1e-9)
    assert set(curves) == {"1g", "6g"}
    assert found["vout_zero_1g_mv"] == pytest.approx(1e-9)
    assert found["zero_share_ua"] == 135.8


def test_shift_sign_follows_6ghz_less_1ghz():
    text = log_text(SHIFT_PINS, {"1g": line_of(0.020, -58.0), "6g": line_of(0.020, -61.5)})
    found, _, _ = chain.evaluate(text)
    print(f"intercepts -58 and -61.5 dBm give {found['intercept_shift_db']:.3f} dB")
    assert found["intercept_shift_db"] == pytest.approx(-3.5, abs=1e-9)


# the greatest settling change, wherever it lies
@pytest.mark.parametrize("large, small", [((("1g", 1), 0.002), (("6g", 11), 0.001)),
                                          ((("6g", 11), 0.002), (("1g", 1), 0.001)),
                                          ((("1g", 11), 0.002), (("1g", 1), 0.001)),
                                          ((("1g", 1), 0.002), (("1g", 11), 0.001))])
def test_settle_takes_the_greatest(large, small):
    settle = {large[0]: large[1], small[0]: -small[1]}
    found, _, _ = chain.evaluate(shift_log(settle=settle))
    print(f"changes {settle} give settle_max_db {found['settle_max_db']:.4f}")
    assert found["settle_max_db"] == pytest.approx(0.002 / 0.020, rel=1e-9)


def test_range_of_a_clipped_line():
    print("20 mV/dB through -70 dBm, held at 0.28 V below -56 dBm and at 1.2 V above -10 dBm")
    pins = [-70.0 + 2 * index for index in range(39)]
    vout = lambda pin: min(max(0.020 * (pin + 70.0), 0.28), 1.2)
    found, notes, curves = chain.evaluate(log_text(pins, {"1g": vout}))
    print(found)
    assert found["range_1ghz_db"] == pytest.approx(46.0)
    assert found["range_first_dbm"] == -56.0
    assert found["range_last_dbm"] == -10.0
    assert found["range_centre_dbm"] == -33.0
    assert found["vout_top_v"] == pytest.approx(1.2)
    assert found["idd_max_ma"] == pytest.approx(3.0)
    assert set(curves) == {"1g"}


# broken logs
@pytest.mark.parametrize("case, change, message", [
    ("missing step", lambda text: text.replace("vout_6g_05", "other_6g_05"), "lacks vout_6g_05"),
    ("failed measure", lambda text: text.replace("vout_1g_03          =  ", "vout_1g_03 = failed "), "not a number"),
    ("not finite", lambda text: text.replace("zero_share_ua = 135.8", "zero_share_ua = nan"), "not finite"),
    ("no zero share", lambda text: text.replace("zero_share_ua", "zero_shared"), "zero-signal share"),
    ("gap in powers", lambda text: text.replace("pin_03 = ", "pin_13 = "), "not numbered"),
    ("no powers", lambda text: text.replace("pin_", "level_"), "no input power"),
    ("unknown frequency", lambda text: text.replace("_6g_", "_2g_"), "unknown frequency"),
    ("printed twice", lambda text: text + "vout_1g_02 = 9.9\n", "printed twice"),
    ("no steps", lambda text: "\n".join(line for line in text.splitlines()
                                        if not line.startswith(("vout", "vpre", "icc"))), "no step average"),
    ("empty", lambda text: "", "no input power"),
    ("ngspice error", lambda text: "Error: Transient op failed, timestep too small\n" + text, "ngspice reported"),
    ("aborted", lambda text: text + "tran simulation(s) aborted\n", "ngspice reported"),
    ("failed measure line", lambda text: text + " meas tran icc_6g_11 avg i(vcc) from=0 to=1 failed!\n",
     "ngspice reported"),
])
def test_broken_log_fails(case, change, message):
    with pytest.raises(chain.ChainError, match=message):
        chain.evaluate(change(shift_log()))


def test_falling_curve_fails():
    text = log_text(SHIFT_PINS, {"1g": line_of(-0.020, -60.0), "6g": line_of(0.018, -58.0)})
    with pytest.raises(conformance.ConformanceError, match="not positive"):
        chain.evaluate(text)


def test_same_value_twice_is_kept():
    found = chain.figures_of("a = 1.5\na = 1.5\n")
    assert found == {"a": 1.5}


# the post script as signoff starts it
def run_post(directory, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, "-m", "pencillayout.measure.chain", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_post_writes_curves_for_the_conformance_script(tmp_path):
    (tmp_path / "run.log").write_text(shift_log())
    result = run_post(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "intercept_shift_db = 2.0000" in result.stdout
    pair = subprocess.run([sys.executable, "-m", "pencillayout.measure.conformance", "--pair"], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    print(pair.stdout, pair.stderr)
    assert pair.returncode == 0
    assert "intercept_shift_db = 2.0000" in pair.stdout


def test_post_without_log_fails(tmp_path):
    result = run_post(tmp_path)
    print(result.stderr)
    assert result.returncode == 1
    assert "cannot read the log" in result.stderr


def test_post_with_broken_log_fails(tmp_path):
    (tmp_path / "run.log").write_text(shift_log().replace("icc_1g_07", "icc_1g_x7"))
    result = run_post(tmp_path)
    print(result.stderr)
    assert result.returncode == 1
    assert "lacks icc_1g_07" in result.stderr


# the decks
def test_committed_decks_are_current():
    print("comparing benches/chain_*.sp with the generator")
    assert chain_bench.main(["--check"]) == 0


def test_shift_levels_by_hand():
    assert chain_bench.shift_levels(-33.0) == SHIFT_PINS
    assert chain_bench.shift_levels() == [-51.0 + 4 * index for index in range(11)]


def test_timing_by_hand():
    # 5 kohm against 1 Mohm is 4975 ohm, on 1 pF 4.975 ns; six of them round up to 30 ns
    settle, window, step = chain_bench.timing(chain_bench.SHIFT_FREQUENCIES)
    assert (settle, window, step) == pytest.approx((30e-9, 10e-9, 40e-9), rel=1e-9)


def test_window_of_broken_periods_fails():
    # at 0.7 GHz ten periods (14.3 ns) outlast 10 ns, and they are no whole number of 1 GHz periods
    with pytest.raises(ValueError, match="not whole periods"):
        chain_bench.timing((1e9, 0.7e9))


@pytest.mark.parametrize("frequencies, levels, message", [
    ((1e9,), [], "no input power"),
    ((), [-10.0], "no frequency"),
    ((1e9,), [-10.0, -10.0], "must rise"),
    ((1e9,), [-8.0, -10.0], "must rise"),
    ((1e9,), [-10.0, float("inf")], "finite"),
    ((1e9, 1e9), [-10.0], "twice"),
    ((-1e9,), [-10.0], "positive"),
])
def test_bad_deck_request_fails(frequencies, levels, message):
    with pytest.raises(ValueError, match=message):
        chain_bench.deck("title", frequencies, levels)


def test_first_amplitude_by_hand():
    text = chain_bench.decks()["chain_shift"]
    # -51 dBm available from 50 ohm: 7.94 nW, so 1.783 mV peak EMF
    assert "4e-08 0 4.00166667e-08 0.0017825 " in text


STUB_CELLS = """
.subckt logdet_stage INA INB OUTA OUTB VB IREF VCC GND
ROA VCC OUTA 1k
ROB VCC OUTB 1k
RI IREF 0 10k
.ends
.subckt logdet_tap INA INB SUM VCC IREF GND
BT SUM 0 I = 20u + 0.05 * (v(INA) - v(INB)) * (v(INA) - v(INB))
RI IREF 0 10k
.ends
"""


def stub_vout(pin_dbm, freq_hz):
    """VOUT of a square-law input tap, by hand.

    RFIN is the 50 ohm source into 50 ohm in parallel with the input tap's
    1 pF and 5 kohm, and the tap sees the part of RFIN across the 5 kohm.
    Its current is 0.05 A/V2 times the mean square of that, into 5 kohm
    against 1 Mohm."""
    omega = 2 * math.pi * freq_hz
    tap = 5e3 + 1 / (1j * omega * 1e-12)
    load = 1 / (1 / 50 + 1 / tap)
    rfin = load / (50 + load)
    across = abs(rfin * 5e3 / tap) * netlist.amplitude_v(pin_dbm)
    return 0.05 * across ** 2 / 2 * (5e3 * 1e6 / (5e3 + 1e6))


# The 120 uA of zero-signal share leaves VOUT about 0.5% low under ngspice's
# default reltol of 1e-3 (0.08% without it), so the bound is 1%.
def test_shift_deck_on_stub_cells_against_hand(tmp_path):
    print("running the shift deck at tt with stub cells: square-law input tap, quiet stages")
    text = chain_bench.decks()["chain_shift"]
    title, _, body = text.partition("\n")
    spice.run(f"{title}\n{STUB_CELLS}{body}", "tt", keep=str(tmp_path), timeout=300)
    found = chain.figures_of((tmp_path / "run.log").read_text())
    assert found["zero_share_ua"] == pytest.approx(120.0, rel=1e-6)
    for tag, freq in (("1g", 1e9), ("6g", 6e9)):
        assert abs(found[f"vout_{tag}_zero"]) < 1e-6
        for index, pin in enumerate(chain_bench.shift_levels(), start=1):
            hand = stub_vout(pin, freq)
            simulated = found[f"vout_{tag}_{index:02d}"]
            print(f"{tag} {pin:g} dBm: {simulated:.6g} V against {hand:.6g} V by hand")
            assert simulated == pytest.approx(hand, rel=0.01)


# the results table
def fake_group(root, group, logs):
    """An output folder as signoff sim leaves it, with the runner's record."""
    out = root / chain_runs.OUT.format(group=group)
    for where, (title, log) in logs.items():
        folder = out / "spec" / "chain_shift" / where
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(title + "\n")
        if log is not None:
            (folder / "run.log").write_text(log)
    out.mkdir(parents=True, exist_ok=True)
    record = {"group": group, "commit": "abc", "command": "signoff sim x", "exit": 0, "seconds": 1.0}
    (out / chain_runs.RECORD).write_text(json.dumps(record))
    return out


def test_table_reads_every_run_and_names_failures(tmp_path, monkeypatch):
    monkeypatch.setattr(chain_runs, "ROOT", str(tmp_path))
    fake_group(tmp_path, "shift_tt", {
        "tt_temp_27": ("* run at tt, 1.5 V, 27 C", shift_log()),
        "tt_temp_85": ("* run at tt, 1.5 V, 85 C", shift_log().replace("vout_6g_03", "x")),
        "tt_temp_-40": ("* run at tt, 1.5 V, -40 C", None),
        "fast_hbt_temp_85.0": ("* run at ff, 1.5 V, 85 C, res wcs, cap wcs, hbt bcs", shift_log())})
    rows = chain_runs.table_rows(["shift_tt"])
    by_temp = {row["temp_c"]: row for row in rows if row["corner"] == "tt"}
    print(rows)
    crossing = [row for row in rows if row["corner"] == "fast_hbt"]
    assert [(row["models"], row["vdd_v"], row["temp_c"]) for row in crossing] == [
        ("ff, res wcs, cap wcs, hbt bcs", "1.5", "85")]
    assert by_temp["27"]["status"] == "ran"
    assert by_temp["27"]["intercept_shift_db"] == "2.0000"
    assert by_temp["85"]["status"] == "failed: the log lacks vout_6g_03"
    assert by_temp["-40"]["status"].startswith("failed: no log")
    path = tmp_path / "table.csv"
    chain_runs.write_table(rows, path)
    assert path.read_text().splitlines()[0].startswith("# written by")


def test_table_without_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(chain_runs, "ROOT", str(tmp_path))
    out = fake_group(tmp_path, "shift_tt", {"tt": ("* run at tt, 1.5 V, 27 C", shift_log())})
    (out / chain_runs.RECORD).unlink()
    with pytest.raises(chain_runs.RunsError, match="no readable record"):
        chain_runs.table_rows(["shift_tt"])


def test_table_without_runs_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(chain_runs, "ROOT", str(tmp_path))
    fake_group(tmp_path, "shift_tt", {})
    with pytest.raises(chain_runs.RunsError, match="no run folder"):
        chain_runs.table_rows(["shift_tt"])


def test_table_with_garbled_title_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(chain_runs, "ROOT", str(tmp_path))
    fake_group(tmp_path, "shift_tt", {"tt": ("* chain", shift_log())})
    with pytest.raises(chain_runs.RunsError, match="does not name the corner"):
        chain_runs.table_rows(["shift_tt"])


def test_unknown_group_fails():
    with pytest.raises(chain_runs.RunsError, match="unknown group"):
        chain_runs.command_of("nokit")

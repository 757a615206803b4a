"""Worst finger figure of the share bench."""

import os
import shutil
import subprocess
import sys

import pytest

from pencillayout.logdet import spice
from pencillayout.measure import share

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = {"share": "hbt_array_eb_x4", "bb_share": "hbt_array_bb_x4"}


def write(tmp_path, text):
    path = tmp_path / "fingers.txt"
    path.write_text(text)
    return str(path)


def run_post(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, "-m", "pencillayout.measure.share"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_hand_calculation():
    # mean 0.5 mA, largest 0.51 mA: 2% above the mean
    print("four fingers, one 2% high")
    assert share.worst_finger_pct([0.49e-3, 0.50e-3, 0.51e-3, 0.50e-3]) == pytest.approx(2.0)


@pytest.mark.parametrize("currents", [[1.0, 2.0], [2.0, 1.0], [3.0, 1.0, 2.0], [1.0, 2.0, 3.0]])
def test_largest_in_any_order(currents):
    print("order", currents)
    mean = sum(currents) / len(currents)
    assert share.worst_finger_pct(currents) == pytest.approx(100 * (max(currents) - mean) / mean)


def test_low_finger_is_not_the_worst():
    # one finger 30% low lifts none above the mean by more than 10%
    print("one finger low")
    assert share.worst_finger_pct([0.7, 1.0, 1.0, 1.0]) == pytest.approx(100 * (1.0 - 0.925) / 0.925)


@pytest.mark.parametrize("high, beyond", [(1.1380, True), (1.1378, False)])
def test_either_side_of_ten_percent(high, beyond):
    # three fingers at 1 and one at x reach 10% at x = 3.3 / 2.9 = 1.13793
    print("fourth finger", high)
    value = share.worst_finger_pct([1.0, 1.0, 1.0, high])
    assert (value > 10.0) is beyond
    assert abs(value - 10.0) < 0.01


def test_post_prints_figure(tmp_path):
    print("post script on a bench file")
    write(tmp_path, "4.9e-4 5.0e-4 5.1e-4 5.0e-4\n")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "worst_finger_pct = 2.0000"


@pytest.mark.parametrize("text", ["", "5e-4", "5e-4 abc 5e-4", "5e-4 nan", "5e-4 -5e-4", "5e-4 0"])
def test_bad_file_fails(tmp_path, text):
    print("bad bench file", repr(text))
    write(tmp_path, text)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "worst_finger_pct" not in result.stdout
    assert result.stderr.startswith("share:")


def test_missing_file_fails(tmp_path):
    print("no bench file")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def run_sample(folder, bench, corner, seed, newton_first=False):
    """ngspice log and finger currents of one mismatch sample of a share bench on its schematic."""
    netlist = os.path.join(ROOT, "build", "netlist", BENCHES[bench] + ".spice")
    assert os.path.exists(netlist), f"{netlist} is missing; run make netlists first"
    with open(os.path.join(ROOT, "benches", bench + ".sp")) as handle:
        title, _, body = handle.read().partition("\n")
    assert ".options noopiter" in body
    if newton_first:
        body = body.replace(".options noopiter", "")

    # write the deck as signoff does, models and seed first; the rows run at 85 C
    deck = f"{title}\n{spice.header(corner, 85, seed)}.include {netlist}\n{body}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    shutil.copy(os.path.join(spice.NGSPICE, ".spiceinit"), folder / ".spiceinit")

    # run beside the kit's .spiceinit, one thread
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    try:
        currents = share.read_currents(str(folder / "fingers.txt"))
    except share.ShareError:
        currents = None
    return result.stdout + result.stderr, currents


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
@pytest.mark.parametrize("bench", ["share", "bb_share"])
def test_bench_goes_straight_to_stepping(tmp_path, bench, corner):
    print(f"{bench} at {corner}, sample 73010001")
    log, currents = run_sample(tmp_path, bench, corner, 73010001)
    assert currents is not None, log[-2000:]

    # the collectors carry IE less the base currents
    assert sum(currents) == pytest.approx(2e-3, rel=5e-3)
    assert "NaN" not in log


def test_newton_pass_meets_nan(tmp_path):
    print("share at tt with the plain Newton pass first")
    log, _ = run_sample(tmp_path, "share", "tt", 73010001, newton_first=True)
    assert "received NaN" in log
    assert "gmin stepping" in log


def test_sample_lost_after_newton_pass(tmp_path):
    # this sample of the emitter-ballasted schematic finds no operating point
    # when gmin stepping follows the failed Newton pass
    print("share at fast, sample 73010290, with and without the Newton pass")
    log, currents = run_sample(tmp_path / "newton", "share", "fast", 73010290, newton_first=True)
    assert currents is None
    assert "could not be simulated" in log
    log, currents = run_sample(tmp_path / "stepping", "share", "fast", 73010290)
    assert currents is not None, log[-2000:]


def test_same_currents_either_way(tmp_path):
    print("bb_share at slow, sample 73010001, both ways")
    _, stepped = run_sample(tmp_path / "stepping", "bb_share", "slow", 73010001)
    _, newton = run_sample(tmp_path / "newton", "bb_share", "slow", 73010001, newton_first=True)
    assert share.worst_finger_pct(stepped) == pytest.approx(share.worst_finger_pct(newton), abs=0.005)

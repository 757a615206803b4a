"""Worst finger figure of the share bench."""

import os
import subprocess
import sys

import pytest

from pencillayout.measure import share

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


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

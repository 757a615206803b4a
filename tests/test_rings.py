"""Guard ring check tests."""

import os
import subprocess
import sys

import pytest

from pencillayout.checks import rings

TESTS = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(TESTS)
sys.path.insert(0, os.path.join(TESTS, "cases"))

import ring_cases  # noqa: E402

# Case name, exit status and a line expected on stdout or stderr
CASES = [
    ("ring_good", 0, "ring_good: ring 1 inner 10.000 x 10.000 um: pass"),
    ("ring_open", 1, "ring_open: ring 1 outer 10.880 x 10.880 um: fail (open, the ptap has a gap)"),
    ("ring_no_side_contacts", 1,
     "ring_no_side_contacts: ring 1 inner 10.000 x 10.000 um: "
     "fail (no contact over 10.280 um on the left side)"),
    ("ring_no_side_metal", 1,
     "ring_no_side_metal: ring 1 inner 10.000 x 10.000 um: fail (Metal1 missing on the top side)"),
    ("ring_gap_over", 1,
     "ring_gap_over: ring 1 inner 10.000 x 10.000 um: fail (no contact over 1.010 um on the left side)"),
    ("ring_gap_under", 0, "ring_gap_under: ring 1 inner 10.000 x 10.000 um: pass"),
    ("ring_no_label", 1,
     "ring_no_label: ring 1 inner 10.000 x 10.000 um: fail (no label on the ring's Metal1)"),
    ("ring_label_off", 1,
     "ring_label_off: ring 1 inner 10.000 x 10.000 um: fail (no label on the ring's Metal1)"),
    ("garbled", 1, "not a readable GDS"),
    ("empty", 1, "no ptap ring in empty"),
    ("no_top", 1, "no top cell"),
    ("two_tops", 1, "2 top cells (ring_first, ring_second), expected one"),
]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring_cases")
    paths = ring_cases.write_cases(str(folder))
    print(f"wrote {len(paths)} ring cases into {folder}")
    return paths


def run_module(paths):
    command = [sys.executable, "-m", "pencillayout.checks.rings", *paths]
    return subprocess.run(command, cwd=REPO, capture_output=True, text=True, timeout=120)


def summary(stdout):
    return stdout.strip().splitlines()[-1]


@pytest.mark.parametrize("name, status, expected", CASES, ids=[case[0] for case in CASES])
def test_case_as_function(cases, capsys, name, status, expected):
    result = rings.main([cases[name]])
    output = capsys.readouterr()
    print(f"{name}: main returned {result}, expected {status}")
    assert result == status
    assert expected in output.out + output.err
    assert summary(output.out).startswith("rings: 1 files,")


@pytest.mark.parametrize("name, status, expected", CASES, ids=[case[0] for case in CASES])
def test_case_as_command(cases, name, status, expected):
    result = run_module([cases[name]])
    print(f"{name}: exit {result.returncode}, expected {status}")
    assert result.returncode == status, result.stdout + result.stderr
    assert expected in result.stdout + result.stderr
    assert summary(result.stdout).startswith("rings: 1 files,")
    if status:
        assert result.stderr.strip()


def test_good_ring_geometry(cases):
    name, found = rings.check_file(cases["ring_good"])
    print(f"{name}: {found}")
    assert name == "ring_good"
    assert len(found) == 1
    ring = found[0]
    assert ring.closed and ring.rectangular
    assert (ring.inner.left, ring.inner.bottom, ring.inner.right, ring.inner.top) == (0, 0, 10, 10)
    assert ring.outer.width() == pytest.approx(10.88)
    assert ring.contact_gap < rings.MAX_CONTACT_GAP
    assert ring.metal_missing == []
    assert ring.labels == ["SUB"]


@pytest.mark.parametrize("name, gap", [("ring_gap_over", ring_cases.GAP_OVER),
                                       ("ring_gap_under", ring_cases.GAP_UNDER)])
def test_gap_measured_exactly(cases, name, gap):
    _, found = rings.check_file(cases[name])
    print(f"{name}: longest bare stretch {found[0].contact_gap} nm, drawn {gap} nm")
    assert found[0].contact_gap == pytest.approx(gap)
    assert found[0].contact_gap_side == "left"


def test_missing_file(tmp_path, capsys):
    path = str(tmp_path / "absent.gds")
    assert rings.main([path]) == 1
    assert "no such file" in capsys.readouterr().err
    result = run_module([path])
    print(f"missing file: exit {result.returncode}")
    assert result.returncode == 1
    assert f"{path}: no such file" in result.stderr


def test_no_arguments(capsys):
    assert rings.main([]) != 0
    assert "usage" in capsys.readouterr().err
    result = run_module([])
    print(f"no arguments: exit {result.returncode}")
    assert result.returncode != 0
    assert "usage" in result.stderr


@pytest.mark.parametrize("bad", ["ring_no_side_contacts", "garbled"])
def test_bad_file_fails_in_either_order(cases, bad):
    for order in (["ring_good", bad], [bad, "ring_good"]):
        result = run_module([cases[name] for name in order])
        print(f"{' then '.join(order)}: exit {result.returncode}")
        assert result.returncode == 1, result.stdout + result.stderr
        assert "ring_good: ring 1 inner 10.000 x 10.000 um: pass" in result.stdout
        assert summary(result.stdout).startswith("rings: 2 files,")
        assert result.stderr.strip()


@pytest.mark.xfail(strict=True, reason="a ring cut wider than the 1 um bridge is not seen as a ring, "
                   "so a good ring beside it lets the file pass")
def test_wide_cut_beside_good_ring(cases):
    print("good ring beside a ring cut 2 um wide")
    assert rings.main([cases["wide_cut_beside_good"]]) != 0

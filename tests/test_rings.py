"""Guard ring check tests."""

import glob
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from pencillayout.checks import rings

TESTS = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(TESTS)
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_KLAYOUT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout")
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
    ("ring_notch_shallow", 0, "ring_notch_shallow: ring 1 inner 10.000 x 10.000 um: pass"),
    ("ring_notch_outer", 0, "ring_notch_outer: ring 1 inner 10.000 x 10.000 um: pass"),
    ("ring_notch_inner", 0, "ring_notch_inner: ring 1 inner 10.000 x 10.000 um: pass"),
    ("ring_notch_outer_over", 1,
     "ring_notch_outer_over: ring 1 inner 10.000 x 10.000 um: fail (narrower than 0.300 um)"),
    ("ring_notch_inner_over", 1,
     "ring_notch_inner_over: ring 1 inner 10.000 x 10.000 um: fail (narrower than 0.300 um)"),
    ("ring_notch_through", 1,
     "ring_notch_through: ring 1 outer 10.880 x 10.880 um: fail (open, the ptap has a gap)"),
    ("ring_notches_deep_first", 1,
     "ring_notches_deep_first: ring 1 inner 10.000 x 10.000 um: fail (narrower than 0.300 um)"),
    ("ring_notches_deep_last", 1,
     "ring_notches_deep_last: ring 1 inner 10.000 x 10.000 um: fail (narrower than 0.300 um)"),
    ("ring_notch_gap_over", 1,
     "ring_notch_gap_over: ring 1 inner 10.000 x 10.000 um: fail (no contact over 1.010 um on the left side)"),
    ("ring_notch_metal_cut", 1,
     "ring_notch_metal_cut: ring 1 inner 10.000 x 10.000 um: fail (Metal1 missing on the right side)"),
    ("ring_psd_notch", 1, "ring_psd_notch: ring 1 inner 10.000 x 10.000 um: fail (pSD missing on the ring)"),
    ("ring_psd_edge", 1, "ring_psd_edge: ring 1 inner 10.000 x 10.000 um: fail (pSD missing on the ring)"),
    ("ring_psd_cut", 1, "ring_psd_cut: ring 1 outer 10.880 x 10.880 um: fail (open, the ptap has a gap)"),
    ("ring_nwell_part", 1, "ring_nwell_part: ring 1 inner 10.000 x 10.000 um: fail (NWell over the ring)"),
    ("ring_nwell_edge", 1, "ring_nwell_edge: ring 1 inner 10.000 x 10.000 um: fail (NWell over the ring)"),
    ("ring_nwell_across", 1,
     "ring_nwell_across: ring 1 outer 10.880 x 10.880 um: fail (open, the ptap has a gap)"),
    ("ring_tab", 0, "ring_tab: ring 1 inner 10.000 x 10.000 um: pass"),
    ("ring_tab_no_side_contacts", 1,
     "ring_tab_no_side_contacts: ring 1 inner 10.000 x 10.000 um: "
     "fail (no contact over 10.280 um on the left side)"),
    ("ring_tab_metal_cut", 1,
     "ring_tab_metal_cut: ring 1 inner 10.000 x 10.000 um: fail (Metal1 missing on the right side)"),
    ("ring_jog", 0, "ring_jog: ring 1 inner 10.000 x 10.000 um: pass"),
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


@pytest.mark.xfail(strict=True, reason="the contact walk and the side names need a rectangular frame, "
                   "and a jog of more than 140 nm on the 440 nm ring takes the ring off it")
def test_wide_jog_ring(cases):
    print("ring whose right side steps out 1 um over 4 um, contacts and Metal1 following it")
    assert rings.main([cases["ring_jog_wide"]]) == 0


@pytest.mark.parametrize("name, depth", [("ring_notch_outer", ring_cases.NOTCH_UNDER),
                                         ("ring_notch_outer_over", ring_cases.NOTCH_OVER)])
def test_notch_against_least_width(cases, name, depth):
    _, found = rings.check_file(cases[name])
    ring = found[0]
    print(f"{name}: notch {depth} nm deep in the 440 nm ring, narrow {ring.narrow}")
    assert ring.closed
    assert ring.narrow == (ring_cases.RING_WIDTH - depth < rings.MIN_RING_WIDTH)


def lines_with(text, part):
    return [line for line in text.splitlines() if part in line]


# npn13G2 cases: name, exit status with --hbt, devices, passing devices and lines expected on stdout
NPN_CASES = [
    ("npn_array_ring", 0, 3, 3, [
        "npn_array_ring: ring 1 inner 20.900 x 8.710 um: pass",
        "npn_array_ring: npn13G2 at (0.000, 0.000) um: ring inner 20.900 x 8.710 um, 5.030 um away: pass",
        "npn_array_ring: npn13G2 at (6.300, 0.000) um: ring inner 20.900 x 8.710 um, 5.030 um away: pass",
        "npn_array_ring: npn13G2 at (12.600, 0.000) um: ring inner 20.900 x 8.710 um, 5.030 um away: pass",
    ]),
    ("npn_array_no_ring", 1, 3, 0, [
        "npn_array_no_ring: npn13G2 at (0.000, 0.000) um: fail (no ring, only its own tie)",
        "npn_array_no_ring: npn13G2 at (6.300, 0.000) um: fail (no ring, only its own tie)",
        "npn_array_no_ring: npn13G2 at (12.600, 0.000) um: fail (no ring, only its own tie)",
    ]),
    ("npn_lone_tie", 1, 1, 0, ["npn_lone_tie: npn13G2 at (0.000, 0.000) um: fail (no ring, only its own tie)"]),
    ("npn_lone_tie_dressed", 1, 1, 0, [
        "npn_lone_tie_dressed: npn13G2 at (0.000, 0.000) um: fail (no ring, only its own tie)",
    ]),
    ("npn_ring_inside_trans", 1, 1, 0, [
        "npn_ring_inside_trans: ring 1 inner 2.200 x 2.400 um: pass",
        "npn_ring_inside_trans: npn13G2 at (0.000, 0.000) um: fail (no ring, only its own tie)",
    ]),
    ("npn_lone_ring", 0, 1, 1, [
        "npn_lone_ring: npn13G2 at (0.000, 0.000) um: ring inner 8.300 x 8.710 um, 5.030 um away: pass",
    ]),
    ("npn_ring_open", 1, 1, 0, [
        "npn_ring_open: npn13G2 at (0.000, 0.000) um: ring outer 9.180 x 9.590 um: "
        "fail (ring open, the ptap has a gap)",
    ]),
    ("npn_ring_over", 1, 1, 0, [
        "npn_ring_over: npn13G2 at (0.000, 0.000) um: ring inner 39.110 x 39.110 um, 20.005 um away: "
        "fail (over 20 um from the device)",
    ]),
    ("npn_ring_under", 0, 1, 1, [
        "npn_ring_under: npn13G2 at (0.000, 0.000) um: ring inner 39.100 x 39.100 um, 20.000 um away: pass",
    ]),
    ("npn_ring_no_contacts", 1, 1, 0, [
        "npn_ring_no_contacts: npn13G2 at (0.000, 0.000) um: ring inner 8.300 x 8.710 um, 5.030 um away: "
        "fail (ring: no contact on the ring)",
    ]),
    ("npn_pair_ringed_left", 1, 2, 1, [
        "npn_pair_ringed_left: npn13G2 at (0.000, 0.000) um: ring inner 8.300 x 8.710 um, 5.030 um away: pass",
        "npn_pair_ringed_left: npn13G2 at (30.000, 0.000) um: fail (no ring, only its own tie)",
    ]),
    ("npn_pair_ringed_right", 1, 2, 1, [
        "npn_pair_ringed_right: npn13G2 at (0.000, 0.000) um: fail (no ring, only its own tie)",
        "npn_pair_ringed_right: npn13G2 at (30.000, 0.000) um: ring inner 8.300 x 8.710 um, 5.030 um away: pass",
    ]),
    ("npn_nested_bare_inner", 1, 1, 0, [
        "npn_nested_bare_inner: ring 1 inner 13.180 x 13.590 um: pass",
        "npn_nested_bare_inner: npn13G2 at (0.000, 0.000) um: ring inner 8.300 x 8.710 um, 5.030 um away: "
        "fail (ring: no contact on the ring)",
    ]),
    ("npn_nested_bare_outer", 1, 1, 1, [
        "npn_nested_bare_outer: ring 1 inner 13.180 x 13.590 um: fail (no contact on the ring)",
        "npn_nested_bare_outer: npn13G2 at (0.000, 0.000) um: ring inner 8.300 x 8.710 um, 5.030 um away: pass",
    ]),
    ("npn_two_emitters_ring", 0, 1, 1, [
        "npn_two_emitters_ring: npn13G2 with 2 emitters at (0.925, 0.000) um: "
        "ring inner 10.150 x 8.710 um, 5.030 um away: pass",
    ]),
    ("npn_rows_overlapping", 0, 2, 2, [
        "npn_rows_overlapping: ring 1 inner 8.300 x 14.520 um: pass",
    ]),
    ("npn_ring_notched", 0, 1, 1, [
        "npn_ring_notched: ring 1 inner 8.300 x 8.710 um: pass",
        "npn_ring_notched: npn13G2 at (0.000, 0.000) um: ring inner 8.300 x 8.710 um, 5.075 um away: pass",
    ]),
    ("npn_ring_strapped", 0, 1, 1, [
        "npn_ring_strapped: ring 1 inner 8.300 x 8.710 um: pass",
        "npn_ring_strapped: npn13G2 at (0.000, 0.000) um: ring inner 8.300 x 8.710 um, 5.030 um away: pass",
    ]),
    ("npn_array_strapped", 0, 3, 3, [
        "npn_array_strapped: ring 1 inner 20.900 x 8.710 um: pass",
        "npn_array_strapped: npn13G2 at (0.000, 0.000) um: ring inner 20.900 x 8.710 um, 5.030 um away: pass",
        "npn_array_strapped: npn13G2 at (6.300, 0.000) um: ring inner 20.900 x 8.710 um, 5.030 um away: pass",
        "npn_array_strapped: npn13G2 at (12.600, 0.000) um: ring inner 20.900 x 8.710 um, 5.030 um away: pass",
    ]),
    ("npn_ring_strapped_open", 1, 1, 0, [
        "npn_ring_strapped_open: ring 1 outer 9.180 x 9.590 um: fail (open, the ptap has a gap)",
        "npn_ring_strapped_open: npn13G2 at (0.000, 0.000) um: ring outer 9.180 x 9.590 um: "
        "fail (ring open, the ptap has a gap)",
    ]),
    ("window_alone", 1, 1, 0, ["window_alone: npn13G2 at (0.000, 0.000) um: fail (no ptap ring or tie around it)"]),
    ("windows_in_trans", 1, 1, 0, [
        "windows_in_trans: npn13G2 with 2 emitters at (0.000, 0.000) um: fail (no ptap ring or tie around it)",
    ]),
]


@pytest.fixture(scope="module")
def npn_cases(tmp_path_factory):
    """Every case, the npn13G2 ones drawn by klayout with the kit's PCells."""
    folder = tmp_path_factory.mktemp("npn_cases")
    private = folder / "tmp"
    private.mkdir()
    env = dict(os.environ, TMPDIR=str(private),
               KLAYOUT_PATH=os.environ.get("KLAYOUT_PATH", KIT_KLAYOUT))
    command = ["klayout", "-zz", "-r", os.path.join(TESTS, "cases", "ring_cases.py"),
               "-rd", f"folder={folder}"]
    result = subprocess.run(command, cwd=REPO, env=env, capture_output=True, text=True, timeout=300)
    print(f"klayout wrote the npn13G2 cases into {folder}: exit {result.returncode}")
    assert result.returncode == 0, result.stdout + result.stderr
    paths = {name: str(folder / f"{name}.gds") for name, *_ in NPN_CASES}
    for name in ("ring_good", "garbled", "empty", "npn_ring_collector_over", "npn_outside_unlabelled"):
        paths[name] = str(folder / f"{name}.gds")
    missing = [name for name, path in paths.items() if not os.path.isfile(path)]
    assert not missing, f"klayout wrote no {', '.join(missing)}\n{result.stdout}{result.stderr}"
    return paths


@pytest.mark.parametrize("name, status, count, passing, expected", NPN_CASES,
                         ids=[case[0] for case in NPN_CASES])
def test_npn_case(npn_cases, capsys, name, status, count, passing, expected):
    result = rings.main(["--hbt", npn_cases[name]])
    output = capsys.readouterr()
    print(f"{name}: main returned {result}, expected {status}")
    print(output.out)
    assert result == status
    assert len(lines_with(output.out, ": npn13G2 ")) == count
    assert len([line for line in lines_with(output.out, ": npn13G2 ") if line.endswith(": pass")]) == passing
    for line in expected:
        assert line in output.out.splitlines()
    assert summary(output.out).startswith(f"rings: 1 files, {count} devices,")
    if status:
        assert output.err.strip()


@pytest.mark.parametrize("name, status, count, passing, expected", NPN_CASES,
                         ids=[case[0] for case in NPN_CASES])
def test_npn_devices_counted(npn_cases, name, status, count, passing, expected):
    found_name, devices = rings.check_devices(npn_cases[name])
    verdicts = [not device.faults() for device in devices]
    print(f"{found_name}: {len(devices)} devices, passing {verdicts}")
    assert found_name == name
    assert len(devices) == count
    assert sum(verdicts) == passing


def test_own_tie_is_never_a_ring(npn_cases):
    for name in ("npn_lone_tie", "npn_lone_tie_dressed", "npn_array_no_ring"):
        layout, top = rings.read_top(npn_cases[name])
        found = rings.find_rings(top)
        print(f"{name}: {len(found)} rings")
        assert found == []


def test_strapped_tie_stays_a_tie(npn_cases):
    for name, count in (("npn_ring_strapped", 1), ("npn_array_strapped", 3)):
        layout, top = rings.read_top(npn_cases[name])
        found, devices = rings.survey(top)
        print(f"{name}: {len(found)} rings, {len(devices)} devices")
        assert len(found) == 1
        assert len(devices) == count
        assert all(device.tie and device.ring is found[0] for device in devices)


@pytest.mark.xfail(strict=True, reason="a device is judged by its innermost ring and every ring on its own, "
                   "so the unlabelled inner ring fails the file; passing it would excuse a missing label")
def test_good_ring_outside_unlabelled_ring(npn_cases, capsys):
    result = rings.main(["--hbt", npn_cases["npn_outside_unlabelled"]])
    output = capsys.readouterr().out
    print(output)
    assert lines_with(output, ": npn13G2 ")[0].endswith(": pass")
    assert result == 0


def test_devices_share_their_ring(npn_cases):
    _, devices = rings.check_devices(npn_cases["npn_array_ring"])
    print(f"npn_array_ring: distances {[device.distance for device in devices]} nm")
    assert [device.distance for device in devices] == [5030, 5030, 5030]
    assert devices[0].ring is devices[1].ring is devices[2].ring
    assert devices[0].ring.labels == ["SUB"]


@pytest.mark.parametrize("name, distance", [("npn_ring_over", ring_cases.DISTANCE_OVER),
                                            ("npn_ring_under", ring_cases.DISTANCE_UNDER)])
def test_distance_measured_exactly(npn_cases, name, distance):
    _, devices = rings.check_devices(npn_cases[name])
    print(f"{name}: ring {devices[0].distance} nm away, drawn {distance} nm")
    assert devices[0].distance == distance


def test_devices_judged_without_the_flag(npn_cases, capsys):
    assert rings.main([npn_cases["npn_array_ring"]]) == 0
    output = capsys.readouterr().out
    print(output)
    assert len(lines_with(output, ": pass")) == 4
    assert rings.main([npn_cases["npn_lone_tie_dressed"]]) == 1
    output = capsys.readouterr()
    print(output.out + output.err)
    assert "fail (no ring, only its own tie)" in output.out
    assert "no ptap ring in npn_lone_tie_dressed" in output.err


def test_collector_past_limit(npn_cases, capsys):
    result = rings.main(["--hbt", npn_cases["npn_ring_collector_over"]])
    print(capsys.readouterr().out)
    print("ring 20.000 um from the emitter window and 20.830 um from the collector Activ: "
          f"main returned {result}")
    assert result != 0


@pytest.mark.parametrize("name, message", [("ring_good", "no npn13G2 in ring_good"),
                                           ("empty", "no npn13G2 in empty"),
                                           ("garbled", "not a readable GDS")])
def test_hbt_file_without_device_fails(npn_cases, name, message):
    result = run_module(["--hbt", npn_cases[name]])
    print(f"--hbt {name}: exit {result.returncode}")
    assert result.returncode == 1, result.stdout + result.stderr
    assert message in result.stderr
    assert summary(result.stdout).startswith("rings: 1 files, 0 devices,")


def test_hbt_file_missing(tmp_path, capsys):
    path = str(tmp_path / "absent.gds")
    assert rings.main(["--hbt", path]) == 1
    assert f"{path}: no such file" in capsys.readouterr().err


def test_unringed_device_fails_in_either_order(npn_cases):
    good = "npn_lone_ring: npn13G2 at (0.000, 0.000) um: ring inner 8.300 x 8.710 um, 5.030 um away: pass"
    bad = "npn_lone_tie: npn13G2 at (0.000, 0.000) um: fail (no ring, only its own tie)"
    for order in (["npn_lone_ring", "npn_lone_tie"], ["npn_lone_tie", "npn_lone_ring"]):
        result = run_module(["--hbt", *(npn_cases[name] for name in order)])
        print(f"{' then '.join(order)}: exit {result.returncode}")
        assert result.returncode == 1, result.stdout + result.stderr
        assert good in result.stdout and bad in result.stdout
        assert summary(result.stdout) == ("rings: 2 files, 2 devices, 1 rings; "
                                          "failed: 1 files, 1 devices, 0 rings")


def test_lone_rings_and_hbt_files_together(npn_cases):
    result = run_module([npn_cases["ring_good"], "--hbt", npn_cases["npn_array_ring"]])
    print(f"ring_good, then --hbt npn_array_ring: exit {result.returncode}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert summary(result.stdout) == ("rings: 2 files, 3 devices, 2 rings; "
                                      "failed: 0 files, 0 devices, 0 rings")


@pytest.mark.parametrize("arguments", [["--hbt"], ["--bogus", "a.gds"], ["a.gds", "--hbt"]])
def test_bad_command_line(capsys, arguments):
    print(f"arguments {arguments}")
    assert rings.main(arguments) == 2
    assert "usage" in capsys.readouterr().err


# Window (-35, -450, 35, 450) nm against inner boxes whose nearest side differs
NEAREST_SIDES = [
    ("left", (-5000, -9000, 9000, 9000), 5035),
    ("right", (-9000, -9000, 5000, 9000), 5035),
    ("bottom", (-9000, -5000, 9000, 9000), 5450),
    ("top", (-9000, -9000, 9000, 5000), 5450),
]


@pytest.mark.parametrize("side, inner, distance", NEAREST_SIDES, ids=[case[0] for case in NEAREST_SIDES])
def test_ring_distance_takes_nearest_side(side, inner, distance):
    found = rings.ring_distance(db.Box(-35, -450, 35, 450), db.Box(*inner))
    print(f"{side} side nearest: {found} nm")
    assert found == distance


def schematic_count(path):
    """npn13G2 instances in an xschem schematic; a bus name counts each bit and m= multiplies."""
    with open(path) as handle:
        text = handle.read()
    count = 0
    for attributes in re.findall(r"^C \{sg13g2_pr/npn13G2\.sym\}[^{\n]*\{([^}]*)\}", text, re.M):
        name = re.search(r"(?:^|\s)name=\"?([^\s\"]+)", attributes)
        if name is None:
            raise ValueError(f"{path}: npn13G2 without a name: {attributes!r}")
        bits = 1
        bus = re.search(r"\[(\d+):(\d+)\]", name.group(1))
        if bus:
            bits = abs(int(bus.group(1)) - int(bus.group(2))) + 1
        multiplier = re.search(r"(?:^|\s)m=\"?([^\s\"]+)", attributes)
        count += bits * (int(multiplier.group(1)) if multiplier else 1)
    return count


@pytest.mark.parametrize("attributes, count", [("name=Q0 model=npn13G2", 1),
                                               ("name=Q[3:0] model=npn13G2", 4),
                                               ("name=Q[0:7] m=2", 16),
                                               ("name=Q1 m=\"3\"", 3)])
def test_schematic_count(tmp_path, attributes, count):
    path = tmp_path / "cell.sch"
    path.write_text("v {xschem version=3.4.5 file_version=1.2}\n"
                    f"C {{sg13g2_pr/npn13G2.sym}} 0 0 0 0 {{{attributes}}}\n"
                    "C {sg13g2_pr/rppd.sym} 20 260 0 0 {name=R[3:0] m=1}\n")
    found = schematic_count(str(path))
    print(f"{attributes}: {found}")
    assert found == count


@pytest.mark.parametrize("attributes", ["model=npn13G2", "name=Q0 m=many"])
def test_schematic_count_garbled(tmp_path, attributes):
    path = tmp_path / "cell.sch"
    path.write_text(f"C {{sg13g2_pr/npn13G2.sym}} 0 0 0 0 {{{attributes}}}\n")
    print(f"garbled attributes {attributes}")
    with pytest.raises(ValueError):
        schematic_count(str(path))


def test_built_cells_match_their_schematics():
    cells = sorted(glob.glob(os.path.join(REPO, "build", "gds", "hbt_*.gds")))
    assert cells, "no build/gds/hbt_*.gds, so make layouts must run first"
    wrong = []
    for path in cells:
        name = os.path.splitext(os.path.basename(path))[0]
        schematic = os.path.join(REPO, "xschem", name + ".sch")
        if not os.path.isfile(schematic):
            wrong.append(f"{name}: no schematic xschem/{name}.sch")
            continue
        expected = schematic_count(schematic)
        layout, top = rings.read_top(path)
        found = len(rings.find_devices(top))
        print(f"{name}: {found} npn13G2 in the layout, {expected} in the schematic")
        if found != expected:
            wrong.append(f"{name}: {found} npn13G2 in the layout, {expected} in the schematic")
    assert not wrong, "\n".join(wrong)

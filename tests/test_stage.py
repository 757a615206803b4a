"""Detector stage: its drawn parts and ports, and its bench against second simulations."""

import math
import os
import re

import klayout.db as db
import pytest

from pencillayout import compose
from pencillayout.logdet import spice, stage
from test_hbt_pair import count_npn

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(REPO, "build", "gds", "logdet_stage.gds")
NETLISTS = [os.path.join(REPO, "build", "netlist", name + ".spice") for name in ("logdet_stage", "logdet_tap")]
PORTS = ["INA", "INB", "OUTA", "OUTB", "VB", "IREF", "VCC", "GND"]


def test_every_port_labelled_once(built):
    found = compose.ports(built)
    print(sorted(found))
    assert sorted(found) == sorted(PORTS)


def test_outputs_stand_over_the_inputs(built):
    # each output sits straight above an input, so that stages stack
    found = compose.ports(built)
    for side in "AB":
        x_in, y_in, _ = found["IN" + side]
        x_out, y_out, _ = found["OUT" + side]
        print(side, (x_in, y_in), (x_out, y_out))
        assert x_in == x_out and y_out > y_in
    assert found["INA"][0] == -found["INB"][0]


def test_a_mirrored_stage_stacks_on_the_outputs(built):
    # the tail column stands taller than the signal path, so the next stage
    # goes on mirrored, its tail on the other side; its inputs land on the
    # outputs and none of its primitives overlaps one of this stage
    found = compose.ports(built)
    mirror = db.Trans(db.Trans.M90)
    landed = mirror * db.Point(found["INB"][0], found["INB"][1])
    shift = db.Trans(found["OUTA"][0] - landed.x, found["OUTA"][1] - landed.y) * mirror
    other = shift * db.Point(found["INA"][0], found["INA"][1])
    assert (other.x, other.y) == (found["OUTB"][0], found["OUTB"][1])
    below = [inst.bbox() for inst in built.each_inst()]
    above = [inst.bbox().transformed(shift) for inst in built.each_inst()]
    clashes = [(first, second) for first in below for second in above if first.overlaps(second)]
    print(f"next stage moved by {shift}; {len(clashes)} overlapping primitives")
    assert clashes == []


def test_built_of_primitives_only(built):
    # no kit leaf sits in the stage itself, only in its primitives
    leaves = [inst.cell.name for inst in built.each_inst() if inst.cell.is_pcell_variant()
              or re.fullmatch(r"(npn13G2|rppd|cmim|nmos|pmos)(\$\d+)?", inst.cell.name)]
    children = sorted(inst.cell.name for inst in built.each_inst())
    print(children)
    assert leaves == []
    assert children == sorted(["logdet_stage_bias", "logdet_stage_bias", "logdet_stage_caps",
                               "logdet_stage_degen", "logdet_stage_loads", "logdet_stage_pair",
                               "logdet_stage_tail"])


def test_every_device_drawn():
    # pair, units, replica and dummy of the stage pair
    found = count_npn(GDS)
    print(f"{found} npn13G2 drawn")
    assert found == 6


def run_bench(text, corner="tt", expect=()):
    for path in NETLISTS:
        assert os.path.isfile(path), f"{path} is missing; run make netlists first"
    title, _, body = text.partition("\n")
    includes = "".join(f".include {path}\n" for path in NETLISTS)
    return spice.run(f"{title}\n{includes}{body}", corner, expect=expect)


def bench_text():
    with open(os.path.join(REPO, "benches", "stage.sp")) as handle:
        return handle.read()


@pytest.fixture(scope="module")
def bench_figures():
    print("running the stage bench on the schematics at tt")
    return run_bench(bench_text(), expect=["tail_error_pct", "gain_1ghz_db", "droop_6ghz_db"])


def tail_probe_netlist(tmp_path):
    """The stage schematic with an ammeter in the tail device's drain."""
    with open(NETLISTS[0]) as handle:
        text = handle.read()
    probed, count = re.subn(r"^(XMTAIL) E ", r"\1 ETAIL ", text, flags=re.MULTILINE)
    assert count == 1, "the stage schematic has no tail device XMTAIL on E"
    probed = probed.replace("XMTAIL ETAIL ", "VTAILPROBE E ETAIL 0\nXMTAIL ETAIL ", 1)
    path = tmp_path / "logdet_stage_probed.spice"
    path.write_text(probed)
    return str(path)


def test_tail_against_the_tail_device(bench_figures, tmp_path):
    # the bench reckons the tail from the currents into the stage; here the
    # tail device's own drain current is read instead
    probed = tail_probe_netlist(tmp_path)
    text = bench_text().replace('echo "tail_error_pct = $&error"',
                                'echo "tail_error_pct = $&error"\n'
                                'let probed = 100 * (i(v.xs1.vtailprobe) / (8 * v(refv)) - 1)\n'
                                'echo "probed_error_pct = $&probed"')
    title, _, body = text.partition("\n")
    figures = spice.run(f"{title}\n.include {probed}\n.include {NETLISTS[1]}\n{body}", "tt",
                        expect=["probed_error_pct"])
    print(f"bench {bench_figures['tail_error_pct']:.4f}%, tail device {figures['probed_error_pct']:.4f}%")
    assert figures["tail_error_pct"] == pytest.approx(bench_figures["tail_error_pct"], abs=1e-6)
    assert figures["probed_error_pct"] == pytest.approx(bench_figures["tail_error_pct"], abs=0.1)


def sine_gain_db(frequency):
    """Differential gain from a small sine in a transient, by the sine and cosine parts of one window."""
    text = bench_text()
    start = text.index("ac dec")
    stop = text.index(".endc")
    settle, window = 20e-9, 10e-9
    control = [f"tran {1 / frequency / 50:.6g} {settle + window:.6g} 0 {1 / frequency / 50:.6g}"]
    for node, name in (("v(ina) - v(inb)", "in"), ("v(oa) - v(ob)", "out")):
        control += [f"let {name}_s = ({node}) * sin(2 * pi * {frequency:.6g} * time)",
                    f"let {name}_c = ({node}) * cos(2 * pi * {frequency:.6g} * time)",
                    f"meas tran {name}_si integ {name}_s from={settle:.6g} to={settle + window:.6g}",
                    f"meas tran {name}_ci integ {name}_c from={settle:.6g} to={settle + window:.6g}"]
    control += ["let gain = db(sqrt(out_si^2 + out_ci^2) / sqrt(in_si^2 + in_ci^2))",
                'echo "sine_gain_db = $&gain"']
    text = text[:start] + "\n".join(control) + "\n" + text[stop:]
    text = text.replace("VIN VIN 0 DC 0 AC 1", f"VIN VIN 0 DC 0 SIN(0 1m {frequency:.6g})")
    return run_bench(text, expect=["sine_gain_db"])["sine_gain_db"]


def test_gain_and_droop_against_a_transient(bench_figures):
    at_1ghz, at_6ghz = sine_gain_db(1e9), sine_gain_db(6e9)
    print(f"AC: {bench_figures['gain_1ghz_db']:.3f} dB, droop {bench_figures['droop_6ghz_db']:.3f} dB; "
          f"transient: {at_1ghz:.3f} dB, droop {at_1ghz - at_6ghz:.3f} dB")
    assert at_1ghz == pytest.approx(bench_figures["gain_1ghz_db"], abs=0.1)
    assert at_1ghz - at_6ghz == pytest.approx(bench_figures["droop_6ghz_db"], abs=0.1)
    assert math.isfinite(at_6ghz)


def test_sizes_from_the_committed_table():
    sizes = stage.sizes_from_table()
    print(sizes)
    assert sizes.unit_emitters == 3 and sizes.cap_side == 11490 and sizes.bottom_plate_on == "base"
    assert (sizes.load_width, sizes.load_length) == (1000, 1870)


def test_bias_split_into_four_strips_by_hand():
    # 16 kohm as one 0.5 x 31.23 um strip has 140 ohm of heads; four strips of
    # 4 kohm each keep their own 140 ohm, so each body is 3860 of the 15860 ohm
    sizes = stage.sizes_from_table()
    hand = 31230 * (4000 - 140) / (16000 - 140)
    print(f"bias strip {sizes.bias_length} nm, by hand {hand:.0f} nm")
    assert sizes.bias_length == pytest.approx(hand, abs=10)


def table_with(tmp_path, changes=None, drop=None, extra_line=None):
    lines = open(stage.TABLE).read().splitlines()
    out = []
    for line in lines:
        name = line.partition(" = ")[0]
        if name == drop:
            continue
        if changes and name in changes:
            line = f"{name} = {changes[name]}"
        out.append(line)
    if extra_line:
        out.append(extra_line)
    path = tmp_path / "sizing_table.txt"
    path.write_text("\n".join(out) + "\n")
    return str(path)


@pytest.mark.parametrize("kind, message", [
    ("missing", "has no coupling_cmim_side_um"),
    ("garbled", "not a 'name = value' line"),
    ("two devices", "one junction unit a side"),
    ("plate", "must be base or input"),
])
def test_a_bad_table_is_refused(tmp_path, kind, message):
    path = {"missing": lambda: table_with(tmp_path, drop="coupling_cmim_side_um"),
            "garbled": lambda: table_with(tmp_path, extra_line="stage_tail_ua 450"),
            "two devices": lambda: table_with(tmp_path, changes={"neutralising_unit_nx": "1"}),
            "plate": lambda: table_with(tmp_path, changes={"coupling_bottom_plate_on": "collector"})}[kind]()
    with pytest.raises(ValueError, match=message):
        stage.sizes_from_table(path)

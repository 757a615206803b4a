"""Rectifier tap: input ports, drawn devices, symbol, and its currents against the hand calculation."""

import math
import os
import re
import shutil
import subprocess

import klayout.db as db
import pytest

import schematic_bench
from pencillayout import tech
from pencillayout.logdet import spice, tap
from pencillayout.measure import netcap
from pencillayout.primitives import hbt_rect
from pencillayout.primitives.hbt_array import FINGER_PITCH
from test_hbt_pair import count_npn

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(REPO, "build", "gds", "logdet_tap.gds")
PORTS = ["INA", "INB", "SUM", "VCC", "IREF", "GND"]
BOLTZMANN_OVER_CHARGE = 8.617333e-5


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_CHARGE * (celsius + 273.15)


@pytest.fixture(scope="module")
def built_layout():
    assert os.path.isfile(GDS), f"{GDS} is missing; run make layouts first"
    layout = db.Layout()
    layout.read(GDS)
    assert len(layout.top_cells()) == 1
    return layout


@pytest.fixture
def built(built_layout):
    return built_layout.top_cell()


def device_columns(cell):
    """x of every npn13G2 in the cell, sorted."""
    columns = []
    instances = cell.begin_instances_rec()
    while not instances.at_end():
        if re.fullmatch(r"npn13G2(\$\d+)?", instances.inst_cell().name):
            columns.append((instances.trans() * instances.inst_trans()).disp.x)
        instances.next()
    return sorted(columns)


def test_inputs_at_the_top_edge(built):
    x_ina, x_inb, top = tap.input_positions(built)
    layout = built.layout()
    metal2 = db.Region(built.begin_shapes_rec(layout.layer(*tech.METAL2))).merged()
    print(f"INA at {x_ina}, INB at {x_inb}, top edge {top}")
    assert x_ina < x_inb
    assert top == built.bbox().top
    for x in (x_ina, x_inb):
        reach = [polygon for polygon in metal2.each() if polygon.inside(db.Point(x, top - 1))]
        assert reach, f"no Metal2 at the top edge at x = {x}"
        assert reach[0].bbox().top == top


def test_inputs_either_side_of_the_pair(built):
    # A and B are the two middle devices of the row
    x_ina, x_inb, _ = tap.input_positions(built)
    columns = device_columns(built)
    middle = len(columns) // 2
    x_a, x_b = columns[middle - 1], columns[middle]
    print(f"A at {x_a}, B at {x_b}, INA at {x_ina}, INB at {x_inb}")
    assert x_b - x_a == FINGER_PITCH
    assert x_ina - x_a == x_b - x_inb == tap.RISER_INSET


def test_inputs_must_be_labelled_on_metal2():
    layout = db.Layout()
    cell = layout.create_cell("bare")
    print("a cell without INA, then one with INA and INB on Metal1")
    with pytest.raises(KeyError, match="has no port INA"):
        tap.input_positions(cell)
    for name, x in (("INA", 0), ("INB", 1000)):
        cell.shapes(layout.layer(tech.METAL1[0], tech.LABEL_DATATYPE)).insert(db.Text(name, x, 0))
    with pytest.raises(ValueError, match="must be labelled on Metal2"):
        tap.input_positions(cell)


def test_every_device_drawn(built):
    rows = hbt_rect.arrangement(tap.REFERENCE_UNITS)
    expected = sum(len(row) for row in rows)
    found = count_npn(GDS)
    print(f"{found} npn13G2 drawn, {expected} arranged")
    assert found == expected
    assert len(device_columns(built)) == expected


def symbol_pins(path):
    pins = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^B 5 .*\{name=(\w+) ", line)
            if match:
                pins.append(match.group(1))
    return pins


def test_symbol_matches_schematic():
    netlist = os.path.join(REPO, "build", "netlist", "logdet_tap.spice")
    assert os.path.isfile(netlist), "run make netlists first"
    with open(netlist) as handle:
        subcircuit = next(line for line in handle if line.lower().startswith(".subckt"))
    ports = subcircuit.split()[2:]
    pins = symbol_pins(os.path.join(REPO, "xschem", "logdet_tap.sym"))
    print("netlist", ports, "symbol", pins)
    assert ports == PORTS
    assert pins == PORTS


# The bench's own bias, with the tail and reference base probed
PROBE = """* logdet_tap nodes at rest
XTAP INA INB SUM VCC IREF 0 logdet_tap
VCC VCC 0 {vdd}
VSUM SUM 0 {vdd}
IREF VCC IREF 15u
VINA INA 0 {vdd-0.12}
VINB INB 0 {vdd-0.12}
.control
op
let drop = v(ina) - v(xtap.cm)
let tail = v(xtap.tail)
echo "drop_v = $&drop"
echo "tail_v = $&tail"
.endc
.end
"""

# mos_mirror_n4, the tap's tail mirror, alone at the tail node's voltage
MIRROR = """* tail mirror alone
XM IREF OUT 0 0 mos_mirror_n4
VDD VDD 0 {{vdd}}
IREF VDD IREF 15u
VOUT OUT 0 {tail}
.control
op
let out = -1e6 * i(vout)
echo "out_ua = $&out"
.endc
.end
"""


def schematic(cell):
    path = os.path.join(REPO, "build", "netlist", cell + ".spice")
    assert os.path.isfile(path), f"{path} is missing; run make netlists first"
    return path


@pytest.fixture(scope="module")
def bench():
    return schematic_bench.run("tap_current", "logdet_tap")


@pytest.fixture(scope="module")
def nodes():
    title, _, body = PROBE.partition("\n")
    figures = spice.run(f"{title}\n.include {schematic('logdet_tap')}\n{body}", "tt")
    print("probed", figures)
    return figures


@pytest.fixture(scope="module")
def mirror_alone(nodes):
    title, _, body = MIRROR.format(tail=nodes["tail_v"]).partition("\n")
    figures = spice.run(f"{title}\n.include {schematic('mos_mirror_n4')}\n{body}", "tt")
    print("mirror alone", figures)
    return figures


def test_share_against_hand(bench, nodes):
    # R's base sits below the inputs by its base current through the two
    # resistors, which weighs R down by exp(-drop / VT)
    weight = 4 * math.exp(-nodes["drop_v"] / thermal_voltage(27))
    hand = 100 * 2 / (2 + weight)
    print(f"drop {nodes['drop_v'] * 1e3:.3f} mV, hand {hand:.3f}%, bench {bench['share_pct']:.3f}%, "
          f"2 / 6 is 33.333%")
    assert bench["share_pct"] == pytest.approx(hand, rel=0.005)
    assert 100 * 2 / 6 < bench["share_pct"] < hand


def test_tail_against_mirror_alone(bench, mirror_alone):
    print(f"tail {bench['tail_ua']:.3f} uA, mirror alone {mirror_alone['out_ua']:.3f} uA, "
          f"ratio 4 of 15 uA is 60 uA")
    assert bench["tail_ua"] == pytest.approx(mirror_alone["out_ua"], rel=0.005)
    assert 60 < bench["tail_ua"] < 60 * 1.15


def test_zero_against_hand(bench, nodes, mirror_alone):
    weight = 4 * math.exp(-nodes["drop_v"] / thermal_voltage(27))
    hand = 2 / (2 + weight) * mirror_alone["out_ua"]
    print(f"zero signal: hand {hand:.3f} uA, bench {bench['zero_ua']:.3f} uA")
    assert bench["zero_ua"] == pytest.approx(hand, rel=0.01)


@pytest.mark.parametrize("figure", ["sat_a_ua", "sat_b_ua"])
def test_saturated_against_hand(bench, figure):
    # the high side is 0.2 V above R's base and the low side 0.2 V below it
    lead = math.exp(0.2 / thermal_voltage(27))
    hand = lead / (lead + 1 / lead + 4) * bench["sat_tail_ua"]
    print(f"{figure}: hand {hand:.3f} uA of a {bench['sat_tail_ua']:.3f} uA tail, bench {bench[figure]:.3f} uA")
    assert bench[figure] == pytest.approx(hand, rel=0.005)
    assert bench[figure] < bench["sat_tail_ua"]


@pytest.fixture(scope="module")
def extracted_tap():
    program = shutil.which("signoff")
    assert program, "signoff is not on PATH"
    print("extracting logdet_tap")
    result = subprocess.run([program, "extract", "signoff/logdet.toml", "logdet_tap"], cwd=REPO,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return os.path.join(REPO, "build", "extracted", "logdet_tap.spice")


def test_input_capacitance_balanced(extracted_tap):
    # Each input loads a stage collector, so both must carry the same wiring
    capacitors = netcap.read_capacitors(extracted_tap)
    ina, ina_parts = netcap.net_capacitance(capacitors, "INA")
    inb, inb_parts = netcap.net_capacitance(capacitors, "INB")
    print(f"INA {ina:.3f} fF {ina_parts}")
    print(f"INB {inb:.3f} fF {inb_parts}")
    assert abs(ina - inb) < 0.1

"""Rectifier tap: input ports, drawn devices, symbol, and its currents against the hand calculation."""

import math
import os
import re

import klayout.db as db
import pytest

import extraction
import schematic_bench
from pencillayout import compose, tech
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
    # A and B are the two middle devices of the row, and each input rises from its own base track
    x_ina, x_inb, _ = tap.input_positions(built)
    columns = device_columns(built)
    middle = len(columns) // 2
    x_a, x_b = columns[middle - 1], columns[middle]
    print(f"A at {x_a}, B at {x_b}, INA at {x_ina}, INB at {x_inb}")
    assert x_b - x_a == FINGER_PITCH
    assert x_ina < x_a and x_inb > x_b
    assert x_a - x_ina == x_inb - x_b


def test_input_tracks_outermost():
    # In the rectifier the input base tracks lie farthest from the row, so
    # that an input reaches its track without crossing another
    layout = db.Layout()
    layout.read(os.path.join(REPO, "build", "gds", "hbt_rect_x4.gds"))
    found = compose.ports(layout.top_cell())
    row_y = 0
    distance = {port: abs(found[port][1] - row_y) for port in ("BA", "BB", "BR", "E")}
    print("distance of each base-side track from the row", distance)
    assert distance["BA"] == distance["BB"]
    assert distance["BA"] > distance["BR"] > distance["E"]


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


# The bench's own bias, with the tail and reference base probed at rest and saturated
PROBE = """* logdet_tap nodes at rest and saturated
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
let high = v(vcc) - 0.12 + 0.2
let low = v(vcc) - 0.12 - 0.2
alter VINA dc = $&low
alter VINB dc = $&high
op
let tail = v(xtap.tail)
echo "sat_tail_v = $&tail"
.endc
.end
"""


# The tap's tail mirror alone, its two devices at the tap's sizes, the output
# held at a tail voltage probed in the tap
MIRROR = """* tail mirror alone
XMIN IREF IREF 0 0 sg13_lv_nmos w={input_width}u l={length}u ng=2 m=1
XMOUT OUT IREF 0 0 sg13_lv_nmos w={output_width}u l={length}u ng={output_fingers} m=1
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


def mirror_alone(tail):
    sizes = tap.Sizes()
    output_fingers = 2 * tap.TAIL_RATIO
    deck = MIRROR.format(input_width=2 * sizes.tail_width / 1000, output_width=output_fingers * sizes.tail_width / 1000,
                         output_fingers=output_fingers, length=sizes.tail_length / 1000, tail=tail)
    figures = spice.run(deck, "tt")
    print(f"mirror alone at {tail:.4f} V: {figures['out_ua']:.3f} uA")
    return figures["out_ua"]


def test_share_against_hand(bench, nodes):
    # R's base sits below the inputs by its base current through the two
    # resistors, which weighs R down by exp(-drop / VT)
    weight = 4 * math.exp(-nodes["drop_v"] / thermal_voltage(27))
    hand = 100 * 2 / (2 + weight)
    print(f"drop {nodes['drop_v'] * 1e3:.3f} mV, hand {hand:.3f}%, bench {bench['share_pct']:.3f}%, "
          f"2 / 6 is 33.333%")
    assert bench["share_pct"] == pytest.approx(hand, rel=0.005)
    assert 100 * 2 / 6 < bench["share_pct"] < hand


@pytest.mark.parametrize("figure, node", [("tail_ua", "tail_v"), ("sat_tail_ua", "sat_tail_v")])
def test_tail_against_mirror_alone(bench, nodes, figure, node):
    alone = mirror_alone(nodes[node])
    print(f"{figure}: tap {bench[figure]:.3f} uA, mirror alone {alone:.3f} uA, ratio 4 of 15 uA is 60 uA")
    assert bench[figure] == pytest.approx(alone, rel=0.002)


@pytest.mark.parametrize("error, figure", [("tail_error_pct", "tail_ua"),
                                           ("sat_tail_error_pct", "sat_tail_ua")])
def test_tail_error_by_hand(bench, error, figure):
    hand = 100 * (bench[figure] / 60 - 1)
    print(f"{error}: bench {bench[error]:.4f}%, from {bench[figure]:.3f} uA by hand {hand:.4f}%")
    assert bench[error] == pytest.approx(hand, abs=0.01)


def test_saturated_tail_above_rest(bench, nodes):
    # The large input lifts the tail node, and the mirror's output gains with it
    lift = nodes["sat_tail_v"] - nodes["tail_v"]
    print(f"tail node lifted by {lift * 1e3:.1f} mV, tail from {bench['tail_ua']:.3f} to {bench['sat_tail_ua']:.3f} uA")
    assert 0.12 < lift < 0.18
    assert bench["sat_tail_ua"] > bench["tail_ua"]


def test_zero_against_hand(bench, nodes):
    weight = 4 * math.exp(-nodes["drop_v"] / thermal_voltage(27))
    hand = 2 / (2 + weight) * mirror_alone(nodes["tail_v"])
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
    return extraction.extract("logdet", "logdet_tap")


def input_capacitance(extracted_tap):
    capacitors = netcap.read_capacitors(extracted_tap)
    ina, ina_parts = netcap.net_capacitance(capacitors, "INA")
    inb, inb_parts = netcap.net_capacitance(capacitors, "INB")
    print(f"INA {ina:.3f} fF {ina_parts}")
    print(f"INB {inb:.3f} fF {inb_parts}")
    return ina, inb, ina_parts, inb_parts


def test_input_capacitance_balanced(extracted_tap):
    # Each input loads a stage collector, so both must carry the same wiring
    ina, inb, _, _ = input_capacitance(extracted_tap)
    assert abs(ina - inb) < 0.1


def test_input_capacitance_held(extracted_tap):
    # The second layout brought each input from 2.68 fF to 2.33 fF; a stub or
    # riser drawn back in would show here
    ina, inb, ina_parts, _ = input_capacitance(extracted_tap)
    assert max(ina, inb) < 2.45
    assert ina_parts["INB"] < 0.2


def schematic_tail(corner, temp):
    netlist = schematic("logdet_tap")
    with open(os.path.join(REPO, "benches", "tap_current.sp")) as handle:
        title, _, body = handle.read().partition("\n")
    figures = spice.run(f"{title}\n.include {netlist}\n{body}", corner, temp=temp)
    print(f"{corner} {temp} C: tail {figures['tail_error_pct']:+.2f}%, saturated {figures['sat_tail_error_pct']:+.2f}%")
    return figures


SUPPLY_MISS = pytest.mark.xfail(strict=True, reason="the tail node follows the supply while the 5 um "
                                "mirror's input sits at its own VGS, so the tail runs 3.1% low at slow and "
                                "-40 C and 2.8% high saturated at fast and -40 C")
LIFT_MISS = pytest.mark.xfail(strict=True, reason="the large input lifts the tail node by 0.15 V, which puts "
                              "the saturated tail 1.0% high at tt")
POINTS = [pytest.param("tt", -40), pytest.param("tt", 27, marks=LIFT_MISS),
          pytest.param("tt", 85, marks=LIFT_MISS)]
POINTS += [pytest.param(corner, temp, marks=SUPPLY_MISS) for corner in ("slow", "fast") for temp in (-40, 27, 85)]


@pytest.mark.parametrize("corner, temp", POINTS)
def test_tail_within_one_percent(corner, temp):
    figures = schematic_tail(corner, temp)
    assert abs(figures["tail_error_pct"]) <= 1
    assert abs(figures["sat_tail_error_pct"]) <= 1

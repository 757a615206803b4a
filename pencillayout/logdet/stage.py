"""Detector limiting stage"""

import os
from dataclasses import dataclass

from pencillayout import compose, draw, tech
from pencillayout.compose import via, wire
from pencillayout.primitives import guard_ring
from pencillayout.primitives.cap_pair import cap_pair
from pencillayout.primitives.hbt_pair_nx import hbt_pair_nx
from pencillayout.primitives.mos_mirror import mos_mirror
from pencillayout.primitives.res_array import res_array

# Space between the rings of neighbouring primitives
GAP = 600
WIRE = 300
# Height between the pair's ring and the loads' ring, for the collector wiring
ROUTE_ROOM = 2400
# Height between the capacitors' ring and the pair's ring, for the bias wiring
BASE_ROOM = 2000

# The bias reaches each junction unit's base strip this far outside the
# coupling capacitor's plate lead, which lands on the same strip
UNIT_STRIP_REACH = 2400

# A via onto a device's 240 nm strip, as tall as the strip, so that it keeps
# the metal space to the emitter pad next to it
PAD_ON_STRIP = (400, 240)

TABLE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "sizing_table.txt")

# Drawn choices that the sizing table leaves to the cell: the tail mirror of
# ratio 8 in 8 um by 2 um fingers, whose reference sits at a quarter of a pair
# side's current, and the replica's emitter resistor that takes up the VT ln 4
# that this leaves (IREF times it is VT ln 8 times its ratio to the PTAT
# core's resistor, both rppd)
TAIL_RATIO = 8
TAIL_WIDTH = 8000
TAIL_LENGTH = 2000
DEGENERATION_WIDTH = 1000
DEGENERATION_LENGTH = 2200
# rppd head resistance per um of width, from the kit's model card
RPPD_HEAD_OHM_UM = 35.0
BIAS_STRIPS = 4


@dataclass(frozen=True)
class Sizes:
    """Drawn sizes of the stage, in nm, and the coupling capacitor's orientation."""

    unit_emitters: int
    cap_side: int
    bottom_plate_on: str
    bias_width: int
    bias_length: int
    load_width: int
    load_length: int


def read_table(path=TABLE):
    """The sizing table's name = value lines."""
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            name, equals, value = line.partition(" = ")
            if not equals or not name or not value:
                raise ValueError(f"{path}:{number}: not a 'name = value' line: {line!r}")
            found[name] = value
    return found


def sizes_from_table(path=TABLE):
    """The stage's drawn sizes from the sizing table."""
    table = read_table(path)
    try:
        units = int(table["neutralising_units"])
        unit_nx = int(table["neutralising_unit_nx"])
        side = round(float(table["coupling_cmim_side_um"]) * 1000)
        bottom = table["coupling_bottom_plate_on"]
        bias_ohm = float(table["bias_kohm"]) * 1000
        bias_width = int(table["bias_rppd_w_nm"])
        bias_single = int(table["bias_rppd_l_nm"])
        load_width = int(table["stage_load_rppd_w_nm"])
        load_length = int(table["stage_load_rppd_l_nm"])
    except KeyError as missing:
        raise ValueError(f"{path} has no {missing.args[0]}") from None
    if units != unit_nx:
        raise ValueError(f"the stage pair draws one junction unit a side, but {path} asks for "
                         f"{units // unit_nx} devices of {unit_nx} emitters")
    if bottom not in ("base", "input"):
        raise ValueError(f"coupling_bottom_plate_on must be base or input, got {bottom!r}")

    # the table's single bias strip, split into four strips of a quarter of the resistance each
    heads = 2 * RPPD_HEAD_OHM_UM / (bias_width / 1000)
    share = (bias_ohm / BIAS_STRIPS - heads) / (bias_ohm - heads)
    bias_length = int(round(bias_single * share / 10)) * 10
    return Sizes(units, side, bottom, bias_width, bias_length, load_width, load_length)


def logdet_stage(layout, name, sizes=None):
    """One limiting stage of the detector, built of primitives.

    Ports: INA and INB (the coupling capacitors' inputs, at the bottom
    edge), OUTA and OUTB (the collectors, on Metal2 pads above the loads,
    straight above INA and INB, so that the next stage, turned over, lands
    its inputs on them), VB (base bias), IREF (tail reference current in),
    VCC and GND.
    """
    sizes = sizes or sizes_from_table()
    cell = layout.create_cell(name)

    # build the primitives
    pair = hbt_pair_nx(layout, f"{name}_pair", sizes.unit_emitters, replica=True)
    caps = cap_pair(layout, f"{name}_caps", sizes.cap_side, sizes.cap_side)
    bias = res_array(layout, f"{name}_bias", BIAS_STRIPS, sizes.bias_width, sizes.bias_length)
    loads = res_array(layout, f"{name}_loads", 2, sizes.load_width, sizes.load_length)
    degeneration = res_array(layout, f"{name}_degen", 2, DEGENERATION_WIDTH, DEGENERATION_LENGTH)
    tail = mos_mirror(layout, f"{name}_tail", "n", TAIL_RATIO, units=1, width=TAIL_WIDTH,
                      length=TAIL_LENGTH, diode=False)

    # coupling capacitors at the bottom, centred on x = 0; the capacitor pair
    # brings its top plates out north, so it is flipped to put the bottom
    # plates on the bases
    flip = sizes.bottom_plate_on == "base"
    placed_caps = compose.place(cell, caps, mirror=flip, centre_x=0, bottom=0)
    caps_box = placed_caps.bbox()

    # the pair straight above, centred between A and B
    pair_ports = compose.ports(pair)
    offset = (pair_ports["BA"][0] + pair_ports["BB"][0]) // 2 - pair.bbox().center().x
    placed_pair = compose.place(cell, pair, centre_x=-offset, bottom=caps_box.top + BASE_ROOM)
    pair_box = placed_pair.bbox()

    # a bias array either side of the capacitors, ports up, the right one mirrored
    placed_bias_a = compose.place(cell, bias, rotation=180, right=caps_box.left - GAP, top=caps_box.top)
    placed_bias_b = compose.place(cell, bias, mirror=True, left=caps_box.right + GAP, top=caps_box.top)

    # loads above the pair, A over collector A
    load_ports = compose.ports(loads)
    offset = (load_ports["A1"][0] + load_ports["B1"][0]) // 2 - loads.bbox().center().x
    placed_loads = compose.place(cell, loads, centre_x=-offset, bottom=pair_box.top + ROUTE_ROOM)

    # the replica's emitter resistor left of the pair, its A strip level with the replica's emitter
    emitter_y = placed_pair.port("ER")[1]
    _, from_bottom = compose.port_from_corner(degeneration, "A1", rotation=90)
    placed_degen = compose.place(cell, degeneration, rotation=90, right=pair_box.left - GAP,
                                 bottom=emitter_y - from_bottom)

    # tail mirror on the left, standing on end with its tracks facing the pair
    left = min(placed_bias_a.bbox().left, placed_degen.bbox().left) - GAP
    placed_tail = compose.place(cell, tail, rotation=270, right=left, bottom=0)

    placed = {"pair": placed_pair, "caps": placed_caps, "bias_a": placed_bias_a, "bias_b": placed_bias_b,
              "loads": placed_loads, "tail": placed_tail, "degen": placed_degen}
    plates = {"base": ("BA", "BB") if flip else ("TA", "TB"),
              "input": ("TA", "TB") if flip else ("BA", "BB")}
    _route(cell, placed, plates)
    return cell


def _route(cell, placed, plates):
    pair, caps, loads = placed["pair"], placed["caps"], placed["loads"]
    bias_a, bias_b, tail, degen = placed["bias_a"], placed["bias_b"], placed["tail"], placed["degen"]
    pair_box, caps_box = pair.bbox(), caps.bbox()

    # the coupling capacitors' base plates straight up to the junction units' base strips
    for plate, base in zip(plates["base"], ("BA", "BB")):
        x, y, _ = caps.port(plate)
        base_y = pair.port(base)[1]
        wire(cell, "Metal2", [(x, y), (x, base_y)], flush=True)
        _strip_via(cell, x, base_y, PAD_ON_STRIP)

    # each bias array is one resistor of four strips in series, VB at B1 and the base at A1, A1
    # nearest the centre; the base end goes straight up and across to the unit's base strip
    for array, base in ((bias_a, "BA"), (bias_b, "BB")):
        a2, b2 = array.port("A2"), array.port("B2")
        wire(cell, "Metal2", [(a2[0], a2[1]), (b2[0], b2[1])])
        via(cell, a2[0], a2[1], "Metal1", "Metal2")
        via(cell, b2[0], b2[1], "Metal1", "Metal2")
        a1 = array.port("A1")
        base_y = pair.port(base)[1]
        end_x = caps.port(plates["base"][0 if base == "BA" else 1])[0]
        end_x = end_x - UNIT_STRIP_REACH if base == "BA" else end_x + UNIT_STRIP_REACH
        turn_y = caps_box.top + GAP
        via(cell, a1[0], a1[1], "Metal1", "Metal2")
        wire(cell, "Metal2", [(a1[0], a1[1]), (a1[0], turn_y), (end_x, turn_y), (end_x, base_y)], flush=True)
        _strip_via(cell, end_x, base_y, PAD_ON_STRIP)

    # ports at the bottom: the capacitors' input plates
    for plate, port in zip(plates["input"], ("INA", "INB")):
        x, y, _ = caps.port(plate)
        draw.label(cell, "Metal2", port, x, y)

    # collectors: up from the pair's tracks to the loads, and out to the output pads
    ca, cb = pair.port("CA"), pair.port("CB")
    load_a, load_b = loads.port("A1"), loads.port("B1")
    # the outputs stand where the next stage's inputs land, with its capacitors just clear of the loads
    top = loads.bbox().top + GAP
    out_x = {"A": caps.port(plates["input"][0])[0], "B": caps.port(plates["input"][1])[0]}
    out_y = top + caps.port(plates["input"][0])[1] - caps_box.bottom
    junction_y = pair_box.top + 1000
    for side, track_y, exit_x, load in (("A", ca[1], -2000, load_a), ("B", cb[1], 2000, load_b)):
        via(cell, exit_x, track_y, "Metal2", "Metal3")
        wire(cell, "Metal3", [(exit_x, track_y), (exit_x, junction_y), (load[0], junction_y),
                              (load[0], load[1])])
        via(cell, load[0], load[1], "Metal1", "Metal3")
        wire(cell, "Metal3", [(exit_x, junction_y), (out_x[side], junction_y), (out_x[side], out_y)])
        via(cell, out_x[side], out_y, "Metal2", "Metal3")
        draw.label(cell, "Metal2", f"OUT{side}", out_x[side], out_y)

    # tail: common emitter across to the output device on Metal4, over the base wiring
    e = pair.port("E")
    tail_x = {port: tail.port(port)[0] for port in ("IN", "OUT", "G")}
    via(cell, e[0], e[1], "Metal2", "Metal4")
    wire(cell, "Metal4", [(e[0], e[1]), (tail_x["OUT"], e[1])])
    via(cell, tail_x["OUT"], e[1], "Metal2", "Metal4")

    # replica: collector to the gates (the reference input), emitter through its resistor to the input device
    cr, er, br = pair.port("CR"), pair.port("ER"), pair.port("BR")
    _strip_via(cell, cr[0], cr[1], PAD_ON_STRIP)
    wire(cell, "Metal2", [(cr[0], cr[1]), (tail_x["G"], cr[1])], width=PAD_ON_STRIP[1])
    draw.label(cell, "Metal2", "IREF", (cr[0] + tail_x["G"]) // 2, cr[1])
    a1, a2 = degen.port("A1"), degen.port("A2")
    wire(cell, "Metal2", [(er[0], er[1]), (a1[0], a1[1])])
    via(cell, a1[0], a1[1], "Metal1", "Metal2")
    via(cell, a2[0], a2[1], "Metal1", "Metal3")
    wire(cell, "Metal3", [(a2[0], a2[1]), (tail_x["IN"], a2[1])])
    via(cell, tail_x["IN"], a2[1], "Metal2", "Metal3")

    # base bias: one Metal4 line under the pair to both bias arrays and the replica's base
    vb_y = caps_box.top + BASE_ROOM // 2 + WIRE
    ends = [bias_a.port("B1"), bias_b.port("B1")]
    wire(cell, "Metal4", [(ends[0][0], vb_y), (ends[1][0], vb_y)])
    for x, y, _ in ends:
        wire(cell, "Metal2", [(x, y), (x, vb_y)])
        via(cell, x, y, "Metal1", "Metal2")
        via(cell, x, vb_y, "Metal2", "Metal4")
    _strip_via(cell, br[0], br[1], PAD_ON_STRIP)
    wire(cell, "Metal2", [(br[0], br[1]), (br[0], vb_y)], flush=True)
    via(cell, br[0], vb_y, "Metal2", "Metal4")
    draw.label(cell, "Metal4", "VB", ends[0][0], vb_y)

    # ground: the rings of neighbouring primitives strapped together, and the tail's sources
    _ground(cell, placed)

    # supply over the loads, on Metal2 across their ring
    vcc_y = top - WIRE // 2
    for port in ("A2", "B2"):
        x, y, _ = loads.port(port)
        via(cell, x, y, "Metal1", "Metal2")
        wire(cell, "Metal2", [(x, y), (x, vcc_y)])
    a2, b2 = loads.port("A2"), loads.port("B2")
    wire(cell, "Metal2", [(a2[0], vcc_y), (b2[0], vcc_y)])
    draw.label(cell, "Metal2", "VCC", a2[0], vcc_y)



def _strip_via(cell, x, y, size):
    """Via1 onto a Metal1 strip, with pads of `size` (width, height) on both metals."""
    width, height = size
    for spec in (tech.METAL1, tech.METAL2):
        draw.box(cell, spec, x - width // 2, y - height // 2, x + width // 2, y + height // 2)
    cut = tech.VIA_SIZE // 2
    draw.box(cell, tech.VIA1, x - cut, y - cut, x + cut, y + cut)



def _ground(cell, placed):
    boxes = {name: item.bbox() for name, item in placed.items()}
    caps, pair = boxes["caps"], boxes["pair"]
    guard_ring.strap(cell, boxes["bias_a"], caps, caps.top - 2 * GAP, WIRE)
    guard_ring.strap(cell, boxes["bias_b"], caps, caps.top - 2 * GAP, WIRE)
    guard_ring.strap(cell, caps, pair, caps.left + 2 * GAP, WIRE)
    guard_ring.strap(cell, caps, pair, caps.right - 2 * GAP, WIRE)
    guard_ring.strap(cell, pair, boxes["loads"], boxes["loads"].left + GAP, WIRE)
    guard_ring.strap(cell, boxes["degen"], pair, pair.top - 2 * GAP, WIRE)
    guard_ring.strap(cell, boxes["tail"], boxes["degen"], boxes["degen"].top - GAP, WIRE)
    guard_ring.strap(cell, boxes["tail"], boxes["bias_a"], boxes["bias_a"].top - 2 * GAP, WIRE)

    # the degeneration array's spare strip, both ends on its ring
    degen = placed["degen"]
    for port in ("B1", "B2"):
        x, y, _ = degen.port(port)
        edge = boxes["degen"].right if x > boxes["degen"].center().x else boxes["degen"].left
        draw.box(cell, tech.METAL1, min(x, edge), y - WIRE // 2, max(x, edge), y + WIRE // 2)

    # the tail's sources out to its ring, away from its tracks
    tail = placed["tail"]
    sources = tail.port("S")
    for fraction in (0.2, 0.5, 0.8):
        y = tech.snap(boxes["tail"].bottom + fraction * boxes["tail"].height())
        draw.box(cell, tech.METAL1, boxes["tail"].left, y - WIRE // 2, sources[0], y + WIRE // 2)
    draw.label(cell, "Metal1", "GND", caps.center().x, caps.bottom + 220)

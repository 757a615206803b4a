"""Rectifier tap of the detector"""

from dataclasses import dataclass

from pencillayout import compose, draw, tech
from pencillayout.compose import via, wire
from pencillayout.primitives import guard_ring
from pencillayout.primitives.hbt_rect import hbt_rect
from pencillayout.primitives.mos_mirror import mos_mirror
from pencillayout.primitives.res_array import res_array

NAME = "logdet_tap"
REFERENCE_UNITS = 4
TAIL_RATIO = 4

# Space between the rings of neighbouring primitives, and from them to the
# outer ring
GAP = 400
RING_CLEARANCE = 600
WIRE = 300
# The input risers cross the whole rectifier, so they run on Metal5, the
# highest metal that a via from the tracks reaches, where a micron of wire
# has the least capacitance to the substrate
INPUT_METAL = "Metal5"
# Metal1 straps from the inner rings and the source bar to the outer ring
STRAP = 1000
# A strap reaches this far into a primitive, over its pSD margin and ring
RING_REACH = tech.NPN_TIE_PSD_ENCLOSE + guard_ring.RING_WIDTH


@dataclass(frozen=True)
class Sizes:
    """Drawn sizes of the tap, in nm."""

    # common-mode network: one array a side, its two resistors in series
    cm_units: int = 8
    cm_width: int = 500
    cm_length: int = 11890
    # tail mirror, in two-finger units
    tail_width: int = 1000
    tail_length: int = 5000


def logdet_tap(layout, name=NAME, sizes=Sizes()):
    """The tap: a rectifier triplet, its common-mode resistors and its tail mirror.

    Ports: INA and INB (Metal2, at the top edge), SUM, VCC, IREF and GND (the
    outer ring, the substrate and the mirror's sources).
    """
    cell = layout.create_cell(name)
    rect = hbt_rect(layout, "hbt_rect_x4", REFERENCE_UNITS)
    resistors = res_array(layout, f"{name}_cm", sizes.cm_units, width=sizes.cm_width,
                          length=sizes.cm_length)
    tail = mos_mirror(layout, f"{name}_tail", "n", TAIL_RATIO, units=1, width=sizes.tail_width,
                      length=sizes.tail_length)

    # place the rectifier at the top, turned over so that its bases face the top edge
    placed_rect = compose.place(cell, rect, mirror=True, left=0, bottom=0)
    rect_box = placed_rect.bbox()
    inputs = {base: placed_rect.track(base).center().x for base in ("BA", "BB")}

    # place one common-mode resistor under each input, its first head straight below the base track
    below = rect_box.bottom - GAP
    a1_x, _ = compose.port_from_corner(resistors, "A1", rotation=180)
    placed_cm_a = compose.place(cell, resistors, rotation=180, left=inputs["BA"] - a1_x, top=below)
    a1_x, _ = compose.port_from_corner(resistors, "A1", mirror=True)
    placed_cm_b = compose.place(cell, resistors, mirror=True, left=inputs["BB"] - a1_x, top=below)
    cm_bottom = min(placed_cm_a.bbox().bottom, placed_cm_b.bbox().bottom)

    # place the tail mirror at the bottom, tracks up
    placed_tail = compose.place(cell, tail, centre_x=rect_box.center().x, top=cm_bottom - GAP)

    placed = {"rect": placed_rect, "cm_a": placed_cm_a, "cm_b": placed_cm_b, "tail": placed_tail}
    _route(cell, placed)
    return cell


def _route(cell, placed):
    rect, tail = placed["rect"], placed["tail"]
    rect_box = rect.bbox()
    half = WIRE // 2

    # drop each input from its base track straight to the first head of its resistor
    inputs = {}
    for base, cm in (("BA", placed["cm_a"]), ("BB", placed["cm_b"])):
        track = rect.track(base)
        x, y = track.center().x, track.center().y
        head_y = cm.port("A1")[1]
        via(cell, x, y, "Metal2", INPUT_METAL)
        wire(cell, INPUT_METAL, [(x, y), (x, head_y)])
        via(cell, x, head_y, "Metal1", INPUT_METAL)
        inputs[base] = (x, track.top)

    # join each resistor's two halves at the far end
    for cm in (placed["cm_a"], placed["cm_b"]):
        a2, b2 = cm.port("A2"), cm.port("B2")
        via(cell, a2[0], a2[1], "Metal1", "Metal2")
        via(cell, b2[0], b2[1], "Metal1", "Metal2")
        wire(cell, "Metal2", [(a2[0], a2[1]), (b2[0], b2[1])])

    # take each resistor's common-mode end across the strips and up to the reference base track
    br = rect.track("BR")
    for cm, side in ((placed["cm_a"], -1), (placed["cm_b"], 1)):
        b1 = cm.port("B1")
        box = cm.bbox()
        middle = box.center().y
        outside = (box.left - GAP if side < 0 else box.right + GAP)
        via(cell, b1[0], b1[1], "Metal1", "Metal3")
        wire(cell, "Metal3", [(b1[0], b1[1]), (b1[0], middle), (outside, middle)])
        via(cell, outside, middle, "Metal3", "Metal4")
        wire(cell, "Metal4", [(outside, middle), (outside, br.center().y)])
        end = br.left + WIRE if side < 0 else br.right - WIRE
        wire(cell, "Metal2", [(end, br.center().y), (outside, br.center().y)])
        via(cell, outside, br.center().y, "Metal2", "Metal4")

    # take the common emitter out past the right resistor and down to the mirror output
    e = rect.track("E")
    out = tail.track("OUT")
    tail_x = placed["cm_b"].bbox().right + GAP + 3 * WIRE
    wire(cell, "Metal2", [(e.right - WIRE, e.center().y), (tail_x, e.center().y)])
    via(cell, tail_x, e.center().y, "Metal2", "Metal3")
    wire(cell, "Metal3", [(tail_x, e.center().y), (tail_x, out.center().y)])
    via(cell, tail_x, out.center().y, "Metal2", "Metal3")

    # draw the outer ring, and Metal1 straps from every inner ring and the sources to it
    outer = guard_ring.ring_around(cell, RING_CLEARANCE, port="GND")
    source = tail.track("S")
    cm_box = placed["cm_a"].bbox() + placed["cm_b"].bbox()
    for x in (source.left, source.center().x - STRAP // 2, source.right - STRAP):
        draw.box(cell, tech.METAL1, x, outer.bottom, x + STRAP, source.center().y)
    for box in (rect_box, cm_box, tail.bbox()):
        y = box.center().y - STRAP // 2
        if box.left - outer.left < outer.right - box.right:
            draw.box(cell, tech.METAL1, outer.left, y, box.left + RING_REACH, y + STRAP)
        else:
            draw.box(cell, tech.METAL1, box.right - RING_REACH, y, outer.right, y + STRAP)

    # carry the inputs on Metal2 up to the top edge
    edge = cell.bbox().top
    for (x, bottom), port in zip(inputs.values(), ("INA", "INB")):
        draw.box(cell, tech.METAL2, x - half, bottom, x + half, edge)
        draw.label(cell, "Metal2", port, x, edge - WIRE)

    # label the other ports on their tracks
    for placed_cell, track, port in ((rect, "C", "SUM"), (rect, "CR", "VCC"), (tail, "IN", "IREF")):
        box = placed_cell.track(track)
        draw.label(cell, "Metal2", port, box.center().x, box.center().y)


def input_positions(cell):
    """x of INA and INB and the top edge of a built tap, all in nm."""
    found = compose.ports(cell)
    for port in ("INA", "INB"):
        if port not in found:
            raise KeyError(f"{cell.name} has no port {port}")
        if found[port][2] != "Metal2":
            raise ValueError(f"{cell.name}: INA and INB must be labelled on Metal2")
    return found["INA"][0], found["INB"][0], cell.bbox().top

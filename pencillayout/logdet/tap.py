"""Rectifier tap of the detector."""

import klayout.db as db

from pencillayout import draw, tech
from pencillayout.primitives import guard_ring
from pencillayout.primitives.hbt_array import FINGER_PITCH
from pencillayout.primitives.hbt_rect import hbt_rect
from pencillayout.primitives.mos_mirror import mos_mirror
from pencillayout.primitives.res_array import res_array

NAME = "logdet_tap"
REFERENCE_UNITS = 4
TAIL_RATIO = 4

# Common-mode network: eight 0.5 x 11.89 um rppd strips in series a side,
# each 140 ohm of heads and 6110 ohm of body, make 50.0 kohm
CM_UNITS = 16
CM_WIDTH = 500
CM_LENGTH = 11890

# Space between the bounding boxes of the primitives, and from them to the
# outer ring
GAP = 400
RING_CLEARANCE = 600

WIRE = 300
# Metal2 space to a track the wire must clear (Mn.b asks 210)
TRACK_SPACE = 240
# The input risers sit this far in from the device columns, clear of the
# emitter drops, which lean away from the centre line
RISER_INSET = 1000
# Metal1 straps from the inner rings and the source bar to the outer ring
STRAP = 1000
# A strap reaches this far into a primitive, over its pSD margin and ring
RING_REACH = tech.NPN_TIE_PSD_ENCLOSE + guard_ring.RING_WIDTH


def _port(cell, name):
    """Position and metal of a port label drawn in the cell itself."""
    layout = cell.layout()
    for metal, spec in tech.METALS.items():
        index = layout.find_layer(spec[0], tech.LABEL_DATATYPE)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text_string == name:
                return db.Point(shape.text.x, shape.text.y), metal
    raise KeyError(f"{cell.name} has no port {name}")


def _track(cell, name):
    """Bounding box of the merged metal that carries a port label."""
    point, metal = _port(cell, name)
    layout = cell.layout()
    index = draw.layer(layout, tech.METALS[metal])
    probe = db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
    region = db.Region(cell.begin_shapes_rec_touching(index, probe)).merged()
    for polygon in region.each():
        if polygon.bbox().contains(point):
            return polygon.bbox()
    raise KeyError(f"no {metal} under port {name} of {cell.name}")


def _riser(cell, x, top, bottom):
    """Metal3 from `top` down to `bottom`, with a Metal2 pad and via at both ends."""
    half = WIRE // 2
    draw.box(cell, tech.METAL3, x - half, bottom, x + half, top)
    for low in (bottom, top - WIRE):
        draw.via_stack(cell, x - half, low, x + half, low + WIRE, lower="Metal2", upper="Metal3")


def _to_head(cell, x, head, jog_y, from_x):
    """Metal2 from a jog at `jog_y` down to an rppd head (Metal1), with a via on the head."""
    half = WIRE // 2
    draw.box(cell, tech.METAL2, min(x, from_x) - half, jog_y, max(x, from_x) + half, jog_y + WIRE)
    draw.box(cell, tech.METAL2, x - half, head.top - WIRE, x + half, jog_y + WIRE)
    draw.via_stack(cell, x - half, head.top - WIRE, x + half, head.top)


def _place(parent, child, x, y, mirror=False):
    trans = db.Trans(0, mirror, int(x), int(y))
    parent.insert(db.CellInstArray(child.cell_index(), trans))
    return trans


def logdet_tap(layout, name=NAME):
    """The tap: a rectifier triplet, its common-mode resistors and its tail mirror in one ring.

    Ports: INA and INB (Metal2, at the top edge), SUM, VCC, IREF and GND (the
    outer ring, the substrate and the mirror's sources).
    """
    cell = layout.create_cell(name)
    rect = hbt_rect(layout, "hbt_rect_x4", REFERENCE_UNITS)
    resistors = res_array(layout, f"{name}_cm", CM_UNITS, width=CM_WIDTH, length=CM_LENGTH)
    mirror = mos_mirror(layout, "mos_mirror_n4", "n", TAIL_RATIO)

    # rectifier at the top, turned over so that its bases face the top edge
    rect_trans = _place(cell, rect, 0, 0, mirror=True)
    rect_box = rect.bbox().transformed(rect_trans)

    def rect_track(port):
        return _track(rect, port).transformed(rect_trans)

    # input risers either side of the centre line; A and B stand in columns n / 2 + 1 and n / 2 + 2
    row = rect_trans.disp.x
    centre = row + (REFERENCE_UNITS // 2 + 1.5) * FINGER_PITCH
    riser_ina = tech.snap(centre - FINGER_PITCH / 2 + RISER_INSET)
    riser_inb = tech.snap(centre + FINGER_PITCH / 2 - RISER_INSET)

    # resistors below, their port heads turned up, A1 and B1 either side of the centre line
    strip_pitch = CM_WIDTH + 1000
    first_head = tech.snap(centre - strip_pitch / 2)
    top_of_resistors = rect_box.bottom - GAP
    res_trans = db.Trans(0, True, first_head, top_of_resistors + resistors.bbox().bottom)
    cell.insert(db.CellInstArray(resistors.cell_index(), res_trans))
    res_box = resistors.bbox().transformed(res_trans)

    def head(port):
        return _track(resistors, port).transformed(res_trans)

    # tail mirror below the rectifier, left of the resistors
    mirror_x = res_box.left - GAP - mirror.bbox().right
    mirror_y = rect_box.bottom - GAP - mirror.bbox().top
    mirror_trans = _place(cell, mirror, mirror_x, mirror_y)

    def mirror_track(port):
        return _track(mirror, port).transformed(mirror_trans)

    # jogs run along the resistors' ring, clear of their own Metal3 links
    jog_y = res_box.top - RING_REACH + (guard_ring.RING_WIDTH - WIRE) // 2

    # inputs: base track out to the riser, riser down to the resistor heads
    half = WIRE // 2
    base_a, base_b = rect_track("BA"), rect_track("BB")
    br_track = rect_track("BR")
    pad_low = max(rect_track(port).top for port in ("C", "CR", "E", "BR", "BA")) + TRACK_SPACE
    draw.box(cell, tech.METAL2, base_a.left, base_a.bottom, riser_ina + half, base_a.top)
    draw.box(cell, tech.METAL2, riser_inb - half, base_b.bottom, base_b.right, base_b.top)
    for x, base, port in ((riser_ina, base_a, "A1"), (riser_inb, base_b, "B1")):
        _riser(cell, x, pad_low + WIRE, jog_y)
        draw.via_stack(cell, x - half, base.bottom, x + half, base.top, lower="Metal2", upper="Metal3")
        resistor_head = head(port)
        _to_head(cell, resistor_head.center().x, resistor_head, jog_y, x)

    # reference base: BR track out past the last unit, down to the far heads
    riser_br = tech.snap(row + (REFERENCE_UNITS + 2.5) * FINGER_PITCH)
    draw.box(cell, tech.METAL2, br_track.right - WIRE, br_track.bottom, riser_br + half, br_track.top)
    _riser(cell, riser_br, br_track.top, jog_y)
    for port in ("B2", "A2"):
        resistor_head = head(port)
        _to_head(cell, resistor_head.center().x, resistor_head, jog_y, riser_br)

    # tail: E track down to the mirror output, between the first two reference units
    riser_e = tech.snap(row + 1.5 * FINGER_PITCH)
    e_track = rect_track("E")
    out_track = mirror_track("OUT")
    _riser(cell, riser_e, e_track.top, out_track.bottom)

    # outer ring, and Metal1 straps from every inner ring and the sources to it
    outer = guard_ring.ring_around(cell, RING_CLEARANCE, port="GND")
    source = mirror_track("S")
    source_y = mirror_trans.trans(_port(mirror, "S")[0]).y
    mirror_box = mirror.bbox().transformed(mirror_trans)
    for x in (source.left, source.center().x - STRAP // 2, source.right - STRAP):
        draw.box(cell, tech.METAL1, x, outer.bottom, x + STRAP, source_y)
    for box in (rect_box, mirror_box, res_box):
        y = box.center().y - STRAP // 2
        if box.left - outer.left < outer.right - box.right:
            draw.box(cell, tech.METAL1, outer.left, y, box.left + RING_REACH, y + STRAP)
        else:
            draw.box(cell, tech.METAL1, box.right - RING_REACH, y, outer.right, y + STRAP)

    # inputs on Metal2 up to the top edge
    edge = cell.bbox().top
    for x, port in ((riser_ina, "INA"), (riser_inb, "INB")):
        draw.box(cell, tech.METAL2, x - half, pad_low, x + half, edge)
        draw.label(cell, "Metal2", port, x, edge - WIRE)

    # the other ports on their tracks
    for track, port in ((rect_track("C"), "SUM"), (rect_track("CR"), "VCC"), (mirror_track("IN"), "IREF")):
        draw.label(cell, "Metal2", port, track.center().x, track.center().y)
    return cell


def input_positions(cell):
    """x of INA and INB and the top edge of a built tap, all in nm."""
    ina, metal_a = _port(cell, "INA")
    inb, metal_b = _port(cell, "INB")
    if metal_a != "Metal2" or metal_b != "Metal2":
        raise ValueError(f"{cell.name}: INA and INB must be labelled on Metal2")
    return ina.x, inb.x, cell.bbox().top

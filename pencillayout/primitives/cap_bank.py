"""Matched cap_cmim banks."""

import klayout.db as db

from pencillayout import draw, leaves, tech
from pencillayout.primitives import guard_ring
from pencillayout.primitives.sizes import check_range

# cmim PCell: Metal5 plate 600 nm past the MIM on every side (MIM.c)
PLATE_MARGIN = 600

# MIM to MIM, both ways. The tops of neighbours keep TM1.b (1.64 um) even
# where the PCell lets TopMetal1 overhang the MIM by 40 nm, and the common
# plate keeps the wide Metal5 space (0.6 um) to the plates of the dummies.
UNIT_SPACE = 2000

# TopMetal2 tracks over each active row, TA above the row's centre line and
# TB below it, at the minimum width and space (TM2.a, TM2.b)
TRACK_WIDTH = 2000
TRACK_OFFSET = 2000

# TopVia2 (TV2.a), 550 nm inside the track (TV2.d 0.5 um)
TOPVIA2_SIZE = 900

# TopVia1 (TV1.a, TV1.b)
TOPVIA1_SIZE = 420
TOPVIA1_SPACE = 420

# TopMetal1 bridges between dummies reach this far over each MIM, past the
# widest inset of the PCell's own TopMetal1 (565 nm)
BRIDGE_REACH = 1000
BRIDGE_HALF = 1200

# Via stacks from the dummy plates down to the ring, a half length each
TIE_HALF = 1000

# Metal4 leads of the common plate, out to both sides of the cell
LEAD_HALF = 500
LEAD_REACH = 1500
# Via4 under the common plate only, from this far inside its edge
LEAD_VIA_START = 200

RING_CLEARANCE = 1000
PORT_INSET = 1000

UNITS = (2, 16)
# The two TopMetal2 tracks and their TopVia2 landings must fit on the
# TopMetal1 of one unit, which takes 7.04 um at the PCell's widest inset.
# Both bounds were drawn with 2 and 16 units and are clean in DRC.
UNIT_SIZE = (8000, 30000)


def arrangement(units):
    """Rows of unit kinds, the dummy ring included: A, B or D.

    The two active rows hold `units` units, half for each capacitor. The top
    row repeats ABBA and the bottom row is its complement, so that every pair
    of columns holds one A and one B in each row. For 2 units and for
    multiples of 8, a half turn of the bank maps A onto B, wiring included.
    """
    check_range("units", units, UNITS)
    if units != 2 and units % 4:
        raise ValueError(f"units must be 2 or a multiple of 4, got {units}")
    columns = units // 2
    top = "".join("ABBA"[column % 4] for column in range(columns))
    bottom = top.translate(str.maketrans("AB", "BA"))
    ring = "D" * (columns + 2)
    return [ring, "D" + top + "D", "D" + bottom + "D", ring]


def _square(cell, spec, x, y, size):
    half = size // 2
    draw.box(cell, spec, x - half, y - half, x + half, y + half)


def _tie_down(cell, left, bottom, right, top):
    """Vias from Metal5 down to Metal1 over one rectangle, with the Metal2 to Metal4 pads."""
    for spec in (tech.METAL2, tech.METAL3, tech.METAL4):
        draw.box(cell, spec, left, bottom, right, top)
    inset = tech.METAL_ENDCAP
    for cut in (tech.VIA1, tech.VIA2, tech.VIA3, tech.VIA4):
        draw.contacts(cell, cut, left + inset, bottom + inset, right - inset, top - inset,
                      tech.VIA_SIZE, tech.VIA_SPACE)


def _bridge(cell, x, y, horizontal, unit_size):
    """Join the tops of two dummies across their gap and tie them to the plates below.

    (x, y) is the lower left corner of the left or upper dummy's MIM.
    """
    half_unit = unit_size // 2
    if horizontal:
        gap_x, gap_y = x + unit_size + UNIT_SPACE // 2, y + half_unit
        draw.box(cell, tech.TOPMETAL1, x + unit_size - BRIDGE_REACH, gap_y - BRIDGE_HALF,
                 x + unit_size + UNIT_SPACE + BRIDGE_REACH, gap_y + BRIDGE_HALF)
        steps = [(0, -1), (0, 1)]
    else:
        gap_x, gap_y = x + half_unit, y - UNIT_SPACE // 2
        draw.box(cell, tech.TOPMETAL1, gap_x - BRIDGE_HALF, y - UNIT_SPACE - BRIDGE_REACH,
                 gap_x + BRIDGE_HALF, y + BRIDGE_REACH)
        steps = [(-1, 0), (1, 0)]
    pitch = (TOPVIA1_SIZE + TOPVIA1_SPACE) // 2
    for step_x, step_y in steps:
        _square(cell, tech.TOPVIA1, gap_x + step_x * pitch, gap_y + step_y * pitch, TOPVIA1_SIZE)


def cap_bank(layout, name, units, unit_size=10000):
    """Two matched cap_cmim capacitors, A and B, of units / 2 square units each.

    The units stand in two rows in common-centroid order, inside a ring of
    dummy units and a ptap guard ring. Ports: TA and TB (top plates, on
    TopMetal2), BOT (the common bottom plate, on Metal5 with Metal4 leads to
    both sides) and SUB (the ring, also both plates of every dummy).
    """
    rows = arrangement(units)
    check_range("unit_size", unit_size, UNIT_SIZE, 10, " nm")

    cell = layout.create_cell(name)
    unit = leaves.cmim(layout, unit_size, unit_size)
    pitch = unit_size + UNIT_SPACE
    half_unit = unit_size // 2
    columns = len(rows[0]) - 2

    # place the units, row 0 at the top
    for row, kinds in enumerate(rows):
        for column in range(len(kinds)):
            leaves.place(cell, unit, column * pitch, -row * pitch)

    # draw the common bottom plate under both active rows
    bottom_plate = db.Box(pitch - PLATE_MARGIN, -2 * pitch - PLATE_MARGIN,
                          columns * pitch + unit_size + PLATE_MARGIN, -pitch + unit_size + PLATE_MARGIN)
    draw.box(cell, tech.METAL5, bottom_plate.left, bottom_plate.bottom, bottom_plate.right, bottom_plate.top)

    # ring all the plates
    plates = db.Box(-PLATE_MARGIN, -3 * pitch - PLATE_MARGIN,
                    (columns + 1) * pitch + unit_size + PLATE_MARGIN, unit_size + PLATE_MARGIN)
    outer = guard_ring.add_ring(cell, plates.enlarged(RING_CLEARANCE, RING_CLEARANCE))
    inner = outer.enlarged(-guard_ring.RING_WIDTH, -guard_ring.RING_WIDTH)

    # join the dummy plates on Metal5, out over the ring
    space = UNIT_SPACE - 2 * PLATE_MARGIN
    dummy_plates = db.Region(outer) - db.Region(bottom_plate.enlarged(space, space))
    cell.shapes(draw.layer(layout, tech.METAL5)).insert(dummy_plates)

    # join the dummy tops and tie them to the plates
    for row, kinds in enumerate(rows):
        for column, kind in enumerate(kinds):
            if kind != "D":
                continue
            x, y = column * pitch, -row * pitch
            if column + 1 < len(kinds) and kinds[column + 1] == "D":
                _bridge(cell, x, y, True, unit_size)
            if row + 1 < len(rows) and rows[row + 1][column] == "D":
                _bridge(cell, x, y, False, unit_size)

    # tie the dummy plates to the top and bottom sides of the ring
    for column in range(columns + 2):
        x = column * pitch + half_unit
        _tie_down(cell, x - TIE_HALF, inner.top, x + TIE_HALF, outer.top)
        _tie_down(cell, x - TIE_HALF, outer.bottom, x + TIE_HALF, inner.bottom)

    # run TopMetal2 tracks with a TopVia2 onto each unit's top
    link_a = pitch - UNIT_SPACE // 2
    link_b = columns * pitch + unit_size + UNIT_SPACE // 2
    half = TRACK_WIDTH // 2
    track_y = {}
    for row in (1, 2):
        centre_line = -row * pitch + half_unit
        for net, offset in (("A", TRACK_OFFSET), ("B", -TRACK_OFFSET)):
            places = [column for column, kind in enumerate(rows[row]) if kind == net]
            if not places:
                continue
            y = centre_line + offset
            ends = [column * pitch + half_unit for column in places]
            left, right = (link_a - half, max(ends) + half) if net == "A" else (min(ends) - half, link_b + half)
            if (net, row) == ("A", 1):
                left = outer.left
            if (net, row) == ("B", 2):
                right = outer.right
            draw.box(cell, tech.TOPMETAL2, left, y - half, right, y + half)
            track_y.setdefault(net, []).append(y)
            for column in places:
                _square(cell, tech.TOPVIA2, column * pitch + half_unit, y, TOPVIA2_SIZE)

    # join the tracks of the two rows, A at the left and B at the right
    for net, x in (("A", link_a), ("B", link_b)):
        if len(track_y.get(net, [])) == 2:
            draw.box(cell, tech.TOPMETAL2, x - half, min(track_y[net]) - half, x + half, max(track_y[net]) + half)

    # lead the common plate out on Metal4, between the active rows
    middle = -pitch - UNIT_SPACE // 2
    span = (columns + 1) * pitch + unit_size
    inset = tech.METAL_ENDCAP
    near, far = bottom_plate.left + LEAD_VIA_START, pitch + LEAD_REACH
    for start, end, via_left, via_right in ((outer.left, far, near, far),
                                            (span - far, outer.right, span - far, span - near)):
        draw.box(cell, tech.METAL4, start, middle - LEAD_HALF, end, middle + LEAD_HALF)
        draw.contacts(cell, tech.VIA4, via_left + inset, middle - LEAD_HALF + inset, via_right - inset,
                      middle + LEAD_HALF - inset, tech.VIA_SIZE, tech.VIA_SPACE)

    # label the ports at the outer ends of the leads
    draw.label(cell, "TopMetal2", "TA", outer.left + PORT_INSET, -pitch + half_unit + TRACK_OFFSET)
    draw.label(cell, "TopMetal2", "TB", outer.right - PORT_INSET, -2 * pitch + half_unit - TRACK_OFFSET)
    draw.label(cell, "Metal4", "BOT", outer.left + PORT_INSET, middle)
    return cell

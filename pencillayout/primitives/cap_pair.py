"""Coupling capacitor pairs."""

import klayout.db as db

from pencillayout import draw, leaves, tech
from pencillayout.primitives import guard_ring
from pencillayout.primitives.sizes import check_range

# cmim PCell: Metal5 plate 600 nm past the MIM on every side (MIM.c)
PLATE_MARGIN = 600

# Space between the two MIMs. Magic couples facing edges up to its side halo
# of 8 um, so the Metal5 plates stand that far apart and the two sides of the
# signal do not load each other. At a 2 um space the 8.11 um pair had 1.1 fF
# from A to B, which counts twice on each side of a differential signal.
CAP_SPACE = 9200

# Top plate lead: TopMetal1 at its minimum width (TM1.a) out past the Metal5
# plate to a Metal5 island at the minimum space (M5.b), with one TopVia1
# (TV1.a) enclosed by TV1.c in the island and by TV1.d in the lead
LEAD_WIDTH = 1640
ISLAND_SPACE = 210
TOPVIA1_SIZE = 420
TOPVIA1_ENCLOSE_METAL5 = 100
TOPVIA1_ENCLOSE_TOPMETAL1 = 420
ISLAND = TOPVIA1_SIZE + 2 * TOPVIA1_ENCLOSE_METAL5

# Pads of one via from Metal5 down to Metal2: the least area of each metal
# (Mn.d, 0.144 um2) with the endcap all round (Mn.c1)
PAD = 380

# Magic couples the ring's Metal1 edge to a Metal5 plate within 8 um. A ring
# 8.5 um clear took only 0.14 fF off each bottom plate of the 8.11 um pair,
# for three times the area.
RING_CLEARANCE = 1000

# Under a side of 2.4 um the cmim PCell draws its TopMetal1 1.26 um wide,
# which fails TM1.a (2.39 x 5 um does). Sides are multiples of 10 nm, so that
# the centre line and the lead lie on the 5 nm grid. Pairs of 2.4 um and 30 um
# square, 2.4 x 30 um and 30 x 2.4 um are clean in DRC.
SIDES = (2400, 30000)
STEP = 10


def _via_stack(cell, x, y, with_island):
    """One via from Metal5 down to a Metal2 pad, centred on (x, y).

    The Metal5 island is drawn only for the top plate, whose lead lands on it.
    """
    half = PAD // 2
    for spec in (tech.METAL2, tech.METAL3, tech.METAL4):
        draw.box(cell, spec, x - half, y - half, x + half, y + half)
    cut = tech.VIA_SIZE // 2
    for spec in (tech.VIA2, tech.VIA3, tech.VIA4):
        draw.box(cell, spec, x - cut, y - cut, x + cut, y + cut)
    if with_island:
        island = ISLAND // 2
        draw.box(cell, tech.METAL5, x - island, y - island, x + island, y + island)


def _capacitor(cell, leaf, width, length, centre_x, mirror):
    """One capacitor centred on `centre_x`, with its two via stacks; returns the port places."""
    left = centre_x - width // 2
    if mirror:
        trans = db.Trans(db.Trans.M90, left + width, 0)
    else:
        trans = db.Trans(db.Trans.R0, left, 0)
    cell.insert(db.CellInstArray(leaf.cell_index(), trans))

    # take the top plate up past the Metal5 plate to its island
    island_y = length + PLATE_MARGIN + ISLAND_SPACE + ISLAND // 2
    lead_top = island_y + TOPVIA1_SIZE // 2 + TOPVIA1_ENCLOSE_TOPMETAL1
    draw.box(cell, tech.TOPMETAL1, centre_x - LEAD_WIDTH // 2, length // 2,
             centre_x + LEAD_WIDTH // 2, lead_top)
    cut = TOPVIA1_SIZE // 2
    draw.box(cell, tech.TOPVIA1, centre_x - cut, island_y - cut, centre_x + cut, island_y + cut)
    _via_stack(cell, centre_x, island_y, True)

    # drop the bottom plate from its margin below the MIM
    plate_y = -PLATE_MARGIN // 2
    _via_stack(cell, centre_x, plate_y, False)
    return (centre_x, island_y), (centre_x, plate_y)


def cap_pair(layout, name, width, length):
    """Two separate cap_cmim capacitors, A and B, each with a MIM of `width` x `length` nm.

    A stands left of B and B is A mirrored, so each sees the same
    surroundings. Every plate is brought down to a Metal2 pad: TA and TB (top
    plates, north of each capacitor), BA and BB (Metal5 bottom plates, south
    of each), and SUB is the ptap ring round the cell.
    """
    check_range("width", width, SIDES, STEP, " nm")
    check_range("length", length, SIDES, STEP, " nm")

    cell = layout.create_cell(name)
    leaf = leaves.cmim(layout, width, length)
    offset = (CAP_SPACE + width) // 2
    top_a, bottom_a = _capacitor(cell, leaf, width, length, -offset, False)
    top_b, bottom_b = _capacitor(cell, leaf, width, length, offset, True)

    guard_ring.ring_around(cell, RING_CLEARANCE)

    # label the ports on their Metal2 pads
    for text, (x, y) in (("TA", top_a), ("BA", bottom_a), ("TB", top_b), ("BB", bottom_b)):
        draw.label(cell, "Metal2", text, x, y)
    return cell

"""Substrate guard ring."""

import klayout.db as db

from pencillayout import draw, tech
from pencillayout.primitives.sizes import check_range

# Activ width of the ring: one contact with 140 nm of Activ either side
RING_WIDTH = 440
# Contacts along the sides stop this far short of the inner corner, so that
# they keep Cnt.b to the corner contact
CORNER_MARGIN = 60
MIN_INNER = 2000
MAX_INNER = 500000
# NWell past an ntap ring (NW.e asks 240 nm)
NWELL_ENCLOSE = 300


def add_ring(cell, inner, port="SUB", ring_width=RING_WIDTH, tap="p"):
    """Draw a closed tap ring around the box `inner` (nm) and return its outer box.

    A ptap ring is Activ under pSD, an ntap ring is Activ in an NWell that
    covers the ring and all inside it. Both have a row of contacts along all
    four sides and Metal1 over their whole length, labelled with `port`
    unless it is None.
    """
    if inner.width() < MIN_INNER or inner.height() < MIN_INNER:
        raise ValueError(f"guard ring inner size must be at least {MIN_INNER} nm a side, "
                         f"got {inner.width()} x {inner.height()}")
    if inner.width() > MAX_INNER or inner.height() > MAX_INNER:
        raise ValueError(f"guard ring inner size must be at most {MAX_INNER} nm a side, "
                         f"got {inner.width()} x {inner.height()}")
    outer = inner.enlarged(ring_width, ring_width)
    left, bottom, right, top = outer.left, outer.bottom, outer.right, outer.top
    sides = [
        db.Box(left, bottom, right, inner.bottom),
        db.Box(left, inner.top, right, top),
        db.Box(left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, right, inner.top),
    ]

    # Activ and Metal1 on every side
    for side in sides:
        for spec in (tech.ACTIV, tech.METAL1):
            draw.box(cell, spec, side.left, side.bottom, side.right, side.top)

    # pSD over a ptap ring, with the NPN tie enclosure on both edges
    if tap == "p":
        enclose = tech.NPN_TIE_PSD_ENCLOSE
        implant = db.Region(outer.enlarged(enclose, enclose)) - db.Region(inner.enlarged(-enclose, -enclose))
        cell.shapes(draw.layer(cell.layout(), tech.PSD)).insert(implant)
    else:
        well = outer.enlarged(NWELL_ENCLOSE, NWELL_ENCLOSE)
        draw.box(cell, tech.NWELL, well.left, well.bottom, well.right, well.top)

    # Contacts along the full length, corners included
    half = ring_width // 2
    cut = tech.CONT_SIZE // 2
    inset = half - cut
    draw.contacts(cell, tech.CONT, left + inset, bottom + inset, right - inset, bottom + half + cut)
    draw.contacts(cell, tech.CONT, left + inset, top - half - cut, right - inset, top - inset)
    for x_centre in (left + half, right - half):
        draw.contacts(cell, tech.CONT, x_centre - cut, inner.bottom + CORNER_MARGIN,
                      x_centre + cut, inner.top - CORNER_MARGIN)

    if port is not None:
        draw.label(cell, "Metal1", port, left + half, (bottom + top) // 2)
    return outer


def strap(cell, first, second, along, width):
    """Metal1 strap across the gap between two ring boxes, over the whole band of each, at `along` on the other axis.

    Magic's extraction of a stage did not finish in 10 minutes while a Metal1
    edge ended inside a ring's band of contacts, so the strap covers the band.
    """
    half = width // 2
    if first.right < second.left or second.right < first.left:
        left, right = sorted((first, second), key=lambda box: box.left)
        draw.box(cell, tech.METAL1, left.right - RING_WIDTH, along - half, right.left + RING_WIDTH, along + half)
    else:
        low, high = sorted((first, second), key=lambda box: box.bottom)
        draw.box(cell, tech.METAL1, along - half, low.top - RING_WIDTH, along + half, high.bottom + RING_WIDTH)


def ring_around(cell, clearance, contents=None, **options):
    """Draw a ring `clearance` nm clear of everything in the cell, or of `contents`."""
    contents = cell.bbox() if contents is None else contents
    inner = contents.enlarged(clearance, clearance)
    inner = db.Box(tech.snap(inner.left), tech.snap(inner.bottom),
                   tech.snap(inner.right), tech.snap(inner.top))
    return add_ring(cell, inner, **options)


def guard_ring(layout, name, inner_width, inner_height):
    """A lone guard ring cell with an empty inside of the given size in nm.

    Both sides are whole nm on the 5 nm drawing grid, because the ring's
    corners land on them.
    """
    check_range("inner_width", inner_width, (MIN_INNER, MAX_INNER), tech.GRID, " nm")
    check_range("inner_height", inner_height, (MIN_INNER, MAX_INNER), tech.GRID, " nm")
    cell = layout.create_cell(name)
    add_ring(cell, db.Box(0, 0, inner_width, inner_height))
    return cell

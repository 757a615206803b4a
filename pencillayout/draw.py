"""Shared drawing helpers."""

import klayout.db as db

from pencillayout import tech


def layer(layout, spec):
    return layout.layer(spec[0], spec[1])


def box(cell, spec, left, bottom, right, top):
    """Draw one rectangle; coordinates in nm."""
    shape = db.Box(int(left), int(bottom), int(right), int(top))
    cell.shapes(layer(cell.layout(), spec)).insert(shape)
    return shape


def contact_row(start, stop, size, space):
    """Centres of contacts spread evenly over [start, stop], ends included."""
    span = stop - start - size
    if span < 0:
        raise ValueError(f"no room for one contact between {start} and {stop}")
    count = span // (size + space) + 1
    if count == 1:
        return [tech.snap((start + stop) / 2)]
    pitch = span / (count - 1)
    return [tech.snap(start + size / 2 + index * pitch) for index in range(count)]


def contacts(cell, spec, left, bottom, right, top, size=tech.CONT_SIZE, space=tech.CONT_SPACE):
    """Fill a rectangle with a grid of square cuts."""
    half = size // 2
    for x in contact_row(left, right, size, space):
        for y in contact_row(bottom, top, size, space):
            box(cell, spec, x - half, y - half, x + half, y + half)


def via_stack(cell, left, bottom, right, top, lower="Metal1", upper="Metal2"):
    """Vias between two metals over a rectangle, both metals drawn with endcap."""
    order = ["Metal1", "Metal2", "Metal3"]
    cuts = {("Metal1", "Metal2"): tech.VIA1, ("Metal2", "Metal3"): tech.VIA2}
    low, high = order.index(lower), order.index(upper)
    if high <= low:
        raise ValueError(f"via stack from {lower} to {upper}")
    inset = tech.METAL_ENDCAP
    for index in range(low, high + 1):
        box(cell, tech.METALS[order[index]], left, bottom, right, top)
    for index in range(low, high):
        cut = cuts[(order[index], order[index + 1])]
        contacts(cell, cut, left + inset, bottom + inset, right - inset, top - inset,
                 tech.VIA_SIZE, tech.VIA_SPACE)


def label(cell, metal, text, x, y):
    """Port label as text on the metal's label datatype."""
    layer_number = tech.METALS[metal][0]
    index = cell.layout().layer(layer_number, tech.LABEL_DATATYPE)
    cell.shapes(index).insert(db.Text(text, db.Trans(int(x), int(y))))


"""Placing primitives and wiring between their ports."""

import klayout.db as db

from pencillayout import draw, tech

# Layers that carry port labels, by their drawing layer number
LABEL_METALS = {spec[0]: name for name, spec in tech.METALS.items()}
ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = {"Metal1": tech.VIA1, "Metal2": tech.VIA2, "Metal3": tech.VIA3, "Metal4": tech.VIA4}
# Metal pad of one cut: large enough for the metal area rule (Mn.d, 0.144 um2)
PAD = 400


def ports(cell):
    """Port labels of a cell: name -> (x, y, metal), in the cell's own coordinates."""
    found = {}
    layout = cell.layout()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != tech.LABEL_DATATYPE or info.layer not in LABEL_METALS:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                if shape.text_string in found:
                    raise ValueError(f"{cell.name} labels {shape.text_string} twice")
                found[shape.text_string] = (shape.text.x, shape.text.y, LABEL_METALS[info.layer])
    return found


class Placed:
    """A child cell placed in a parent, with its ports in the parent's coordinates."""

    def __init__(self, parent, child, x, y, rotation=0, mirror=False):
        self.trans = db.Trans(rotation // 90, mirror, int(x), int(y))
        self.instance = parent.insert(db.CellInstArray(child.cell_index(), self.trans))
        self.child = child

    def port(self, name):
        found = ports(self.child)
        if name not in found:
            raise KeyError(f"{self.child.name} has no port {name}; it has {', '.join(sorted(found))}")
        x, y, metal = found[name]
        point = self.trans * db.Point(x, y)
        return point.x, point.y, metal

    def bbox(self):
        return self.instance.bbox()

    def track(self, name):
        """Box of the merged metal under a port label, in the parent's coordinates."""
        x, y, metal = self.port(name)
        index = draw.layer(self.child.layout(), tech.METALS[metal])
        local = self.trans.inverted() * db.Point(x, y)
        probe = db.Box(local.x - 1, local.y - 1, local.x + 1, local.y + 1)
        region = db.Region(self.child.begin_shapes_rec_touching(index, probe)).merged()
        for polygon in region.each():
            if polygon.bbox().contains(local):
                return polygon.bbox().transformed(self.trans)
        raise KeyError(f"no {metal} under port {name} of {self.child.name}")


def wire(cell, metal, points, width=300, flush=False):
    """A Manhattan wire through the points, each corner squared off.

    With `flush` the wire stops at its end points instead of running half its
    width past them, for an end that lands on a pad smaller than the wire.
    """
    half = width // 2
    last = len(points) - 2
    for index, ((x0, y0), (x1, y1)) in enumerate(zip(points, points[1:])):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"wire segment from ({x0}, {y0}) to ({x1}, {y1}) is not Manhattan")
        start = 0 if flush and index == 0 else half
        stop = 0 if flush and index == last else half
        if (x1, y1) < (x0, y0):
            start, stop = stop, start
        (x0, y0), (x1, y1) = sorted(((x0, y0), (x1, y1)))
        if x0 == x1:
            draw.box(cell, tech.METALS[metal], x0 - half, y0 - start, x0 + half, y1 + stop)
        else:
            draw.box(cell, tech.METALS[metal], x0 - start, y0 - half, x1 + stop, y0 + half)


def via(cell, x, y, lower, upper, size=PAD):
    """Stacked cuts from one metal to another at a point, with a pad on every metal between."""
    low, high = ORDER.index(lower), ORDER.index(upper)
    if high < low:
        low, high = high, low
    half = size // 2
    inset = (size - tech.VIA_SIZE) // 2
    for index in range(low, high + 1):
        draw.box(cell, tech.METALS[ORDER[index]], x - half, y - half, x + half, y + half)
    for index in range(low, high):
        draw.box(cell, CUTS[ORDER[index]], x - half + inset, y - half + inset,
                 x + half - inset, y + half - inset)


def place(parent, child, rotation=0, mirror=False, left=None, right=None, bottom=None, top=None,
          centre_x=None, centre_y=None):
    """Place a child turned and mirrored, with one edge (or centre) of its box given in each direction."""
    turn = db.Trans(rotation // 90, mirror, 0, 0)
    box = child.bbox().transformed(turn)
    given_x = [value for value in (left, right, centre_x) if value is not None]
    given_y = [value for value in (bottom, top, centre_y) if value is not None]
    if len(given_x) != 1 or len(given_y) != 1:
        raise ValueError("give exactly one of left, right, centre_x and one of bottom, top, centre_y")
    if left is not None:
        dx = left - box.left
    elif right is not None:
        dx = right - box.right
    else:
        dx = centre_x - box.center().x
    if bottom is not None:
        dy = bottom - box.bottom
    elif top is not None:
        dy = top - box.top
    else:
        dy = centre_y - box.center().y
    return Placed(parent, child, dx, dy, rotation, mirror)


def port_from_corner(child, name, rotation=0, mirror=False):
    """A port's place relative to the lower left corner of the child's box, once turned."""
    turn = db.Trans(rotation // 90, mirror, 0, 0)
    box = child.bbox().transformed(turn)
    x, y, _ = ports(child)[name]
    point = turn * db.Point(x, y)
    return point.x - box.left, point.y - box.bottom

"""Guard ring test cases.

This generator writes the ring check's test GDS files into the folder it is
given (python3 tests/cases/ring_cases.py FOLDER). It is committed as source,
and the GDS files it writes are never committed.
"""

import os
import random
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from pencillayout import draw, tech  # noqa: E402
from pencillayout.primitives.guard_ring import CORNER_MARGIN, RING_WIDTH, add_ring  # noqa: E402

INNER = db.Box(0, 0, 10000, 10000)
OUTER = INNER.enlarged(RING_WIDTH, RING_WIDTH)
LEFT_SIDE = db.Box(OUTER.left, INNER.bottom, INNER.left, INNER.top)
RIGHT_SIDE = db.Box(INNER.right, INNER.bottom, OUTER.right, INNER.top)
TOP_SIDE = db.Box(OUTER.left, INNER.top, OUTER.right, OUTER.top)

# Bare stretches either side of the ring check's 1000 nm limit
GAP_OVER = 1010
GAP_UNDER = 990


def ring_layout(name):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    add_ring(cell, INNER)
    return layout, cell


def cut(cell, spec, box):
    shapes = cell.shapes(draw.layer(cell.layout(), spec))
    kept = db.Region(shapes) - db.Region(box)
    shapes.clear()
    shapes.insert(kept)


def contacts_inside(cell, box):
    shapes = cell.shapes(draw.layer(cell.layout(), tech.CONT))
    return [shape for shape in shapes.each() if shape.bbox().inside(box)]


def remove_contacts(cell, box):
    shapes = cell.shapes(draw.layer(cell.layout(), tech.CONT))
    for shape in contacts_inside(cell, box):
        shapes.erase(shape)


def left_contacts_with_gap(cell, gap):
    """Redraw the left contact row with one bare stretch of `gap` nm in it."""
    remove_contacts(cell, LEFT_SIDE)
    left = OUTER.left + (RING_WIDTH - tech.CONT_SIZE) // 2
    right = left + tech.CONT_SIZE
    split = 4000
    draw.contacts(cell, tech.CONT, left, INNER.bottom + CORNER_MARGIN, right, split)
    draw.contacts(cell, tech.CONT, left, split + gap, right, INNER.top - CORNER_MARGIN)


def open_ring(cell):
    """Cut a gap one contact wide through the right side, between two contacts."""
    row = sorted((shape.bbox() for shape in contacts_inside(cell, RIGHT_SIDE)),
                 key=lambda box: box.bottom)
    lower, upper = row[len(row) // 2], row[len(row) // 2 + 1]
    middle = tech.snap((lower.top + upper.bottom) / 2)
    half = tech.CONT_SIZE // 2
    enclose = tech.NPN_TIE_PSD_ENCLOSE
    gap = db.Box(INNER.right - enclose, middle - half, OUTER.right + enclose, middle + half)
    for spec in (tech.ACTIV, tech.PSD, tech.METAL1):
        cut(cell, spec, gap)


def clear_labels(cell):
    cell.shapes(cell.layout().layer(tech.METAL1[0], tech.LABEL_DATATYPE)).clear()


def label_inside(cell):
    """Move the port label off the ring into the empty middle."""
    clear_labels(cell)
    centre = INNER.center()
    draw.label(cell, "Metal1", "SUB", centre.x, centre.y)


def write_layout(layout, folder, name):
    path = os.path.join(folder, name + ".gds")
    layout.write(path)
    return path


def write_cases(folder):
    """Write every case into `folder` and return their paths by case name."""
    os.makedirs(folder, exist_ok=True)
    paths = {}

    # draw the ring cases
    changes = {
        "ring_good": None,
        "ring_open": open_ring,
        "ring_no_side_contacts": lambda cell: remove_contacts(cell, LEFT_SIDE),
        "ring_no_side_metal": lambda cell: cut(cell, tech.METAL1, TOP_SIDE),
        "ring_gap_over": lambda cell: left_contacts_with_gap(cell, GAP_OVER),
        "ring_gap_under": lambda cell: left_contacts_with_gap(cell, GAP_UNDER),
        "ring_no_label": clear_labels,
        "ring_label_off": label_inside,
    }
    for name, change in changes.items():
        layout, cell = ring_layout(name)
        if change is not None:
            change(cell)
        paths[name] = write_layout(layout, folder, name)

    # write random bytes under a GDS name
    paths["garbled"] = os.path.join(folder, "garbled.gds")
    with open(paths["garbled"], "wb") as handle:
        handle.write(random.Random(13).randbytes(4096))

    # write a cell with nothing in it
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("empty")
    paths["empty"] = write_layout(layout, folder, "empty")

    # write a library with no cell
    layout = db.Layout()
    layout.dbu = 0.001
    paths["no_top"] = write_layout(layout, folder, "no_top")

    # write two rings side by side as separate top cells
    layout, _ = ring_layout("ring_first")
    add_ring(layout.create_cell("ring_second"), INNER)
    paths["two_tops"] = write_layout(layout, folder, "two_tops")

    # write a good ring beside a second ring cut 2 um wide
    layout, cell = ring_layout("wide_cut_beside_good")
    second = INNER.moved(20000, 0)
    add_ring(cell, second)
    wide = db.Box(second.right - 200, 4000, second.right + RING_WIDTH + 200, 6000)
    for spec in (tech.ACTIV, tech.PSD, tech.METAL1):
        cut(cell, spec, wide)
    paths["wide_cut_beside_good"] = write_layout(layout, folder, "wide_cut_beside_good")

    return paths


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 tests/cases/ring_cases.py FOLDER", file=sys.stderr)
        return 2
    for name, path in write_cases(argv[0]).items():
        print(f"{name}: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

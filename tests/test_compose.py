"""Placing cells and wiring between their ports."""

import klayout.db as db
import pytest

from pencillayout import compose, draw, tech


def child_with_ports(layout, name="child"):
    cell = layout.create_cell(name)
    draw.box(cell, tech.METAL1, 0, 0, 4000, 2000)
    draw.label(cell, "Metal1", "P", 1000, 500)
    draw.label(cell, "Metal2", "Q", 3000, 1500)
    return cell


def boxes(cell, spec):
    index = cell.layout().find_layer(spec[0], spec[1])
    if index is None:
        return []
    return sorted((shape.box.left, shape.box.bottom, shape.box.right, shape.box.top)
                  for shape in cell.shapes(index).each())


def test_ports_read_labels_on_their_metal():
    layout = db.Layout()
    child = child_with_ports(layout)
    # text on a drawing layer is no port
    child.shapes(layout.layer(10, 0)).insert(db.Text("R", db.Trans(0, 0)))
    found = compose.ports(child)
    print(found)
    assert found == {"P": (1000, 500, "Metal1"), "Q": (3000, 1500, "Metal2")}


def test_a_port_labelled_twice_is_refused():
    layout = db.Layout()
    child = child_with_ports(layout)
    draw.label(child, "Metal2", "P", 0, 0)
    with pytest.raises(ValueError, match="labels P twice"):
        compose.ports(child)


@pytest.mark.parametrize("rotation, mirror, expected", [
    (0, False, (11000, 20500)),
    (90, False, (9500, 21000)),
    (180, False, (9000, 19500)),
    (0, True, (11000, 19500)),
])
def test_placed_port_follows_the_turn(rotation, mirror, expected):
    # P sits at (1000, 500) in the child; the child is put at (10000, 20000)
    layout = db.Layout()
    parent = layout.create_cell("parent")
    placed = compose.Placed(parent, child_with_ports(layout), 10000, 20000, rotation, mirror)
    x, y, metal = placed.port("P")
    print(rotation, mirror, (x, y))
    assert (x, y) == expected and metal == "Metal1"


def test_unknown_port_names_the_known_ones():
    layout = db.Layout()
    parent = layout.create_cell("parent")
    placed = compose.Placed(parent, child_with_ports(layout), 0, 0)
    with pytest.raises(KeyError, match="no port Z; it has P, Q"):
        placed.port("Z")


@pytest.mark.parametrize("rotation", [0, 90, 180, 270])
def test_place_puts_the_turned_box_where_asked(rotation):
    layout = db.Layout()
    parent = layout.create_cell("parent")
    child = child_with_ports(layout)
    placed = compose.place(parent, child, rotation=rotation, left=-500, top=7000)
    box = placed.bbox()
    print(rotation, box)
    assert (box.left, box.top) == (-500, 7000)
    placed = compose.place(parent, child, rotation=rotation, right=900, bottom=-300)
    box = placed.bbox()
    assert (box.right, box.bottom) == (900, -300)
    placed = compose.place(parent, child, rotation=rotation, centre_x=0, centre_y=0)
    assert placed.bbox().center() == db.Point(0, 0)


def test_place_wants_one_edge_each_way():
    layout = db.Layout()
    parent = layout.create_cell("parent")
    child = child_with_ports(layout)
    with pytest.raises(ValueError, match="exactly one"):
        compose.place(parent, child, left=0, right=10, bottom=0)
    with pytest.raises(ValueError, match="exactly one"):
        compose.place(parent, child, left=0)


@pytest.mark.parametrize("rotation, mirror", [(0, False), (90, False), (270, True)])
def test_port_from_corner_matches_the_placed_port(rotation, mirror):
    layout = db.Layout()
    parent = layout.create_cell("parent")
    child = child_with_ports(layout)
    placed = compose.place(parent, child, rotation=rotation, mirror=mirror, left=2000, bottom=3000)
    dx, dy = compose.port_from_corner(child, "Q", rotation, mirror)
    x, y, _ = placed.port("Q")
    assert (x, y) == (2000 + dx, 3000 + dy)


def test_wire_runs_half_its_width_past_the_ends_unless_flush():
    layout = db.Layout()
    cell = layout.create_cell("top")
    compose.wire(cell, "Metal2", [(0, 0), (0, 5000), (3000, 5000)])
    compose.wire(cell, "Metal3", [(0, 0), (0, 5000), (3000, 5000)], flush=True)
    compose.wire(cell, "Metal1", [(3000, 5000), (0, 5000), (0, 0)], flush=True)
    print(boxes(cell, tech.METAL2), boxes(cell, tech.METAL3))
    assert boxes(cell, tech.METAL2) == [(-150, -150, 150, 5150), (-150, 4850, 3150, 5150)]
    assert boxes(cell, tech.METAL3) == [(-150, 0, 150, 5150), (-150, 4850, 3000, 5150)]
    # drawn from the other end, the flush ends are the same
    assert boxes(cell, tech.METAL1) == boxes(cell, tech.METAL3)


def test_wire_refuses_a_slanted_segment():
    layout = db.Layout()
    cell = layout.create_cell("top")
    with pytest.raises(ValueError, match="not Manhattan"):
        compose.wire(cell, "Metal2", [(0, 0), (100, 100)])


@pytest.mark.parametrize("lower, upper", [("Metal1", "Metal3"), ("Metal3", "Metal1")])
def test_via_stacks_every_cut_between(lower, upper):
    layout = db.Layout()
    cell = layout.create_cell("top")
    compose.via(cell, 1000, 1000, lower, upper)
    pad = (800, 800, 1200, 1200)
    cut = (905, 905, 1095, 1095)
    for spec in (tech.METAL1, tech.METAL2, tech.METAL3):
        assert boxes(cell, spec) == [pad]
    assert boxes(cell, tech.VIA1) == [cut] and boxes(cell, tech.VIA2) == [cut]
    assert boxes(cell, tech.METAL4) == [] and boxes(cell, tech.VIA3) == []


def test_track_is_the_metal_under_a_port():
    layout = db.Layout()
    parent = layout.create_cell("parent")
    placed = compose.Placed(parent, child_with_ports(layout), 10000, 20000, 90)
    box = placed.track("P")
    print(box)
    # the child's Metal1 box (0, 0) to (4000, 2000), turned a quarter and moved
    assert (box.left, box.bottom, box.right, box.top) == (8000, 20000, 10000, 24000)
    with pytest.raises(KeyError, match="no Metal2 under port Q"):
        placed.track("Q")

"""Bias cell: its labels, its area, its parts and the start-up pair."""

import os
import re

import klayout.db as db
import pytest

from pencillayout import compose, draw, tech
from pencillayout.logdet import bias

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(REPO, "build", "gds", "logdet_bias.gds")
PORTS = ["S1", "S2", "S3", "S4", "S5", "T1", "T2", "T3", "T4", "T5", "T6", "ZERO", "COMP", "VCC", "GND"]
INNER = ["PG", "X", "NG", "PD", "ZN", "E8"]
# The cell as drawn is 104.32 by 115.38 um (12,036 um2) with the loop's
# capacitors; the bound leaves about 3% for wiring that the detector's top
# cell may ask for
AREA_BOUND_UM2 = 12400
PAIRS = ("hbt_pair_cc_r8", "hbt_pair_cc_x1")


def test_every_label_once(built):
    # compose.ports refuses a label drawn twice
    found = compose.ports(built)
    print("labels in the top cell:", " ".join(sorted(found)))
    assert sorted(found) == sorted(PORTS + INNER)


def test_area_under_bound(built):
    box = built.dbbox()
    print(f"{box.width():.2f} x {box.height():.2f} um, {box.area():.1f} um2, bound {AREA_BOUND_UM2} um2")
    assert box.area() < AREA_BOUND_UM2


def symbol_pins(path):
    with open(path) as handle:
        return [match.group(1) for match in re.finditer(r"^B 5 .*\{name=(\w+) dir=", handle.read(), re.MULTILINE)]


def test_ports_in_bench_order():
    # the benches instantiate the cell with its ports in this order
    netlist = os.path.join(REPO, "build", "netlist", "logdet_bias.spice")
    assert os.path.isfile(netlist), "run make netlists first"
    with open(netlist) as handle:
        subcircuit = next(line for line in handle if line.lower().startswith(".subckt"))
    pins = symbol_pins(os.path.join(REPO, "xschem", "logdet_bias.sym"))
    print("netlist", subcircuit.split()[2:], "symbol", pins)
    assert subcircuit.split()[2:] == PORTS
    assert pins == PORTS
    for bench in ("bias", "bias_startup"):
        with open(os.path.join(REPO, "benches", bench + ".sp")) as handle:
            line = next(line for line in handle if line.startswith("XB "))
        assert line.split()[1:-1] == PORTS[:-1] + ["0"]


def test_startup_pair_placed_once(built):
    names = [inst.cell.name for inst in built.each_inst()]
    print("start-up pairs placed:", names.count("hbt_pair_cc_x1"))
    assert names.count("hbt_pair_cc_x1") == 1


def test_children_named_after_the_cell(built):
    children = {inst.cell.name for inst in built.each_inst()}
    print("children:", " ".join(sorted(children)))
    assert all(name.startswith(bias.NAME + "_") or name in PAIRS for name in children)
    assert set(PAIRS) <= children


def one_track():
    """A parent with a child whose Metal2 track G runs from x = 1000 to 11000 nm, and their layout."""
    layout = db.Layout()
    child = layout.create_cell("child")
    draw.box(child, tech.METAL2, 0, 0, 10000, 400)
    draw.label(child, "Metal2", "G", 5000, 200)
    parent = layout.create_cell("parent")
    return layout, compose.Placed(parent, child, 1000, 0)


@pytest.mark.parametrize("x, lands", [(1200, True), (1199, False), (10800, True), (10801, False)])
def test_line_lands_only_with_a_whole_pad(x, lands):
    layout, placed = one_track()
    print(f"line at x = {x} on a track from 1000 to 11000 with a {compose.PAD} nm pad")
    if lands:
        assert bias._land(placed, "G", x) == 200
    else:
        with pytest.raises(ValueError, match="misses track G"):
            bias._land(placed, "G", x)


def test_line_refuses_a_missing_port():
    layout, placed = one_track()
    print("a landing on a port the child does not have")
    with pytest.raises(KeyError, match="has no port IN"):
        bias._land(placed, "IN", 5000)

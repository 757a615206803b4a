"""Neutralised npn13G2 pair with multi-emitter junction units and a tail replica."""

import klayout.db as db

from pencillayout import draw, leaves, tech
from pencillayout.primitives import guard_ring
from pencillayout.primitives.sizes import check_range

# npn13G2 PCell geometry relative to its first emitter: emitters 1850 nm
# apart, substrate tie Activ 3150 nm past the outer emitters, so that the
# ties of neighbours abut (npnG2.f)
EMITTER_PITCH = 1850
TIE_REACH = 3150
BASE_STRIP = (-975, -1260, 975, -1020)
EMITTER_PAD = (-925, -785, 925, 770)
EMITTER_STRIP_HALF = 350


def collector_strip(emitters):
    """Collector Metal1 of a device, which the PCell draws taller from two emitters."""
    top = 1250 if emitters == 1 else 1460
    bottom = 1010 if emitters == 1 else 1020
    return (-925, bottom, (emitters - 1) * EMITTER_PITCH + 925, top)


def span(emitters):
    return (emitters - 1) * EMITTER_PITCH


# Collector tracks on Metal2 above the row, the far one clear of the near one
# by more than the wide space, to keep the two collectors apart
TRACK_WIDTH = 300
NEAR_TRACK = 2000
FAR_TRACK = 3000
DROP_HALF = 150

# Common emitter: Metal2 bar between the pads of A and B, and a drop down
# the middle between the base strips
EMITTER_DROP_HALF = 500

RING_CLEARANCE = 800
UNIT_EMITTERS = (1, 6)


def arrangement(replica=True):
    """Device kinds from left to right: R, KB, A, B, KA, D (or D at both ends)."""
    return ["R" if replica else "D", "KB", "A", "B", "KA", "D"]


def origins(kinds, unit_emitters):
    """x of the first emitter of each device, with the ties of neighbours abutting."""
    found = []
    x = 0
    for index, kind in enumerate(kinds):
        if index:
            x += TIE_REACH + span(_emitters(kinds[index - 1], unit_emitters)) + TIE_REACH
        found.append(x)
    return found


def _emitters(kind, unit_emitters):
    return unit_emitters if kind in ("KA", "KB") else 1


def hbt_pair_nx(layout, name, unit_emitters=3, replica=True):
    """A neutralised pair whose junction capacitors are one device a side.

    Order R KB A B KA D: each junction unit is one npn13G2 of
    `unit_emitters` emitters with base and emitter tied, KA from collector A
    to base B and KB from collector B to base A, placed beside the device
    whose base it shares, so that the bases stay short. R is a replica of
    one side for a tail mirror (its own collector, base and emitter ports);
    without it a dummy takes its place. Ports: CA, BA, CB, BB, E, CR, BR,
    ER and SUB (the ring and every terminal of the dummies).
    """
    check_range("unit_emitters", unit_emitters, UNIT_EMITTERS)
    kinds = arrangement(replica)
    xs = origins(kinds, unit_emitters)
    where = dict(zip(kinds[1:5], xs[1:5]))
    cell = layout.create_cell(name)
    single = leaves.npn13g2(layout, 1)
    unit = leaves.npn13g2(layout, unit_emitters)

    # place the devices
    for kind, x in zip(kinds, xs):
        device = unit if kind in ("KA", "KB") else single
        leaves.place(cell, device, x, 0)

    # tie base to emitter in each unit, under the emitter nearest its middle
    for kind in ("KA", "KB"):
        middle = where[kind] + (unit_emitters - 1) // 2 * EMITTER_PITCH
        draw.box(cell, tech.METAL1, middle - EMITTER_STRIP_HALF + 200, BASE_STRIP[3],
                 middle + EMITTER_STRIP_HALF - 200, EMITTER_PAD[1])

    # join each base to the unit beside it
    unit_right = where["KB"] + span(unit_emitters) + BASE_STRIP[2]
    draw.box(cell, tech.METAL1, unit_right, BASE_STRIP[1], where["A"] + BASE_STRIP[0], BASE_STRIP[3])
    draw.box(cell, tech.METAL1, where["B"] + BASE_STRIP[2], BASE_STRIP[1],
             where["KA"] + BASE_STRIP[0], BASE_STRIP[3])

    # common emitter between A and B, dropping down the middle
    draw.box(cell, tech.METAL2, where["A"] + EMITTER_PAD[2], EMITTER_PAD[1],
             where["B"] + EMITTER_PAD[0], EMITTER_PAD[3])
    middle = (where["A"] + where["B"]) // 2
    tie_bottom = -TIE_REACH - 180
    draw.box(cell, tech.METAL2, middle - EMITTER_DROP_HALF, tie_bottom,
             middle + EMITTER_DROP_HALF, EMITTER_PAD[1])

    # collector A on the near track, collector B on the far one
    tracks = {"CA": NEAR_TRACK, "CB": FAR_TRACK}
    members = {"CA": [("A", 1), ("KA", unit_emitters)], "CB": [("KB", unit_emitters), ("B", 1)]}
    ends = {}
    for net, parts in members.items():
        low = tracks[net]
        drops = []
        for kind, count in parts:
            strip = collector_strip(count)
            # drop from the device's collector strip at the end nearer the other member
            x = where[kind] + (strip[2] - 300 if kind in ("A", "KB") else strip[0] + 300)
            draw.box(cell, tech.METAL1, x - DROP_HALF, strip[3] - 200, x + DROP_HALF, low + TRACK_WIDTH)
            draw.via_stack(cell, x - DROP_HALF, low, x + DROP_HALF, low + TRACK_WIDTH)
            drops.append(x)
        ends[net] = (min(drops) - DROP_HALF, max(drops) + DROP_HALF)
        draw.box(cell, tech.METAL2, ends[net][0], low, ends[net][1], low + TRACK_WIDTH)

    # replica terminals, or a dummy tied to the ring
    outer = guard_ring.ring_around(cell, RING_CLEARANCE)
    for kind, x in zip(kinds, xs):
        if kind == "D" or (kind == "R" and not replica):
            ring_x = outer.left + 100 if x == xs[0] else outer.right - 100
            for strip in (BASE_STRIP, collector_strip(1)):
                draw.box(cell, tech.METAL1, min(x, ring_x), strip[1], max(x, ring_x), strip[3])
            draw.box(cell, tech.METAL1, x - 150, BASE_STRIP[3], x + 150, EMITTER_PAD[1])

    # label the ports at the cell's edges
    draw.label(cell, "Metal2", "CA", ends["CA"][1] - 150, NEAR_TRACK + TRACK_WIDTH // 2)
    draw.label(cell, "Metal2", "CB", ends["CB"][0] + 150, FAR_TRACK + TRACK_WIDTH // 2)
    draw.label(cell, "Metal1", "BA", where["A"] + BASE_STRIP[0] - 200, (BASE_STRIP[1] + BASE_STRIP[3]) // 2)
    draw.label(cell, "Metal1", "BB", where["B"] + BASE_STRIP[2] + 200, (BASE_STRIP[1] + BASE_STRIP[3]) // 2)
    draw.label(cell, "Metal2", "E", middle, tie_bottom + 200)
    if replica:
        x = xs[0]
        strip = collector_strip(1)
        draw.label(cell, "Metal1", "CR", x, (strip[1] + strip[3]) // 2)
        draw.label(cell, "Metal1", "BR", x, (BASE_STRIP[1] + BASE_STRIP[3]) // 2)
        draw.label(cell, "Metal2", "ER", x, 0)
    return cell

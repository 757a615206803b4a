"""Interdigitated rppd resistor arrays."""

from pencillayout import draw, leaves, tech
from pencillayout.primitives import guard_ring
from pencillayout.primitives.sizes import check_range

STRIP_SPACE = 1000
STUB_WIDTH = 300
TRACK_WIDTH = 300
TRACK_PITCH = 600
# First Metal3 track this far past the head
TRACK_START = 700
RING_CLEARANCE = 800

UNITS = (2, 32)
WIDTH = (tech.RPPD_MIN_WIDTH, 5000)
LENGTH = (1000, 50000)


def strip_order(units):
    """Resistor of each active strip: A and B for two strips, else ABBA groups from the left."""
    check_range("units", units, UNITS)
    if units != 2 and units % 4:
        raise ValueError(f"units must be 2 or a multiple of 4, got {units}")
    if units == 2:
        return ["A", "B"]
    return ["ABBA"[index % 4] for index in range(units)]


def series_links(order):
    """Links that chain each resistor's strips, as (name, first, second, end).

    The end is "top" or "bottom". Each resistor starts at the bottom of its
    first strip and ends at the free end of its last one.
    """
    links = []
    for name in sorted(set(order)):
        places = [index for index, found in enumerate(order) if found == name]
        for step, (first, second) in enumerate(zip(places, places[1:])):
            links.append((name, first, second, "top" if step % 2 == 0 else "bottom"))
    return links


def port_ends(order):
    """(strip, end) of the two ports of each resistor: name1 and name2."""
    ports = {}
    for name in sorted(set(order)):
        places = [index for index, found in enumerate(order) if found == name]
        last_link = "top" if len(places) % 2 == 0 else "bottom"
        ports[name + "1"] = (places[0], "bottom")
        ports[name + "2"] = (places[-1], "bottom" if last_link == "top" else "top")
    return ports


def _tracks(links):
    """Track number of each link, so that links that overlap never share one."""
    taken = []
    numbers = []
    for _, first, second, _ in links:
        low, high = sorted((first, second))
        number = 0
        while any(track == number and not (high < other_low or low > other_high)
                  for track, other_low, other_high in taken):
            number += 1
        taken.append((number, low, high))
        numbers.append(number)
    return numbers


def res_array(layout, name, units, width=1000, length=5000):
    """rppd strips in one row, two resistors A and B interdigitated in ABBA order.

    Each resistor is its `units` / 2 strips in series; with two units each
    is a single strip, side by side. A dummy strip at each
    end has both heads on the ring. Ports: A1, A2, B1, B2 and SUB (the ring).
    """
    order = strip_order(units)
    check_range("width", width, WIDTH, 10, " nm")
    check_range("length", length, LENGTH, 10, " nm")

    cell = layout.create_cell(name)
    strip = leaves.rppd(layout, width, length)
    pitch = width + STRIP_SPACE

    # place dummies and strips
    centres = [index * pitch for index in range(-1, units + 1)]
    for x in centres:
        leaves.place(cell, strip, x - width // 2, 0)
    active = centres[1:-1]

    # heads of every strip
    reach, metal = leaves.RPPD_HEAD, leaves.RPPD_HEAD_METAL
    heads = {"bottom": (-reach, -reach + metal), "top": (length + reach - metal, length + reach)}
    inset = 20

    # chain each resistor's strips over Metal3 tracks past the heads
    links = series_links(order)
    numbers = _tracks(links)
    half = STUB_WIDTH // 2
    for (_, first, second, end), number in zip(links, numbers):
        low, high = heads[end]
        if end == "top":
            track = high + TRACK_START + number * TRACK_PITCH
        else:
            track = low - TRACK_START - number * TRACK_PITCH - TRACK_WIDTH
        for index in (first, second):
            x = active[index]
            draw.via_stack(cell, x - width // 2 + inset, low, x + width // 2 - inset, high)
            draw.box(cell, tech.METAL2, x - half, min(low, track), x + half, max(high, track + TRACK_WIDTH))
            draw.via_stack(cell, x - half, track, x + half, track + TRACK_WIDTH,
                           lower="Metal2", upper="Metal3")
        left, right = sorted((active[first], active[second]))
        draw.box(cell, tech.METAL3, left - half, track, right + half, track + TRACK_WIDTH)

    # label the free ends
    for port, (index, end) in port_ends(order).items():
        low, high = heads[end]
        draw.label(cell, "Metal1", port, active[index], (low + high) // 2)

    # ring around everything drawn so far
    outer = guard_ring.ring_around(cell, RING_CLEARANCE)

    # tie both heads of each dummy to the ring
    for x_dummy, ring_edge in ((centres[0], outer.left + 100), (centres[-1], outer.right - 100)):
        for low, high in heads.values():
            draw.box(cell, tech.METAL1, min(x_dummy, ring_edge), low, max(x_dummy, ring_edge), high)
    return cell

"""Emitter-coupled npn13G2 rectifier triplet."""

from pencillayout.primitives.hbt_pair import _draw_pair
from pencillayout.primitives.sizes import check_choice, check_range

UNITS = (2, 4, 8)

NETS = {"A": ("C", "BA", "E"), "B": ("C", "BB", "E"), "R": ("CR", "BR", "E")}


def check_units(units):
    """Refuse a reference size other than 2, 4 or 8 whole units, naming the parameter."""
    check_range("units", units, (min(UNITS), max(UNITS)))
    check_choice("units", units, UNITS)


def arrangement(units):
    """One row of device kinds: A and B side by side at the centre, R either side, a dummy at each end."""
    check_units(units)
    half = ["R"] * (units // 2)
    return [["D"] + half + ["A", "B"] + half + ["D"]]


def centroid(rows, kinds):
    """Mean column and row of the devices of the given kinds."""
    places = [(column, row) for row, found in enumerate(rows)
              for column, kind in enumerate(found) if kind in kinds]
    if not places:
        raise ValueError(f"no device of kind {', '.join(kinds)} in the rows")
    return (sum(place[0] for place in places) / len(places),
            sum(place[1] for place in places) / len(places))


def zero_signal_share(units):
    """Part of the tail that A and B carry together with their bases at one level."""
    check_units(units)
    return 2 / (2 + units)


def hbt_rect(layout, name, units):
    """Input devices A and B and a reference device R of `units` units on one emitter.

    Every device is an npn13G2 of one emitter. A and B have their collectors
    joined, and their base tracks lie outermost, so that a wire from outside
    reaches them without crossing another track. Ports: C (collectors of A
    and B), BA, BB, CR, BR, E and SUB (the ring, also every terminal of the
    dummies).
    """
    rows = arrangement(units)
    return _draw_pair(layout, name, rows, NETS, mirrored=True, pairs_outside=True)

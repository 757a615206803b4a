"""Guard ring check."""

import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

from pencillayout import tech

# A longer stretch of the ring's centre line without a contact fails. 1000 nm
# is about three pitches of the kit's densest contact row (340 nm).
MAX_CONTACT_GAP = 1000

# Open rings are found by growing the ptap by this much, which closes cuts of
# up to 1000 nm. A ring cut wider than that is not reported as a ring at all.
OPEN_RING_BRIDGE = 500

SIDES = ("bottom", "right", "top", "left")

USAGE = "usage: python3 -m pencillayout.checks.rings GDS [GDS ...]"


class RingError(Exception):
    pass


@dataclass
class Ring:
    """A ptap ring. Boxes are in um and the contact gap in nm."""

    outer: db.DBox
    inner: db.DBox | None = None
    rectangular: bool = True
    contact_gap: float = 0.0
    contact_gap_side: str | None = None
    metal_missing: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    @property
    def closed(self):
        return self.inner is not None

    def describe(self):
        if self.closed:
            return f"inner {self.inner.width():.3f} x {self.inner.height():.3f} um"
        return f"outer {self.outer.width():.3f} x {self.outer.height():.3f} um"

    def faults(self):
        if not self.closed:
            return ["open, the ptap has a gap"]

        faults = []
        if not self.rectangular:
            faults.append("not a rectangular ring")
        elif self.contact_gap_side is None:
            faults.append("no contact on the ring")
        elif self.contact_gap > MAX_CONTACT_GAP:
            faults.append(f"no contact over {self.contact_gap / 1000:.3f} um "
                          f"on the {self.contact_gap_side} side")
        if self.metal_missing:
            faults.append(f"Metal1 missing on the {_side_list(self.metal_missing)}")
        if not self.labels:
            faults.append("no label on the ring's Metal1")
        return faults


def _side_list(names):
    if len(names) == 1:
        return f"{names[0]} side"
    return f"{', '.join(names[:-1])} and {names[-1]} sides"


def _region(top, spec):
    index = top.layout().find_layer(spec[0], spec[1])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def _side_boxes(outer, inner):
    """Ring sides in SIDES order, the corners going to the bottom and top."""
    return [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
    ]


def _longest_gap(outer, inner, contacts):
    """Longest stretch of the centre line with no contact across it, and its side."""
    left = (outer.left + inner.left) / 2
    right = (outer.right + inner.right) / 2
    bottom = (outer.bottom + inner.bottom) / 2
    top = (outer.top + inner.top) / 2
    width = right - left
    height = top - bottom

    # Walk bottom, right, top and left in turn, each side over its full length
    # so that the corner contacts count for both of their sides.
    walk = [
        (db.Box(outer.left, outer.bottom, outer.right, inner.bottom), width,
         lambda box: (box.left - left, box.right - left)),
        (db.Box(inner.right, outer.bottom, outer.right, outer.top), height,
         lambda box: (box.bottom - bottom, box.top - bottom)),
        (db.Box(outer.left, inner.top, outer.right, outer.top), width,
         lambda box: (right - box.right, right - box.left)),
        (db.Box(outer.left, outer.bottom, inner.left, outer.top), height,
         lambda box: (top - box.top, top - box.bottom)),
    ]

    # project the contacts onto the walk
    spans = []
    starts = []
    offset = 0
    for band, length, along in walk:
        starts.append(offset)
        for piece in (contacts & db.Region(band)).each():
            low, high = along(piece.bbox())
            low, high = max(low, 0), min(high, length)
            if low < high:
                spans.append((offset + low, offset + high))
        offset += length
    perimeter = offset
    if not spans:
        return perimeter, None

    # find the widest space between spans, round the corner of the walk too
    spans.sort()
    gap, middle = 0, 0
    reach = spans[0][1]
    for low, high in spans[1:]:
        if low - reach > gap:
            gap, middle = low - reach, (low + reach) / 2
        reach = max(reach, high)
    wrap = spans[0][0] + perimeter - reach
    if wrap > gap:
        gap, middle = wrap, ((reach + spans[0][0] + perimeter) / 2) % perimeter

    # name the side the gap is centred on
    side = SIDES[0]
    for name, start in zip(SIDES, starts):
        if middle >= start:
            side = name
    return gap, side


def _closed_ring(polygon, metal, contacts, labels, dbu):
    ring = db.Region(polygon)
    outer = polygon.bbox()
    inner = db.Polygon(list(polygon.each_point_hole(0))).bbox()
    result = Ring(outer.to_dtype(dbu), inner.to_dtype(dbu))
    result.rectangular = (ring ^ (db.Region(outer) - db.Region(inner))).is_empty()

    # walk the contacts
    if result.rectangular:
        gap, side = _longest_gap(outer, inner, contacts & ring)
        result.contact_gap = gap * dbu * 1000
        result.contact_gap_side = side

    # check the Metal1 cover
    bare = ring - metal
    for name, side in zip(SIDES, _side_boxes(outer, inner)):
        if not (bare & db.Region(side)).is_empty():
            result.metal_missing.append(name)

    # collect labels on the ring's Metal1
    ring_metal = metal.overlapping(ring)
    result.labels = sorted({text.string for text in labels.interacting(ring_metal).each()})
    return result


def _open_rings(ptap, dbu):
    """Hole-free ptap that closes into a ring once small cuts are bridged."""
    bridge = round(OPEN_RING_BRIDGE / (dbu * 1000))
    holed = ptap.with_holes(1, None, False)
    solid = ptap.with_holes(0, 1, False)
    found = []
    for grown in ptap.sized(bridge).each():
        area = db.Region(grown)
        if grown.holes() == 0 or not area.interacting(holed).is_empty():
            continue
        pieces = solid.interacting(area)
        found.append(Ring(pieces.bbox().to_dtype(dbu)))
    return found


def find_rings(top):
    """Every ptap ring under the cell `top`, closed or open, bottom left first."""
    dbu = top.layout().dbu
    ptap = (_region(top, tech.ACTIV) & _region(top, tech.PSD)) - _region(top, tech.NWELL)
    ptap.merge()
    metal = _region(top, tech.METAL1)
    metal.merge()
    contacts = _region(top, tech.CONT)
    label_layer = top.layout().find_layer(tech.METAL1[0], tech.LABEL_DATATYPE)
    labels = db.Texts() if label_layer is None else db.Texts(top.begin_shapes_rec(label_layer))

    rings = [_closed_ring(polygon, metal, contacts, labels, dbu)
             for polygon in ptap.each() if polygon.holes() == 1]
    rings += _open_rings(ptap, dbu)
    rings.sort(key=lambda ring: (ring.outer.bottom, ring.outer.left))
    return rings


def check_file(path):
    """Top cell name and rings of one GDS file; RingError when it cannot be checked."""
    if not os.path.exists(path):
        raise RingError("no such file")
    if not os.path.isfile(path):
        raise RingError("not a file")

    # read the layout
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RingError(f"not a readable GDS ({error})") from None

    # pick the top cell
    tops = layout.top_cells()
    if not tops:
        raise RingError("no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RingError(f"{len(tops)} top cells ({names}), expected one")

    rings = find_rings(tops[0])
    if not rings:
        raise RingError(f"no ptap ring in {tops[0].name}")
    return tops[0].name, rings


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print(USAGE, file=sys.stderr)
        return 2

    ring_count = failed = unchecked = 0
    for path in argv:
        try:
            name, rings = check_file(path)
        except RingError as error:
            print(f"rings: {path}: {error}", file=sys.stderr)
            unchecked += 1
            continue

        # report every ring
        for number, ring in enumerate(rings, 1):
            faults = ring.faults()
            verdict = f"fail ({', '.join(faults)})" if faults else "pass"
            print(f"{name}: ring {number} {ring.describe()}: {verdict}")
            ring_count += 1
            failed += bool(faults)

    print(f"rings: {len(argv)} files, {ring_count} rings, {failed} failed")
    if failed or unchecked:
        print(f"rings: check failed with {failed} failing rings and "
              f"{unchecked} files not checked", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

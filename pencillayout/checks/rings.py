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

# The ring must keep one contact's width of Activ (160 nm and 70 nm either
# side) all round. Notches that leave less fail, so a neck of Activ never
# passes for a closed ring.
MIN_RING_WIDTH = 300

# The kit's npn13G2 PCell draws its tie 200 nm to 700 nm outside TRANS. Ptap
# beyond that, though joined to the tie, is judged as a ring.
TIE_REACH = 700

# The npn13G2 tie carries no contact, so the guard ring is the device's only
# substrate contact. SG13G2 Layout Rules, section 7.2 (LU.b) allows at most
# 20 um from N+ Activ to a pSD substrate tie.
MAX_RING_DISTANCE = 20000

DEVICE = "npn13G2"
SIDES = ("bottom", "right", "top", "left")

USAGE = """usage: python3 -m pencillayout.checks.rings [GDS ...] [--hbt GDS ...]
Files before --hbt are lone guard rings and must hold a ptap ring. Files after
--hbt must hold at least one npn13G2. Every npn13G2 found in any file must sit
in a good ring within 20 um of its N+ Activ."""


class RingError(Exception):
    pass


@dataclass
class Ring:
    """A ptap ring. Boxes are in um and the contact gap in nm."""

    outer: db.DBox
    inner: db.DBox | None = None
    rectangular: bool = True
    narrow: bool = False
    nwell: bool = False
    psd_missing: bool = False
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
        if self.narrow:
            faults.append(f"narrower than {MIN_RING_WIDTH / 1000:.3f} um")
        elif not self.rectangular:
            faults.append("not a rectangular ring")
        elif self.contact_gap_side is None:
            faults.append("no contact on the ring")
        elif self.contact_gap > MAX_CONTACT_GAP:
            faults.append(f"no contact over {self.contact_gap / 1000:.3f} um "
                          f"on the {self.contact_gap_side} side")
        if self.nwell:
            faults.append("NWell over the ring")
        if self.psd_missing:
            faults.append("pSD missing on the ring")
        if self.metal_missing:
            faults.append(f"Metal1 missing on the {_side_list(self.metal_missing)}")
        if not self.labels:
            faults.append("no label on the ring's Metal1")
        return faults


def _side_list(names):
    if len(names) == 1:
        return f"{names[0]} side"
    return f"{', '.join(names[:-1])} and {names[-1]} sides"


@dataclass
class Device:
    """An npn13G2 and the ring that serves it. The window box is in um and the distance in nm."""

    window: db.DBox
    emitters: int = 1
    tie: bool = False
    ring: Ring | None = None
    distance: float | None = None

    @property
    def centre(self):
        return self.window.center()

    def describe(self):
        centre = self.centre
        where = f"{DEVICE} at ({centre.x:.3f}, {centre.y:.3f}) um"
        if self.emitters > 1:
            where = f"{DEVICE} with {self.emitters} emitters at ({centre.x:.3f}, {centre.y:.3f}) um"
        if self.ring is None:
            return where
        if not self.ring.closed:
            return f"{where}: ring {self.ring.describe()}"
        return f"{where}: ring {self.ring.describe()}, {self.distance / 1000:.3f} um away"

    def faults(self):
        if self.ring is None:
            if self.tie:
                return ["no ring, only its own tie"]
            return ["no ptap ring or tie around it"]
        if not self.ring.closed:
            return ["ring open, the ptap has a gap"]

        faults = []
        if self.distance > MAX_RING_DISTANCE:
            faults.append(f"over {MAX_RING_DISTANCE / 1000:g} um from the device")
        ring_faults = self.ring.faults()
        if ring_faults:
            faults.append("ring: " + ", ".join(ring_faults))
        return faults


@dataclass
class Report:
    """What one file holds: its top cell name, rings, devices and file-level faults."""

    name: str
    rings: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def failed(self):
        return bool(self.problems) or any(item.faults() for item in self.rings + self.devices)


def ring_distance(box, inner):
    """Distance from a device's box to the nearest side of a ring's inner box.

    The box holds the emitter window and the N+ Activ of the collector
    contact. Each side is measured from the point of the box farthest from it.
    """
    return min(box.right - inner.left, inner.right - box.left,
               box.top - inner.bottom, inner.top - box.bottom)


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


def _hull(polygon):
    return db.Polygon(list(polygon.each_point_hull()))


def _hole(polygon, index=0):
    return db.Polygon(list(polygon.each_point_hole(index)))


def _edge_line(polygon, contour, vertical, sign):
    """Position of the longest run of edges of one kind on a contour.

    KLayout keeps the polygon on the right of every edge, so the sign of an
    edge's direction tells which way it faces.
    """
    lengths = {}
    for edge in polygon.each_edge(contour):
        step = edge.dy() if vertical else edge.dx()
        if step * sign > 0:
            at = edge.p1.x if vertical else edge.p1.y
            lengths[at] = lengths.get(at, 0) + abs(step)
    if not lengths:
        return None
    return max(lengths, key=lambda at: (lengths[at], -at))


def _frame(polygon):
    """Outer and inner box of the rectangular ring that a one-hole polygon is drawn on, or None.

    Each side lies on the longest run of edges facing that way, so that a
    notch, tab or short jog does not move it.
    """
    outer = [_edge_line(polygon, 0, True, 1), _edge_line(polygon, 0, False, -1),
             _edge_line(polygon, 0, True, -1), _edge_line(polygon, 0, False, 1)]
    inner = [_edge_line(polygon, 1, True, -1), _edge_line(polygon, 1, False, 1),
             _edge_line(polygon, 1, True, 1), _edge_line(polygon, 1, False, -1)]
    if None in outer + inner:
        return None
    outer, inner = db.Box(*outer), db.Box(*inner)
    if outer.left < inner.left < inner.right < outer.right and \
            outer.bottom < inner.bottom < inner.top < outer.top:
        return outer, inner
    return None


def _has_loop(region):
    return any(polygon.holes() for polygon in region.each())


def _closed_ring(polygon, layers, dbu):
    ring = db.Region(polygon)
    framed = _frame(polygon)
    outer, inner = framed or (polygon.bbox(), _hole(polygon).bbox())
    result = Ring(outer.to_dtype(dbu), inner.to_dtype(dbu))
    frame = db.Region(outer) - db.Region(inner)
    body = ring & frame

    # Shrink by just under half the least width, so that only a loop at least
    # that wide survives. Ptap off the frame (a tab) needs neither contacts
    # nor Metal1, but the loop must lie on the frame.
    shrink = (round(MIN_RING_WIDTH / (dbu * 1000)) - 1) // 2
    result.narrow = not _has_loop(ring.sized(-shrink))
    result.rectangular = framed is not None and not result.narrow and _has_loop(body.sized(-shrink))

    # walk the contacts
    if result.rectangular:
        gap, side = _longest_gap(outer, inner, layers["contacts"] & body)
        result.contact_gap = gap * dbu * 1000
        result.contact_gap_side = side

    # look for p+ Activ of the ring in NWell and for Activ without pSD
    result.nwell = not (layers["pactiv"].interacting(ring) & layers["nwell"]).is_empty()
    result.psd_missing = not (layers["activ"].interacting(ring) - layers["psd"]).is_empty()

    # check the Metal1 cover
    bare = body - layers["metal"]
    for name, side in zip(SIDES, _side_boxes(outer, inner)):
        if not (bare & db.Region(side)).is_empty():
            result.metal_missing.append(name)

    # collect labels on the ring's Metal1
    ring_metal = layers["metal"].overlapping(body)
    result.labels = sorted({text.string for text in layers["labels"].interacting(ring_metal).each()})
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


def _window_groups(top):
    """Devices as (emitter windows, TRANS, in TRANS) triples, grouped by the merged TRANS that holds them."""
    windows = _region(top, tech.EMWIND)
    windows.merge()
    trans = _region(top, tech.TRANS)
    trans.merge()
    groups = []
    for polygon in trans.each():
        outline = db.Region(polygon)
        held = windows.interacting(outline)
        if not held.is_empty():
            groups.append((held, outline, True))

    # a window outside any TRANS is a device of its own
    for polygon in windows.not_interacting(trans).each():
        window = db.Region(polygon)
        groups.append((window, window, False))
    return groups


def _innermost_around(polygons, inside, cover=None):
    """Index of the polygon with the smallest hole that holds the region `inside`.

    With `cover`, only polygons whose outline covers that region count.
    """
    best, best_area = None, None
    for index, polygon in enumerate(polygons):
        if cover is not None and not (cover - db.Region(_hull(polygon))).is_empty():
            continue
        for hole_index in range(polygon.holes()):
            hole = _hole(polygon, hole_index)
            if (inside - db.Region(hole)).is_empty() and (best is None or hole.area() < best_area):
                best, best_area = index, hole.area()
    return best


def survey(top):
    """Rings and npn13G2 devices under the cell `top`, each judged, bottom left first."""
    dbu = top.layout().dbu
    activ = _region(top, tech.ACTIV)
    activ.merge()
    psd = _region(top, tech.PSD)
    nwell = _region(top, tech.NWELL)
    pactiv = activ & psd
    pactiv.merge()
    ptap = pactiv - nwell
    ptap.merge()
    metal = _region(top, tech.METAL1)
    metal.merge()
    label_layer = top.layout().find_layer(tech.METAL1[0], tech.LABEL_DATATYPE)
    labels = db.Texts() if label_layer is None else db.Texts(top.begin_shapes_rec(label_layer))
    layers = {"activ": activ, "psd": psd, "pactiv": pactiv, "nwell": nwell, "metal": metal,
              "contacts": _region(top, tech.CONT), "labels": labels}
    polygons = list(ptap.each())
    n_activ = activ - psd

    # Find each device's own tie as the innermost ptap around its windows. The
    # tie must also cover the whole TRANS, so that ptap drawn inside the device
    # is never taken for the tie and the tie itself for a ring.
    groups = _window_groups(top)
    ties = [_innermost_around(polygons, windows, outline) for windows, outline, _ in groups]
    tie_set = {index for index in ties if index is not None}

    # mark the reach of the PCell tie round every TRANS
    tie_reach = round(TIE_REACH / (dbu * 1000))
    zones = {index: db.Region() for index in tie_set}
    for (_, outline, in_trans), tie in zip(groups, ties):
        if tie is not None and zones[tie] is not None:
            zones[tie] = zones[tie] + outline.sized(tie_reach) if in_trans else None

    # Split ptap joined to a tie into the tie itself and the rest, which is
    # judged like any other ptap. A window outside TRANS, or a TRANS with no
    # ptap in the tie's reach, keeps the whole polygon as its tie.
    candidates = [polygon for index, polygon in enumerate(polygons) if index not in tie_set]
    tie_parts = {}
    for index in sorted(tie_set):
        whole = db.Region(polygons[index])
        if zones[index] is not None and not (whole & zones[index]).is_empty():
            tie_parts[index] = whole & zones[index]
            candidates.extend((whole - zones[index]).each())
        else:
            zones[index] = None
            tie_parts[index] = whole

    # judge every one-hole ptap that is no device's tie as a ring
    closed = {index: _closed_ring(polygon, layers, dbu)
              for index, polygon in enumerate(candidates) if polygon.holes() == 1}
    open_rings = _open_rings(db.Region(candidates), dbu)
    rings = list(closed.values()) + open_rings
    rings.sort(key=lambda ring: (ring.outer.bottom, ring.outer.left))

    # pick the innermost ring around each device and its tie
    ring_indices = list(closed)
    ring_polygons = [candidates[index] for index in ring_indices]
    devices = []
    for (windows, outline, _), tie in zip(groups, ties):
        window = windows.bbox()
        device = Device(window.to_dtype(dbu), windows.count(), tie is not None)

        # measure from the device's N+ Activ, the collector contact included
        reach = window + (n_activ & outline).bbox()
        held = outline
        if tie is not None:
            own = tie_parts[tie]
            if zones[tie] is not None:
                own = own.interacting(outline.sized(tie_reach))
            held = outline + db.Region([_hull(polygon) for polygon in own.each()])
        chosen = _innermost_around(ring_polygons, held)
        if chosen is not None:
            device.ring = closed[ring_indices[chosen]]
            inner = _hole(ring_polygons[chosen]).bbox()
            device.distance = round(ring_distance(reach, inner) * dbu * 1000, 3)
        else:
            held_box = held.bbox().to_dtype(dbu)
            around = [ring for ring in open_rings if held_box.inside(ring.outer)]
            if around:
                device.ring = min(around, key=lambda ring: ring.outer.area())
        devices.append(device)
    devices.sort(key=lambda device: (device.centre.y, device.centre.x))
    return rings, devices


def find_rings(top):
    """Every ptap ring under the cell `top` that is no npn13G2 tie, closed or open."""
    return survey(top)[0]


def find_devices(top):
    """Every npn13G2 under the cell `top`, each with the ring that serves it."""
    return survey(top)[1]


def read_top(path):
    """Layout and top cell of one GDS file; RingError when it cannot be read."""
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
    return layout, tops[0]


def check_report(path, hbt=False):
    """Judge one file as a lone ring, or with `hbt` as a cell that holds npn13G2."""
    layout, top = read_top(path)
    rings, devices = survey(top)
    report = Report(top.name, rings, devices)
    if hbt and not devices:
        report.problems.append(f"no {DEVICE} in {top.name}")
    if not hbt and not rings:
        report.problems.append(f"no ptap ring in {top.name}")
    return report


def check_file(path):
    """Top cell name and rings of one lone ring file; RingError when it cannot be checked."""
    report = check_report(path)
    if report.problems:
        raise RingError(report.problems[0])
    return report.name, report.rings


def check_devices(path):
    """Top cell name and npn13G2 devices of one file; RingError when it holds none."""
    report = check_report(path, hbt=True)
    if report.problems:
        raise RingError(report.problems[0])
    return report.name, report.devices


def parse_arguments(argv):
    """(path, hbt) pairs in command line order, or None when the command line is wrong."""
    files = []
    hbt = False
    for argument in argv:
        if argument == "--hbt":
            hbt = True
        elif argument.startswith("-"):
            return None
        else:
            files.append((argument, hbt))
    if not files or (hbt and not files[-1][1]):
        return None
    return files


def _verdict(faults):
    return f"fail ({', '.join(faults)})" if faults else "pass"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv in (["-h"], ["--help"]):
        print(USAGE)
        return 0
    files = parse_arguments(argv)
    if files is None:
        print(USAGE, file=sys.stderr)
        return 2

    ring_count = device_count = 0
    failed_files = failed_rings = failed_devices = unchecked = 0
    for path, hbt in files:
        try:
            report = check_report(path, hbt)
        except RingError as error:
            print(f"rings: {path}: {error}", file=sys.stderr)
            unchecked += 1
            failed_files += 1
            continue
        except Exception as error:
            # Report a crash on one file as a failure and go on, so that the
            # other files are still judged.
            print(f"rings: {path}: check crashed ({type(error).__name__}: {error})", file=sys.stderr)
            unchecked += 1
            failed_files += 1
            continue

        # report every ring, then every device
        for number, ring in enumerate(report.rings, 1):
            faults = ring.faults()
            print(f"{report.name}: ring {number} {ring.describe()}: {_verdict(faults)}")
            failed_rings += bool(faults)
        for device in report.devices:
            faults = device.faults()
            print(f"{report.name}: {device.describe()}: {_verdict(faults)}")
            failed_devices += bool(faults)
        for problem in report.problems:
            print(f"rings: {path}: {problem}", file=sys.stderr)
        ring_count += len(report.rings)
        device_count += len(report.devices)
        failed_files += report.failed

    print(f"rings: {len(files)} files, {device_count} devices, {ring_count} rings; "
          f"failed: {failed_files} files, {failed_devices} devices, {failed_rings} rings")
    if failed_files:
        print(f"rings: check failed in {failed_files} of {len(files)} files, "
              f"{unchecked} of them not checked", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

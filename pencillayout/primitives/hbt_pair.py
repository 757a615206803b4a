"""Common-centroid and neutralised npn13G2 pairs."""

import klayout.db as db

from pencillayout import draw, leaves, tech
from pencillayout.primitives import guard_ring
from pencillayout.primitives.hbt_array import BASE_STRIP, COLLECTOR_STRIP, FINGER_PITCH
from pencillayout.primitives.sizes import check_choice, check_range

# Rows alternate upright and mirrored, so that the substrate ties of
# neighbouring rows abut and two rows share the channel between them. The tie
# reaches farther on the collector side, so the rows step in two pitches.
BASE_SIDE_PITCH = 6260
COLLECTOR_SIDE_PITCH = 7160

# Emitter Metal2 pad of the npn13G2 PCell, relative to the emitter centre
EMITTER_PAD = (-925, -785, 925, 770)
# Farthest edge of the collector and base strips from the emitter centre
STRIP_EDGE = 1260

# Metal2 tracks run inside the device ties. In a shared channel they keep
# clear of both rows' strips, so that a drop from one row never meets the
# other row's strip.
TRACK_WIDTH = 300
TRACK_PITCH = 1000
STRIP_CLEARANCE = 200
# Metal2 area rule (M2.d) asks 0.144 um2 of a track that serves one device
TRACK_MIN_LENGTH = 600
# Outer channels keep their tracks this much farther out, because a collector
# track next to the emitter pads of the junction units couples to the
# opposite base and unbalances the neutralising capacitors
OUTER_MARGIN = 600

# Drops from a device to its track: Metal1 for collector and base, Metal3 for
# the emitter. Rows that share a channel drop on opposite sides of the column.
DROP_OFFSET = 500
EMITTER_DROP_OFFSET = 400
DROP_WIDTH = 300

# Reach of the Metal3 hop either side of the centre line
CROSS_REACH = 600

# Metal3 joins of nets that run in more than one channel, left of the columns
JOIN_PITCH = 700
JOIN_START = 3650
RING_CLEARANCE = 800

# Base tied to emitter in a junction unit
BRIDGE_HALF = 150

FINGERS = (1, 2, 4)
RATIOS = (1, 8, 24)
UNITS = (1, 24)

MAIN_ROWS = {1: ["AB"], 2: ["ABBA"], 4: ["ABBA", "BAAB"]}


def _ratio_rows(ratio):
    """Square block with the single unit A at its centre."""
    side = int(round((ratio + 1) ** 0.5))
    rows = []
    for row in range(side):
        rows.append("".join("A" if (row, column) == (side // 2, side // 2) else "B"
                            for column in range(side)))
    return rows


def _unit_sides(per_row, swap):
    """Left and right junction units of one row, mirrored about the pair."""
    left = ["KB" if index % 2 == 0 else "KA" for index in range(per_row)]
    right = list(reversed(left))
    if swap:
        right = ["KA" if unit == "KB" else "KB" for unit in right]
    return left, right


def arrangement(fingers, ratio=1, units=None):
    """Rows of device kinds, dummies at both ends: A, B, KA, KB or D.

    With `units`, each side gets that many junction units, KA from collector
    A to base B and KB from collector B to base A.
    """
    check_choice("fingers", fingers, FINGERS)
    check_choice("ratio", ratio, RATIOS)
    if ratio != 1 and fingers != 1:
        raise ValueError(f"fingers must be 1 for a ratio of {ratio}, got {fingers}")
    rows = MAIN_ROWS[fingers] if ratio == 1 else _ratio_rows(ratio)
    if units is not None:
        if ratio != 1:
            raise ValueError("a neutralised pair must have a ratio of 1")
        check_range("units", units, UNITS)
        if units % len(rows):
            raise ValueError(f"units must be a multiple of {len(rows)} for {fingers} fingers, "
                             f"got {units}")

    placed = []
    for index, row in enumerate(rows):
        kinds = list(row)
        if units is not None:
            per_row = units // len(rows)
            left, right = _unit_sides(per_row, swap=row[0] != row[-1])
            if index % 2:
                left, right = ([_other(unit) for unit in left], [_other(unit) for unit in right])
            kinds = left + kinds + right
        placed.append(["D"] + kinds + ["D"])
    return placed


def _other(unit):
    return "KA" if unit == "KB" else "KB"


class _Router:
    """Tracks in the channels between rows, and joins between channels.

    The A and B nets of a pair take mirrored slots in the two halves of the
    row and cross over at the centre line, so that each side sees the same
    neighbours in its own half.
    """

    def __init__(self, cell, rows, centre_x, mirrored, pairs_outside=False):
        self.cell = cell
        self.rows = rows
        self.centre_x = centre_x
        self.mirrored = mirrored
        self.pairs_outside = pairs_outside
        self.slots = {}
        self.drops = []

    def row_y(self, row):
        return -((row + 1) // 2 * BASE_SIDE_PITCH + row // 2 * COLLECTOR_SIDE_PITCH)

    def flipped(self, row):
        return row % 2 == 1

    def channel(self, row, terminal):
        """Channel index of a terminal: channel k lies above row k."""
        faces_up = (terminal == "C") != self.flipped(row)
        return row if faces_up else row + 1

    def channel_span(self, channel):
        """Lowest and highest y a Metal2 track may take in a channel."""
        top = bottom = None
        if channel > 0:
            top = self.row_y(channel - 1) - STRIP_EDGE - STRIP_CLEARANCE
        if channel < self.rows:
            bottom = self.row_y(channel) + STRIP_EDGE + STRIP_CLEARANCE
        return bottom, top

    def half(self, x):
        return 0 if x < self.centre_x else 1

    def drop(self, row, column_x, terminal, net):
        """Drops lean away from the centre line, so that the two halves mirror."""
        side = -1 if self.half(column_x) == 0 else 1
        if self.flipped(row):
            side = -side
        offset = EMITTER_DROP_OFFSET if terminal == "E" else DROP_OFFSET
        self.drops.append((self.channel(row, terminal), net, terminal, row, column_x + side * offset))

    def _partner(self, net, nets):
        if not self.mirrored or net[-1] not in "AB":
            return None
        other = net[:-1] + ("B" if net[-1] == "A" else "A")
        return other if other in nets else None

    def place_tracks(self):
        """Give every net its slot in each half of each channel it reaches."""
        by_channel = {}
        for channel, net, _, _, _ in self.drops:
            nets = by_channel.setdefault(channel, [])
            if net not in nets:
                nets.append(net)
        for channel, nets in by_channel.items():
            # single nets first, then each A and B pair in two adjacent slots
            singles = sorted(net for net in nets if self._partner(net, nets) is None)
            pairs = sorted(net for net in nets if self._partner(net, nets) is not None)
            order = singles + pairs
            # put the pairs on the outer edge of the last channel, where a wire from outside reaches them
            # without crossing another track
            if self.pairs_outside and channel == self.rows:
                order = pairs + singles
            bottom, top = self.channel_span(channel)
            used = len(order) * TRACK_PITCH - (TRACK_PITCH - TRACK_WIDTH)
            if channel == 0:
                start = bottom + OUTER_MARGIN
            elif channel == self.rows:
                start = top - used - OUTER_MARGIN
            else:
                if used > top - bottom:
                    raise ValueError(f"channel {channel} holds {len(order)} tracks, no room")
                start = tech.snap(bottom + (top - bottom - used) / 2)
            lows = {net: start + index * TRACK_PITCH for index, net in enumerate(order)}
            for net in order:
                partner = self._partner(net, nets) or net
                self.slots[(channel, net)] = (lows[net], lows[partner])

    def draw(self, join_left):
        cell = self.cell
        half = DROP_WIDTH // 2
        reach = {}

        # drop every terminal to its slot
        for channel, net, terminal, row, x in self.drops:
            low = self.slots[(channel, net)][self.half(x)]
            high = low + TRACK_WIDTH
            middle = (low + high) // 2
            row_y = self.row_y(row)
            mirror = -1 if self.flipped(row) else 1
            if terminal == "E":
                start = row_y
                draw.box(cell, tech.METAL3, x - half, min(start, middle) - half,
                         x + half, max(start, middle) + half)
                draw.via_stack(cell, x - half, start - half, x + half, start + half,
                               lower="Metal2", upper="Metal3")
                draw.via_stack(cell, x - half, low, x + half, high, lower="Metal2", upper="Metal3")
            else:
                strip = COLLECTOR_STRIP if terminal == "C" else BASE_STRIP
                edges = sorted((row_y + mirror * strip[1], row_y + mirror * strip[3]))
                start = edges[1] if middle > edges[1] else edges[0]
                draw.box(cell, tech.METAL1, x - half, min(start, low), x + half, max(start, high))
                draw.via_stack(cell, x - half, low, x + half, high)
            reach.setdefault((channel, net, self.half(x)), []).append(x)

        # join nets that reach more than one channel, at the left end
        nets = sorted({net for _, net in self.slots})
        for index, net in enumerate(net for net in nets
                                    if sum(key[1] == net for key in self.slots) > 1):
            x = join_left - index * JOIN_PITCH
            lows = [self.slots[key][0] for key in self.slots if key[1] == net]
            draw.box(cell, tech.METAL3, x - half, min(lows), x + half, max(lows) + TRACK_WIDTH)
            for low in lows:
                draw.via_stack(cell, x - half, low, x + half, low + TRACK_WIDTH,
                               lower="Metal2", upper="Metal3")
            for channel in {key[0] for key in self.slots if key[1] == net}:
                reach.setdefault((channel, net, 0), []).append(x)

        # draw each half of every track, crossing over where a net has both
        for (channel, net), (left_low, right_low) in self.slots.items():
            left = reach.get((channel, net, 0))
            right = reach.get((channel, net, 1))
            if left and right and left_low != right_low:
                self._cross(net.endswith("A"), left_low, right_low, min(left), max(right))
            elif left and right:
                self._track(left_low, min(left), max(right))
            else:
                xs = left or right
                self._track(left_low if left else right_low, min(xs), max(xs))

    def _track(self, low, left, right):
        half = DROP_WIDTH // 2
        short = max(TRACK_MIN_LENGTH - (right - left + DROP_WIDTH), 0) // 2
        draw.box(self.cell, tech.METAL2, left - half - short, low, right + half + short,
                 low + TRACK_WIDTH)

    def _cross(self, jog_on_metal2, left_low, right_low, left, right):
        """Carry a track from its left slot to its right slot at the centre line."""
        cell = self.cell
        half = DROP_WIDTH // 2
        centre = tech.snap(self.centre_x)
        if jog_on_metal2:
            draw.box(cell, tech.METAL2, left - half, left_low, centre + half, left_low + TRACK_WIDTH)
            draw.box(cell, tech.METAL2, centre - half, min(left_low, right_low),
                     centre + half, max(left_low, right_low) + TRACK_WIDTH)
            draw.box(cell, tech.METAL2, centre - half, right_low, right + half, right_low + TRACK_WIDTH)
            return

        # hop over the other net's jog on Metal3
        west, east = centre - CROSS_REACH, centre + CROSS_REACH
        draw.box(cell, tech.METAL2, left - half, left_low, west + half, left_low + TRACK_WIDTH)
        draw.via_stack(cell, west - half, left_low, west + half, left_low + TRACK_WIDTH,
                       lower="Metal2", upper="Metal3")
        draw.box(cell, tech.METAL3, west - half, min(left_low, right_low),
                 west + half, max(left_low, right_low) + TRACK_WIDTH)
        draw.box(cell, tech.METAL3, west - half, right_low, east + half, right_low + TRACK_WIDTH)
        draw.via_stack(cell, east - half, right_low, east + half, right_low + TRACK_WIDTH,
                       lower="Metal2", upper="Metal3")
        draw.box(cell, tech.METAL2, east - half, right_low, right + half, right_low + TRACK_WIDTH)

    def label_ports(self):
        """Label each net once, on its highest slot at the drop farthest left."""
        best = {}
        for channel, net, _, _, x in self.drops:
            low = self.slots[(channel, net)][self.half(x)]
            if net not in best or (low, -x) > (best[net][0], -best[net][1]):
                best[net] = (low, x)
        for net, (low, x) in best.items():
            draw.label(self.cell, "Metal2", net, x, low + TRACK_WIDTH // 2)


def _draw_pair(layout, name, rows, nets, mirrored, pairs_outside=False):
    cell = layout.create_cell(name)
    device = leaves.npn13g2(layout)
    router = _Router(cell, len(rows), (len(rows[0]) - 1) * FINGER_PITCH / 2, mirrored, pairs_outside)
    dummies = []

    # place the devices, upright and mirrored rows in turn
    for row, kinds in enumerate(rows):
        y = router.row_y(row)
        mirror = router.flipped(row)
        for column, kind in enumerate(kinds):
            x = column * FINGER_PITCH
            trans = db.Trans(0, mirror, x, y)
            cell.insert(db.CellInstArray(device.cell_index(), trans))
            if kind == "D":
                dummies.append((row, x))
                continue

            # tie base to emitter in a junction unit
            collector, base, emitter = nets[kind]
            if emitter == base:
                sign = -1 if mirror else 1
                bottom = y + sign * BASE_STRIP[3]
                top = y + sign * EMITTER_PAD[1]
                draw.box(cell, tech.METAL1, x - BRIDGE_HALF, min(bottom, top),
                         x + BRIDGE_HALF, max(bottom, top))
            else:
                router.drop(row, x, "E", emitter)
            router.drop(row, x, "C", collector)
            router.drop(row, x, "B", base)

    # route the channels
    router.place_tracks()
    router.draw(join_left=-JOIN_START)
    router.label_ports()

    # ring around everything drawn so far
    outer = guard_ring.ring_around(cell, RING_CLEARANCE)

    # tie every terminal of the dummies to the ring
    for row, x in dummies:
        y = router.row_y(row)
        sign = -1 if router.flipped(row) else 1
        ring_x = outer.left + 100 if x == 0 else outer.right - 100
        for strip in (BASE_STRIP, COLLECTOR_STRIP):
            low, high = sorted((y + sign * strip[1], y + sign * strip[3]))
            draw.box(cell, tech.METAL1, min(x, ring_x), low, max(x, ring_x), high)
        bottom, top = sorted((y + sign * BASE_STRIP[3], y + sign * EMITTER_PAD[1]))
        draw.box(cell, tech.METAL1, x - BRIDGE_HALF, bottom, x + BRIDGE_HALF, top)
    return cell


def hbt_pair_cc(layout, name, fingers, ratio=1):
    """Two matched npn13G2 devices in common-centroid order inside a guard ring.

    Device A has `fingers` fingers and device B `ratio` times as many. Ports:
    CA, BA, EA and CB, BB, EB, and SUB (the ring, also every terminal of the
    dummies).
    """
    rows = arrangement(fingers, ratio)
    nets = {"A": ("CA", "BA", "EA"), "B": ("CB", "BB", "EB")}
    return _draw_pair(layout, name, rows, nets, mirrored=ratio == 1)


def hbt_pair_cn(layout, name, fingers, units=None):
    """A common-centroid pair with cross-coupled junction capacitors.

    Each capacitor is `units` npn13G2 units with base and emitter tied, from
    one collector to the opposite base. Ports: CA, BA, CB, BB, E (common
    emitter) and SUB.
    """
    units = 3 * fingers if units is None else units
    rows = arrangement(fingers, 1, units)
    nets = {"A": ("CA", "BA", "E"), "B": ("CB", "BB", "E"),
            "KA": ("CA", "BB", "BB"), "KB": ("CB", "BA", "BA")}
    return _draw_pair(layout, name, rows, nets, mirrored=True)

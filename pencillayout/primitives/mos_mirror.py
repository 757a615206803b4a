"""Interdigitated MOS current mirrors."""

import klayout.db as db

from pencillayout import draw, leaves, tech
from pencillayout.primitives import guard_ring
from pencillayout.primitives.sizes import check_choice, check_range

# Geometry of the kit's nmos and pmos PCells: contact rows 160 nm wide at a
# pitch of the gate length plus 380 nm, the first row centred 150 nm in from
# the Activ edge, gates 340 nm in, gate poly 180 nm past the Activ
ROW_OFFSET = 150
GATE_OFFSET = 340
ROW_SPACE = 380
STRIP_HALF = 80
GATE_EXTENSION = 180

# Gate bar above the Activ, one contact high with Cnt.d all round and Cnt.e
# to the Activ
BAR_BOTTOM = 70
BAR_CUT = (140, 300)
BAR_TOP = 370

# Source bar below the Activ in Metal1, M1.e clear of the drain strips
SOURCE_TOP = -250
SOURCE_HEIGHT = 600
# Dummy gate contacts sit under the source bar, in poly that encloses them
# by Cnt.d
DUMMY_CUT = (-460, -300)
DUMMY_POLY_BOTTOM = -530
POLY_ENCLOSE = 70

# Drain tracks on Metal2 above the gate bar
TRACK_HEIGHT = 400
TRACK_SPACE = 300
TRACK_START = 400
PAD_HALF = 150

# pSD of the pmos reaches over the gate bar and the dummy contacts, as far
# out from the Activ ends as the PCell's own (pSD.c)
PSD_MARGIN = 100
PSD_ENCLOSE = 180
# Space from the contents to the inner edge of the ring
RING_CLEARANCE = 600
# ntap ring of the pmos
NTAP_WIDTH = 440

POLARITIES = ("n", "p")
RATIOS = (1, 8)
UNITS = (1, 4)
WIDTHS = (1000, 10000)
LENGTHS = (500, 5000)

# The sg13_lv_nmos at 1 um loses too much output resistance at a cold, fast
# corner, so the nmos mirrors default to 2 um. The pmos holds its current at 1 um.
DEFAULT_LENGTHS = {"n": 2000, "p": 1000}


def default_units(ratio):
    """Fewest input units that still allow a common-centroid order."""
    return 2 if ratio % 2 else 1


def arrangement(ratio, units):
    """Order of the two-finger units, A for the input and B for the output.

    The order reads the same from both ends, so the two devices share one
    centroid. Each half spreads its input units evenly among the output units.
    """
    check_range("ratio", ratio, RATIOS)
    check_range("units", units, UNITS)
    inputs, outputs = units, ratio * units
    if inputs % 2 and outputs % 2:
        raise ValueError(f"units must be even for an odd ratio of {ratio}, got {units}")

    centre = ""
    if inputs % 2:
        centre, inputs = "A", inputs - 1
    elif outputs % 2:
        centre, outputs = "B", outputs - 1

    # spread the input units over each half
    span = (inputs + outputs) // 2
    half = ["B"] * span
    for index in range(inputs // 2):
        half[(2 * index + 1) * span // inputs] = "A"
    half = "".join(half)
    return half + centre + half[::-1]


def centroid(order, kind):
    """Mean position of one device's units, in units from the left end."""
    places = [index for index, unit in enumerate(order) if unit == kind]
    return sum(places) / len(places)


def row_nets(order):
    """Net of every contact row: S, IN or OUT, dummy rows at both ends included."""
    nets = ["S", "S"]
    for unit in order:
        nets += ["IN" if unit == "A" else "OUT", "S"]
    return nets + ["S"]


def mos_mirror(layout, name, polarity, ratio, units=None, width=4000, length=None, diode=True):
    """A diode-connected input device and a ratioed output device in one row.

    Both devices are built of two-finger units of `width` and `length` (nm per
    finger) that share a drain. The length defaults to 2 um for the nmos and
    1 um for the pmos. The input has `units` units, the output `ratio` times
    as many, in common-centroid order, with a dummy finger at each end whose
    gate and outer row sit on the source. Ports: IN (input
    drain and every gate), OUT, S (sources; for the pmos also the NWell) and,
    for the nmos, SUB (the substrate ring).

    With `diode` False the input drain is IN alone, and every active gate is
    on a port G, a third track above OUT, so that a circuit outside can hold
    the input drain at the output's voltage.
    """
    if not isinstance(diode, bool):
        raise ValueError(f"diode must be True or False, got {diode!r}")
    check_choice("polarity", polarity, POLARITIES)
    check_range("ratio", ratio, RATIOS)
    units = default_units(ratio) if units is None else units
    length = DEFAULT_LENGTHS[polarity] if length is None else length
    check_range("width", width, WIDTHS, 10, " nm")
    check_range("length", length, LENGTHS, 10, " nm")
    order = arrangement(ratio, units)
    nets = row_nets(order)

    cell = layout.create_cell(name)
    fingers = len(nets) - 1
    maker = leaves.nmos if polarity == "n" else leaves.pmos
    device = maker(layout, width * fingers, length, fingers)
    leaves.place(cell, device, 0, 0)

    pitch = length + ROW_SPACE
    row_x = [ROW_OFFSET + index * pitch for index in range(len(nets))]
    gate_x = [GATE_OFFSET + index * pitch for index in range(fingers)]
    track_in = width + TRACK_START
    track_out = track_in + TRACK_HEIGHT + TRACK_SPACE

    # join the active gates above the Activ
    draw.box(cell, tech.GATPOLY, gate_x[1], width + BAR_BOTTOM,
             gate_x[-2] + length, width + BAR_TOP)

    # carry each drain up to its track, and tie the input gates to it
    for x, net in zip(row_x, nets):
        if net == "S":
            continue
        track = track_in if net == "IN" else track_out
        draw.box(cell, tech.METAL1, x - STRIP_HALF, width, x + STRIP_HALF, track)
        draw.via_stack(cell, x - PAD_HALF, track, x + PAD_HALF, track + TRACK_HEIGHT)
        if net == "IN" and diode:
            draw.box(cell, tech.CONT, x - STRIP_HALF, width + BAR_CUT[0],
                     x + STRIP_HALF, width + BAR_CUT[1])

    # take the gate bar up to its own track over both gates of every input unit
    tracks = [track_in, track_out]
    if not diode:
        track_gate = track_out + TRACK_HEIGHT + TRACK_SPACE
        tracks.append(track_gate)
        inputs = [index for index, net in enumerate(nets) if net == "IN"]
        for gate in sorted({gate for index in inputs for gate in (index - 1, index)}):
            x = gate_x[gate] + length // 2
            draw.box(cell, tech.CONT, x - STRIP_HALF, width + BAR_CUT[0],
                     x + STRIP_HALF, width + BAR_CUT[1])
            draw.box(cell, tech.METAL1, x - STRIP_HALF, width + BAR_BOTTOM, x + STRIP_HALF, track_gate)
            draw.via_stack(cell, x - PAD_HALF, track_gate, x + PAD_HALF, track_gate + TRACK_HEIGHT)

    # draw the tracks over the whole row
    left, right = row_x[1] - PAD_HALF, row_x[-2] + PAD_HALF
    for track in tracks:
        draw.box(cell, tech.METAL2, left, track, right, track + TRACK_HEIGHT)

    # join the sources below the Activ
    source_bottom = SOURCE_TOP - SOURCE_HEIGHT
    source = [row_x[0] - STRIP_HALF, source_bottom, row_x[-1] + STRIP_HALF, SOURCE_TOP]
    for x, net in zip(row_x, nets):
        if net == "S":
            draw.box(cell, tech.METAL1, x - STRIP_HALF, SOURCE_TOP, x + STRIP_HALF, 0)

    # tie the dummy gates to the source bar
    for x in (gate_x[0], gate_x[-1]):
        draw.box(cell, tech.GATPOLY, x, DUMMY_POLY_BOTTOM, x + length, -GATE_EXTENSION)
        draw.contacts(cell, tech.CONT, x + POLY_ENCLOSE, DUMMY_CUT[0],
                      x + length - POLY_ENCLOSE, DUMMY_CUT[1])

    # cover the pmos gate bar and dummy contacts with pSD
    if polarity == "p":
        activ_right = row_x[-1] + ROW_OFFSET
        draw.box(cell, tech.PSD, -PSD_ENCLOSE, DUMMY_POLY_BOTTOM - PSD_MARGIN,
                 activ_right + PSD_ENCLOSE, width + BAR_TOP + PSD_MARGIN)

    # draw a ring around everything so far, and reach the pmos source bar out to its ntap ring
    contents = cell.bbox() + db.Box(*source)
    if polarity == "n":
        guard_ring.ring_around(cell, RING_CLEARANCE, contents)
    else:
        outer = guard_ring.ring_around(cell, RING_CLEARANCE, contents, port=None,
                                       ring_width=NTAP_WIDTH, tap="n")
        source[0], source[2] = outer.left, outer.right

    draw.box(cell, tech.METAL1, *source)

    # label the ports
    centre = (row_x[0] + row_x[-1]) // 2
    draw.label(cell, "Metal2", "IN", centre, track_in + TRACK_HEIGHT // 2)
    draw.label(cell, "Metal2", "OUT", centre, track_out + TRACK_HEIGHT // 2)
    if not diode:
        draw.label(cell, "Metal2", "G", centre, track_gate + TRACK_HEIGHT // 2)
    draw.label(cell, "Metal1", "S", centre, (source[1] + source[3]) // 2)
    return cell

"""Ballasted npn13G2 arrays."""

from pencillayout import draw, leaves, tech
from pencillayout.primitives import guard_ring
from pencillayout.primitives.sizes import check_choice, check_range

# Finger pitch: the npn13G2 substrate ties (6.3 um across) abut, which
# npnG2.f allows
FINGER_PITCH = 6300

# npn13G2 PCell terminals, relative to the emitter centre
COLLECTOR_STRIP = (-975, 1010, 975, 1250)
BASE_STRIP = (-975, -1260, 975, -1020)
EMITTER_PAD_BOTTOM = -785
# Half height of the Metal2 bar that joins the emitters of a base-ballasted row
EMITTER_BAR = 500
TIE_BOTTOM = -3330

# Emitter or base straps and fan-in tracks on Metal2
STRAP_WIDTH = 500
TRACK_PITCH = 900
# Ballast strips: 1 um of space between neighbours, dummies included
BALLAST_SPACE = 1000
# Space from the array contents to the inner edge of the ring
RING_CLEARANCE = 800
# Folded base ballasts: Metal1 bar for the far ends, below the foot jumpers
FAR_BAR_SPACE = 300
FAR_BAR_HEIGHT = 400

FINGERS = (2, 16)
BALLAST_WIDTH = (tech.RPPD_MIN_WIDTH, 5000)
BALLAST_LENGTH = (500, 50000)
# An odd count keeps the far end of every ballast at the bottom
BALLAST_STRIPS = (1, 3)


def ballast_ohm(width, length, sheet=260.0, head=70e-6):
    """rppd resistance for a strip of width and length in nm, as the kit's model reckons it."""
    width_m = width * 1e-9
    return head / width_m + sheet * length * 1e-9 / (width_m + 6e-9)


def _fan_tracks(fingers, track_top):
    """Metal2 track height for each finger; outer fingers run lowest so no strap crosses."""
    half = fingers // 2
    tracks = []
    for index in range(fingers):
        depth = min(index, fingers - 1 - index)
        tracks.append(track_top - max(half - 1 - depth, 0) * TRACK_PITCH)
    return tracks


def hbt_array_eb(layout, name, fingers, ballast_width=1000, ballast_length=1660):
    """npn13G2 fingers in a row with one rppd ballast in each emitter.

    Ports: C and B (common collector and base), E (the far ends of the
    ballasts), SUB (the guard ring, also the tie of the dummy strips).
    """
    return _ballasted_array(layout, name, fingers, "emitter", ballast_width, ballast_length)


def hbt_array_bb(layout, name, fingers, ballast_width=500, ballast_length=45000, ballast_strips=3):
    """npn13G2 fingers in a row with one rppd ballast in each base.

    Each ballast is `ballast_strips` rppd strips in series, folded under its
    finger. The default, three 0.5 x 45 um strips, is 69.8 kohm.

    Ports: C and E (common collector and emitter), B (the far ends of the
    ballasts), SUB (the guard ring, also the tie of the dummy strips).
    """
    return _ballasted_array(layout, name, fingers, "base", ballast_width, ballast_length, ballast_strips)


def _ballasted_array(layout, name, fingers, ballasted, ballast_width, ballast_length, strips=1):
    check_range("fingers", fingers, FINGERS)
    check_range("ballast_width", ballast_width, BALLAST_WIDTH, 10, " nm")
    check_range("ballast_length", ballast_length, BALLAST_LENGTH, 10, " nm")
    check_choice("ballast_strips", strips, BALLAST_STRIPS)

    cell = layout.create_cell(name)
    device = leaves.npn13g2(layout)
    strip = leaves.rppd(layout, ballast_width, ballast_length)

    # place the fingers
    device_x = [index * FINGER_PITCH for index in range(fingers)]
    for x in device_x:
        leaves.place(cell, device, x, 0)

    # join collectors along the row, and bases or emitters
    left, right = device_x[0], device_x[-1]
    draw.box(cell, tech.METAL1, left + COLLECTOR_STRIP[0], COLLECTOR_STRIP[1],
             right + COLLECTOR_STRIP[2], COLLECTOR_STRIP[3])
    if ballasted == "emitter":
        draw.box(cell, tech.METAL1, left + BASE_STRIP[0], BASE_STRIP[1],
                 right + BASE_STRIP[2], BASE_STRIP[3])
    else:
        draw.box(cell, tech.METAL2, left - EMITTER_BAR, -EMITTER_BAR, right + EMITTER_BAR, EMITTER_BAR)

    # place ballasts and dummies under the row, centred
    centre = (left + right) // 2
    pitch = ballast_width + BALLAST_SPACE
    tracks = _fan_tracks(fingers, TIE_BOTTOM - 400)
    lowest = min(tracks) - STRAP_WIDTH // 2
    body_top = tech.snap(lowest - 700 - leaves.RPPD_HEAD)
    body_bottom = body_top - ballast_length
    count = fingers * strips
    strip_x = [tech.snap(centre + (index - (count - 1) / 2) * pitch)
               for index in range(-1, count + 1)]
    for x in strip_x:
        leaves.place(cell, strip, x - ballast_width // 2, body_bottom)
    active_x = strip_x[1:-1]
    near_x = active_x[::strips]
    far_x = active_x[strips - 1::strips]

    # strap each emitter or base to its ballast through its fan-in track
    half = STRAP_WIDTH // 2
    head_top = body_top + leaves.RPPD_HEAD
    head_bottom = head_top - leaves.RPPD_HEAD_METAL
    for index, (x_device, x_strip, y_track) in enumerate(zip(device_x, near_x, tracks)):
        if ballasted == "emitter":
            draw.box(cell, tech.METAL2, x_device - half, y_track - half, x_device + half,
                     EMITTER_PAD_BOTTOM + 100)
            draw.label(cell, "Metal2", f"EF{index}", x_device, y_track)
        else:
            draw.box(cell, tech.METAL1, x_device - half, y_track - half, x_device + half,
                     BASE_STRIP[3])
            draw.via_stack(cell, x_device - half, y_track - half, x_device + half, y_track + half)
            draw.label(cell, "Metal1", f"BF{index}", x_device, (BASE_STRIP[1] + y_track) // 2)
        draw.box(cell, tech.METAL2, min(x_device, x_strip) - half, y_track - half,
                 max(x_device, x_strip) + half, y_track + half)
        draw.box(cell, tech.METAL2, x_strip - half, head_bottom, x_strip + half, y_track + half)
        draw.via_stack(cell, x_strip - ballast_width // 2 + 20, head_bottom,
                       x_strip + ballast_width // 2 - 20, head_top)

    # chain the strips of each ballast, foot and head in turn
    foot_top = body_bottom - leaves.RPPD_HEAD + leaves.RPPD_HEAD_METAL
    foot_bottom = body_bottom - leaves.RPPD_HEAD
    inset = ballast_width // 2 - 20
    for finger in range(fingers):
        for step in range(strips - 1):
            here = finger * strips + step
            low, high = (foot_bottom, foot_top) if step % 2 == 0 else (head_bottom, head_top)
            draw.box(cell, tech.METAL1, active_x[here] - inset, low, active_x[here + 1] + inset, high)

    # join the far ends of the ballasts
    if strips == 1:
        bar_bottom = foot_bottom - 400
        bar_top = foot_top
    else:
        bar_top = foot_bottom - FAR_BAR_SPACE
        bar_bottom = bar_top - FAR_BAR_HEIGHT
        for x in far_x:
            draw.box(cell, tech.METAL1, x - inset, bar_bottom, x + inset, foot_top)
    draw.box(cell, tech.METAL1, far_x[0] - inset, bar_bottom, far_x[-1] + inset, bar_top)

    # ring around everything drawn so far
    outer = guard_ring.ring_around(cell, RING_CLEARANCE)

    # tie both heads of each dummy to the ring
    for x_dummy, ring_edge in ((strip_x[0], outer.left + 100), (strip_x[-1], outer.right - 100)):
        near = x_dummy - ballast_width // 2 + 20 if ring_edge < x_dummy else x_dummy + ballast_width // 2 - 20
        for low, high in ((foot_bottom, foot_top), (head_bottom, head_top)):
            draw.box(cell, tech.METAL1, min(near, ring_edge), low, max(near, ring_edge), high)

    # port labels
    far_end = (bar_bottom + bar_top) // 2
    draw.label(cell, "Metal1", "C", centre, (COLLECTOR_STRIP[1] + COLLECTOR_STRIP[3]) // 2)
    if ballasted == "emitter":
        draw.label(cell, "Metal1", "B", centre, (BASE_STRIP[1] + BASE_STRIP[3]) // 2)
        draw.label(cell, "Metal1", "E", centre, far_end)
    else:
        draw.label(cell, "Metal2", "E", centre, 0)
        draw.label(cell, "Metal1", "B", centre, far_end)
    return cell

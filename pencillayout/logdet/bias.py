"""Detector bias cell"""

from pencillayout import compose, draw, tech
from pencillayout.compose import PAD, via, wire
from pencillayout.primitives import guard_ring
from pencillayout.primitives.cap_pair import cap_pair
from pencillayout.primitives.hbt_pair import hbt_pair_cc
from pencillayout.primitives.mos_mirror import mos_mirror
from pencillayout.primitives.res_array import res_array

NAME = "logdet_bias"

# Space between the rings of neighbouring primitives, and from them to the
# outer ring
GAP = 400
RING_CLEARANCE = 600
WIRE = 300
# Distance from a primitive's box in to the outer edge of its ring, which is
# the pSD margin of a ptap ring and the NWell margin of an ntap ring
PTAP_MARGIN = tech.NPN_TIE_PSD_ENCLOSE
NTAP_MARGIN = guard_ring.NWELL_ENCLOSE
# Magic's extraction hangs on a Metal1 edge that ends inside a ring's band,
# so every Metal1 strap covers the whole band of each ring it meets
RING_BAND = guard_ring.RING_WIDTH
STRAP = 600

# Places on the core pair's tracks, from its own origin, where a line from
# above meets no Metal3 of the pair
CORE_BASE_LANDING = -2500
CORE_COLLECTOR_LANDING = 18500
# The loop's compensation: both capacitors of a pair in parallel from NG
# to X, bottom plates on NG
MILLER_SIDE = 11490

# The PG line runs this far in from the right end of the fourth PTAT part's
# gate track, inside the gate tracks of the other PTAT parts
PG_INSET = 4800


def _parts(layout, name):
    def pmos(suffix, ratio, units, width, length, diode=True):
        return mos_mirror(layout, f"{name}_{suffix}", "p", ratio, units=units, width=width,
                          length=length, diode=diode)

    def nmos(suffix, ratio, units, width, length, diode=True):
        return mos_mirror(layout, f"{name}_{suffix}", "n", ratio, units=units, width=width,
                          length=length, diode=diode)

    return {
        "core_pair": hbt_pair_cc(layout, "hbt_pair_cc_r8", 1, ratio=8),
        "core_res": res_array(layout, f"{name}_core", 2, width=1000, length=7450),
        "r1": res_array(layout, f"{name}_r1", 8, width=500, length=16800),
        "core_mirror": pmos("core_mirror", 4, 1, 4000, 3000),
        "feed": pmos("feed", 2, 1, 4000, 3000, diode=False),
        "stage": pmos("stage", 1, 4, 4000, 3000, diode=False),
        "vbe": pmos("vbe", 1, 2, 2000, 3000),
        "tap_vbe": pmos("tap_vbe", 1, 2, 2000, 3000, diode=False),
        "ptat": pmos("ptat", 1, 2, 1000, 5000, diode=False),
        "follower": nmos("follower", 1, 2, 1000, 2000, diode=False),
        "zero": nmos("zero", 8, 1, 2000, 2000),
        "zero_cascode": nmos("zero_cascode", 1, 4, 5450, 2000, diode=False),
        "comp_sink": nmos("comp_sink", 1, 2, 1000, 2130, diode=False),
        "comp_cascode": nmos("comp_cascode", 1, 2, 2550, 2000, diode=False),
        "miller": cap_pair(layout, f"{name}_miller", MILLER_SIDE, MILLER_SIDE),
    }


def logdet_bias(layout, name=NAME):
    """The detector's bias: PTAT core, VBE loop, zero-TC references and their mirrors.

    Ports: S1 to S5, T1 to T6, ZERO and COMP on Metal2 at the side edges, VCC
    on Metal2 at the top edge, and GND (the outer ring and the substrate).
    """
    cell = layout.create_cell(name)
    placed = _place(cell, _parts(layout, name))
    outer = guard_ring.ring_around(cell, RING_CLEARANCE, port="GND")
    _route_pmos(cell, placed, outer)
    _route_nmos(cell, placed, outer)
    _route_core(cell, placed)
    _route_lines(cell, placed)
    _route_miller(cell, placed)
    _ground(cell, placed, outer)

    # draw the start-up pair beside the core pair, with CA and BA on PG, EA on X and side B on its ring
    core = placed["core_pair"]
    startup = compose.place(cell, hbt_pair_cc(layout, "hbt_pair_cc_x1", 1), left=core.bbox().right + GAP,
                            bottom=core.bbox().bottom)
    collector, base, emitter = startup.port("CA"), startup.port("BA"), startup.port("EA")
    x, y = core.track("CB").right - PAD, core.port("CB")[1]
    via(cell, x, y, "Metal2", "Metal4")
    wire(cell, "Metal4", [(x, y), (collector[0], y), (collector[0], base[1])])
    via(cell, collector[0], collector[1], "Metal2", "Metal4")
    via(cell, base[0], base[1], "Metal2", "Metal4")
    x, y = (core.bbox().right + startup.bbox().left) // 2, core.port("BB")[1]
    wire(cell, "Metal2", [(core.track("BB").right - WIRE // 2, y), (x, y), (x, emitter[1]), emitter[:2]])
    for port, side in (("CB", "top"), ("BB", "bottom"), ("EB", "right")):
        _tie_to_ring(cell, startup, port, side)
    _strap_out(cell, _ptap_ring(startup), outer, "bottom", startup.bbox().center().x)
    return cell


def _ptap_ring(placed):
    return placed.bbox().enlarged(-PTAP_MARGIN, -PTAP_MARGIN)


def _ntap_ring(placed):
    return placed.bbox().enlarged(-NTAP_MARGIN, -NTAP_MARGIN)


def _tie_to_ring(cell, placed, port, side, margin=PTAP_MARGIN):
    """Metal2 from a port straight to one side of the primitive's own ring, and a via down onto it."""
    x, y, _ = placed.port(port)
    ring = placed.bbox().enlarged(-margin, -margin)
    middle = RING_BAND // 2
    end = {"top": (x, ring.top - middle), "bottom": (x, ring.bottom + middle),
           "left": (ring.left + middle, y), "right": (ring.right - middle, y)}[side]
    wire(cell, "Metal2", [(x, y), end])
    via(cell, end[0], end[1], "Metal1", "Metal2")


def _place(cell, parts):
    placed = {}
    top = 0

    # place the pmos rows abutting, with the tops in each row level, which
    # puts the tracks of like mirrors level too
    rows = [("tap_vbe_1", "ptat_1", "tap_vbe", "ptat"), ("tap_vbe_2", "ptat_2", "tap_vbe", "ptat"),
            ("tap_vbe_3", "ptat_3", "tap_vbe", "ptat"), ("vbe", "stage_1", "vbe", "stage"),
            ("ptat_4", "core_mirror", "ptat", "core_mirror"), ("stage_2", "feed", "stage", "feed")]
    for left_name, right_name, left_part, right_part in rows:
        left = compose.place(cell, parts[left_part], left=0, top=top)
        right = compose.place(cell, parts[right_part], left=left.bbox().right, top=top)
        placed[left_name], placed[right_name] = left, right
        top = min(left.bbox().bottom, right.bbox().bottom)

    # cover all the pmos rows with one well, so that no notch is left between them
    well = cell.bbox()
    draw.box(cell, tech.NWELL, well.left, well.bottom, well.right, well.top)

    # turn the zero mirror over beside its cascode with their bottoms level,
    # so that the mirror's output track runs level with the cascode's source bar
    top = well.bottom - GAP
    cascode = compose.place(cell, parts["zero_cascode"], left=parts["zero"].bbox().width() + GAP, top=top)
    placed["zero_cascode"] = cascode
    placed["zero"] = compose.place(cell, parts["zero"], rotation=180, left=0, bottom=cascode.bbox().bottom)

    # place the compensation branch and the follower at the right, the sink
    # turned over beside its cascode in the same way
    top = cascode.bbox().bottom - GAP
    sink_width = parts["comp_sink"].bbox().width()
    comp = compose.place(cell, parts["comp_cascode"], right=well.right - sink_width - GAP, top=top)
    placed["comp_cascode"] = comp
    placed["comp_sink"] = compose.place(cell, parts["comp_sink"], rotation=180, right=well.right,
                                        bottom=comp.bbox().bottom)
    placed["follower"] = compose.place(cell, parts["follower"], right=comp.bbox().left - GAP, top=top)

    # turn R1 over at the left, so that its ports face up
    placed["r1"] = compose.place(cell, parts["r1"], rotation=180, left=0, top=top)

    # place the core pair where the PG line lands on its CB track, and its
    # resistor at the right with the first head level with EB
    origin = _pg_x(placed) - CORE_COLLECTOR_LANDING
    core = compose.place(cell, parts["core_pair"], left=origin + parts["core_pair"].bbox().left,
                         top=comp.bbox().bottom - GAP)
    if core.bbox().left < placed["r1"].bbox().right + GAP:
        raise ValueError("the core pair runs into R1")
    placed["core_pair"] = core
    _, head = compose.port_from_corner(parts["core_res"], "A1", mirror=True)
    placed["core_res"] = compose.place(cell, parts["core_res"], mirror=True, right=well.right,
                                       bottom=core.port("EB")[1] - head)

    # turn the compensation capacitors over under the core pair, bottom plates up
    placed["miller"] = compose.place(cell, parts["miller"], mirror=True, left=core.bbox().left,
                                     top=core.bbox().bottom - GAP)
    return placed


def _pg_x(placed):
    return placed["ptat_4"].track("G").right - PG_INSET


def _strap_out(cell, ring, outer, side, along):
    """Metal1 strap from a ring inside the outer ring to its nearest side."""
    half = STRAP // 2
    if side == "left":
        draw.box(cell, tech.METAL1, outer.left, along - half, ring.left + RING_BAND, along + half)
    elif side == "right":
        draw.box(cell, tech.METAL1, ring.right - RING_BAND, along - half, outer.right, along + half)
    else:
        draw.box(cell, tech.METAL1, along - half, outer.bottom, along + half, ring.bottom + RING_BAND)


def _to_edge(cell, placed, port, edge, label):
    """Carry a track out to a side edge on Metal2 and label it there."""
    track = placed.track(port)
    draw.box(cell, tech.METAL2, min(edge, track.left), track.bottom, max(edge, track.right), track.top)
    inside = edge + WIRE if edge < track.left else edge - WIRE
    draw.label(cell, "Metal2", label, inside, track.center().y)


def _bridge(cell, first, second, port):
    """Metal2 between level tracks of two mirrors side by side."""
    left, right = first.track(port), second.track(port)
    if left.bottom != right.bottom or left.top != right.top:
        raise ValueError(f"tracks {port} are not level: {left} and {right}")
    draw.box(cell, tech.METAL2, left.right - WIRE, left.bottom, right.left + WIRE, left.top)


def _join(cell, placed, first, second):
    """Join two neighbouring tracks of a mirror at its right end."""
    low, high = sorted((placed.track(first), placed.track(second)), key=lambda box: box.bottom)
    draw.box(cell, tech.METAL2, low.right - WIRE, low.bottom, low.right, high.top)


def _source_to_ring(cell, placed):
    """Metal1 straps from a turned nmos mirror's source bar up over its own ring."""
    bar = placed.track("S")
    ring = _ptap_ring(placed)
    for x in (bar.left + STRAP, bar.center().x, bar.right - STRAP):
        draw.box(cell, tech.METAL1, x - STRAP // 2, bar.center().y, x + STRAP // 2, ring.top)


def _route_pmos(cell, placed, outer):
    # strap neighbouring ntap rings together, along each row and down the left column
    rows = [("tap_vbe_1", "ptat_1"), ("tap_vbe_2", "ptat_2"), ("tap_vbe_3", "ptat_3"), ("vbe", "stage_1"),
            ("ptat_4", "core_mirror"), ("stage_2", "feed")]
    for left, right in rows:
        first, second = _ntap_ring(placed[left]), _ntap_ring(placed[right])
        guard_ring.strap(cell, first, second, max(first.bottom, second.bottom) + 2 * STRAP, STRAP)
    for (upper, _), (lower, _) in zip(rows, rows[1:]):
        guard_ring.strap(cell, _ntap_ring(placed[upper]), _ntap_ring(placed[lower]), 4 * STRAP, STRAP)

    # bring VCC up from the top ring to the top edge on Metal2
    ring = _ntap_ring(placed["ptat_1"])
    x, y = ring.center().x, ring.top - RING_BAND // 2
    via(cell, x, y, "Metal1", "Metal2")
    wire(cell, "Metal2", [(x, y), (x, outer.top)], flush=True)
    draw.label(cell, "Metal2", "VCC", x, outer.top - WIRE)

    # join the VBE and PTAT parts of each tap reference, and carry them to the left edge
    for index in range(3):
        tap_vbe, ptat = placed[f"tap_vbe_{index + 1}"], placed[f"ptat_{index + 1}"]
        for port, number in (("IN", 2 * index + 1), ("OUT", 2 * index + 2)):
            _bridge(cell, tap_vbe, ptat, port)
            _to_edge(cell, tap_vbe, port, outer.left, f"T{number}")

    # carry the stage references, S5 and COMP out to the side edges
    _to_edge(cell, placed["stage_1"], "IN", outer.right, "S1")
    _to_edge(cell, placed["stage_1"], "OUT", outer.right, "S2")
    _to_edge(cell, placed["stage_2"], "IN", outer.left, "S3")
    _to_edge(cell, placed["stage_2"], "OUT", outer.left, "S4")
    _to_edge(cell, placed["core_mirror"], "OUT", outer.right, "S5")
    _to_edge(cell, placed["feed"], "OUT", outer.right, "COMP")
    _bridge(cell, placed["stage_2"], placed["feed"], "G")

    # tie the fourth PTAT part's output to its own ring
    _tie_to_ring(cell, placed["ptat_4"], "OUT", "left", NTAP_MARGIN)


def _route_nmos(cell, placed, outer):
    zero, cascode = placed["zero"], placed["zero_cascode"]
    sink, comp, follower = placed["comp_sink"], placed["comp_cascode"], placed["follower"]

    # carry the zero cascode's drains out to ZERO, and the mirror's output onto the cascode's source bar
    _join(cell, cascode, "IN", "OUT")
    _to_edge(cell, cascode, "IN", outer.right, "ZERO")
    output, bar = zero.track("OUT"), cascode.track("S")
    x = bar.left + STRAP
    draw.box(cell, tech.METAL2, output.left, output.bottom, x + PAD // 2, output.top)
    via(cell, x, output.center().y, "Metal1", "Metal2")

    # bring the compensation sink's drains onto its cascode's source bar
    _join(cell, sink, "IN", "OUT")
    output, bar = sink.track("OUT"), comp.track("S")
    x = bar.right - STRAP
    wire(cell, "Metal2", [(output.left + WIRE, output.center().y), (x, output.center().y), (x, bar.center().y)])
    via(cell, x, bar.center().y, "Metal1", "Metal2")

    # join the gates of the follower and the compensation cascode, and run the
    # cascode's gate and output tracks on under the NG and COMP lines
    _bridge(cell, follower, comp, "G")
    _join(cell, comp, "IN", "OUT")
    reach = _comp_x(placed) + PAD
    for port in ("G", "OUT"):
        track = comp.track(port)
        draw.box(cell, tech.METAL2, track.left, track.bottom, reach, track.top)

    # strap the sources of the turned mirrors to their rings
    _source_to_ring(cell, zero)
    _source_to_ring(cell, sink)


def _route_core(cell, placed):
    core, core_res, r1 = placed["core_pair"], placed["core_res"], placed["r1"]

    # join both bases
    pad, track = core.track("BA"), core.track("BB")
    draw.box(cell, tech.METAL2, pad.left, pad.top, pad.right, track.bottom)

    # tie emitter A to the pair's ring, between the BB and EB tracks
    _tie_to_ring(cell, core, "EA", "right")

    # run E8 from emitter B straight to the core resistor's first head
    track = core.track("EB")
    a1 = core_res.port("A1")
    wire(cell, "Metal2", [(track.right - WIRE // 2, a1[1]), (a1[0], a1[1])])
    via(cell, a1[0], a1[1], "Metal1", "Metal2")
    draw.label(cell, "Metal2", "E8", (track.right + a1[0]) // 2, a1[1])

    # put the core resistor's strips in series, and its far end on its ring
    a2, b1, b2 = core_res.port("A2"), core_res.port("B1"), core_res.port("B2")
    middle = (a2[0] + b1[0]) // 2
    via(cell, a2[0], a2[1], "Metal1", "Metal2")
    via(cell, b1[0], b1[1], "Metal1", "Metal2")
    wire(cell, "Metal2", [(a2[0], a2[1]), (middle, a2[1]), (middle, b1[1]), (b1[0], b1[1])])
    ring = _ptap_ring(core_res)
    draw.box(cell, tech.METAL1, b2[0] - WIRE // 2, ring.bottom, b2[0] + WIRE // 2, b2[1])

    # put R1's halves in series on Metal4 over its links, and its far end on its ring
    a2, b1, b2 = r1.port("A2"), r1.port("B1"), r1.port("B2")
    via(cell, a2[0], a2[1], "Metal1", "Metal4")
    via(cell, b1[0], b1[1], "Metal1", "Metal4")
    wire(cell, "Metal4", [(a2[0], a2[1]), (b1[0], b1[1])])
    ring = _ptap_ring(r1)
    draw.box(cell, tech.METAL1, b2[0] - WIRE // 2, b2[1], b2[0] + WIRE // 2, ring.top)


def _land(placed, port, x):
    """y of a track at x, which must leave a via pad on the track."""
    track = placed.track(port)
    if not track.left + PAD // 2 <= x <= track.right - PAD // 2:
        raise ValueError(f"x = {x} misses track {port} of {placed.child.name} ({track.left} to {track.right})")
    return track.center().y


def _line(cell, x, landings, label=None, lower=None):
    """A Metal3 line down the cell at x, with a via onto each (placed, port) it lands on.

    A landing given as (y, metal) is a track that the cell has drawn on
    beyond the child.
    """
    ys = []
    for first, second in landings:
        if isinstance(first, compose.Placed):
            y, metal = _land(first, second, x), first.port(second)[2]
        else:
            y, metal = first, second
        via(cell, x, y, metal, "Metal3")
        ys.append(y)
    bottom = min(ys) if lower is None else min(min(ys), lower)
    wire(cell, "Metal3", [(x, max(ys)), (x, bottom)])
    if label:
        draw.label(cell, "Metal3", label, x, (max(ys) + bottom) // 2)
    return max(ys), bottom


def _ng_x(placed):
    return placed["feed"].track("IN").left + 1400


def _comp_x(placed):
    return _ng_x(placed) + 3500


def _route_lines(cell, placed):
    core, r1, feed, follower = placed["core_pair"], placed["r1"], placed["feed"], placed["follower"]
    origin = core.trans.disp.x

    # run X from the VBE mirror's output down to the core pair's bases, and across to R1
    x_line = origin + CORE_BASE_LANDING
    a1 = r1.port("A1")
    _line(cell, x_line, [(placed["vbe"], "OUT"), (core, "BB")], label="X")
    via(cell, x_line, a1[1], "Metal3", "Metal4")
    wire(cell, "Metal4", [(x_line, a1[1]), (a1[0], a1[1])])
    via(cell, a1[0], a1[1], "Metal1", "Metal4")

    # run PD over the tap VBE gates, the VBE mirror's diode and the follower's drains
    pd_landings = [(placed[f"tap_vbe_{index}"], "G") for index in (1, 2, 3)]
    pd_landings += [(placed["vbe"], "IN"), (follower, "OUT"), (follower, "IN")]
    _line(cell, x_line + 6500, pd_landings, label="PD")

    # run PG over every PTAT gate down to the core pair's collector B, and from the loop
    # feed's gate to the core mirror
    pg_x = _pg_x(placed)
    pg_landings = [(placed[f"ptat_{index}"], "G") for index in (1, 2, 3)]
    pg_landings += [(placed["stage_1"], "G"), (placed["ptat_4"], "G"), (placed["stage_2"], "G"), (core, "CB")]
    _line(cell, pg_x, pg_landings, label="PG")
    _line(cell, feed.track("G").right - 3500, [(placed["core_mirror"], "IN"), (feed, "G")])

    # run ZN over the fourth PTAT part, the zero mirror's diode and the follower's source, and across to the
    # compensation sink's gate
    sink = placed["comp_sink"]
    sink_x = sink.track("G").right - 2000
    sink_y = _land(sink, "G", sink_x)
    zn_x = pg_x - 3300
    _line(cell, zn_x, [(placed["ptat_4"], "IN"), (placed["zero"], "IN"), (follower, "S")], label="ZN",
          lower=sink_y)
    via(cell, zn_x, sink_y, "Metal3", "Metal4")
    wire(cell, "Metal4", [(zn_x, sink_y), (sink_x, sink_y)])
    via(cell, sink_x, sink_y, "Metal2", "Metal4")

    # run NG from the loop feed's input over the cascode gates, and across to the core pair's collector A
    ng_x = _ng_x(placed)
    comp = placed["comp_cascode"]
    _, ng_y = _line(cell, ng_x, [(feed, "IN"), (placed["zero_cascode"], "G"), (comp.port("G")[1], "Metal2")],
                    label="NG")
    collector = core.port("CA")
    via(cell, ng_x, ng_y, "Metal3", "Metal4")
    wire(cell, "Metal4", [(ng_x, ng_y), (collector[0], ng_y), (collector[0], collector[1])])
    via(cell, collector[0], collector[1], "Metal2", "Metal4")

    # run COMP from the loop feed's output to the compensation cascode's drains
    _line(cell, _comp_x(placed), [(feed, "OUT"), (comp.port("OUT")[1], "Metal2")])


def _route_miller(cell, placed):
    core, miller = placed["core_pair"], placed["miller"]

    # carry NG on down from the core pair's collector A to both bottom plates
    collector = core.port("CA")
    first, second = miller.port("BA"), miller.port("BB")
    wire(cell, "Metal4", [(collector[0], collector[1]), (collector[0], first[1])])
    wire(cell, "Metal4", [first[:2], second[:2]])
    for plate in (first, second):
        via(cell, plate[0], plate[1], "Metal2", "Metal4")

    # carry X on down from the X line's landing on the bases to both top plates
    x, y = core.trans.disp.x + CORE_BASE_LANDING, core.port("BB")[1]
    first, second = miller.port("TA"), miller.port("TB")
    via(cell, x, y, "Metal3", "Metal4")
    wire(cell, "Metal4", [(x, y), (x, first[1]), second[:2]])
    for plate in (first, second):
        via(cell, plate[0], plate[1], "Metal2", "Metal4")


def _ground(cell, placed, outer):
    def ring(name):
        return _ptap_ring(placed[name])

    # strap every ptap ring to the outer ring, directly or through its neighbour
    _strap_out(cell, ring("r1"), outer, "left", ring("r1").center().y)
    _strap_out(cell, ring("zero"), outer, "left", ring("zero").center().y)
    guard_ring.strap(cell, ring("zero"), ring("zero_cascode"), ring("zero").center().y, STRAP)
    _strap_out(cell, ring("comp_sink"), outer, "right", ring("comp_sink").center().y)
    guard_ring.strap(cell, ring("comp_cascode"), ring("comp_sink"), ring("comp_sink").top - STRAP, STRAP)
    guard_ring.strap(cell, ring("follower"), ring("comp_cascode"), ring("follower").top - STRAP, STRAP)
    _strap_out(cell, ring("core_res"), outer, "right", ring("core_res").center().y)
    core, miller = ring("core_pair"), ring("miller")
    for x in (core.left + 2 * STRAP, core.center().x - 2 * STRAP, core.right - 2 * STRAP):
        guard_ring.strap(cell, core, miller, x, STRAP)
        _strap_out(cell, miller, outer, "bottom", x)

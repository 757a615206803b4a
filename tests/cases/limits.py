"""Primitive sizes at and past their bounds"""

import os
import sys

sys.path.insert(0, os.getcwd())

import klayout.db as db

from pencillayout import leaves
from pencillayout.primitives.guard_ring import guard_ring
from pencillayout.primitives.hbt_array import hbt_array_bb, hbt_array_eb
from pencillayout.primitives.hbt_pair import hbt_pair_cc, hbt_pair_cn
from pencillayout.primitives.hbt_rect import hbt_rect
from pencillayout.primitives.res_array import res_array
from pencillayout.primitives.cap_bank import cap_bank
from pencillayout.primitives.cap_pair import cap_pair
from pencillayout.primitives.mos_mirror import mos_mirror

CASES = [
    ("eb_fingers_1", lambda layout: hbt_array_eb(layout, "a", 1)),
    ("eb_fingers_2", lambda layout: hbt_array_eb(layout, "a", 2)),
    ("eb_fingers_16", lambda layout: hbt_array_eb(layout, "a", 16)),
    ("eb_fingers_17", lambda layout: hbt_array_eb(layout, "a", 17)),
    ("eb_width_495", lambda layout: hbt_array_eb(layout, "a", 2, ballast_width=495)),
    ("eb_width_500", lambda layout: hbt_array_eb(layout, "a", 2, ballast_width=500)),
    ("eb_width_5000", lambda layout: hbt_array_eb(layout, "a", 2, ballast_width=5000)),
    ("eb_width_5005", lambda layout: hbt_array_eb(layout, "a", 2, ballast_width=5005)),
    ("eb_length_495", lambda layout: hbt_array_eb(layout, "a", 2, ballast_length=495)),
    ("eb_length_50005", lambda layout: hbt_array_eb(layout, "a", 2, ballast_length=50005)),
    ("bb_fingers_1", lambda layout: hbt_array_bb(layout, "a", 1)),
    ("bb_fingers_16", lambda layout: hbt_array_bb(layout, "a", 16)),
    ("bb_fingers_17", lambda layout: hbt_array_bb(layout, "a", 17)),
    ("bb_width_495", lambda layout: hbt_array_bb(layout, "a", 2, ballast_width=495)),
    ("bb_length_50000", lambda layout: hbt_array_bb(layout, "a", 2, ballast_length=50000)),
    ("bb_length_50005", lambda layout: hbt_array_bb(layout, "a", 2, ballast_length=50005)),
    ("bb_strips_0", lambda layout: hbt_array_bb(layout, "a", 2, ballast_strips=0)),
    ("bb_strips_1", lambda layout: hbt_array_bb(layout, "a", 2, ballast_strips=1)),
    ("bb_strips_2", lambda layout: hbt_array_bb(layout, "a", 2, ballast_strips=2)),
    ("bb_strips_3", lambda layout: hbt_array_bb(layout, "a", 16, ballast_strips=3)),
    ("bb_strips_4", lambda layout: hbt_array_bb(layout, "a", 2, ballast_strips=4)),
    ("bb_strips_text", lambda layout: hbt_array_bb(layout, "a", 2, ballast_strips="3")),
    ("cc_fingers_3", lambda layout: hbt_pair_cc(layout, "a", 3)),
    ("cc_fingers_4", lambda layout: hbt_pair_cc(layout, "a", 4)),
    ("cc_ratio_2", lambda layout: hbt_pair_cc(layout, "a", 1, ratio=2)),
    ("cc_ratio_24", lambda layout: hbt_pair_cc(layout, "a", 1, ratio=24)),
    ("cc_ratio_8_fingers_2", lambda layout: hbt_pair_cc(layout, "a", 2, ratio=8)),
    ("cn_units_0", lambda layout: hbt_pair_cn(layout, "a", 1, units=0)),
    ("cn_units_1", lambda layout: hbt_pair_cn(layout, "a", 1, units=1)),
    ("cn_units_24", lambda layout: hbt_pair_cn(layout, "a", 2, units=24)),
    ("cn_units_25", lambda layout: hbt_pair_cn(layout, "a", 1, units=25)),
    ("cn_units_odd_two_rows", lambda layout: hbt_pair_cn(layout, "a", 4, units=3)),
    ("rect_units_1", lambda layout: hbt_rect(layout, "a", 1)),
    ("rect_units_2", lambda layout: hbt_rect(layout, "a", 2)),
    ("rect_units_3", lambda layout: hbt_rect(layout, "a", 3)),
    ("rect_units_4", lambda layout: hbt_rect(layout, "a", 4)),
    ("rect_units_6", lambda layout: hbt_rect(layout, "a", 6)),
    ("rect_units_8", lambda layout: hbt_rect(layout, "a", 8)),
    ("rect_units_16", lambda layout: hbt_rect(layout, "a", 16)),
    ("rect_units_text", lambda layout: hbt_rect(layout, "a", "4")),
    ("rect_units_float", lambda layout: hbt_rect(layout, "a", 4.0)),
    ("res_units_1", lambda layout: res_array(layout, "a", 1)),
    ("res_units_2", lambda layout: res_array(layout, "a", 2)),
    ("res_units_3", lambda layout: res_array(layout, "a", 3)),
    ("res_units_4", lambda layout: res_array(layout, "a", 4)),
    ("res_units_32", lambda layout: res_array(layout, "a", 32)),
    ("res_units_36", lambda layout: res_array(layout, "a", 36)),
    ("res_width_495", lambda layout: res_array(layout, "a", 4, width=495)),
    ("res_width_505", lambda layout: res_array(layout, "a", 4, width=505)),
    ("res_width_500", lambda layout: res_array(layout, "a", 4, width=500)),
    ("res_width_5005", lambda layout: res_array(layout, "a", 4, width=5005)),
    ("res_length_995", lambda layout: res_array(layout, "a", 4, length=995)),
    ("res_length_50000", lambda layout: res_array(layout, "a", 4, length=50000)),
    ("res_length_50005", lambda layout: res_array(layout, "a", 4, length=50005)),
    ("ring_1995", lambda layout: guard_ring(layout, "a", 1995, 10000)),
    ("ring_2000", lambda layout: guard_ring(layout, "a", 2000, 2000)),
    ("ring_500000", lambda layout: guard_ring(layout, "a", 10000, 500000)),
    ("ring_500005", lambda layout: guard_ring(layout, "a", 500005, 10000)),
    ("ring_height_1995", lambda layout: guard_ring(layout, "a", 10000, 1995)),
    ("ring_height_500005", lambda layout: guard_ring(layout, "a", 10000, 500005)),
    ("ring_width_19464", lambda layout: guard_ring(layout, "a", 19464, 2000)),
    ("ring_width_19465", lambda layout: guard_ring(layout, "a", 19465, 2000)),
    ("ring_height_2002", lambda layout: guard_ring(layout, "a", 2000, 2002)),
    ("ring_width_float", lambda layout: guard_ring(layout, "a", 19465.0, 2000)),
    ("ring_height_text", lambda layout: guard_ring(layout, "a", 2000, "2000")),
    ("cap_units_1", lambda layout: cap_bank(layout, "a", 1)),
    ("cap_units_2", lambda layout: cap_bank(layout, "a", 2)),
    ("cap_units_6", lambda layout: cap_bank(layout, "a", 6)),
    ("cap_units_16", lambda layout: cap_bank(layout, "a", 16)),
    ("cap_units_17", lambda layout: cap_bank(layout, "a", 17)),
    ("cap_size_7995", lambda layout: cap_bank(layout, "a", 2, unit_size=7995)),
    ("cap_size_8000", lambda layout: cap_bank(layout, "a", 2, unit_size=8000)),
    ("cap_size_8005", lambda layout: cap_bank(layout, "a", 2, unit_size=8005)),
    ("cap_size_30000", lambda layout: cap_bank(layout, "a", 2, unit_size=30000)),
    ("cap_size_30005", lambda layout: cap_bank(layout, "a", 2, unit_size=30005)),
    ("mirror_polarity_n", lambda layout: mos_mirror(layout, "a", "n", 4)),
    ("mirror_polarity_p", lambda layout: mos_mirror(layout, "a", "p", 4)),
    ("mirror_polarity_q", lambda layout: mos_mirror(layout, "a", "q", 4)),
    ("mirror_ratio_0", lambda layout: mos_mirror(layout, "a", "n", 0)),
    ("mirror_ratio_1", lambda layout: mos_mirror(layout, "a", "n", 1)),
    ("mirror_ratio_8", lambda layout: mos_mirror(layout, "a", "p", 8)),
    ("mirror_ratio_9", lambda layout: mos_mirror(layout, "a", "n", 9)),
    ("mirror_units_0", lambda layout: mos_mirror(layout, "a", "n", 2, units=0)),
    ("mirror_units_1", lambda layout: mos_mirror(layout, "a", "n", 2, units=1)),
    ("mirror_units_4", lambda layout: mos_mirror(layout, "a", "p", 8, units=4)),
    ("mirror_units_5", lambda layout: mos_mirror(layout, "a", "n", 2, units=5)),
    ("mirror_units_odd_ratio_3", lambda layout: mos_mirror(layout, "a", "n", 3, units=1)),
    ("mirror_width_999", lambda layout: mos_mirror(layout, "a", "n", 4, width=999)),
    ("mirror_width_1000", lambda layout: mos_mirror(layout, "a", "n", 4, width=1000)),
    ("mirror_width_10000", lambda layout: mos_mirror(layout, "a", "p", 4, width=10000)),
    ("mirror_width_10001", lambda layout: mos_mirror(layout, "a", "n", 4, width=10001)),
    ("mirror_width_1005", lambda layout: mos_mirror(layout, "a", "n", 4, width=1005)),
    ("mirror_length_499", lambda layout: mos_mirror(layout, "a", "n", 4, length=499)),
    ("mirror_length_500", lambda layout: mos_mirror(layout, "a", "p", 4, length=500)),
    ("mirror_length_5000", lambda layout: mos_mirror(layout, "a", "n", 4, length=5000)),
    ("mirror_length_5001", lambda layout: mos_mirror(layout, "a", "n", 4, length=5001)),
    ("mirror_length_505", lambda layout: mos_mirror(layout, "a", "n", 4, length=505)),
    ("mirror_n_at_1000", lambda layout: mos_mirror(layout, "a", "n", 4, length=1000)),
    ("mirror_n_at_2000", lambda layout: mos_mirror(layout, "a", "n", 4, length=2000)),
    ("mirror_p_at_1000", lambda layout: mos_mirror(layout, "a", "p", 4, length=1000)),
    ("mirror_p_at_2000", lambda layout: mos_mirror(layout, "a", "p", 4, length=2000)),
    ("mirror_split_n", lambda layout: mos_mirror(layout, "a", "n", 8, diode=False)),
    ("mirror_split_p", lambda layout: mos_mirror(layout, "a", "p", 1, diode=False)),
    ("mirror_diode_n", lambda layout: mos_mirror(layout, "a", "n", 8, diode=True)),
    ("mirror_default_n8", lambda layout: mos_mirror(layout, "a", "n", 8)),
    ("mirror_diode_one", lambda layout: mos_mirror(layout, "a", "n", 8, diode=1)),
    ("mirror_diode_text", lambda layout: mos_mirror(layout, "a", "n", 8, diode="False")),
    ("mirror_split_width_999", lambda layout: mos_mirror(layout, "a", "n", 8, width=999, diode=False)),
    ("pair_width_2390", lambda layout: cap_pair(layout, "a", 2390, 10000)),
    ("pair_width_2400", lambda layout: cap_pair(layout, "a", 2400, 10000)),
    ("pair_width_2405", lambda layout: cap_pair(layout, "a", 2405, 10000)),
    ("pair_width_30000", lambda layout: cap_pair(layout, "a", 30000, 10000)),
    ("pair_width_30010", lambda layout: cap_pair(layout, "a", 30010, 10000)),
    ("pair_length_2390", lambda layout: cap_pair(layout, "a", 10000, 2390)),
    ("pair_length_2400", lambda layout: cap_pair(layout, "a", 10000, 2400)),
    ("pair_length_10005", lambda layout: cap_pair(layout, "a", 10000, 10005)),
    ("pair_length_30000", lambda layout: cap_pair(layout, "a", 10000, 30000)),
    ("pair_length_30010", lambda layout: cap_pair(layout, "a", 10000, 30010)),
    ("pair_width_float", lambda layout: cap_pair(layout, "a", 8110.0, 8110)),
    ("pair_length_text", lambda layout: cap_pair(layout, "a", 8110, "8110")),
]

def labels(cell):
    """Texts of the top cell, in sorted order."""
    found = []
    layout = cell.layout()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append(shape.text_string)
    return " ".join(sorted(found))


# run each case in a fresh layout
for name, build in CASES:
    layout = leaves.new_layout()
    try:
        cell = build(layout)
    except ValueError as error:
        print(f"REJECT {name}: {error}")
    else:
        print(f"ACCEPT {name}: {cell.bbox().width()} x {cell.bbox().height()} nm, ports {labels(cell)}")

"""Primitive sizes at and past their bounds"""

import os
import sys

sys.path.insert(0, os.getcwd())

import klayout.db as db

from pencillayout import leaves
from pencillayout.primitives.guard_ring import guard_ring
from pencillayout.primitives.hbt_array import hbt_array_bb, hbt_array_eb
from pencillayout.primitives.hbt_pair import hbt_pair_cc, hbt_pair_cn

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
    ("ring_1995", lambda layout: guard_ring(layout, "a", 1995, 10000)),
    ("ring_2000", lambda layout: guard_ring(layout, "a", 2000, 2000)),
    ("ring_500000", lambda layout: guard_ring(layout, "a", 10000, 500000)),
    ("ring_500005", lambda layout: guard_ring(layout, "a", 500005, 10000)),
]

# run each case in a fresh layout
for name, build in CASES:
    layout = leaves.new_layout()
    try:
        cell = build(layout)
    except ValueError as error:
        print(f"REJECT {name}: {error}")
    else:
        print(f"ACCEPT {name}: {cell.bbox().width()} x {cell.bbox().height()} nm")

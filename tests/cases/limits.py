"""Primitive sizes at and past their bounds"""

import os
import sys

sys.path.insert(0, os.getcwd())

import klayout.db as db

from pencillayout import leaves
from pencillayout.primitives.guard_ring import guard_ring
from pencillayout.primitives.hbt_array import hbt_array_eb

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

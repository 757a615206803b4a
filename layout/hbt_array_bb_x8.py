"""hbt_array_bb_x8 layout"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from pencillayout import build, leaves
from pencillayout.primitives.hbt_array import hbt_array_bb

layout = leaves.new_layout()
build.write(hbt_array_bb(layout, "hbt_array_bb_x8", 8))

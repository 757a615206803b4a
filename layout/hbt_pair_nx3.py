"""hbt_pair_nx3 layout"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from pencillayout import build, leaves
from pencillayout.primitives.hbt_pair_nx import hbt_pair_nx

layout = leaves.new_layout()
build.write(hbt_pair_nx(layout, "hbt_pair_nx3", 3))

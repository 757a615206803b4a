"""hbt_pair_cc_x2 layout"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from pencillayout import build, leaves
from pencillayout.primitives.hbt_pair import hbt_pair_cc

layout = leaves.new_layout()
build.write(hbt_pair_cc(layout, "hbt_pair_cc_x2", 2))

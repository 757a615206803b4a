"""hbt_rect_x4 layout"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from pencillayout import build, leaves
from pencillayout.primitives.hbt_rect import hbt_rect

layout = leaves.new_layout()
build.write(hbt_rect(layout, "hbt_rect_x4", 4))

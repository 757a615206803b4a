"""guard_ring_m layout"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from pencillayout import build, leaves
from pencillayout.primitives.guard_ring import guard_ring

layout = leaves.new_layout()
build.write(guard_ring(layout, "guard_ring_m", 20000, 20000))

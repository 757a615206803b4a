"""mos_mirror_n1s layout"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from pencillayout import build, leaves
from pencillayout.primitives.mos_mirror import mos_mirror

layout = leaves.new_layout()
build.write(mos_mirror(layout, "mos_mirror_n1s", "n", 1, diode=False))

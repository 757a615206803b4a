"""res_array_x2 layout"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from pencillayout import build, leaves
from pencillayout.primitives.res_array import res_array

layout = leaves.new_layout()
build.write(res_array(layout, "res_array_x2", 2))

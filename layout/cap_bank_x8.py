"""cap_bank_x8 layout"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from pencillayout import build, leaves
from pencillayout.primitives.cap_bank import cap_bank

layout = leaves.new_layout()
build.write(cap_bank(layout, "cap_bank_x8", 8))

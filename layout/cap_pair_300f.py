"""cap_pair_300f layout"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from pencillayout import build, leaves
from pencillayout.primitives.cap_pair import cap_pair

layout = leaves.new_layout()
build.write(cap_pair(layout, "cap_pair_300f", 14090, 14090))

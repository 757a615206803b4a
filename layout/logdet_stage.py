"""logdet_stage layout"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from pencillayout import build, leaves
from pencillayout.logdet.stage import logdet_stage

layout = leaves.new_layout()
build.write(logdet_stage(layout, "logdet_stage"))

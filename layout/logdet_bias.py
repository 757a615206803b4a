"""logdet_bias layout"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from pencillayout import build, leaves
from pencillayout.logdet.bias import logdet_bias

layout = leaves.new_layout()
build.write(logdet_bias(layout))

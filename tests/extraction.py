"""Extracted netlists from signoff"""

import os
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def extract(config, cell):
    """Path of the netlist that signoff extracts from a cell's layout, run afresh."""
    program = shutil.which("signoff")
    assert program, "signoff is not on PATH"
    print(f"extracting {cell}")
    result = subprocess.run([program, "extract", f"signoff/{config}.toml", cell], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return os.path.join(ROOT, "build", "extracted", cell + ".spice")

"""Bench runs on schematic netlists"""

import os
import re
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = os.path.join(KIT, "libs.tech", "ngspice", "models")
LIBRARIES = [("cornerHBT.lib", "hbt_typ"), ("cornerRES.lib", "res_typ"),
             ("cornerCAP.lib", "cap_typ"), ("cornerMOSlv.lib", "mos_tt")]


def run(bench, cell, folder):
    """Figures that a bench prints on the cell's schematic netlist, typical corner, 1.5 V, 27 C."""
    netlist = os.path.join(ROOT, "build", "netlist", cell + ".spice")
    assert os.path.exists(netlist), f"{netlist} is missing; run make netlists first"
    with open(os.path.join(ROOT, "benches", bench + ".sp")) as handle:
        body = handle.read().split("\n", 1)[1]
    libraries = "".join(f".lib {MODELS}/{name} {section}\n" for name, section in LIBRARIES)
    deck = f"* {bench} at the typical corner\n{libraries}.param vdd=1.5\n.temp 27\n.include {netlist}\n{body}"
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    shutil.copy(os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit"), os.path.join(folder, ".spiceinit"))
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.path.dirname(KIT), OMP_NUM_THREADS="1")
    print(f"running {bench} on the {cell} schematic in {folder}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    print(figures)
    assert figures, "the bench printed no figure"
    return {name: float(value) for name, value in figures.items()}

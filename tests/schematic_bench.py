"""Bench runs on schematic netlists"""

import os

from pencillayout.logdet import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run(bench, cell):
    """Figures that a bench prints on the cell's schematic netlist, typical corner, 1.5 V, 27 C."""
    netlist = os.path.join(ROOT, "build", "netlist", cell + ".spice")
    assert os.path.exists(netlist), f"{netlist} is missing; run make netlists first"
    with open(os.path.join(ROOT, "benches", bench + ".sp")) as handle:
        title, _, body = handle.read().partition("\n")
    print(f"running {bench} on the {cell} schematic")
    figures = spice.run(f"{title}\n.include {netlist}\n{body}", "tt")
    print(figures)
    return figures

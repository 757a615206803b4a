"""Reading built cells"""

import os

import klayout.db as db


def single_top(path):
    """The layout of a GDS file and its one top cell.

    A missing file raises FileNotFoundError, a garbled one KLayout's
    RuntimeError, and a file with other than one top cell ValueError.
    """
    if not os.path.isfile(path):
        raise FileNotFoundError(path)
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]

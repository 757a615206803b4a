"""Writing built cells."""

import os

BUILD = "build"


def write(cell, folder="gds"):
    """Write the cell and its children to build/gds/NAME.gds."""
    target = os.path.join(BUILD, folder)
    os.makedirs(target, exist_ok=True)
    path = os.path.join(target, cell.name + ".gds")
    cell.write(path)
    print(f"wrote {path}")
    return path

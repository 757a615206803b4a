"""Shape digests of built cells"""

import hashlib
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from gds_reader import single_top


def shapes(path):
    """Every shape and label under the one top cell of a GDS file, flattened and sorted."""
    layout, top = single_top(path)
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        walk = top.begin_shapes_rec(index)
        while not walk.at_end():
            shape = walk.shape()
            if shape.is_text():
                text = shape.text.transformed(walk.trans())
                found.append(f"{info.layer}/{info.datatype} text {text.string} {text.x} {text.y}")
            else:
                polygon = shape.polygon.transformed(walk.trans())
                found.append(f"{info.layer}/{info.datatype} {polygon}")
            walk.next()
    return sorted(found)


def digest(path):
    """Shape count and SHA-256 of the sorted shapes of a GDS file."""
    found = shapes(path)
    text = "\n".join(found).encode()
    return len(found), hashlib.sha256(text).hexdigest()


def main(paths):
    for path in paths:
        count, value = digest(path)
        name = os.path.splitext(os.path.basename(path))[0]
        print(f"{name} {count} {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

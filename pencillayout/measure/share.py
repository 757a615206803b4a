"""Worst finger current of an HBT array."""

import math
import os
import sys

FILE = "fingers.txt"


class ShareError(ValueError):
    pass


def read_currents(path):
    """Finger currents in A, whitespace separated, as the share bench writes them."""
    try:
        with open(path) as handle:
            words = handle.read().split()
    except OSError as error:
        raise ShareError(f"cannot read finger currents: {error}") from error
    currents = []
    for word in words:
        try:
            value = float(word)
        except ValueError:
            raise ShareError(f"{path}: not a number: {word!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise ShareError(f"{path}: finger current must be positive, got {word}")
        currents.append(value)
    if len(currents) < 2:
        raise ShareError(f"{path}: need at least two finger currents, got {len(currents)}")
    return currents


def worst_finger_pct(currents):
    """Largest finger current above the mean, in percent of the mean."""
    mean = sum(currents) / len(currents)
    return 100.0 * (max(currents) - mean) / mean


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), FILE)
    try:
        currents = read_currents(path)
    except ShareError as error:
        print(f"share: {error}", file=sys.stderr)
        return 1
    print(f"worst_finger_pct = {worst_finger_pct(currents):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

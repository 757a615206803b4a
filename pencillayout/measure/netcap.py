"""Wiring capacitance of a net in an extracted netlist."""

import math
import re
import sys

# Magic writes each wiring capacitor as Cw<n> NET NET VALUE, the value in farads
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpn]?)f?$", re.IGNORECASE)


class NetcapError(ValueError):
    pass


def farads(word):
    """A SPICE capacitance value in farads; suffixes a, f, p and n are taken."""
    match = VALUE.match(word)
    if not match:
        raise NetcapError(f"not a capacitance: {word!r}")
    value = float(match.group(1)) * SCALE[match.group(2).lower()]
    if not math.isfinite(value) or value < 0:
        raise NetcapError(f"capacitance must be finite and not negative, got {word!r}")
    return value


def read_capacitors(path):
    """(net, net, farads) of every capacitor in the first subcircuit of a netlist."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetcapError(f"cannot read netlist: {error}") from error

    inside = False
    found_subcircuit = False
    capacitors = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if found_subcircuit:
                break
            inside = found_subcircuit = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "c":
            continue
        match = CAPACITOR.match(line.strip())
        if not match:
            raise NetcapError(f"{path}:{number}: cannot read capacitor line {line.strip()!r}")
        first, second, word = match.groups()
        try:
            capacitors.append((first, second, farads(word)))
        except NetcapError as error:
            raise NetcapError(f"{path}:{number}: {error}") from None
    if not found_subcircuit:
        raise NetcapError(f"{path}: no .subckt")
    if inside:
        raise NetcapError(f"{path}: .subckt without .ends")
    return capacitors


def net_capacitance(capacitors, net):
    """Total capacitance on a net in fF, and its part to each other net."""
    parts = {}
    for first, second, value in capacitors:
        if first == second:
            continue
        if net in (first, second):
            other = second if first == net else first
            parts[other] = parts.get(other, 0.0) + value * 1e15
    if not parts:
        raise NetcapError(f"no capacitor touches net {net}")
    return sum(parts.values()), parts


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 -m pencillayout.measure.netcap NETLIST NET [NET ...]", file=sys.stderr)
        return 2
    path, nets = argv[0], argv[1:]
    try:
        capacitors = read_capacitors(path)
        totals = [(net, net_capacitance(capacitors, net)) for net in nets]
    except NetcapError as error:
        print(f"netcap: {error}", file=sys.stderr)
        return 1
    for net, (total, parts) in totals:
        largest = sorted(parts.items(), key=lambda item: -item[1])
        detail = ", ".join(f"{other} {value:.3f}" for other, value in largest)
        print(f"{net.lower()}_ff = {total:.4f}")
        print(f"  to {detail}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

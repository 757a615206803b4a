"""Bias cell against hand calculations on its extracted netlist."""

import math
import re

import pytest

import extraction
from pencillayout.logdet import spice

BOLTZMANN_OVER_CHARGE = 8.617333e-5
# the kit's npn13G2 model card: forward ideality and the emitter resistance of one unit
IDEALITY = 1.018
EMITTER_OHM = 28.52
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+rppd\s+(.*)$", re.IGNORECASE)


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_CHARGE * (celsius + 273.15)


@pytest.fixture(scope="module")
def extracted():
    return extraction.extract("logdet", "logdet_bias")


def resistor_chain(path, start):
    """The rppd devices from net `start` to GND, in order, as (name, first, second, parameters)."""
    devices = []
    with open(path) as handle:
        for line in handle:
            match = DEVICE.match(line.strip())
            if match:
                devices.append(match.groups()[:3] + (match.group(5),))
    chain, net, used = [], start.lower(), set()
    while net != "gnd":
        found = [device for device in devices if device[0] not in used
                 and net in (device[1].lower(), device[2].lower())]
        assert len(found) == 1, f"net {net} meets {len(found)} rppd devices in {path}"
        name, first, second, parameters = found[0]
        used.add(name)
        chain.append(found[0])
        net = second.lower() if first.lower() == net else first.lower()
        assert len(chain) < 40, f"no end to the rppd chain from {start}"
    return chain


def chain_ohms(chain, start, temp):
    """Resistance of the chain from net `start` to GND, at the typical corner."""
    lines = ["* rppd chain", "VR TOP 0 1"]
    for name, node_a, node_b, parameters in chain:
        nodes = ["TOP" if node.lower() == start.lower() else ("0" if node.lower() == "gnd" else node)
                 for node in (node_a, node_b)]
        lines.append(f"{name} {nodes[0]} {nodes[1]} 0 rppd {parameters}")
    lines += [".control", "op", "let ohm = -1 / i(vr)", 'echo "ohm = $&ohm"', ".endc", ".end"]
    return spice.run("\n".join(lines) + "\n", "tt", temp=temp)["ohm"]


PROBE = """* logdet_bias probed at 27 C and at 85 C
.include {netlist}
XB S1 S2 S3 S4 S5 T1 T2 T3 T4 T5 T6 ZERO COMP VCC 0 logdet_bias
VCC VCC 0 {{vdd}}
VS1 S1 LS1 0
XLS1 LS1 LS1 0 0 sg13_lv_nmos w=16u l=2u ng=2 m=1
VT1 T1 LT1 0
XLT1 LT1 LT1 0 0 sg13_lv_nmos w=2u l=5u ng=2 m=1
VZERO ZERO 0 {{vdd-0.2}}
VCOMP COMP 0 0.8
.control
foreach celsius 27 85
  option temp = $celsius
  op
  let value = 1e6 * i(vs1)
  echo "stage_ua_$celsius = $&value"
  let value = 1e6 * i(vt1)
  echo "tap_ua_$celsius = $&value"
  let value = v(xb.x)
  echo "x_v_$celsius = $&value"
end
.endc
.end
"""


@pytest.fixture(scope="module")
def probed(extracted):
    figures = spice.run(PROBE.format(netlist=extracted), "tt")
    print(figures)
    return figures


def test_core_current_against_vt_ln8(extracted, probed):
    # The core branch is a quarter of a stage reference. VT ln 8, times the
    # model's ideality, lies across the core resistor, less the drop of the
    # single unit's emitter resistance over an eighth of it in each of the
    # eight units.
    chain = resistor_chain(extracted, "E8")
    ohms = chain_ohms(chain, "E8", 27)
    plain = 1e6 * thermal_voltage(27) * math.log(8) / ohms
    hand = 1e6 * IDEALITY * thermal_voltage(27) * math.log(8) / (ohms - EMITTER_OHM * 7 / 8)
    core = probed["stage_ua_27"] / 4
    print(f"core resistor: {len(chain)} strips, {ohms:.1f} ohm; VT ln 8 over it {plain:.3f} uA, "
          f"with ideality and emitter resistance {hand:.3f} uA; core from the stage reference {core:.3f} uA")
    assert core == pytest.approx(hand, rel=0.015)


def test_zero_tc_slope_against_its_two_parts(extracted, probed):
    # The tap reference is a PTAT part, a fixed share of the core branch, and
    # a VBE part, V(X) over R1. The share is taken at 27 C; from 27 to 85 C
    # the two parts' changes must add up to the tap reference's change.
    chain = resistor_chain(extracted, "X")
    room, hot = chain_ohms(chain, "X", 27), chain_ohms(chain, "X", 85)
    vbe_room = 1e6 * probed["x_v_27"] / room
    vbe_hot = 1e6 * probed["x_v_85"] / hot
    core_room, core_hot = probed["stage_ua_27"] / 4, probed["stage_ua_85"] / 4
    share = (probed["tap_ua_27"] - vbe_room) / core_room
    ptat_change = share * (core_hot - core_room)
    vbe_change = vbe_hot - vbe_room
    hand = ptat_change + vbe_change
    bench = probed["tap_ua_85"] - probed["tap_ua_27"]
    print(f"R1 {room:.0f} ohm at 27 C, {hot:.0f} ohm at 85 C; PTAT share {share:.4f} of the core branch; "
          f"from 27 to 85 C: PTAT part {ptat_change:+.4f} uA, VBE part {vbe_change:+.4f} uA, "
          f"sum {hand:+.4f} uA, tap reference {bench:+.4f} uA")
    assert 0.2 < share < 0.4
    assert ptat_change > 0 > vbe_change
    assert abs(bench - hand) < 0.1 * abs(ptat_change)

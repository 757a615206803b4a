"""Net capacitance read from extracted netlists."""

import os
import subprocess
import sys

import pytest

import extraction
from pencillayout.logdet import spice
from pencillayout.measure import netcap

TESTS = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(TESTS)
CASES = os.path.join(TESTS, "cases")


def case(name):
    return os.path.join(CASES, f"netcap_{name}.spice")


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "pencillayout.measure.netcap", *arguments], cwd=REPO,
                          capture_output=True, text=True, timeout=60)


def test_sum_by_hand():
    # INA: 1.5 to GND, 0.3 to INB, 0.2 to TAIL; its 9 fF to itself is no load
    capacitors = netcap.read_capacitors(case("good"))
    total, parts = netcap.net_capacitance(capacitors, "INA")
    print("INA", total, parts)
    assert total == pytest.approx(2.0)
    assert parts == pytest.approx({"GND": 1.5, "INB": 0.3, "TAIL": 0.2})


def test_net_found_in_either_place():
    # INB is second on Cw1 and first on Cw3 and Cw4, whose values carry suffixes
    capacitors = netcap.read_capacitors(case("good"))
    total, parts = netcap.net_capacitance(capacitors, "INB")
    print("INB", total, parts)
    assert total == pytest.approx(1.9)
    assert parts == pytest.approx({"INA": 0.3, "GND": 1.2, "TAIL": 0.4})


def test_only_first_subcircuit_is_read():
    capacitors = netcap.read_capacitors(case("good"))
    print(len(capacitors), "capacitors read")
    assert len(capacitors) == 6
    assert netcap.net_capacitance(capacitors, "GND")[0] == pytest.approx(2.7)


@pytest.mark.parametrize("word, value", [("1.5e-15", 1.5e-15), ("2f", 2e-15), ("0.4fF", 0.4e-15),
                                         ("300a", 3e-16), ("1p", 1e-12), (".5e-15", 0.5e-15)])
def test_values(word, value):
    print(word, netcap.farads(word))
    assert netcap.farads(word) == pytest.approx(value)


@pytest.mark.parametrize("word", ["twelve", "1.5e-15x", "", "-1f", "nan", "1e400"])
def test_bad_values(word):
    print("refused", repr(word))
    with pytest.raises(netcap.NetcapError):
        netcap.farads(word)


@pytest.mark.parametrize("name, message", [
    ("garbled_value", "not a capacitance: 'twelve'"),
    ("short_line", "cannot read capacitor line"),
    ("no_ends", ".subckt without .ends"),
    ("no_subckt", "no .subckt"),
    ("negative", "not negative")])
def test_bad_netlists_fail(name, message):
    print(name)
    with pytest.raises(netcap.NetcapError, match=message):
        netcap.read_capacitors(case(name))
    result = run_cli(case(name), "INA")
    print(result.stderr)
    assert result.returncode == 1
    assert message in result.stderr


def test_missing_file_and_net_fail(tmp_path):
    print("missing file and a net that no capacitor touches")
    with pytest.raises(netcap.NetcapError, match="cannot read netlist"):
        netcap.read_capacitors(str(tmp_path / "none.spice"))
    with pytest.raises(netcap.NetcapError, match="no capacitor touches net SUM"):
        netcap.net_capacitance(netcap.read_capacitors(case("good")), "SUM")
    assert run_cli(str(tmp_path / "none.spice"), "INA").returncode == 1
    assert run_cli(case("good"), "SUM").returncode == 1
    assert run_cli(case("good")).returncode == 2


def test_cli_prints_figures():
    result = run_cli(case("good"), "INA", "INB")
    print(result.stdout)
    assert result.returncode == 0
    assert "ina_ff = 2.0000" in result.stdout
    assert "inb_ff = 1.9000" in result.stdout


# Every net of hbt_rect_x4 is a port, so with all of them held at zero by
# sources the extracted netlist draws exactly its wiring capacitance more
# than the schematic. Below 24 C ngspice finds the zero-bias operating point
# of the npn13G2 directly.
AC_DECK = """* wiring capacitance of BA in hbt_rect_x4
.include {netlist}
XDUT C BA BB CR BR E SUB hbt_rect_x4
VBA BA 0 DC 0 AC 1
VC C 0 0
VBB BB 0 0
VCR CR 0 0
VBR BR 0 0
VE E 0 0
VSUB SUB 0 0
.control
ac lin 1 1e6 1e6
let c = -1e15 * imag(i(vba)) / (2 * pi * 1e6)
echo "ba_ff = $&c"
.endc
.end
"""


@pytest.fixture(scope="module")
def extracted_rect():
    path = extraction.extract("primitives", "hbt_rect_x4")
    assert os.path.isfile(path)
    return path


def test_against_ac_difference(extracted_rect):
    schematic = os.path.join(REPO, "build", "netlist", "hbt_rect_x4.spice")
    assert os.path.isfile(schematic), "run make netlists first"
    total, parts = netcap.net_capacitance(netcap.read_capacitors(extracted_rect), "BA")
    drawn = spice.run(AC_DECK.format(netlist=extracted_rect), "tt", temp=20.0, expect=["ba_ff"])
    devices = spice.run(AC_DECK.format(netlist=schematic), "tt", temp=20.0, expect=["ba_ff"])
    difference = drawn["ba_ff"] - devices["ba_ff"]
    print(f"BA: {total:.4f} fF summed, {difference:.4f} fF by AC ({drawn['ba_ff']:.4f} less "
          f"{devices['ba_ff']:.4f}); parts {parts}")
    assert difference == pytest.approx(total, rel=0.01)

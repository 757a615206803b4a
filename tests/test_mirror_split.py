"""Split-gate mirror bench against skewed devices."""

import os

import pytest

from pencillayout.logdet import spice

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["mos_mirror_n1s", "mos_mirror_n8s"]


def schematic(cell):
    path = os.path.join(REPO, "build", "netlist", cell + ".spice")
    assert os.path.exists(path), f"{path} is missing; run make netlists first"
    with open(path) as handle:
        return handle.read()


def run_bench(netlists, folder):
    """Figures of the mirror_split bench at the typical corner on netlist texts."""
    includes = ""
    for index, text in enumerate(netlists):
        path = folder / f"cell{index}.spice"
        path.write_text(text)
        includes += f".include {path}\n"
    with open(os.path.join(REPO, "benches", "mirror_split.sp")) as handle:
        title, _, body = handle.read().partition("\n")
    return spice.run(f"{title}\n{includes}{body}", "tt")


def skewed(cell, device, fingers, more):
    """A schematic with one device given more fingers of the same 4 um width."""
    text = schematic(cell)
    old, new = f"w={4 * fingers}u l=2u ng={fingers} ", f"w={4 * more}u l=2u ng={more} "
    lines = [line.replace(old, new) if line.startswith(f"X{device} ") else line
             for line in text.splitlines()]
    changed = "\n".join(lines) + "\n"
    assert changed != text, f"no {device} of {fingers} fingers in {cell}"
    return changed


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    print("running mirror_split on the schematics")
    return run_bench([schematic(cell) for cell in CELLS], tmp_path_factory.mktemp("plain"))


def test_matched_mirrors_read_zero(plain):
    print({name: value for name, value in plain.items() if "error" in name})
    for name in ("n1s_error_250mv_pct", "n1s_error_600mv_pct", "n8s_error_250mv_pct", "n8s_error_600mv_pct"):
        assert abs(plain[name]) < 0.001
    for name in ("n1s_loop_250mv_pct", "n8s_loop_250mv_pct"):
        assert 0 < plain[name] < 1


# A finger more on one device, at the same gate and drain voltages, scales
# its current by the finger count: 17 output fingers against 16 read
# 17 / 16 - 1, and 3 input fingers against 2 read 2 / 3 - 1.
@pytest.mark.parametrize("device, fingers, more, expected", [
    ("MOUT", 16, 17, 100 * (17 / 16 - 1)), ("MIN", 2, 3, 100 * (2 / 3 - 1))])
def test_one_finger_more(tmp_path, device, fingers, more, expected):
    netlists = [schematic("mos_mirror_n1s"), skewed("mos_mirror_n8s", device, fingers, more)]
    figures = run_bench(netlists, tmp_path)
    print(f"n8s with {device} of {more} fingers: hand {expected:+.3f}%, bench "
          f"{figures['n8s_error_250mv_pct']:+.3f}% and {figures['n8s_error_600mv_pct']:+.3f}%, "
          f"n1s {figures['n1s_error_250mv_pct']:+.5f}%")
    assert figures["n8s_error_250mv_pct"] == pytest.approx(expected, abs=0.1)
    assert figures["n8s_error_600mv_pct"] == pytest.approx(expected, abs=0.1)
    assert abs(figures["n1s_error_250mv_pct"]) < 0.001


def test_ratio_one_output_finger_more(tmp_path):
    netlists = [skewed("mos_mirror_n1s", "MOUT", 4, 5), schematic("mos_mirror_n8s")]
    figures = run_bench(netlists, tmp_path)
    print(f"n1s with MOUT of 5 fingers: hand +25.000%, bench {figures['n1s_error_250mv_pct']:+.3f}%")
    assert figures["n1s_error_250mv_pct"] == pytest.approx(25.0, abs=0.1)


def test_missing_cell_fails(tmp_path):
    print("the bench without mos_mirror_n8s must fail")
    with pytest.raises(spice.SpiceError):
        run_bench([schematic("mos_mirror_n1s")], tmp_path)

"""Shared test set-up"""

import os
import subprocess
import sys

import pytest

TESTS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(TESTS)
KLAYOUT_PATH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")

sys.path.insert(0, TESTS)


@pytest.fixture(scope="module")
def built_layout(request):
    """The layout of the built cell that the test module names in GDS, kept for the module."""
    from gds_reader import single_top

    path = request.module.GDS
    assert os.path.isfile(path), f"{path} is missing; run make layouts first"
    return single_top(path)[0]


@pytest.fixture
def built(built_layout):
    return built_layout.top_cell()


@pytest.fixture(scope="session")
def verdicts(tmp_path_factory):
    """ACCEPT or REJECT, with its message, of every case in tests/cases/limits.py."""
    print("generating primitives at their bounds under klayout")
    # the kit's PCell library writes a fixed file name in TMPDIR
    scratch = str(tmp_path_factory.mktemp("klayout"))
    environment = dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH, TMPDIR=scratch)
    result = subprocess.run(["klayout", "-zz", "-r", "tests/cases/limits.py"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        verdict, rest = line.split(" ", 1)
        name, message = rest.split(": ", 1)
        found[name] = (verdict, message)
    assert found, "the case script printed no verdict"
    return found

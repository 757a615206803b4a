"""cap_cmim bank order and bounds."""


import pytest

from pencillayout.primitives import cap_bank


def places(rows, kind):
    return [(column, row) for row, kinds in enumerate(rows)
            for column, found in enumerate(kinds) if found == kind]


def centroid(rows, kind):
    found = places(rows, kind)
    return (sum(place[0] for place in found) / len(found),
            sum(place[1] for place in found) / len(found))


def turned(rows):
    """The rows turned by 180 degrees."""
    return ["".join(reversed(kinds)) for kinds in reversed(rows)]


def swapped(rows):
    return [kinds.translate(str.maketrans("AB", "BA")) for kinds in rows]


def test_orders():
    print("unit orders of the three banks")
    assert cap_bank.arrangement(2) == ["DDD", "DAD", "DBD", "DDD"]
    assert cap_bank.arrangement(4) == ["DDDD", "DABD", "DBAD", "DDDD"]
    assert cap_bank.arrangement(8) == ["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"]


@pytest.mark.parametrize("units", [2, 4, 8, 12, 16])
def test_half_each(units):
    rows = cap_bank.arrangement(units)
    counts = [len(places(rows, kind)) for kind in "ABD"]
    print(f"{units} units: A, B and dummies {counts}")
    assert counts == [units // 2, units // 2, units + 8]


@pytest.mark.parametrize("units", [4, 8, 12, 16])
def test_common_centroid(units):
    rows = cap_bank.arrangement(units)
    print(f"{units} units: A at {centroid(rows, 'A')}, B at {centroid(rows, 'B')}")
    assert centroid(rows, "A") == centroid(rows, "B")


@pytest.mark.parametrize("units", [2, 8, 16])
def test_turn_exchanges_capacitors(units):
    # the wiring is drawn alike under a half turn, so these banks match exactly
    rows = cap_bank.arrangement(units)
    print(f"{units} units turned: {turned(rows)}")
    assert turned(rows) == swapped(rows)


@pytest.mark.parametrize("name", ["units_2", "units_16", "size_8000", "size_30000"])
def test_bound_is_accepted(verdicts, name):
    print("at the bound", name, verdicts["cap_" + name])
    verdict, message = verdicts["cap_" + name]
    assert verdict == "ACCEPT"
    assert message.endswith("ports BOT SUB TA TB")


@pytest.mark.parametrize("name, parameter", [
    ("units_1", "units must be 2 to 16"), ("units_17", "units must be 2 to 16"),
    ("units_6", "units must be 2 or a multiple of 4"),
    ("size_7995", "unit_size must be 8000 to 30000"), ("size_30005", "unit_size must be 8000 to 30000"),
    ("size_8005", "unit_size must be a multiple of 10")])
def test_past_the_bound_is_rejected(verdicts, name, parameter):
    print("past the bound", name, verdicts["cap_" + name])
    verdict, message = verdicts["cap_" + name]
    assert verdict == "REJECT"
    assert parameter in message


@pytest.mark.parametrize("units, message", [(0, "units must be 2 to 16"), (20, "units must be 2 to 16"),
                                            (10, "units must be 2 or a multiple of 4")])
def test_order_rejects(units, message):
    print(f"order of {units} units")
    with pytest.raises(ValueError, match=message):
        cap_bank.arrangement(units)

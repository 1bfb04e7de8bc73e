import json
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PLAN = json.loads((ROOT / "spice" / "capacitors.json").read_text())


def unit_counts(netlist):
    """Unit cap_cmim instances of one integrator, counted per terminal pair, with their sizes."""
    counts, sizes = Counter(), set()
    for line in (ROOT / "spice" / netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[3] == "cap_cmim":
            counts[fields[1], fields[2]] += 1
            sizes.add((fields[4], fields[5]))
    return counts, sizes


def side(plan):
    return f"w={plan['unit']['side_um']}u", f"l={plan['unit']['side_um']}u"


@pytest.mark.parametrize("half", ["p", "n"])
def test_int1_uses_the_scaling_counts(half):
    plan = PLAN["int1"]
    counts, sizes = unit_counts("int1.spice")
    assert sizes == {side(plan)}
    assert counts[f"top{half}", f"bota{half}"] == plan["group_a"]
    assert counts[f"top{half}", f"botb{half}"] == plan["cs"] - plan["group_a"]
    assert counts[f"sum{half}", f"out{half}"] == plan["ci"]
    assert 4 * plan["group_a"] == plan["cs"]


@pytest.mark.parametrize("half", ["p", "n"])
def test_int2_uses_the_scaling_counts(half):
    plan = PLAN["int2"]
    counts, sizes = unit_counts("int2.spice")
    assert sizes == {side(plan)}
    assert counts[f"top{half}", f"botx{half}"] == plan["cx"]
    assert counts[f"top{half}", f"botr{half}"] == plan["cr"]
    assert counts[f"sum{half}", f"out{half}"] == plan["ci"]


def test_no_other_capacitor_arrays():
    for netlist, expected in (("int1.spice", 6), ("int2.spice", 6)):
        counts, _ = unit_counts(netlist)
        assert len(counts) == expected

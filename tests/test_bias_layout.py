# -----------------------------------------------------------------------------
# test_bias_layout.py : divider units read by layout/bias.py
# -----------------------------------------------------------------------------

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "layout"))

import bias  # noqa: E402

CASES = os.path.join(HERE, "cases")


def leg_ohm(units):
    return sum(bias.resistance(unit["w"], unit["l"]) for unit in units)


# -----------------------------------------------------------------------------
# Schematic against the two-resistor divider
# -----------------------------------------------------------------------------

def test_units_keep_ratio_and_total():
    path = os.path.join(CASES, "bias_pair.spice")
    pair = bias.read_units(path)
    top = bias.chain(pair, "VDD", "VX", path)
    upper = leg_ohm(top)
    lower = leg_ohm(bias.chain([unit for unit in pair if unit not in top], "VX", "VSS", path))
    drawn = bias.figures(bias.read_divider())
    assert drawn["ratio"] == pytest.approx(lower / (upper + lower), rel=0.005)
    assert drawn["total_ohm"] == pytest.approx(upper + lower, rel=0.005)


def test_units_are_equal_and_even():
    divider = bias.read_divider()
    assert len(divider["upper"]) % 2 == 0 and len(divider["lower"]) % 2 == 0
    assert {(unit["w"], unit["l"]) for unit in divider["upper"] + divider["lower"]} == {(divider["w"], divider["l"])}


# -----------------------------------------------------------------------------
# Refused schematics
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case, words", [
    ("bias_unequal.spice", "not equal"),
    ("bias_open.spice", "net U1 meets 0 units"),
    ("bias_pair.spice", "not equal"),
    ("bias_odd.spice", "must be even"),
])
def test_refused(case, words):
    with pytest.raises(ValueError, match=words):
        bias.read_divider(os.path.join(CASES, case))

# Block current tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import currents  # noqa: E402

PERIOD = 4e-6
EDGE = 1e-4 * PERIOD

TOP = """* Test top level
.subckt gazdel vdd vss a
xone a vdd vss one
xtwo a b vdd vss two
xload a vss cparasitic C=1f
.ends gazdel
"""
PORTS = {"one": ["a", "vdd", "vss"], "two": ["a", "b", "vdd", "vss"]}


def staircase(periods):
    """n uA in period n, with a 10 uA pulse over a tenth of every period, sampled densely in the pulses."""
    knots, levels = [], []
    for n in range(periods):
        start = n * PERIOD
        knots += [start, start + 0.2 * PERIOD, start + 0.2 * PERIOD + EDGE, start + 0.3 * PERIOD,
                  start + 0.3 * PERIOD + EDGE, start + PERIOD - EDGE]
        levels += [n, n, n + 10, n + 10, n, n]
    knots.append(periods * PERIOD)
    levels.append(periods - 1)
    pulses = [n * PERIOD + np.linspace(0.2, 0.3, 200) * PERIOD for n in range(periods)]
    times = np.union1d(knots, np.concatenate(pulses))
    return times, 1e-6 * np.interp(times, knots, levels)


def test_period_average_takes_the_charge_of_whole_periods():
    print("n uA in period n plus a tenth-period 10 uA pulse: 12.5 uA over periods 8 to 15, 4.5 uA over 0 to 7")
    times, values = staircase(16)
    assert currents.period_average(times, values, 8 * PERIOD, PERIOD, 8) == pytest.approx(12.5e-6, rel=1e-3)
    assert currents.period_average(times, values, 0, PERIOD, 8) == pytest.approx(4.5e-6, rel=1e-3)
    assert np.mean(values[times >= 8 * PERIOD]) > 14e-6

    print("a window past the data or of part of a period fails")
    with pytest.raises(ValueError):
        currents.period_average(times, values, 9 * PERIOD, PERIOD, 8)
    with pytest.raises(ValueError):
        currents.period_average(times, values, 0, PERIOD, 7.5)


def test_split_supplies_feeds_each_block_and_fails_on_a_missing_one():
    print("each block's vdd pin moves to its own net behind a 0 V source")
    top, sources = currents.split_supplies(TOP, PORTS, ["one", "two"])
    lines = top.splitlines()
    assert "xone a vdd_one vss one" in lines
    assert "xtwo a b vdd_two vss two" in lines
    assert "vcurrent_one vdd vdd_one 0" in lines and "vcurrent_two vdd vdd_two 0" in lines
    assert sources == {"one": "vcurrent_one", "two": "vcurrent_two"}

    print("a missing instance, a vdd pin on another net, a load left on vdd or no top level fails")
    broken = [
        TOP.replace("xtwo a b vdd vss two\n", ""),
        TOP.replace("xone a vdd vss one", "xone a vss vdd one"),
        TOP.replace("xload a vss", "xload a vdd"),
        TOP.replace(".subckt gazdel", ".subckt other"),
    ]
    for text in broken:
        with pytest.raises(ValueError):
            currents.split_supplies(text, PORTS, ["one", "two"])
    with pytest.raises(ValueError, match="three"):
        currents.split_supplies(TOP, PORTS, ["one", "three"])

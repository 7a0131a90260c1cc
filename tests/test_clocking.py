# Tests of the clock generator's edge breakpoints

import numpy as np
import pytest

from gazdel import clocking

CELL = """* a clock generator with one internal net
.subckt clkgen clk p1 p1b p1d p1db p2 p2b p2d p2db clkcmp vdd vss
XM1 n1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM2 n1 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XC1 n1 vss cap_cmim w=5u l=5u m=1
XM3 p1 n1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
"""


def test_clock_nodes_names_ports_and_inner_nets_as_the_edge_run_does():
    assert clocking.clock_nodes(CELL) == ["v(clk)", "v(p1)", "v(xclock.n1)"]


def test_clock_nodes_refuse_other_ports_or_a_missing_cell():
    with pytest.raises(ValueError, match="ports"):
        clocking.clock_nodes(CELL.replace("clkcmp vdd vss", "vdd vss clkcmp"))
    with pytest.raises(ValueError, match="no clkgen"):
        clocking.clock_nodes("* nothing here\n")


def two_pulses():
    """Edge-run table of two nets, each high for 2 us of the measured period, that switch in 1 ns, and its rise."""
    period = clocking.PERIOD
    rise = 1e-6 + (clocking.EDGE_PERIODS - 1) * period
    times = np.linspace(rise - 10e-9, rise + period, 40001)

    def pulse(up, down):
        return np.clip((times - rise - up) / 1e-9, 0, 1) - np.clip((times - rise - down) / 1e-9, 0, 1)

    first, second = pulse(10e-9, 2010e-9), pulse(500e-9, 2500e-9)
    table = "time v(a) v(b)\n" + "\n".join(f"{t:.12g} {a:.6g} {b:.6g}" for t, a, b in zip(times, first, second))
    return table, rise


def test_edge_times_mark_each_crossing_with_its_offsets_in_every_period():
    period = clocking.PERIOD
    table, rise = two_pulses()
    delays, windows, marks = clocking.edge_times(table, ["v(a)", "v(b)"], rise, 1.0, 2e-6, 2e-6 + 2 * period)
    assert np.allclose(delays, [10.5e-9, 500.5e-9, 2010.5e-9, 2500.5e-9], atol=0.05e-9)
    assert len(windows) == 4
    for start in (2e-6, 2e-6 + period):
        for delay in delays:
            for offset in clocking.EDGE_OFFSETS:
                assert np.min(np.abs(marks - (start + delay + offset))) < 1e-13
    assert np.all(np.diff(marks) > 0) and marks.max() < 2e-6 + 2 * period


def test_edge_times_take_the_dense_offsets_for_a_stalled_run():
    period = clocking.PERIOD
    table, rise = two_pulses()
    nodes = ["v(a)", "v(b)"]
    _, _, plain = clocking.edge_times(table, nodes, rise, 1.0, 2e-6, 2e-6 + period)
    delays, _, dense = clocking.edge_times(table, nodes, rise, 1.0, 2e-6, 2e-6 + period, clocking.DENSE_OFFSETS)
    assert len(dense) > len(plain)
    for delay in delays:
        for offset in clocking.DENSE_OFFSETS:
            assert np.min(np.abs(dense - (2e-6 + delay + offset))) < 1e-13

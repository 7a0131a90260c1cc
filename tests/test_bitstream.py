# Bitstream and supply figure tests

import numpy as np
import pytest

from gazdel import bitstream


def square(pattern, period, supply, points=40):
    """A clean logic waveform that holds each bit for one period."""
    times = np.linspace(0, period * len(pattern), points * len(pattern) + 1)
    index = np.minimum((times // period).astype(int), len(pattern) - 1)
    return times, supply * np.asarray(pattern)[index]


def test_read_columns_picks_named_columns():
    print("read two named columns out of three")
    text = "time v(bitout) i(vsupply)\n0 0.0 -1e-6\n1e-6 1.2 -2e-6\n2e-6 0.1 -3e-6\n"
    columns = bitstream.read_columns(text, ["time", "i(vsupply)"])
    assert list(columns["time"]) == [0, 1e-6, 2e-6]
    assert list(columns["i(vsupply)"]) == [-1e-6, -2e-6, -3e-6]


@pytest.mark.parametrize("text", [
    "time v(bitout)\n0 0\n",
    "time v(x1)\n0 0\n1e-6 1.2\n2e-6 0\n",
    "time v(bitout)\n0 0\n1e-6 abc\n2e-6 0\n",
    "time v(bitout)\n0 0\n1e-6\n2e-6 0\n",
    "time v(bitout)\n0 0\n1e-6 nan\n2e-6 0\n",
    "",
])
def test_read_columns_rejects_short_missing_or_garbled_tables(text):
    print("reject a table with too few rows, a missing column, a bad word, a short row or no data")
    with pytest.raises(ValueError):
        bitstream.read_columns(text, ["time", "v(bitout)"])


def test_sample_bits_reads_each_period_in_order():
    print("sample 1 1 0 1 0 0 in the middle of each period")
    pattern = [1, 1, 0, 1, 0, 0]
    times, volts = square(pattern, 4e-6, 1.2)
    instants = 4e-6 * (np.arange(len(pattern)) + 0.5)
    assert list(bitstream.sample_bits(times, volts, instants, 1.2)) == pattern


def test_sample_bits_follows_an_edge_to_the_right_period():
    print("a rising edge between two instants gives 0 then 1, and 1 then 0 for a falling one")
    times = np.array([0.0, 1e-6, 1.001e-6, 2e-6])
    assert list(bitstream.sample_bits(times, [0, 0, 1.2, 1.2], [0.5e-6, 1.5e-6], 1.2)) == [0, 1]
    assert list(bitstream.sample_bits(times, [1.2, 1.2, 0, 0], [0.5e-6, 1.5e-6], 1.2)) == [1, 0]


def test_sample_bits_rejects_a_level_between_rails():
    print("a bit at half the supply is an error")
    times = np.array([0.0, 1e-6, 2e-6])
    with pytest.raises(ValueError):
        bitstream.sample_bits(times, [0.0, 0.6, 0.6], [1.5e-6], 1.2)


def test_sample_bits_rejects_instants_outside_the_data():
    print("an instant after the last sample is an error")
    times, volts = square([1, 0], 4e-6, 1.2)
    with pytest.raises(ValueError):
        bitstream.sample_bits(times, volts, [9e-6], 1.2)
    with pytest.raises(ValueError):
        bitstream.sample_bits(times, volts, [], 1.2)


def test_ones_density_counts_ones():
    print("five ones in eight bits give 0.625")
    assert bitstream.ones_density([1, 0, 1, 1, 0, 1, 0, 1]) == pytest.approx(0.625)
    assert bitstream.ones_density([0, 0, 0, 1]) == pytest.approx(0.25)


@pytest.mark.parametrize("bits", [[], [0, 1, 2], [0.5, 1]])
def test_ones_density_rejects_empty_or_non_binary_input(bits):
    print("reject no bits or a value other than 0 and 1")
    with pytest.raises(ValueError):
        bitstream.ones_density(bits)


def test_average_power_of_a_current_step():
    print("1 uA then 3 uA at 1.2 V average to 2.4 uW, and the later half alone to 3.6 uW")
    times = np.array([0.0, 1e-6, 1.000001e-6, 2e-6])
    current = np.array([1e-6, 1e-6, 3e-6, 3e-6])
    assert bitstream.average_power(times, current, 1.2, 0.0, 2e-6) == pytest.approx(2.4e-6, rel=1e-4)
    assert bitstream.average_power(times, current, 1.2, 1.5e-6, 2e-6) == pytest.approx(3.6e-6, rel=1e-9)
    assert bitstream.average_power(times, current, 1.2, 0.0, 0.5e-6) == pytest.approx(1.2e-6, rel=1e-9)


def test_average_power_of_a_ramp_between_samples():
    print("a current ramp from 0 to 4 uA averages to 2 uA, with window ends between samples")
    times = np.linspace(0, 1e-3, 11)
    current = 4e-6 * times / 1e-3
    assert bitstream.average_power(times, current, 1.0, 0.05e-3, 0.95e-3) == pytest.approx(2e-6, rel=1e-9)


def test_average_power_rejects_a_window_outside_the_data():
    print("a window past the end or of zero length is an error")
    times = np.linspace(0, 1e-3, 11)
    with pytest.raises(ValueError):
        bitstream.average_power(times, np.ones(11), 1.2, 0.5e-3, 2e-3)
    with pytest.raises(ValueError):
        bitstream.average_power(times, np.ones(11), 1.2, 0.5e-3, 0.5e-3)


def test_value_range_finds_both_extremes_in_either_order():
    print("minimum 0.27 V and maximum 0.83 V, first low then high, then the other way round")
    times = np.linspace(0, 10e-6, 11)
    rising = np.array([0.5, 0.27, 0.4, 0.5, 0.6, 0.7, 0.83, 0.6, 0.5, 0.5, 0.5])
    assert bitstream.value_range(times, rising, 0, 10e-6) == pytest.approx((0.27, 0.83))
    assert bitstream.value_range(times, rising[::-1], 0, 10e-6) == pytest.approx((0.27, 0.83))


def test_value_range_ignores_values_outside_the_window():
    print("an excursion before the window does not count")
    times = np.linspace(0, 10e-6, 11)
    values = np.array([0.0, 1.2, 0.5, 0.5, 0.6, 0.4, 0.5, 0.5, 0.5, 0.5, 0.5])
    assert bitstream.value_range(times, values, 3e-6, 10e-6) == pytest.approx((0.4, 0.6))


def test_value_range_rejects_times_that_do_not_rise():
    print("times that step back are an error")
    with pytest.raises(ValueError):
        bitstream.value_range(np.array([0.0, 2e-6, 1e-6, 3e-6]), np.zeros(4), 0, 3e-6)


def test_sampled_range_reads_only_the_instants():
    print("sample a triangle at two instants, away from its peak")
    times = [0.0, 1.0, 2.0]
    values = [0.2, 0.9, 0.4]
    assert bitstream.sampled_range(times, values, [0.5, 1.5]) == pytest.approx((0.55, 0.65))
    assert bitstream.sampled_range(times, values, [1.5, 0.5]) == pytest.approx((0.55, 0.65))


def test_sampled_range_rejects_missing_or_outside_instants():
    print("reject no instants, an instant past the data and falling times")
    with pytest.raises(ValueError):
        bitstream.sampled_range([0.0, 1.0], [0.1, 0.2], [])
    with pytest.raises(ValueError):
        bitstream.sampled_range([0.0, 1.0], [0.1, 0.2], [1.5])
    with pytest.raises(ValueError):
        bitstream.sampled_range([0.0, 2.0, 1.0], [0.1, 0.2, 0.3], [0.5])


def test_drop_repeated_times_keeps_the_later_row():
    columns = {"time": np.array([0.0, 1.0, 1.0, 2.0]), "v": np.array([5.0, 6.0, 7.0, 8.0])}
    kept = bitstream.drop_repeated_times(columns)
    assert list(kept["time"]) == [0.0, 1.0, 2.0]
    assert list(kept["v"]) == [5.0, 7.0, 8.0]


def test_drop_repeated_times_rejects_falling_time():
    with pytest.raises(ValueError):
        bitstream.drop_repeated_times({"time": np.array([0.0, 2.0, 1.0]), "v": np.zeros(3)})

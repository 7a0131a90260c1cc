# Bitstream and supply figures

import numpy as np


def read_columns(text, names):
    """Columns of an ngspice wrdata table written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in text.strip().splitlines()]
    if len(lines) < 3:
        raise ValueError("the table holds fewer than two rows of data")

    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise ValueError(f"the table has no column {', '.join(missing)}")

    try:
        rows = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError as error:
        raise ValueError(f"the table holds a word that is not a number: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise ValueError("the table's rows and header differ in length")
    if not np.all(np.isfinite(rows)):
        raise ValueError("the table holds a value that is not finite")
    return {name: rows[:, header.index(name.lower())] for name in names}


def _window(times, start, stop):
    if not stop > start:
        raise ValueError(f"the window {start} to {stop} is empty")
    if start < times[0] or stop > times[-1]:
        raise ValueError(f"the window {start} to {stop} is outside the data ({times[0]} to {times[-1]})")
    if np.any(np.diff(times) <= 0):
        raise ValueError("the times do not rise")


def sample_bits(times, volts, instants, supply):
    """The logic levels at each instant; a level between 20% and 80% of the supply is an error."""
    times, volts, instants = map(np.asarray, (times, volts, instants))
    if len(instants) == 0:
        raise ValueError("no sampling instants")
    if instants.min() < times[0] or instants.max() > times[-1]:
        raise ValueError("a sampling instant is outside the data")
    if np.any(np.diff(times) <= 0):
        raise ValueError("the times do not rise")
    levels = np.interp(instants, times, volts)
    unsure = np.flatnonzero((levels > 0.2 * supply) & (levels < 0.8 * supply))
    if unsure.size:
        first = unsure[0]
        raise ValueError(f"the bit at {instants[first]:.4g} s is {levels[first]:.3f} V, not a logic level")
    return (levels >= 0.5 * supply).astype(int)


def ones_density(bits):
    """Share of ones in a 0/1 sequence."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise ValueError("no bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("the bits hold a value other than 0 and 1")
    return float(bits.mean())


def average_power(times, current, supply, start, stop):
    """Mean power that a source of fixed voltage delivers from start to stop, from its current."""
    times, current = np.asarray(times), np.asarray(current)
    _window(times, start, stop)
    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    values = np.interp(grid, times, current)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return supply * charge / (stop - start)


def value_range(times, values, start, stop):
    """Lowest and highest value from start to stop."""
    times, values = np.asarray(times), np.asarray(values)
    _window(times, start, stop)
    inside = (times >= start) & (times <= stop)
    edges = np.interp([start, stop], times, values)
    chosen = np.concatenate((values[inside], edges))
    return float(chosen.min()), float(chosen.max())


def sampled_range(times, values, instants):
    """Lowest and highest value at the given instants, interpolated between samples."""
    times, values, instants = map(np.asarray, (times, values, instants))
    if instants.size == 0:
        raise ValueError("no sampling instants")
    if instants.min() < times[0] or instants.max() > times[-1]:
        raise ValueError("a sampling instant is outside the data")
    if np.any(np.diff(times) <= 0):
        raise ValueError("the times do not rise")
    levels = np.interp(instants, times, values)
    return float(levels.min()), float(levels.max())


def drop_repeated_times(columns):
    """The columns without rows whose time equals the next row's, as ngspice writes at some breakpoints."""
    times = np.asarray(columns["time"])
    steps = np.diff(times)
    if np.any(steps < 0):
        raise ValueError("the times fall somewhere")
    keep = np.concatenate((steps > 0, [True]))
    return {name: np.asarray(values)[keep] for name, values in columns.items()}

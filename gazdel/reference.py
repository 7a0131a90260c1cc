# Reference core runs for the model

import math
import re
from pathlib import Path

import numpy as np

from gazdel import bitstream, clocking, model
from gazdel.clocking import PERIOD, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "reference"
INPUTS = (0.05, 0.5, 0.75)

# Moves run: clock, reset and bit timing as in the refgen bench
CLOCK_START = 0.5e-6
RESET_PERIODS = 2
BIT_DELAY = 60e-9
BIT_EDGE = 5e-9
# Count from loop period 3 (the fourth after reset, counting from 0), once x1 is inside its range and vcm is past the
# pair of ones that every input starts with, and count at least six periods
FIRST_COUNTED = 3
MINIMUM_COUNTED = 6
MOVES_COLUMNS = ["time", "v(vref)", "v(vcm)", "v(p1)", "v(p2)", "v(d1)", "v(d0)"]

# Threshold run: a staircase of x2 from below vcm to above and back, one decision a step
DECISION_PERIOD = 0.5e-6
DECISION_START = 20e-9
# With a 125 ns step ngspice stopped on a time step too small at a clock edge in 1 or 2 of 9 runs at ss_cold,
# each with the bandgap tap moved by under 2 uV. With 20 ns none of 18 such runs stopped.
DECISION_STEP = 20e-9
# With the reference buffer's larger mirror and tail the Sparse solver stopped on a time step too small at ss_hot,
# 20.5 us into the run; KLU ran it through, as it does the first integrator's offset run.
THRESHOLD_OPTIONS = ".option klu"
STEP_DELAY = 10e-9
STEP_EDGE = 2e-9
INPUT_LEAD = 5e-9
# Steps of x2 above the run's own vcm; the threshold lay 0.6 to 1.3 mV above vcm at the four corners, and one
# outside the staircase fails the run
STAIRCASE_LOW = -0.5e-3
STAIRCASE_HIGH = 2.5e-3
STAIRCASE_STEP = 0.1e-3
THRESHOLD_COLUMNS = ["time", "v(clk)", "v(q)", "v(qb)", "v(x2)", "v(vcm)"]

# Limits of a believable figure
VREF_RANGE = (0.7, 0.9)
VCM_RANGE = (0.5, 0.6)
RESIDUE_LIMIT = 0.01
THRESHOLD_LIMIT = 0.02


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ValueError(f"{what} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite: {value!r}")
    return float(value)


def loop_periods(bits, first=FIRST_COUNTED, minimum=MINIMUM_COUNTED):
    """Loop periods to simulate, so that the periods from first on hold both bits, both bits before, and minimum."""
    bits = [int(bit) for bit in bits]
    for end in range(first + minimum, len(bits) + 1):
        own = set(bits[first:end])
        before = set(bits[first - 1:end - 1])
        if own == {0, 1} and before == {0, 1}:
            return end
    raise ValueError(f"the {len(bits)} bits do not hold both bits in and before {minimum} periods from period {first}")


def bit_source(bits, clock_start=CLOCK_START, period=PERIOD, delay=BIT_DELAY, edge=BIT_EDGE):
    """A PWL source, vbit on node bit, that is low through reset and then steps to bits[n] in loop period n."""
    levels = [0] * RESET_PERIODS + [int(bit) for bit in bits]
    if any(level not in (0, 1) for level in levels):
        raise ValueError("the bits hold a value other than 0 and 1")
    points = ["0 0"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            moment = clock_start + index * period + delay
            was, now = ("0", "{vdd}") if levels[index] else ("{vdd}", "0")
            points.append(f"{moment:.9g} {was} {moment + edge:.9g} {now}")
    return "vbit bit 0 pwl(" + "\n+ ".join(points) + ")\n"


def _replace(body, pattern, line, what):
    body, count = re.subn(pattern, lambda _: line, body, flags=re.M)
    if count != 1:
        raise RuntimeError(f"the deck has no single {what} line to set")
    return body


def deck_text(template, header, netlist, reltol, markers, settings, options=""):
    """A deck from its template: header, tolerance, options and netlist first, then the body with its lines set."""
    title, body = template.split("\n", 1)
    body = body.replace(".include ../spice/", f".include {ROOT}/spice/")
    for pattern, line, what in settings:
        body = _replace(body, pattern, line, what)
    body = _replace(body, r"^\.end\s*$", markers, ".end")
    tolerance = f".option reltol={reltol:g}" if reltol else "* reltol as configured"
    return f"{title}\n.include {header}\n{tolerance}\n{options}\n.include {netlist}\n{body}\n.end\n"


def falling_crossings(times, values, level):
    """Times at which values fall through level, by linear interpolation."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    above = values > level
    index = np.flatnonzero(above[:-1] & ~above[1:])
    return times[index] + (level - values[index]) * (times[index + 1] - times[index]) / (values[index + 1] - values[index])


def rising_crossings(times, values, level):
    """Times at which values rise through level, by linear interpolation."""
    return falling_crossings(times, -np.asarray(values, float), -level)


def _one_inside(moments, start, stop, what):
    inside = [moment for moment in moments if start <= moment <= stop]
    if len(inside) != 1:
        raise ValueError(f"{len(inside)} {what} between {start * 1e6:.3f} and {stop * 1e6:.3f} us, not one")
    return inside[0]


def dac_bit(d1, d0, supply, where):
    """1 where d1 is high and d0 low, 0 for the reverse; anything else is an error."""
    high, low = 0.9 * supply, 0.1 * supply
    if d1 > high and -0.1 * supply < d0 < low:
        return 1
    if d0 > high and -0.1 * supply < d1 < low:
        return 0
    raise ValueError(f"d1 at {d1:.3f} V and d0 at {d0:.3f} V hold no DAC level {where}")


def phase_samples(columns, supply, bits, clock_start=CLOCK_START, period=PERIOD):
    """vref and vcm at the end of each phase of every loop period, with the DAC levels read around it.

    A phase ends as its line falls through 90% of the supply, where its top-plate switches open.
    """
    times = columns["time"]
    if np.any(np.diff(times) <= 0):
        raise ValueError("the times do not rise")
    high = 0.9 * supply
    p1_falls = falling_crossings(times, columns["v(p1)"], high)
    p2_falls = falling_crossings(times, columns["v(p2)"], high)

    def at(name, moment):
        return float(np.interp(moment, times, columns[name]))

    samples = {key: [] for key in ("vref_phase2", "vref_phase1", "vcm_phase1", "vcm_phase2")}
    for loop, bit in enumerate(bits):
        start = clock_start + (RESET_PERIODS + loop) * period
        p1_end = _one_inside(p1_falls, start + 0.3 * period, start + 0.7 * period, f"falls of p1 in loop period {loop}")
        p2_end = _one_inside(p2_falls, start + period, start + 1.2 * period, f"falls of p2 in loop period {loop}")
        if p2_end > times[-1]:
            raise ValueError(f"the run ends before phase 2 of loop period {loop}")

        # Check the DAC level of the phase 2 before and of this one against the bits
        before = dac_bit(at("v(d1)", start - 0.25 * period), at("v(d0)", start - 0.25 * period), supply,
                         f"before loop period {loop}")
        own = dac_bit(at("v(d1)", p2_end - 0.25 * period), at("v(d0)", p2_end - 0.25 * period), supply,
                      f"in loop period {loop}")
        expected_before = int(bits[loop - 1]) if loop else 0
        if (before, own) != (expected_before, int(bit)):
            raise ValueError(f"the DAC lines around loop period {loop} give bits {before} {own}, not "
                             f"{expected_before} {int(bit)}")

        samples["vref_phase2"].append(at("v(vref)", p2_end))
        samples["vref_phase1"].append(at("v(vref)", p1_end))
        samples["vcm_phase1"].append(at("v(vcm)", p1_end))
        samples["vcm_phase2"].append(at("v(vcm)", p2_end))
    return {key: np.array(values) for key, values in samples.items()}


def _largest(values):
    """The value of largest magnitude, sign kept."""
    return float(values[np.argmax(np.abs(values))])


def sort_moves(bits, samples, first=FIRST_COUNTED):
    """Means over the loop periods from first on: vref and vcm at the end of phase 2 by each period's own bit,
    vcm at the end of phase 1 and its residue by the bit before.

    The residue of a period is vcm at the end of its phase 1 minus vcm at the end of its phase 2.
    """
    bits = np.asarray([int(bit) for bit in bits])
    lengths = {len(values) for values in samples.values()}
    if lengths != {len(bits)}:
        raise ValueError(f"the samples hold {sorted(lengths)} periods against {len(bits)} bits")
    if not 1 <= first < len(bits):
        raise ValueError(f"no periods are counted from period {first} of {len(bits)}")
    own, before = bits[first:], bits[first - 1:-1]
    vref = samples["vref_phase2"][first:]
    residue = samples["vcm_phase1"][first:] - samples["vcm_phase2"][first:]
    vcm = samples["vcm_phase2"][first:]
    vcm_phase1 = samples["vcm_phase1"][first:]
    figures, worst, counts = {}, {}, {}
    for level, name in ((0, "zero"), (1, "one")):
        levels, residues = vref[own == level], residue[before == level]
        if not len(levels) or not len(residues):
            raise ValueError(f"no counted period has the bit {level} in it or before it")
        figures[f"vref_{name}_v"] = float(levels.mean())
        worst[f"vref_{name}_spread_v"] = float(levels.max() - levels.min())
        counts[f"vref_{name}"] = int(len(levels))
        figures[f"vcm_residue_{name}_v"] = float(residues.mean())
        worst[f"vcm_residue_{name}_v"] = _largest(residues)
        counts[f"vcm_residue_{name}"] = int(len(residues))
        figures[f"vcm_{name}_v"] = float(vcm[own == level].mean())
        figures[f"vcm_phase1_{name}_v"] = float(vcm_phase1[before == level].mean())
    figures["vref_phase1_v"] = float(samples["vref_phase1"][first:].mean())
    figures["vcm_v"] = float(vcm.mean())
    return figures, {"worst": worst, "counts": counts}


def check_moves(figures):
    """Refuse a level or residue that no working core gives."""
    for name in ("vref_zero_v", "vref_one_v", "vref_phase1_v"):
        if not VREF_RANGE[0] < figures[name] < VREF_RANGE[1]:
            raise ValueError(f"{name} of {figures[name]:.6f} V is outside {VREF_RANGE} V")
    for name in ("vcm_v", "vcm_zero_v", "vcm_one_v", "vcm_phase1_zero_v", "vcm_phase1_one_v"):
        if not VCM_RANGE[0] < figures[name] < VCM_RANGE[1]:
            raise ValueError(f"{name} of {figures[name]:.6f} V is outside {VCM_RANGE} V")
    for name in ("vcm_residue_zero_v", "vcm_residue_one_v"):
        if abs(figures[name]) > RESIDUE_LIMIT:
            raise ValueError(f"{name} of {figures[name] * 1e3:.3f} mV is over {RESIDUE_LIMIT * 1e3:.0f} mV")


def moves_figures(text, supply, bits):
    """Parameter keys and the figures printed beside them, from the moves run's table."""
    columns = bitstream.drop_repeated_times(bitstream.read_columns(text, MOVES_COLUMNS))
    samples = phase_samples(columns, supply, bits)
    figures, detail = sort_moves(bits, samples)
    check_moves(figures)
    return figures, {**detail, "samples": samples}


def moves_stop(loops):
    return CLOCK_START + (RESET_PERIODS + loops + 0.1) * PERIOD


def moves_markers(header, netlist, folder, supply, stop):
    """Step breakpoints at the clock generator's own edges up to stop, and their CPU seconds."""
    return clocking.clock_markers(header, netlist, folder, supply, CLOCK_START, stop, "reference")


def reference_moves(header, netlist, folder, supply, vin, reltol=1e-3, markers=None):
    """vref's levels and vcm's residues at one input, with its ideal bits from reset.

    markers is a breakpoint source from moves_markers that reaches past this input's run; without it one is made.
    """
    vin = _finite(vin, "vin")
    supply = _finite(supply, "supply")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # Take this input's ideal bits from reset and the run that holds both bits
    bits = [int(bit) for bit in model.ideal_bits(vin, 64)]
    loops = loop_periods(bits)
    bits = bits[:loops]
    stop = moves_stop(loops)
    cpu = 0.0
    if markers is None:
        markers, cpu = moves_markers(header, netlist, folder, supply, stop)

    settings = [
        (r"^\.param period=.*$", f".param period={PERIOD:.9g} clockstart={CLOCK_START:.6g} bitdelay={BIT_DELAY:.6g} "
         f"resetend={{clockstart+{RESET_PERIODS + 0.25}*period}} input={vin:.6g}", "timing"),
        (r"^vbit .*$", bit_source(bits).rstrip("\n"), "bit source"),
        (r"^tran .*$", f"tran 20n {stop:.9g}", "tran"),
    ]
    # Run at reltol 1e-3 and, where the run stalls, once more at the configuration's reltol
    template = (DECKS / "moves.sp").read_text()
    deck = folder / "moves.sp"
    deck.write_text(deck_text(template, header, netlist, reltol, markers, settings))
    print(f"reference: vin {vin} V, {loops} loop periods after reset, bits {''.join(map(str, bits))}, "
          f"reltol {reltol or 'as configured'}", flush=True)
    try:
        _, run_cpu = run_ngspice(deck, folder)
    except clocking.Stalled as stall:
        if not reltol:
            raise
        print(f"reference: {stall}; running again at the configuration's reltol", flush=True)
        cpu += stall.cpu
        deck.write_text(deck_text(template, header, netlist, None, markers, settings))
        _, run_cpu = run_ngspice(deck, folder)
        reltol = None
    cpu += run_cpu

    # Sort each period's levels
    table = folder / "moves.txt"
    if not table.exists():
        raise RuntimeError(f"the run wrote no {table}")
    figures, detail = moves_figures(table.read_text(), supply, bits)
    return {"vin_v": vin, **figures, **detail, "bits": bits, "reltol": reltol, "cpu_s": cpu}


def reference_block(header, netlist, folder, supply, inputs=INPUTS, reltol=1e-3):
    """The parameter file's reference section from one moves run per input, sharing one set of breakpoints."""
    inputs = sorted(_finite(vin, "vin") for vin in inputs)
    if not 1 <= len(inputs) <= 3:
        raise ValueError(f"give one to three inputs, not {len(inputs)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    longest = max(loop_periods(model.ideal_bits(vin, 64)) for vin in inputs)
    markers, cpu = moves_markers(header, netlist, folder, supply, moves_stop(longest))
    runs = []
    for vin in inputs:
        run = reference_moves(header, netlist, folder / f"vin_{vin * 1e3:.0f}mv", supply, vin, reltol, markers)
        cpu += run["cpu_s"]
        runs.append(run)
    keys = ["vin_v", "vref_zero_v", "vref_one_v", "vref_phase1_v", "vcm_zero_v", "vcm_one_v", "vcm_phase1_zero_v",
            "vcm_phase1_one_v"]
    section = {key: [run[key] for run in runs] for key in keys}
    return {"reference": section, "runs": runs, "cpu_s": cpu}


def staircase(low=STAIRCASE_LOW, high=STAIRCASE_HIGH, step=STAIRCASE_STEP):
    """x2 levels from low up to high in equal steps, then back down to low."""
    count = round((high - low) / step)
    if count < 2 or abs(low + count * step - high) > 1e-3 * step:
        raise ValueError(f"{low} to {high} V is no whole number of {step} V steps")
    up = [low + index * step for index in range(count + 1)]
    return up + up[::-1]


def staircase_source(levels, period=DECISION_PERIOD, start=DECISION_START):
    """A PWL source, vx2 from node level (vcm's filtered level) to x2_source, holding levels[k] above it for the
    decision at start + k period.

    Each level is set STEP_DELAY after the clock falls before its decision, as the comparator starts its reset.
    """
    points = [f"0 {levels[0]:.7f}"]
    for index in range(1, len(levels)):
        moment = start + index * period - period / 2 + STEP_DELAY
        points.append(f"{moment:.9g} {levels[index - 1]:.7f} {moment + STEP_EDGE:.9g} {levels[index]:.7f}")
    return "vx2 x2_source level pwl(" + "\n+ ".join(points) + ")\n"


def decisions(columns, supply, count, period=DECISION_PERIOD, start=DECISION_START):
    """x2 minus vcm just before each clock edge, and the decision that the edge latched, for count edges.

    The input is read INPUT_LEAD before clk passes 10% of the supply, because the edge kicks x2 by about 50 uV
    through the input pair before it gets there. q and qb are read a tenth of a period after the edge and again
    just before the reset, and both reads must agree.
    """
    times = columns["time"]
    if np.any(np.diff(times) <= 0):
        raise ValueError("the times do not rise")
    starts = rising_crossings(times, columns["v(clk)"], 0.1 * supply)
    offsets, decided = [], []
    for index in range(count):
        nominal = start + index * period
        edge = _one_inside(starts, nominal - 0.1 * period, nominal + 0.1 * period, f"clock edges near decision {index}")
        reads = []
        for moment in (edge + 0.1 * period, edge + 0.45 * period):
            if moment > times[-1]:
                raise ValueError(f"the run ends before decision {index} is read")
            q = float(np.interp(moment, times, columns["v(q)"]))
            qb = float(np.interp(moment, times, columns["v(qb)"]))
            reads.append((q > 0.9 * supply and qb < 0.1 * supply, q < 0.1 * supply and qb > 0.9 * supply))
        if not any(reads[0]) or reads[0] != reads[1]:
            raise ValueError(f"decision {index} does not hold one logic level through its evaluation")
        x2 = float(np.interp(edge - INPUT_LEAD, times, columns["v(x2)"]))
        vcm = float(np.interp(edge - INPUT_LEAD, times, columns["v(vcm)"]))
        offsets.append(x2 - vcm)
        decided.append(reads[0][0])
    return np.array(offsets), np.array(decided)


def _crossing(offsets, decided, first, direction):
    """Midpoint between the last decision before the staircase's one change of decision and the first after it."""
    changes = np.flatnonzero(decided[1:] != decided[:-1])
    if decided[0] != first or len(changes) != 1:
        raise ValueError(f"the {direction} staircase does not go from {int(first)} to {int(not first)} in one change")
    index = changes[0]
    return (offsets[index] + offsets[index + 1]) / 2, abs(offsets[index + 1] - offsets[index])


def staircase_threshold(offsets, decided):
    """Thresholds after a 0 (rising) and after a 1 (falling) from a staircase up and then down."""
    offsets = np.asarray(offsets, float)
    decided = np.asarray(decided, bool)
    if len(offsets) != len(decided) or len(offsets) < 4 or len(offsets) % 2:
        raise ValueError("the staircase needs an even number of decisions, four or more, one per level")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("an offset is not finite")
    half = len(offsets) // 2
    rising, rising_step = _crossing(offsets[:half], decided[:half], False, "rising")
    falling, falling_step = _crossing(offsets[half:], decided[half:], True, "falling")
    return {"threshold_v": (rising + falling) / 2, "rising_v": rising, "falling_v": falling,
            "hysteresis_v": rising - falling, "resolution_v": max(rising_step, falling_step)}


def threshold_figures(text, supply, count):
    """Thresholds from the staircase run's table, refused where absurd or coarser than the staircase's step."""
    columns = bitstream.drop_repeated_times(bitstream.read_columns(text, THRESHOLD_COLUMNS))
    offsets, decided = decisions(columns, supply, count, DECISION_PERIOD, DECISION_START)
    found = staircase_threshold(offsets, decided)
    if abs(found["threshold_v"]) > THRESHOLD_LIMIT:
        raise ValueError(f"a threshold of {found['threshold_v'] * 1e3:.2f} mV is over {THRESHOLD_LIMIT * 1e3:.0f} mV")
    if found["resolution_v"] > 1.5 * STAIRCASE_STEP:
        raise ValueError(f"the staircase crossed its threshold in a step of {found['resolution_v'] * 1e3:.3f} mV")
    return found


def comparator_threshold(header, netlist, folder, supply, reltol=None):
    """The low-kickback comparator's threshold on x2 against vcm, from one staircase run."""
    supply = _finite(supply, "supply")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    levels = staircase(STAIRCASE_LOW, STAIRCASE_HIGH, STAIRCASE_STEP)
    stop = DECISION_START + (len(levels) - 0.5) * DECISION_PERIOD
    settings = [
        (r"^\.param period=.*$", f".param period={DECISION_PERIOD:.6g} clockstart={DECISION_START:.6g}", "timing"),
        (r"^vx2 .*$", staircase_source(levels, DECISION_PERIOD, DECISION_START).rstrip("\n"), "x2 source"),
        (r"^tran .*$", f"tran 1n {stop:.9g} 0 {DECISION_STEP:.6g}", "tran"),
    ]
    deck = folder / "threshold.sp"
    deck.write_text(deck_text((DECKS / "threshold.sp").read_text(), header, netlist, reltol, "", settings,
                              THRESHOLD_OPTIONS))
    print(f"reference: comparator threshold from {len(levels)} decisions, x2 from vcm {levels[0] * 1e3:+.1f} to "
          f"{max(levels) * 1e3:+.1f} mV and back in {STAIRCASE_STEP * 1e3:.1f} mV steps", flush=True)
    _, cpu = run_ngspice(deck, folder)

    # Read each decision and where the staircase changed it
    table = folder / "threshold.txt"
    if not table.exists():
        raise RuntimeError(f"the run wrote no {table}")
    found = threshold_figures(table.read_text(), supply, len(levels))
    return {"comparator_offset_v": found["threshold_v"], **found, "decisions": len(levels), "cpu_s": cpu}

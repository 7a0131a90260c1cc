# Whole-modulator conversion bench

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gazdel import bitstream, clocking, model, parameters  # noqa: E402
from gazdel.clocking import PERIOD, run_ngspice  # noqa: E402

RAMP = 10e-6
CLOCK_START = 11e-6
SUPPLY_UP = 1.08
RESET_HOLD = 40e-6
INPUT = 0.5
SETTLE_PERIODS = 32
COUNT_PERIODS = 256
MAXIMUM_STEP = 200e-9
SEED = 1
COLUMNS = ["time", "v(bitout)", "vsupply#branch", "v(xgazdel.x1)", "v(xgazdel.x2)"]


def timing(supply):
    """Reset end, counting window and run length, all tied to the clock's rising edges.

    rst is released in the first phase 1 that starts RESET_HOLD or more after the ramped supply passes SUPPLY_UP.
    """
    if not SUPPLY_UP <= supply <= 2 * SUPPLY_UP:
        raise ValueError(f"a supply of {supply} V never reaches {SUPPLY_UP} V or is no corner of this IP")

    def edge(index):
        return CLOCK_START + index * PERIOD

    earliest = RAMP * SUPPLY_UP / supply + RESET_HOLD
    reset_periods = math.ceil((earliest - CLOCK_START - PERIOD / 4) / PERIOD)
    reset_end = edge(reset_periods) + PERIOD / 4
    first = reset_periods + 1 + SETTLE_PERIODS
    start, stop = edge(first), edge(first + COUNT_PERIODS)
    instants = [edge(first + index) + PERIOD / 2 for index in range(COUNT_PERIODS)]
    return reset_end, start, stop, instants, stop + PERIOD / 8


def deck_text(header, netlist, level, reset_end, run_length, markers):
    title, body = (ROOT / "benches" / "convert.sp").read_text().split("\n", 1)
    body = body.replace(".include ../spice/", f".include {ROOT}/spice/")
    timing_line = (f".param ramp={RAMP:.6g} period={PERIOD:.9g} clockstart={CLOCK_START:.6g} "
                   f"resetend={reset_end:.9g} input={level:.6g}")
    body, count = re.subn(r"(?m)^\.param ramp=.*$", timing_line, body)
    if count != 1:
        raise RuntimeError("benches/convert.sp has no timing line to set")
    body, count = re.subn(r"(?m)^\.end\s*$", "", body)
    if count != 1:
        raise RuntimeError("benches/convert.sp has no .end line")

    # Save only the probes, so that the run stays small
    control = "\n".join([
        ".control",
        "save " + " ".join(COLUMNS[1:]),
        f"tran {MAXIMUM_STEP:.3g} {run_length:.9g} 0 {MAXIMUM_STEP:.3g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata convert.txt " + " ".join(COLUMNS[1:]),
        "rusage all",
        ".endc",
        ".end",
    ])
    # Relax reltol to ngspice's default for this long run, which the ones-density does not need tighter
    tolerance = ".option reltol=1e-3"
    return f"{title}\n.include {header}\n{tolerance}\n.include {netlist}\n{body}\n{markers}\n{control}\n"


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, supply = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
        temperature, corner = float(os.environ["SIGNOFF_TEMP"]), os.environ.get("SIGNOFF_CORNER", "corner")
        level = float(os.environ.get("SIGNOFF_VIN", INPUT))
        if not 0 <= level <= 0.8:
            raise ValueError(f"vin = {level} V lies outside the input range")
        reset_end, start, stop, instants, run_length = timing(supply)
    except (KeyError, ValueError) as error:
        print(f"convert: the sign-off environment lacks or garbles {error}")
        return 1
    print(f"convert: vin = {level:.4g} V, rst released at {reset_end * 1e6:.2f} us, counting from {start * 1e6:.2f} us")

    try:
        # Place step breakpoints near every clock generator edge that no source marks
        markers, edge_cpu = clocking.clock_markers(header, netlist, folder, supply, CLOCK_START, run_length, "convert")

        # Run the modulator, and once more with breakpoints 1 ns apart around each edge if the run stalls
        deck = folder / "convert.sp"
        deck.write_text(deck_text(header, netlist, level, reset_end, run_length, markers))
        print(f"convert: simulating {run_length * 1e6:.1f} us in {folder}", flush=True)
        try:
            log, run_cpu = run_ngspice(deck, folder)
        except clocking.Stalled as stall:
            print(f"convert: {stall}; running again with breakpoints 1 ns apart around each edge", flush=True)
            markers, dense_cpu = clocking.clock_markers(header, netlist, folder, supply, CLOCK_START, run_length,
                                                        "convert", clocking.DENSE_OFFSETS)
            deck.with_name("convert_stalled.log").write_text(deck.with_suffix(".log").read_text())
            deck.write_text(deck_text(header, netlist, level, reset_end, run_length, markers))
            log, run_cpu = run_ngspice(deck, folder)
            edge_cpu += stall.cpu + dense_cpu
    except (RuntimeError, ValueError) as error:
        print(f"convert: {error}")
        return 1

    # Read the probes
    table = folder / "convert.txt"
    if not table.exists():
        print("convert: ngspice wrote no waveform table")
        return 1
    try:
        columns = bitstream.drop_repeated_times(bitstream.read_columns(table.read_text(), COLUMNS))
        times = columns["time"]
        if times[-1] < run_length * (1 - 1e-6):
            raise ValueError(f"the run stopped at {times[-1] * 1e6:.2f} us")
        bits = bitstream.sample_bits(times, columns["v(bitout)"], instants, supply)
        density = bitstream.ones_density(bits)
        power = bitstream.average_power(times, -columns["vsupply#branch"], supply, start, stop)
        swings = {}
        for name in ("x1", "x2"):
            wave = columns[f"v(xgazdel.{name})"]
            swings[name] = bitstream.value_range(times, wave, start, stop)
            for phase, offset in (("phase1", PERIOD / 2), ("phase2", PERIOD)):
                ends = [instant - PERIOD / 2 + offset for instant in instants]
                swings[f"{name}_{phase}"] = bitstream.sampled_range(times, wave, ends)
    except ValueError as error:
        print(f"convert: {error}")
        return 1

    # Report
    print(f"convert: {int(bits.sum())} ones in {len(bits)} periods")
    print(f"ones_density = {density:.6f}")
    print(f"power_uw = {power * 1e6:.4f}")
    for key, (low, high) in swings.items():
        print(f"{key}_min = {low:.4f}")
        print(f"{key}_max = {high:.4f}")
    print(f"cpu_s = {edge_cpu + run_cpu:.1f}")

    # Run the model on this corner's block runs, with the same input, reset and periods
    print(f"convert: the model's parameters at vin = {level:.4g} V from block runs", flush=True)
    try:
        values, _, block_cpu = parameters.measure(header, netlist, folder / "model", supply, temperature, corner,
                                                  [level])
        model_density = model.ones_density(model.load_parameters(values), level, SETTLE_PERIODS, COUNT_PERIODS,
                                           seed=SEED)
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"convert: {error}")
        return 1
    print(f"model_density = {model_density:.6f}")
    print(f"density_error = {abs(model_density - density):.6f}")
    print(f"cpu_model_s = {sum(block_cpu.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

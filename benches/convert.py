# Whole-modulator conversion bench

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gazdel import bitstream, edges  # noqa: E402

PERIOD = 1 / 256e3
RAMP = 10e-6
CLOCK_START = 11e-6
SUPPLY_UP = 1.08
RESET_HOLD = 40e-6
INPUT = 0.5
SETTLE_PERIODS = 32
COUNT_PERIODS = 256
MAXIMUM_STEP = 200e-9
EDGE_PERIODS = 3
EDGE_OFFSETS = [-2e-9, 0, 2e-9]
EDGE_SPACING = 1e-9
ACTIVE_RATE = 10e6
ACTIVE_GRID = 8e-9
COLUMNS = ["time", "v(bitout)", "vsupply#branch", "v(xgazdel.x1)", "v(xgazdel.x2)"]
ERRORS = re.compile(r"^\s*((error|fatal)\b|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such vector|unable to open|op failed", re.I | re.M)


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


def run_ngspice(deck, folder):
    """Run one deck in batch mode; returns the log and the CPU seconds it took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        raise RuntimeError(f"ngspice failed on {deck.name} (exit {done.returncode}); see {deck.with_suffix('.log')}")
    return log, cpu


CLOCK_PORTS = ["clk", "p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db", "clkcmp", "vdd", "vss"]


def clock_nodes(netlist):
    """Every net of the clock generator cell, as the edge run names it, supplies left out."""
    match = re.search(r"(?ms)^\.subckt clkgen (.*?)$(.*?)^\.ends", netlist)
    if not match:
        raise ValueError("the netlist has no clkgen subcircuit")
    ports = match.group(1).split()
    if ports != CLOCK_PORTS:
        raise ValueError(f"the clkgen ports are {ports}, not {CLOCK_PORTS}")
    nets = set()
    for line in match.group(2).splitlines():
        words = line.split()
        if not words or not words[0][0] in "xX":
            continue
        count = 4 if any(model in words for model in ("sg13_lv_nmos", "sg13_lv_pmos")) else 2
        nets.update(words[1:1 + count])
    nets -= {"vdd", "vss"}
    return sorted(f"v({net})" if net in ports else f"v(xclock.{net})" for net in nets)


def edge_deck(header, netlist, nodes):
    """The clock generator alone, loaded like the top level, over three clock periods."""
    rise = 1e-6 + (EDGE_PERIODS - 1) * PERIOD
    loads = "\n".join(f"xload_{net} {net} 0 cparasitic C=100f"
                      for net in ("p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db"))
    return "\n".join([
        "Gazdel clock edges",
        f".include {header}",
        f".include {netlist}",
        f".param period={PERIOD:.9g}",
        "vsupply vdd 0 {vdd}",
        "vclock clock 0 pulse(0 {vdd} 1u 5n 5n {period/2-5n} {period})",
        "rclock clock clk 1k",
        "xclock clk p1 p1b p1d p1db p2 p2b p2d p2db clkcmp vdd 0 clkgen",
        loads,
        "xload_clkcmp clkcmp 0 cparasitic C=20f",
        ".control",
        "save " + " ".join(nodes),
        f"tran 1n {rise + PERIOD:.9g} 0 2n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata edges.txt " + " ".join(nodes),
        ".endc",
        ".end",
    ]) + "\n", rise


def edge_times(table, nodes, rise, supply, stop):
    """Breakpoints near every crossing of a clock generator net, and on a grid wherever one of them moves."""
    columns = bitstream.read_columns(table, ["time"] + nodes)
    waves = [columns[node] for node in nodes]
    found = []
    for wave in waves:
        found += edges.crossings(columns["time"], wave, supply / 2, rise, rise + PERIOD)
    delays = edges.merge([time - rise for time in found], EDGE_SPACING)
    if len(delays) < 4:
        raise ValueError(f"the clock generator made only {len(delays)} edges in a period")
    windows = edges.active_windows(columns["time"], waves, ACTIVE_RATE, rise, rise + PERIOD)
    steady = [time for time in edges.grid(windows, ACTIVE_GRID) if time < PERIOD]
    times = np.union1d(edges.breakpoints(CLOCK_START, PERIOD, delays, EDGE_OFFSETS, stop),
                       edges.breakpoints(CLOCK_START, PERIOD, steady, [0], stop))
    return delays, windows, times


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
        level = float(os.environ.get("SIGNOFF_VIN", INPUT))
        if not 0 <= level <= 0.8:
            raise ValueError(f"vin = {level} V lies outside the input range")
        reset_end, start, stop, instants, run_length = timing(supply)
    except (KeyError, ValueError) as error:
        print(f"convert: the sign-off environment lacks or garbles {error}")
        return 1
    print(f"convert: vin = {level:.4g} V, rst released at {reset_end * 1e6:.2f} us, counting from {start * 1e6:.2f} us")

    try:
        # Find the clock generator's edges at this corner
        deck = folder / "edges.sp"
        nodes = clock_nodes(Path(netlist).read_text())
        text, rise = edge_deck(header, netlist, nodes)
        deck.write_text(text)
        print("convert: timing the clock generator's edges", flush=True)
        log, edge_cpu = run_ngspice(deck, folder)

        # Place step breakpoints near every edge that no source marks, and through every slow transition
        # The charges on these small nodes lie below ngspice's charge tolerance, so its truncation error check lets
        # it step across such an edge or a slowly switching gate. It can then land far from the true state and stall
        # with "timestep too small".
        delays, windows, times = edge_times((folder / "edges.txt").read_text(), nodes, rise, supply, run_length)
        print(f"convert: {len(delays)} edges, {sum(end - begin for begin, end in windows) * 1e9:.0f} ns of "
              f"switching a period, {len(times)} breakpoints")
        markers = edges.marker_source(times)

        # Run the modulator
        deck = folder / "convert.sp"
        deck.write_text(deck_text(header, netlist, level, reset_end, run_length, markers))
        print(f"convert: simulating {run_length * 1e6:.1f} us in {folder}", flush=True)
        log, run_cpu = run_ngspice(deck, folder)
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
    return 0


if __name__ == "__main__":
    sys.exit(main())

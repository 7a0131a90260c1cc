# Step breakpoints at the clock generator's own edges, and batch ngspice runs

import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from gazdel import bitstream, edges

PERIOD = 1 / 256e3
EDGE_PERIODS = 3
EDGE_OFFSETS = [-2e-9, 0, 2e-9]
# Denser set for a run that stalled with the first: steps of at most 1 ns for 2 ns either side of each edge
DENSE_OFFSETS = [-2e-9, -1e-9, 0, 1e-9, 2e-9]
EDGE_SPACING = 1e-9
ACTIVE_RATE = 10e6
ACTIVE_GRID = 8e-9
CLOCK_PORTS = ["clk", "p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db", "clkcmp", "vdd", "vss"]
ERRORS = re.compile(r"^\s*((error|fatal)\b|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such vector|unable to open|op failed", re.I | re.M)


class Stalled(RuntimeError):
    """ngspice stopped on a time step too small."""


def run_ngspice(deck, folder):
    """Run one deck in batch mode; returns the log and the CPU seconds it took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = done.stdout + done.stderr
    Path(deck).with_suffix(".log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        failure, how = ((Stalled, "stopped on a time step too small") if re.search(r"timestep too small", log, re.I)
                        else (RuntimeError, f"failed (exit {done.returncode})"))
        error = failure(f"ngspice {how} on {Path(deck).name}; see {Path(deck).with_suffix('.log')}")
        error.cpu = cpu
        raise error
    return log, cpu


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


def edge_times(table, nodes, rise, supply, clock_start, stop, offsets=EDGE_OFFSETS):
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
    times = np.union1d(edges.breakpoints(clock_start, PERIOD, delays, offsets, stop),
                       edges.breakpoints(clock_start, PERIOD, steady, [0], stop))
    return delays, windows, times


def clock_markers(header, netlist, folder, supply, clock_start, stop, bench, offsets=EDGE_OFFSETS):
    """Time the clock generator alone at this corner and return a breakpoint source for the run, with its CPU time.

    The charges on the generator's small nodes lie below ngspice's charge tolerance, so its truncation error check
    lets a step cross such an edge or a slowly switching gate. It can then land far from the true state and stall
    with "timestep too small".
    """
    folder = Path(folder)
    deck = folder / "edges.sp"
    nodes = clock_nodes(Path(netlist).read_text())
    text, rise = edge_deck(header, netlist, nodes)
    deck.write_text(text)
    print(f"{bench}: timing the clock generator's edges", flush=True)
    _, cpu = run_ngspice(deck, folder)
    delays, windows, times = edge_times((folder / "edges.txt").read_text(), nodes, rise, supply, clock_start, stop,
                                        offsets)
    print(f"{bench}: {len(delays)} edges, {sum(end - begin for begin, end in windows) * 1e9:.0f} ns of "
          f"switching a period, {len(times)} breakpoints")
    return edges.marker_source(times), cpu

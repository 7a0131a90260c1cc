#!/usr/bin/env python3
# Sinc3 flow and timing

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = "ihp-sg13g2"
DESIGN = "sinc3"
VARIANT = "base"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
MARKER = re.compile(r"^violation type:", re.MULTILINE)
UNCONSTRAINED_NS = 1e6
STEP = re.compile(r"^(?:\S*/synth\.sh \S*/(?P<script>\w+\.tcl)"
                  r"|.*-r \S*/(?P<stream>def2stream\.py)"
                  r"|Running \S+, stage (?P<stage>\S+)"
                  r"|Elapsed time: (?P<wall>\S+)\[h:\]min:sec\. CPU time: user (?P<user>[\d.]+) sys (?P<system>[\d.]+))")


class FlowError(Exception):
    pass


def folders(work):
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return {name: work / name / tail for name in ("logs", "objects", "reports", "results")}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_logged(command, log, env, cwd):
    with open(log, "w") as out:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, env=env, cwd=cwd, text=True)
        for line in process.stdout:
            out.write(line)
            yield line
        process.wait()
    if process.returncode != 0:
        raise FlowError(f"{command[0]} exited with {process.returncode}, see {log}")


def run_flow(work):
    # Start from empty result folders, so that nothing from an earlier run is read
    for path in folders(work).values():
        shutil.rmtree(path, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # Run the stock flow from the work folder on one thread
    env = dict(os.environ, FLOW_HOME=str(FLOW_HOME), WORK_HOME=str(work), NUM_CORES="1")
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", "NUM_CORES=1", "finish"]
    print(f"flow: {' '.join(command)}", flush=True)
    for line in run_logged(command, work / "make.log", env, work):
        step = progress(line)
        if step:
            print(f"flow: {step}", flush=True)


def progress(line):
    """Short progress line for a step that the flow starts or ends, else None."""
    match = STEP.match(line)
    if not match:
        return None
    if match.group("script"):
        return f"running {match.group('script')}"
    if match.group("stream"):
        return f"running {match.group('stream')}"
    if match.group("stage"):
        return f"running {match.group('stage')}"
    return f"step took {match.group('wall')}, {float(match.group('user')) + float(match.group('system')):.1f} CPU s"


def route_violations(log, report):
    """Detailed router's violation count after its last iteration, agreeing with its final report."""
    if not log.is_file():
        raise FlowError(f"no detailed-route log {log}")
    counts = ROUTER_COUNT.findall(log.read_text())
    if not counts:
        raise FlowError(f"no violation count in {log}")
    count = int(counts[-1])
    if not report.is_file():
        raise FlowError(f"no detailed-route DRC report {report}")
    listed = len(MARKER.findall(report.read_text()))
    if listed != count:
        raise FlowError(f"{report} lists {listed} violations against {count} in {log}")
    return count


def corner_figures(text, corner):
    """Figures that timing.tcl printed for one corner, each present, numeric and believable."""
    names = ["setup_problems", "setup_slack_ns", "hold_slack_ns", "die_area_um2", "core_area_um2",
             "cells", "cell_area_um2"]
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise FlowError(f"unparsed figure line at the {corner} corner: {line.strip()}") from None
            if not math.isfinite(value):
                raise FlowError(f"figure is not finite at the {corner} corner: {line.strip()}")
            figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise FlowError(f"missing figures at the {corner} corner: {', '.join(missing)}")

    # Refuse a timing run that leaves paths out
    if figures["setup_problems"] != 0:
        count = int(figures["setup_problems"])
        raise FlowError(f"check_setup finds {count} kinds of unchecked path at the {corner} corner, see the log")

    # OpenSTA gives 1e30 where no path is constrained
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(figures[name]) >= UNCONSTRAINED_NS:
            raise FlowError(f"{name} is {figures[name]:g} at the {corner} corner: no path is timed")
    return figures


def time_corner(work, corner):
    # Load the routed block with one Liberty corner, the SDC and the flow's SPEF
    paths = folders(work)
    env = dict(os.environ,
               SINC3_LIBERTY=str(FLOW_HOME / "platforms" / PLATFORM / "lib" / LIBERTY[corner]),
               SINC3_ODB=str(paths["results"] / "6_final.odb"),
               SINC3_SPEF=str(paths["results"] / "6_final.spef"),
               SINC3_SDC=str(FLOW / "constraint.sdc"),
               SINC3_REPORT=str(work / f"timing_{corner}.rpt"))
    for key in ("SINC3_LIBERTY", "SINC3_ODB", "SINC3_SPEF", "SINC3_SDC"):
        if not Path(env[key]).is_file():
            raise FlowError(f"missing {env[key]}")
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(FLOW / "timing.tcl")]
    print(f"timing: {corner} corner", flush=True)
    text = "".join(run_logged(command, work / f"timing_{corner}.log", env, work))
    return corner_figures(text, corner)


def main():
    parser = argparse.ArgumentParser(description="Run the sinc3 decimator through the stock flow and time it")
    default = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "sinc3_flow"
    parser.add_argument("--work", type=Path, default=default, help="work folder (WORK_HOME)")
    parser.add_argument("--timing-only", action="store_true", help="time an earlier run of the flow")
    args = parser.parse_args()
    work = args.work.resolve()
    start = time.monotonic()

    try:
        # Place and route
        if not args.timing_only:
            run_flow(work)
        flow_cpu = cpu_seconds()
        flow_wall = time.monotonic() - start
        print(f"flow: done in {flow_cpu:.0f} CPU s, {flow_wall:.0f} s", flush=True)

        # Count the router's violations
        paths = folders(work)
        violations = route_violations(paths["logs"] / "5_2_route.log", paths["reports"] / "5_route_drc.rpt")

        # Time each corner alone
        corners = {corner: time_corner(work, corner) for corner in LIBERTY}
    except FlowError as error:
        print(f"sinc3_flow failed: {error}", flush=True)
        return 1

    # Print the figures
    for corner, figures in corners.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.3f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.3f}")
    print(f"route_violations = {violations}")
    size = corners["slow"]
    print(f"die_area_um2 = {size['die_area_um2']:.1f}")
    print(f"core_area_um2 = {size['core_area_um2']:.1f}")
    print(f"cell_area_um2 = {size['cell_area_um2']:.1f}")
    print(f"cells = {int(size['cells'])}")
    print(f"flow_cpu_s = {flow_cpu:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Comparator kickback bench

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gazdel import threshold  # noqa: E402

BRACKET = (0.50, 0.60)
ITERATIONS = 12
STEP = 1e-3
# A search point that leaves a latch metastable can stop ngspice's time step; the run is repeated once at a
# quarter of the last halving's width higher, which stays inside the bracket at every halving. The bracket is
# still halved at the middle, so the threshold gains at most that 6 uV of error against the 1 mV step.
NUDGE = (BRACKET[1] - BRACKET[0]) / 2 ** ITERATIONS / 4
SECOND_EDGE = 3.92e-6
LEVELS = ("first_lowkick", "first_plain", "second_lowkick", "second_plain")
ERRORS = re.compile(r"^\s*((error|fatal)\b|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such vector|unable to open|failed!?$", re.I | re.M)


class Stalled(RuntimeError):
    """ngspice stopped on a time step too small."""


def deck_text(first, second, header, netlist):
    """The bench with x2 at first[i] for the first decision and second[i] for the second, i = low-kickback, plain."""
    title, body = (ROOT / "benches" / "kickback.sp").read_text().split("\n", 1)
    values = dict(zip(LEVELS, [*first, *second]))
    line = ".param " + " ".join(f"{name}={values[name]:.7f}" for name in LEVELS)
    body, count = re.subn(r"(?m)^\.param first_lowkick=.*$", line, body)
    if count != 1:
        raise RuntimeError("benches/kickback.sp has no x2 level line to set")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def simulate(folder, name, first, second):
    """Run two decisions for both cores and return the log's measures and the waveform file."""
    run = folder / name
    run.mkdir(exist_ok=True)
    (run / "kickback.sp").write_text(deck_text(first, second, os.environ["SIGNOFF_HEADER"],
                                               os.environ["SIGNOFF_NETLIST"]))
    done = subprocess.run(["ngspice", "-b", "kickback.sp"], cwd=run, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (run / "kickback.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        failure = Stalled if re.search(r"timestep too small", log, re.I) else RuntimeError
        raise failure(f"ngspice failed in {run}; see kickback.log")
    measures = {key: float(value) for key, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", log)}
    missing = {"first_level_lowkick", "first_level_plain", "level_lowkick", "level_plain", "baseline_lowkick",
               "baseline_plain"} - measures.keys()
    if missing:
        raise RuntimeError(f"{run} lacks the measures {sorted(missing)}")
    return measures, run / "kickback.txt"


def waveforms(path):
    rows = threshold.read_columns(path.read_text(), 8)
    columns = list(zip(*rows))
    names = ["time", "clk", "vcm_low", "vcm_plain", "q_low", "qb_low", "q_plain", "qb_plain"]
    return dict(zip(names, columns))


def decision_delay(wave, side, edge, vdd):
    """Time from the clock's half-supply crossing to q or qb crossing half supply, whichever is first.

    Both toggle, because every measured decision follows the opposite one.
    """
    clock = threshold.first_crossing(wave["time"], wave["clk"], vdd / 2, edge)
    crossings = []
    for output in (f"q_{side}", f"qb_{side}"):
        try:
            crossings.append(threshold.first_crossing(wave["time"], wave[output], vdd / 2, clock))
        except ValueError:
            raise RuntimeError(f"{output} of the {side} comparator never toggled after the second edge") from None
    return min(crossings) - clock


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    runs = 0

    def run_pair(name, first, second, first_high):
        """Both decisions of both cores, checking that the first one is first_high."""
        nonlocal runs
        runs += 1
        measures, path = simulate(folder, name, first, second)
        for side, key in (("low-kickback", "first_level_lowkick"), ("plain", "first_level_plain")):
            if threshold.logic_level(measures[key], vdd) != first_high:
                raise RuntimeError(f"the {side} comparator's first decision in run {runs} is not the one set up")
        return measures, path

    # Find each comparator's threshold for a decision that follows the opposite one
    found = {}
    for direction, first_level, first_high in (("rising", BRACKET[0], False), ("falling", BRACKET[1], True)):
        def decide(levels):
            try:
                measures, _ = run_pair(f"search_{direction}", [first_level] * 2, levels, first_high)
            except Stalled as stall:
                print(f"search run {runs}: {stall}; repeating {NUDGE * 1e6:.1f} uV higher", flush=True)
                levels = [level + NUDGE for level in levels]
                measures, _ = run_pair(f"search_{direction}", [first_level] * 2, levels, first_high)
            decisions = [threshold.logic_level(measures["level_lowkick"], vdd),
                         threshold.logic_level(measures["level_plain"], vdd)]
            print(f"search run {runs}: x2 from {first_level * 1e3:.0f} mV to {levels[0] * 1e3:.3f} and "
                  f"{levels[1] * 1e3:.3f} mV gives q {decisions}", flush=True)
            return decisions

        print(f"searching thresholds after a {int(first_high)} between {BRACKET[0]} and {BRACKET[1]} V in "
              f"{ITERATIONS} halvings", flush=True)
        found[direction] = threshold.bisect(decide, [BRACKET[0]] * 2, [BRACKET[1]] * 2, ITERATIONS)

    # Decide one step beyond each threshold, after the opposite decision
    results = {}
    for direction, sign, first_level in (("rising", 1, BRACKET[0]), ("falling", -1, BRACKET[1])):
        print(f"running x2 {STEP * 1e3:.0f} mV {'above' if sign > 0 else 'below'} each threshold after a "
              f"{int(sign < 0)}", flush=True)
        second = [level + sign * STEP for level in found[direction]]
        measures, path = run_pair(direction, [first_level] * 2, second, sign < 0)
        for side, key in (("low-kickback", "level_lowkick"), ("plain", "level_plain")):
            if threshold.logic_level(measures[key], vdd) != (sign > 0):
                raise RuntimeError(f"the {side} comparator decided against its input in the {direction} run")
        results[direction] = (measures, waveforms(path))

    # Measure vcm peaks from the baseline before the second edge
    waves = [wave for _, wave in results.values()]
    edges = [threshold.first_crossing(wave["time"], wave["clk"], 0.1 * vdd, SECOND_EDGE - 100e-9) for wave in waves]
    figures = {}
    for index, (side, name) in enumerate((("low", "lowkick"), ("plain", "plain"))):
        figures[f"kick_{name}_mv"] = max(threshold.kick([(wave["time"], wave[f"vcm_{side}"])], edge)
                                         for wave, edge in zip(waves, edges)) * 1e3
        rising, falling = found["rising"][index], found["falling"][index]
        figures[f"threshold_{name}_mv"] = ((rising + falling) / 2 - results["rising"][0][f"baseline_{name}"]) * 1e3
        figures[f"hysteresis_{name}_mv"] = (rising - falling) * 1e3
        figures[f"decision_{name}_ns"] = max(decision_delay(wave, side, edge, vdd)
                                             for wave, edge in zip(waves, edges)) * 1e9
    figures["ratio"] = threshold.kick_ratio(figures["kick_lowkick_mv"], figures["kick_plain_mv"])

    # Print the figures
    print(f"kickback: {runs} runs")
    for key in ("kick_lowkick_mv", "kick_plain_mv", "threshold_lowkick_mv", "threshold_plain_mv",
                "hysteresis_lowkick_mv", "hysteresis_plain_mv", "ratio", "decision_lowkick_ns", "decision_plain_ns"):
        print(f"{key} = {figures[key]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"kickback bench failed: {error}", file=sys.stderr)
        sys.exit(1)

# Reference generator bench: runs benches/refgen.sp with step breakpoints at the clock generator's own edges

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gazdel import clocking  # noqa: E402
from gazdel.clocking import PERIOD, run_ngspice  # noqa: E402

FIGURES = ["vref_error_pct", "vcm_error_pct", "vref_residue_mv_per_pc", "vcm_residue_zero_mv", "vcm_residue_one_mv",
           "vcm_residue_mv", "core_current_ua", "count_zero", "count_one"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def deck_parameters(body):
    """The clock start and period count that the deck's own .param line sets."""
    line = re.search(r"(?m)^\.param period=(\S+) clockstart=(\S+)u periods=(\d+) ", body)
    if not line or abs(float(line.group(1).rstrip("u")) * 1e-6 - PERIOD) > 1e-12:
        raise RuntimeError("benches/refgen.sp has no timing line with the clock period")
    return float(line.group(2)) * 1e-6, int(line.group(3))


def deck_text(header, netlist, body, markers, tolerance):
    body = body.replace(".include ../spice/", f".include {ROOT}/spice/")
    body, count = re.subn(r"(?m)^\.end\s*$", "", body)
    if count != 1:
        raise RuntimeError("benches/refgen.sp has no .end line")
    return f".include {header}\n{tolerance}\n.include {netlist}\n{body}\n{markers}\n.end\n"


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, supply = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"refgen: the sign-off environment lacks or garbles {error}")
        return 1

    try:
        title, body = (ROOT / "benches" / "refgen.sp").read_text().split("\n", 1)
        clock_start, periods = deck_parameters(body)
        stop = clock_start + (periods + 0.1) * PERIOD
        markers, edge_cpu = clocking.clock_markers(header, netlist, folder, supply, clock_start, stop, "refgen")
        deck = folder / "refgen.sp"

        # Converge to ngspice's default reltol of 1e-3, as the convert bench does, and where a mismatch sample still
        # stalls, run it once more at the configuration's 1e-4
        # At 1e-3 a uniform 4 or 8 ns breakpoint grid stalled in some samples at ss_cold, and the edge breakpoints
        # in one of 12 (the note in doc/failures on the refgen bench's step control).
        deck.write_text(f"{title}\n" + deck_text(header, netlist, body, markers, ".option reltol=1e-3"))
        print(f"refgen: simulating {stop * 1e6:.1f} us in {folder}", flush=True)
        try:
            log, run_cpu = run_ngspice(deck, folder)
        except clocking.Stalled as stall:
            print(f"refgen: {stall}; running again at the configuration's reltol", flush=True)
            deck = folder / "refgen_tight.sp"
            deck.write_text(f"{title}\n" + deck_text(header, netlist, body, markers, "* reltol as configured"))
            log, run_cpu = run_ngspice(deck, folder)
            run_cpu += stall.cpu
    except (RuntimeError, ValueError) as error:
        print(f"refgen: {error}")
        return 1

    # Pass on the residue of each period, then the figures, each the last value that the deck printed
    for line in re.findall(r"(?m)^refgen: period .*$", log):
        print(line)
    values = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = ({NUMBER})\s*$", log)
        if not found:
            print(f"refgen: the deck printed no {name}")
            return 1
        values[name] = found[-1]
    for name in FIGURES:
        print(f"{name} = {values[name]}")
    print(f"cpu_s = {edge_cpu + run_cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

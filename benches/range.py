# Input range record

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = "build/range"
CORNERS = ["tt", "ss_hot"]
INPUTS = [0.05, 0.75]
FULL_SCALE = 0.8
COUNTED = 256
NOTE = ROOT / "doc" / "input_range.md"
COMMAND = ["signoff", "sim", "signoff/gazdel.toml", "convert", "--corner", ",".join(CORNERS),
           "--at", "vin=" + ",".join(f"{level:g}" for level in INPUTS), "-j", "2", "--out", OUT]
FIGURES = ["ones_density", "x1_phase1_min", "x1_phase1_max", "x1_phase2_min", "x1_phase2_max", "x2_phase1_min",
           "x2_phase1_max", "x2_phase2_min", "x2_phase2_max", "x1_min", "x1_max", "x2_min", "x2_max", "cpu_s",
           "model_density", "density_error"]


def read_run(folder):
    """Figures a convert run printed, or the reason it gave none."""
    log = folder / "command.log"
    if not log.exists():
        return None, "no command log"
    text = log.read_text(errors="replace")
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        lines = [line for line in text.splitlines() if line.startswith("convert:")]
        return None, lines[-1] if lines else f"no figures {', '.join(missing)}"
    return figures, None


def span(figures, name):
    return f"{figures[name + '_min']:.3f} to {figures[name + '_max']:.3f}"


def main():
    # Run both inputs at both corners
    print("range: " + " ".join(COMMAND), flush=True)
    done = subprocess.run(COMMAND, cwd=ROOT)
    print(f"range: signoff sim exited with {done.returncode}", flush=True)

    # Collect each run
    rows = []
    exact = []
    for corner in CORNERS:
        for level in INPUTS:
            folder = ROOT / OUT / "spec" / "convert" / f"{corner}_vin_{level:g}"
            figures, failure = read_run(folder)
            if figures is None:
                rows.append(f"| {corner} | {level:g} | {level / FULL_SCALE:.4f} | failed: {failure} | | | | | | | |")
                continue
            rows.append(f"| {corner} | {level:g} | {level / FULL_SCALE:.4f} | {figures['ones_density']:.4f} | "
                        f"{figures['model_density']:.4f} | {figures['density_error']:.4f} | "
                        f"{span(figures, 'x1_phase1')} | {span(figures, 'x1_phase2')} | {span(figures, 'x1')} | "
                        f"{span(figures, 'x2_phase1')} | {span(figures, 'x2_phase2')} | {span(figures, 'x2')} |")
            exact.append(abs(figures["ones_density"] - level / FULL_SCALE) <= 1 / COUNTED)
            print(f"range: {corner} vin = {level:g} V gives {figures['ones_density']:.4f}", flush=True)

    # Write the note
    NOTE.write_text("\n".join([
        "# Input range near both ends",
        "",
        "The DAC levels equal the ends of the input range, so a second-order single-bit loop overloads near 0 and",
        "800 mV. These transistor runs show how the modulator behaves at 50 and 750 mV. Each is the convert bench",
        "(power-up, 32 settling periods, 256 counted periods) with the input changed, on the schematics but for",
        "the reference core, which is the netlist extracted from its layout. The ones-density should equal",
        "vin/0.8 V. The model's density comes from the same run: the convert bench runs the model on its own",
        "block simulations at that corner and input, from reset over the same 32 + 256 periods. x1 and x2 are given",
        "at the end of phase 1 and of phase 2 over the counted periods, and as their peaks, which include the spikes",
        "at the start of each phase.",
        "",
        "| Corner | vin (V) | vin/0.8 V | Ones-density | Model's density | Difference | x1 end of phase 1 (V) "
        "| x1 end of phase 2 (V) | x1 peaks (V) | x2 end of phase 1 (V) | x2 end of phase 2 (V) | x2 peaks (V) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
        *rows,
        "",
        f"{sum(exact)} of {len(rows)} runs give a ones-density within one count of vin/0.8 V over the {COUNTED}",
        "counted periods. These are two inputs at two corners, not a search for the edge of the stable range;",
        "the model finds that edge at every corner.",
        "",
        f"signoff sim exited with {done.returncode}. Its convert rows are written for the specification's",
        "0.5 V input (ones-density 0.605 to 0.645), so they miss at these inputs by design; only the figures",
        "above are read from these runs.",
        "",
        "This note is written by benches/range.py (`make range`), from",
        f"`{' '.join(COMMAND)}`,",
        "and is committed with the figures of its last run. A run that failed is listed with the reason it gave.",
        "",
    ]))
    print(f"range: wrote {NOTE.relative_to(ROOT)}")
    return 0 if all("failed" not in row for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())

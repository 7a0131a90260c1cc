# Corner crossings record

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = "build/crossings"
CONFIG = "benches/crossings.toml"
BENCHES = ["ota_loop", "refgen_loop", "startup", "refgen", "kickback", "model"]
CORNERS = ["ff_hot_low", "ss_hot_high", "tt_cold", "tt_hot", "ff_hot_wcs", "ss_cold_bcs"]
NOTE = ROOT / "doc" / "corner_crossings.md"
# Rows that signoff judges on the nominal run only; their mismatch samples are recorded beside the table
NOMINAL_ROWS = [("ota_loop", "ota1_pm_deg"), ("ota_loop", "ota2_pm_deg"), ("ota_loop", "ota1_gain_db"),
                ("ota_loop", "ota2_gain_db"), ("refgen_loop", "refbuf_pm_deg"), ("refgen_loop", "vcmbuf_pm_deg"),
                ("startup", "t90_us"), ("startup", "settled_error_pct"), ("kickback", "ratio"),
                ("kickback", "decision_lowkick_ns"), ("model", "integrator1_offset_mv")]
MISMATCH = re.compile(r"^(\w+) (\w+) mismatch: (.*)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
RANGE = re.compile(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER}))?")
COMMAND = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(CORNERS), "--samples", "2", "-j", "4",
           "--out", OUT]


def main():
    # Run every short bench at every crossing
    print("crossings: " + " ".join(COMMAND), flush=True)
    output = []
    with subprocess.Popen(COMMAND, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as run:
        for line in run.stdout:
            print(line, end="", flush=True)
            output.append(line.rstrip("\n"))
    returncode = run.returncode
    print(f"crossings: signoff sim exited with {returncode}", flush=True)

    # Spread of the mismatch samples that the nominal rows do not judge, and every run that failed
    spread = {}
    failures = []
    for line in output:
        words = line.split(" ", 2)
        if words[0] in BENCHES and re.search(r"failed|had not finished|gave no value|\berror\b", line, re.I):
            failures.append(f"- {line}")
        found = MISMATCH.match(line)
        if not found:
            continue
        bench, corner, figures = found.groups()
        for name, least, greatest in RANGE.findall(figures):
            if (bench, name) in NOMINAL_ROWS:
                spread.setdefault((bench, name), []).append((corner, float(least), float(greatest or least)))
    samples = []
    for bench, name in NOMINAL_ROWS:
        values = spread.get((bench, name))
        if not values:
            samples.append(f"| {bench}.{name} | no mismatch figure printed | | | |")
            continue
        low = min(values, key=lambda value: value[1])
        high = max(values, key=lambda value: value[2])
        samples.append(f"| {bench}.{name} | {low[1]:.4g} | {low[0]} | {high[2]:.4g} | {high[0]} |")

    # Take the table that signoff wrote
    table = ROOT / OUT / "spec" / "table.md"
    if not table.exists():
        print(f"crossings: signoff wrote no {table.relative_to(ROOT)}")
        return 1
    rows = table.read_text().strip()

    # Write the note
    NOTE.write_text("\n".join([
        "# Corner crossings",
        "",
        "The four sign-off corners pair slow transistors with low supply and high resistance and capacitance, and",
        "fast transistors with high supply and low passives. These runs cross them: fast and hot at 1.08 V",
        "(ff_hot_low), slow and hot at 1.32 V (ss_hot_high), typical at -40 C and 125 C (tt_cold, tt_hot), and the",
        "passives paired the other way (ff_hot_wcs, ss_cold_bcs). Each block's shortest bench runs once at each",
        "crossing, with two mismatch samples where the bench has samples (the fewest that signoff sim runs). The",
        "reference core (refcore, refcore_plain) is the netlist extracted from its layout; the other cells are",
        "schematics. The table gives the worst figure of each row over the six crossings and where it fell.",
        "",
        rows,
        "",
        "The rows above judge the nominal run at each crossing, except vref and vcm accuracy and the vcm",
        "residue, which judge the mismatch samples. The mismatch samples of the other rows' figures spread as",
        "follows, least and greatest over the two samples at the six crossings (figures as the benches print",
        "them; the offset is signed).",
        "",
        "| Figure | Least | Where | Greatest | Where |",
        "|---|---|---|---|---|",
        *samples,
        "",
        "Runs that failed:" if failures else "No run failed.",
        *failures,
        "",
        "This note is written by benches/crossings.py (`make crossings`), from",
        f"`{' '.join(COMMAND)}`,",
        "and is committed with the figures of its last run. A row that failed at a crossing says so in its status.",
        "",
    ]))
    print(f"crossings: wrote {NOTE.relative_to(ROOT)}")
    return returncode


if __name__ == "__main__":
    sys.exit(main())

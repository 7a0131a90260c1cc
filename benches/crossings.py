# Corner crossings record

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = "build/crossings"
CONFIG = "benches/crossings.toml"
BENCHES = ["ota_loop", "refgen_loop", "startup", "refgen", "kickback", "integrator1"]
CORNERS = ["ff_hot_low", "ss_hot_high", "tt_cold", "tt_hot", "ff_hot_wcs", "ss_cold_bcs"]
NOTE = ROOT / "doc" / "corner_crossings.md"
COMMAND = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(CORNERS), "--samples", "2", "-j", "4",
           "--out", OUT]


def main():
    # Run every short bench at every crossing
    print("crossings: " + " ".join(COMMAND), flush=True)
    done = subprocess.run(COMMAND, cwd=ROOT)
    print(f"crossings: signoff sim exited with {done.returncode}", flush=True)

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
        "crossing, with two mismatch samples where the bench has samples (the fewest that signoff sim runs). The table gives the",
        "worst figure of each row over the six crossings and where it fell.",
        "",
        rows,
        "",
        f"This note is written by benches/crossings.py (`make crossings`), from `{' '.join(COMMAND)}`, and is",
        "committed with the figures of its last run. A row that failed at a crossing says so in its status.",
        "",
    ]))
    print(f"crossings: wrote {NOTE.relative_to(ROOT)}")
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())

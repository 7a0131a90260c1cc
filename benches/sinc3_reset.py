# Sinc3 reset test bench

import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import sinc3_reference as reference  # noqa: E402

SOURCES = ("rtl/sinc3.sv", "benches/sinc3_reset_tb.sv")
SEED = 7
BEFORE = 40
DURING = 8
# Four words past the 46-bit window, so a comb register left without reset reaches data
AFTER = 4 * reference.DECIMATION + len(reference.kernel())


def run(command):
    try:
        return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    except OSError as error:
        raise RuntimeError(f"cannot run {command[0]}: {error}") from None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sinc3"))
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "sinc3_reset_tb.vvp"

    try:
        # Compile the decimator with the reset test
        print("sinc3_reset: compiling with Icarus", flush=True)
        done = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary), *SOURCES])
        print(done.stdout + done.stderr, end="")
        if done.returncode != 0:
            raise RuntimeError(f"iverilog failed with exit {done.returncode}")

        # Run reset with random bits and count unknown output bits from the clear on
        print(f"sinc3_reset: {BEFORE} clocks before reset, {DURING} in it and {AFTER} after it, seed {SEED}",
              flush=True)
        done = run(["vvp", "-n", str(binary), f"+seed={SEED}", f"+before={BEFORE}", f"+during={DURING}",
                    f"+after={AFTER}"])
        print(done.stdout, end="")
        if done.returncode != 0 or done.stderr.strip():
            raise RuntimeError(f"vvp failed (exit {done.returncode}): {done.stderr[-600:]}")
        unknown = reference.parse_reset(done.stdout, 1 + DURING + AFTER)
    except (RuntimeError, ValueError) as error:
        print(f"sinc3_reset: {error}")
        return 1

    print(f"unknown_outputs = {unknown}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(use.ru_utime + use.ru_stime for use in usage):.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Sinc3 decimator bench

import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import sinc3_reference as reference  # noqa: E402

SOURCES = ("rtl/sinc3.sv", "benches/sinc3_tb.sv")
CASES = ("tests/cases/sinc3_tone.txt", "tests/cases/sinc3_steps.txt")
# The steps case must take the words to both ends of the range, or the wrap-around at full scale goes unseen
REQUIRED_ENDS = {"tests/cases/sinc3_steps.txt": (0, reference.FULL_SCALE)}


def run(command, **keywords):
    try:
        return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, **keywords)
    except OSError as error:
        raise RuntimeError(f"cannot run {command[0]}: {error}") from None


def check_case(binary, name):
    """Words checked and mismatches of one case."""
    bits = reference.read_case(ROOT / name)
    expected = reference.expected_words(bits)
    ends = REQUIRED_ENDS.get(name)
    if ends and not set(ends) <= set(expected.values()):
        raise ValueError(f"{name} never takes the reference words to {ends[0]} and {ends[1]}")

    done = run(["vvp", "-n", str(binary), f"+case={ROOT / name}", f"+bits={bits.size}"])
    for line in done.stdout.splitlines():
        if line.startswith("sinc3_tb:"):
            print(line, flush=True)
    if done.returncode != 0 or done.stderr.strip():
        raise RuntimeError(f"vvp failed on {name} (exit {done.returncode}): {(done.stdout + done.stderr)[-600:]}")
    observed = reference.parse_bench(done.stdout, bits.size)
    return reference.compare(expected, observed)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sinc3"))
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "sinc3_tb.vvp"

    try:
        # Compile the decimator with its testbench
        print("sinc3_bench: compiling with Icarus", flush=True)
        done = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary), *SOURCES])
        print(done.stdout + done.stderr, end="")
        if done.returncode != 0:
            raise RuntimeError(f"iverilog failed with exit {done.returncode}")

        # Check every case against the reference
        checked = mismatches = 0
        for name in CASES:
            case_checked, case_mismatches = check_case(binary, name)
            print(f"sinc3_bench: {name}: {case_checked} words checked, {case_mismatches} mismatches", flush=True)
            checked += case_checked
            mismatches += case_mismatches
    except (RuntimeError, ValueError) as error:
        print(f"sinc3_bench: {error}")
        return 1

    print(f"mismatches = {mismatches}")
    print(f"words_checked = {checked}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(use.ru_utime + use.ru_stime for use in usage):.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Sinc3 reference and testbench output

import re
from pathlib import Path

import numpy as np

DECIMATION = 16
ORDER = 3
FULL_SCALE = DECIMATION ** ORDER

# Bit i of a case is sampled at the i-th rising clock edge after reset. Each integrator register delays its sum by
# one edge, so the integrator chain's impulse response starts three edges late. Word k leaves at edge 16k + 15
# (the decimation counter reads 15 there, 16k + 15 edges after its reset) and holds c[16k + 12], where c is the
# bits convolved with the 46-tap kernel. The registers start at zero, so the first words see zeros before bit 0.
INTEGRATOR_DELAY = ORDER
FIRST_WORD_EDGE = DECIMATION - 1

WORD = re.compile(r"word (\d+) (\S+) (\S+)")
PROGRESS = re.compile(r"sinc3_tb: (case \S+, \d+ bits|\d+ of \d+ bits)")
DONE = re.compile(r"sinc3_tb: done after (\d+) bits")
RESET_PROGRESS = re.compile(r"sinc3_reset_tb: (seed \d+, \d+ clocks before, \d+ in and \d+ after reset"
                            r"|reset asserted|reset released)")
RESET_BEFORE = re.compile(r"sinc3_reset_tb: (\d+) of (\d+) output bits unknown before reset")
RESET_RESULT = re.compile(r"sinc3_reset_tb: (\d+) unknown output bits in (\d+) samples")


def kernel():
    """Impulse response of ((1 - z^-16) / (1 - z^-1))^3, the convolution of three 16-tap boxcars."""
    taps = np.ones(1, dtype=np.int64)
    for _ in range(ORDER):
        taps = np.convolve(taps, np.ones(DECIMATION, dtype=np.int64))
    return taps


def read_case(path):
    """The bits of a case file: one 0 or 1 a line, and // comment lines, which $readmemb reads the same way."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read the case file {path}: {error}") from None
    bits = []
    for number, line in enumerate(text.splitlines(), 1):
        word = line.strip()
        if word.startswith("//"):
            continue
        if word not in ("0", "1"):
            raise ValueError(f"{path}:{number}: expected one bit, got {line!r}")
        bits.append(int(word))
    if len(bits) < len(kernel()) + DECIMATION:
        raise ValueError(f"{path} holds {len(bits)} bits, too few for one full window and one word")
    return np.array(bits, dtype=np.int64)


def write_case(path, bits, title):
    """Write bits one a line under // comment lines."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.isin(bits, (0, 1)).all():
        raise ValueError("a case holds a sequence of 0 and 1")
    lines = [f"// {line}" for line in title.splitlines()]
    lines += [str(int(bit)) for bit in bits]
    Path(path).write_text("\n".join(lines) + "\n")


def expected_words(bits):
    """Each output word's clock edge and value, by direct convolution of the bits with the kernel."""
    bits = np.asarray(bits, dtype=np.int64)
    if bits.ndim != 1 or bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise ValueError("the bits must be a non-empty sequence of 0 and 1")
    filtered = np.convolve(bits, kernel())[:bits.size]
    edges = np.arange(FIRST_WORD_EDGE, bits.size, DECIMATION)
    return {int(edge): int(filtered[edge - INTEGRATOR_DELAY]) for edge in edges}


def parse_bench(text, count):
    """Words from the testbench's output as {edge: (valid, data)}; every line must be known and the run whole."""
    words = {}
    done = None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = WORD.fullmatch(line)
        if match:
            edge = int(match.group(1))
            if edge in words:
                raise ValueError(f"the testbench printed edge {edge} twice")
            if done is not None:
                raise ValueError(f"the testbench printed a word after its last line: {line!r}")
            words[edge] = (match.group(2), match.group(3))
            continue
        match = DONE.fullmatch(line)
        if match:
            if done is not None:
                raise ValueError("the testbench finished twice")
            done = int(match.group(1))
            continue
        if not PROGRESS.fullmatch(line):
            raise ValueError(f"unknown line from the testbench: {line!r}")
    if done is None:
        raise ValueError("the testbench did not finish")
    if done != count:
        raise ValueError(f"the testbench drove {done} bits of {count}")
    return words


def compare(expected, observed):
    """Words checked and mismatches: a word that differs, is unknown, is missing or comes at a wrong edge."""
    checked = 0
    mismatches = 0
    for edge, value in expected.items():
        if edge not in observed:
            mismatches += 1
            continue
        checked += 1
        valid, data = observed[edge]
        if valid != "1" or not data.isdigit() or int(data) != value:
            mismatches += 1
    mismatches += len(set(observed) - set(expected))
    return checked, mismatches


def parse_reset(text, samples):
    """Unknown output bits after the asynchronous clear, from the reset test's output."""
    before = result = None
    for line in text.splitlines():
        line = line.strip()
        if not line or RESET_PROGRESS.fullmatch(line):
            continue
        match = RESET_BEFORE.fullmatch(line)
        if match and before is None:
            before = (int(match.group(1)), int(match.group(2)))
            continue
        match = RESET_RESULT.fullmatch(line)
        if match and result is None:
            result = (int(match.group(1)), int(match.group(2)))
            continue
        raise ValueError(f"unknown or repeated line from the reset test: {line!r}")
    if before is None or result is None:
        raise ValueError("the reset test did not finish")

    # Check that the registers started unknown, which the test needs to show anything
    if before[0] == 0:
        raise ValueError("no output bit was unknown before reset, so the test cannot see a register without reset")
    if result[1] != samples:
        raise ValueError(f"the reset test took {result[1]} samples of {samples}")
    return result[0]

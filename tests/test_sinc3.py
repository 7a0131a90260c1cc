# Sinc3 reference tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import sinc3_reference as reference  # noqa: E402

HEAD = [1, 3, 6, 10, 15, 21, 28, 36, 45, 55, 66, 78, 91, 105, 120, 136, 150, 162, 172, 180, 186, 190, 192]


def bench_output(words, count, extra=()):
    lines = [f"sinc3_tb: case tests/cases/x.txt, {count} bits"]
    lines += [f"word {edge} {valid} {data}" for edge, (valid, data) in words.items()]
    lines += list(extra)
    lines.append(f"sinc3_tb: done after {count} bits")
    return "\n".join(lines) + "\n"


def reset_output(before=14, unknown=0, samples=119):
    return "\n".join([
        "sinc3_reset_tb: seed 7, 40 clocks before, 8 in and 110 after reset",
        f"sinc3_reset_tb: {before} of 14 output bits unknown before reset",
        "sinc3_reset_tb: reset asserted",
        "sinc3_reset_tb: reset released",
        f"sinc3_reset_tb: {unknown} unknown output bits in {samples} samples",
    ]) + "\n"


def test_kernel_is_three_boxcars_summing_to_full_scale():
    print("46 symmetric taps rising as (n+2)(n+1)/2, peaking at 192 and summing to 4096")
    taps = reference.kernel()
    assert len(taps) == 46
    assert list(taps[:23]) == HEAD
    assert list(taps[23:]) == HEAD[::-1]
    assert taps.sum() == 4096


def test_impulse_lands_on_the_derived_phase():
    print("a one at bit 100 gives taps 8, 24 and 40 in the words of edges 111, 127 and 143, and zero elsewhere")
    bits = np.zeros(400, dtype=int)
    bits[100] = 1
    words = reference.expected_words(bits)
    assert list(words) == list(range(15, 400, 16))
    assert {edge: value for edge, value in words.items() if value} == {111: 45, 127: 190, 143: 21}


def test_all_ones_reach_full_scale_after_the_start():
    print("all ones give 455, 3130 and 4095 while the window fills, then 4096")
    words = reference.expected_words(np.ones(160, dtype=int))
    assert list(words.values())[:4] == [455, 3130, 4095, 4096]
    assert set(list(words.values())[3:]) == {4096}


def test_ones_then_zeros_fall_to_zero():
    print("1000 ones then 1000 zeros end on words of 0")
    words = reference.expected_words(np.r_[np.ones(1000, dtype=int), np.zeros(1000, dtype=int)])
    assert words[991] == 4096
    assert words[1983] == 0
    assert min(words.values()) == 0 and max(words.values()) == 4096


def test_expected_words_reject_a_bit_that_is_not_binary():
    print("a 2 among the bits is an error")
    with pytest.raises(ValueError):
        reference.expected_words([0, 1, 2, 1])


def test_case_file_reads_back(tmp_path):
    print("write a case with a comment and read the same bits back")
    bits = np.r_[np.ones(40, dtype=int), np.zeros(30, dtype=int), 1]
    path = tmp_path / "case.txt"
    reference.write_case(path, bits, "title\nsecond line")
    assert path.read_text().startswith("// title\n// second line\n1\n")
    assert list(reference.read_case(path)) == list(bits)


@pytest.mark.parametrize("text", [
    "1\n" * 30 + "2\n" + "0\n" * 40,
    "1\n" * 30 + "01\n" + "0\n" * 40,
    "1\n" * 30 + "1 0\n" + "0\n" * 40,
    "1\n" * 30 + "x\n" + "0\n" * 40,
    "1\n" * 30 + "# note\n" + "0\n" * 40,
    "1\n" * 61,
    "",
])
def test_garbled_or_short_case_fails(tmp_path, text):
    print("a bit other than 0 or 1, two on a line, a foreign comment, too few bits or none is an error")
    path = tmp_path / "case.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        reference.read_case(path)


def test_missing_case_fails(tmp_path):
    print("a case file that does not exist is an error")
    with pytest.raises(ValueError):
        reference.read_case(tmp_path / "none.txt")


def test_matching_words_count_as_checked():
    print("two words equal to the reference give 2 checked and 0 mismatches")
    expected = {15: 455, 31: 3130}
    observed = reference.parse_bench(bench_output({15: ("1", "455"), 31: ("1", "3130")}, 40), 40)
    assert reference.compare(expected, observed) == (2, 0)


@pytest.mark.parametrize("observed", [
    {15: ("1", "456"), 31: ("1", "3130")},
    {15: ("1", "454"), 31: ("1", "3130")},
    {15: ("1", "3130"), 31: ("1", "455")},
    {15: ("1", "x"), 31: ("1", "3130")},
    {15: ("1", "X"), 31: ("1", "3130")},
    {15: ("x", "455"), 31: ("1", "3130")},
])
def test_wrong_swapped_or_unknown_word_is_a_mismatch(observed):
    print("a word one above or below, two words swapped, unknown data or an unknown valid is a mismatch")
    checked, mismatches = reference.compare({15: 455, 31: 3130}, observed)
    assert checked == 2
    assert mismatches == (2 if observed[15][1] == "3130" else 1)


def test_missing_and_early_words_are_mismatches():
    print("a word a cycle early counts once as missing and once as unexpected")
    checked, mismatches = reference.compare({15: 455, 31: 3130}, {14: ("1", "455"), 31: ("1", "3130")})
    assert (checked, mismatches) == (1, 2)


@pytest.mark.parametrize("text", [
    bench_output({15: ("1", "455")}, 40).replace("sinc3_tb: done after 40 bits\n", ""),
    bench_output({15: ("1", "455")}, 39),
    bench_output({15: ("1", "455")}, 40, ["warning: something"]),
    bench_output({15: ("1", "455")}, 40, ["word 15 1 455"]),
    bench_output({15: ("1", "455")}, 40, ["word 31 1"]),
    bench_output({15: ("1", "455")}, 40) + "word 31 1 3130\n",
    "",
])
def test_garbled_or_short_bench_output_fails(text):
    print("no last line, a short run, an unknown line, a repeated or short word, or a word after the end fails")
    with pytest.raises(ValueError):
        reference.parse_bench(text, 40)


def test_reset_output_gives_its_count():
    print("the reset test's count of unknown bits is read, 0 and 3")
    assert reference.parse_reset(reset_output(), 119) == 0
    assert reference.parse_reset(reset_output(unknown=3), 119) == 3


@pytest.mark.parametrize("text", [
    reset_output(before=0),
    reset_output(samples=118),
    reset_output().replace("sinc3_reset_tb: 0 unknown output bits in 119 samples\n", ""),
    reset_output() + "sinc3_reset_tb: 0 unknown output bits in 119 samples\n",
    reset_output() + "VCD warning\n",
    "",
])
def test_garbled_or_vacuous_reset_output_fails(text):
    print("registers known before reset, a short run, a missing or repeated count or an unknown line fails")
    with pytest.raises(ValueError):
        reference.parse_reset(text, 119)

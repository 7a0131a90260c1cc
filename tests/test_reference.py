# Reference core run parsing tests

import numpy as np
import pytest

from gazdel import reference

SUPPLY = 1.2
PERIOD = reference.PERIOD
EDGE = 2e-9


def ramp(times, moment, before, after):
    """A level that moves from before to after in EDGE, starting at moment."""
    share = np.clip((times - moment) / EDGE, 0, 1)
    return before + (after - before) * share


def moves_table(bits, phase1, phase2, reference_phase1, reference_phase2, step=5e-9):
    """A moves table with phases and DAC lines as the clock generator and DAC logic make them.

    vcm holds phase1[n] through phase 1 of loop period n and phase2[n] through its phase 2, and vref likewise.
    """
    periods = reference.RESET_PERIODS + len(bits)
    stop = reference.CLOCK_START + (periods + 0.2) * PERIOD
    times = np.arange(0, stop, step)
    p1 = np.zeros_like(times)
    p2 = np.full_like(times, SUPPLY)
    d1, d0 = np.zeros_like(times), np.full_like(times, SUPPLY)
    vcm, vref = np.full_like(times, 0.55), np.full_like(times, 0.8)
    levels = [0] * reference.RESET_PERIODS + list(bits)
    for index in range(periods):
        start = reference.CLOCK_START + index * PERIOD
        loop = index - reference.RESET_PERIODS
        p2 = ramp(times, start + 10e-9, p2, 0)
        p1 = ramp(times, start + 20e-9, p1, SUPPLY)
        p1 = ramp(times, start + PERIOD / 2 + 10e-9, p1, 0)
        p2 = ramp(times, start + PERIOD / 2 + 20e-9, p2, SUPPLY)
        d1 = ramp(times, start + 15e-9, d1, 0)
        d0 = ramp(times, start + 15e-9, d0, 0)
        d1 = ramp(times, start + PERIOD / 2 + 25e-9, d1, SUPPLY * levels[index])
        d0 = ramp(times, start + PERIOD / 2 + 25e-9, d0, SUPPLY * (1 - levels[index]))
        if loop >= 0:
            vcm = ramp(times, start + 30e-9, vcm, phase1[loop])
            vcm = ramp(times, start + PERIOD / 2 + 30e-9, vcm, phase2[loop])
            vref = ramp(times, start + 30e-9, vref, reference_phase1[loop])
            vref = ramp(times, start + PERIOD / 2 + 30e-9, vref, reference_phase2[loop])
    p2 = ramp(times, reference.CLOCK_START + periods * PERIOD + 10e-9, p2, 0)
    rows = np.column_stack([times, vref, vcm, p1, p2, d1, d0])
    header = "time v(vref) v(vcm) v(p1) v(p2) v(d1) v(d0)"
    return header + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n"


BITS = [0, 1, 1, 0, 1, 0, 0, 1, 1, 0]
# vcm and vref levels with one value per period, so that a sample from the wrong period or phase shows
PHASE1 = [0.5500 + 1e-6 * (index + 1) for index in range(len(BITS))]
PHASE2 = [0.5500 - 1e-5 * bit - 1e-7 * index for index, bit in enumerate(BITS)]
VREF1 = [0.8003 + 1e-7 * index for index in range(len(BITS))]
VREF2 = [0.8000 + 2e-4 * bit + 1e-8 * index for index, bit in enumerate(BITS)]


@pytest.fixture(scope="module")
def table():
    return moves_table(BITS, PHASE1, PHASE2, VREF1, VREF2)


def test_phase_samples_take_each_level_at_the_end_of_its_own_phase(table):
    print("sample vref and vcm where p1 and p2 fall, in every loop period")
    columns = reference.bitstream.read_columns(table, reference.MOVES_COLUMNS)
    samples = reference.phase_samples(columns, SUPPLY, BITS)
    assert samples["vcm_phase1"] == pytest.approx(PHASE1, abs=1e-12)
    assert samples["vcm_phase2"] == pytest.approx(PHASE2, abs=1e-12)
    assert samples["vref_phase1"] == pytest.approx(VREF1, abs=1e-12)
    assert samples["vref_phase2"] == pytest.approx(VREF2, abs=1e-12)


def test_moves_sort_residues_by_the_bit_before_and_vref_by_the_own_bit(table):
    print("sort the counted periods of a known table")
    figures, detail = reference.moves_figures(table, SUPPLY, BITS)
    first = reference.FIRST_COUNTED
    residues = np.array(PHASE1) - np.array(PHASE2)
    own, before = np.array(BITS[first:]), np.array(BITS[first - 1:-1])
    assert figures["vcm_residue_zero_v"] == pytest.approx(residues[first:][before == 0].mean(), abs=1e-12)
    assert figures["vcm_residue_one_v"] == pytest.approx(residues[first:][before == 1].mean(), abs=1e-12)
    assert figures["vref_zero_v"] == pytest.approx(np.array(VREF2[first:])[own == 0].mean(), abs=1e-12)
    assert figures["vref_one_v"] == pytest.approx(np.array(VREF2[first:])[own == 1].mean(), abs=1e-12)
    assert figures["vref_one_v"] - figures["vref_zero_v"] == pytest.approx(2e-4, abs=1e-7)
    assert figures["vref_phase1_v"] == pytest.approx(np.mean(VREF1[first:]), abs=1e-12)
    assert figures["vcm_v"] == pytest.approx(np.mean(PHASE2[first:]), abs=1e-12)
    assert figures["vcm_zero_v"] == pytest.approx(np.array(PHASE2[first:])[own == 0].mean(), abs=1e-12)
    assert figures["vcm_one_v"] == pytest.approx(np.array(PHASE2[first:])[own == 1].mean(), abs=1e-12)
    assert figures["vcm_one_v"] < figures["vcm_zero_v"]
    assert figures["vcm_phase1_zero_v"] == pytest.approx(np.array(PHASE1[first:])[before == 0].mean(), abs=1e-12)
    assert figures["vcm_phase1_one_v"] == pytest.approx(np.array(PHASE1[first:])[before == 1].mean(), abs=1e-12)
    assert detail["counts"] == {"vref_zero": int(np.sum(own == 0)), "vref_one": int(np.sum(own == 1)),
                                "vcm_residue_zero": int(np.sum(before == 0)), "vcm_residue_one": int(np.sum(before == 1))}


def samples_of(phase1, phase2, vref=0.8):
    count = len(phase1)
    return {"vcm_phase1": np.array(phase1), "vcm_phase2": np.array(phase2),
            "vref_phase1": np.full(count, vref), "vref_phase2": np.full(count, vref)}


def test_residue_keeps_its_sign_and_counts_only_from_the_first_counted_period():
    print("signed residues, phase 1 minus phase 2, with a large one before the counted periods")
    bits = [0, 1, 0, 0, 1, 1, 0]
    phase2 = [0.55] * 7
    phase1 = [0.56, 0.56, 0.5501, 0.5498, 0.5503, 0.5497, 0.5502]
    figures, detail = reference.sort_moves(bits, samples_of(phase1, phase2), first=3)
    # Counted periods 3 to 6 have the bits before 0, 0, 1, 1
    assert figures["vcm_residue_zero_v"] == pytest.approx((-0.2e-3 + 0.3e-3) / 2, abs=1e-12)
    assert figures["vcm_residue_one_v"] == pytest.approx((-0.3e-3 + 0.2e-3) / 2, abs=1e-12)
    assert detail["worst"]["vcm_residue_zero_v"] == pytest.approx(0.3e-3, abs=1e-12)
    assert detail["worst"]["vcm_residue_one_v"] == pytest.approx(-0.3e-3, abs=1e-12)


@pytest.mark.parametrize("residues, worst", [([0.1e-3, -0.25e-3], -0.25e-3), ([-0.25e-3, 0.1e-3], -0.25e-3),
                                             ([0.25e-3, -0.1e-3], 0.25e-3), ([-0.1e-3, 0.25e-3], 0.25e-3)])
def test_worst_residue_is_the_largest_in_either_order_with_its_sign(residues, worst):
    print(f"worst of {residues}")
    bits = [0, 0, 0, 0, 1, 0]
    phase1 = [0.55, 0.55, 0.55 + residues[0], 0.55 + residues[1], 0.55, 0.55]
    figures, detail = reference.sort_moves(bits, samples_of(phase1, [0.55] * 6), first=2)
    assert detail["worst"]["vcm_residue_zero_v"] == pytest.approx(worst, abs=1e-12)


def test_sort_refuses_a_missing_bit_or_unequal_lengths():
    print("no one among the counted periods, and one sample too few")
    with pytest.raises(ValueError, match="bit 1"):
        reference.sort_moves([1, 0, 0, 0], samples_of([0.55] * 4, [0.55] * 4), first=2)
    samples = samples_of([0.55] * 5, [0.55] * 5)
    samples["vcm_phase2"] = samples["vcm_phase2"][:-1]
    with pytest.raises(ValueError, match="periods"):
        reference.sort_moves([0, 1, 0, 1, 0], samples, first=2)


def test_dac_lines_that_disagree_with_the_bits_fail(table):
    print("a table whose DAC lines hold other bits than the run was given")
    with pytest.raises(ValueError, match="DAC lines"):
        reference.moves_figures(table, SUPPLY, [1 - bit for bit in BITS])


def test_missing_or_garbled_moves_tables_fail(table):
    print("a table without vcm, with a word in place of a number, cut short, and empty")
    with pytest.raises(ValueError, match="v\\(vcm\\)"):
        reference.moves_figures(table.replace("v(vcm)", "v(other)", 1), SUPPLY, BITS)
    lines = table.splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    with pytest.raises(ValueError, match="number"):
        reference.moves_figures("\n".join(lines), SUPPLY, BITS)
    with pytest.raises(ValueError):
        reference.moves_figures("\n".join(table.splitlines()[:len(lines) * 2 // 3]), SUPPLY, BITS)
    with pytest.raises(ValueError):
        reference.moves_figures("", SUPPLY, BITS)


def test_absurd_levels_are_refused():
    print("a vref far from 0.8 V and a residue of 20 mV")
    good = {"vref_zero_v": 0.8, "vref_one_v": 0.8002, "vref_phase1_v": 0.8, "vcm_v": 0.55, "vcm_zero_v": 0.55,
            "vcm_one_v": 0.5498, "vcm_phase1_zero_v": 0.5501, "vcm_phase1_one_v": 0.5499,
            "vcm_residue_zero_v": 1e-4, "vcm_residue_one_v": -1e-4}
    reference.check_moves(good)
    with pytest.raises(ValueError, match="vref_one_v"):
        reference.check_moves({**good, "vref_one_v": 0.4})
    with pytest.raises(ValueError, match="vcm_residue_zero_v"):
        reference.check_moves({**good, "vcm_residue_zero_v": -0.02})
    with pytest.raises(ValueError, match="vcm_phase1_one_v"):
        reference.check_moves({**good, "vcm_phase1_one_v": 0.45})


def test_loop_periods_cover_both_bits_in_and_before_the_counted_periods():
    print("run lengths for the ideal bits at 0.05 and 0.75 V")
    low = [int(bit) for bit in "0110000000001000000000"]
    high = [int(bit) for bit in "0110111111110111111111"]
    assert reference.loop_periods(low, first=3, minimum=8) == 13
    assert reference.loop_periods(low, first=4, minimum=8) == 14
    assert reference.loop_periods(high, first=3, minimum=8) == 11
    with pytest.raises(ValueError):
        reference.loop_periods([0] * 30, first=3, minimum=8)


def test_bit_source_moves_each_bit_after_its_own_clock_edge():
    print("bits 0 1 1 0 1 after two reset periods")
    lines = reference.bit_source([0, 1, 1, 0, 1]).strip().rstrip(")").splitlines()
    steps = [line.lstrip("+ ").split() for line in lines[1:]]
    starts = [reference.CLOCK_START + (reference.RESET_PERIODS + loop) * PERIOD + reference.BIT_DELAY
              for loop in (1, 3, 4)]
    assert [float(step[0]) for step in steps] == pytest.approx(starts, abs=1e-12)
    assert [(step[1], step[3]) for step in steps] == [("0", "{vdd}"), ("{vdd}", "0"), ("0", "{vdd}")]
    with pytest.raises(ValueError):
        reference.bit_source([0, 2, 1])


def decision_table(levels, vcm, rising, falling, flip_at=None, step=2e-9):
    """A staircase run whose comparator decides x2 - vcm against rising after a 0 and falling after a 1."""
    period, start = reference.DECISION_PERIOD, reference.DECISION_START
    stop = start + (len(levels) - 0.5) * period
    times = np.arange(0, stop, step)
    clock = np.zeros_like(times)
    x2 = np.full_like(times, levels[0])
    q = np.zeros_like(times)
    decided = False
    for index, level in enumerate(levels):
        edge = start + index * period
        if index:
            x2 = ramp(times, edge - period / 2 + reference.STEP_DELAY, x2, level)
        clock = ramp(times, edge, clock, SUPPLY)
        clock = ramp(times, edge + period / 2, clock, 0)
        # Kick x2 by 0.3 mV as the edge starts, which the threshold must not see
        x2 = x2 + 0.3e-3 * ((times > edge - 1e-9) & (times < edge + 6e-9))
        decided = level - vcm > (falling if decided else rising)
        q = ramp(times, edge + 4e-9, q, SUPPLY * decided)
        if index == flip_at:
            q = ramp(times, edge + 0.3 * period, q, SUPPLY * (not decided))
    rows = np.column_stack([times, clock, q, SUPPLY - q, x2, np.full_like(times, vcm)])
    return "time v(clk) v(q) v(qb) v(x2) v(vcm)\n" + "\n".join(" ".join(f"{value:.12e}" for value in row)
                                                            for row in rows) + "\n"


def test_staircase_gives_a_known_threshold_and_hysteresis():
    print("thresholds 0.73 mV after a 0 and 0.52 mV after a 1, 0.1 mV steps")
    levels = reference.staircase(0.5495, 0.5545, 1e-4)
    text = decision_table(levels, 0.5505, 0.73e-3, 0.52e-3)
    found = reference.threshold_figures(text, SUPPLY, len(levels))
    assert found["rising_v"] == pytest.approx(0.75e-3, abs=1e-9)
    assert found["falling_v"] == pytest.approx(0.55e-3, abs=1e-9)
    assert found["threshold_v"] == pytest.approx(0.65e-3, abs=1e-9)
    assert found["hysteresis_v"] == pytest.approx(0.2e-3, abs=1e-9)
    assert found["resolution_v"] == pytest.approx(1e-4, abs=1e-9)


def test_staircase_threshold_follows_the_sign_of_the_offset():
    print("a threshold below vcm")
    levels = reference.staircase(0.5470, 0.5520, 1e-4)
    found = reference.threshold_figures(decision_table(levels, 0.5505, -1.42e-3, -1.42e-3), SUPPLY, len(levels))
    assert found["threshold_v"] == pytest.approx(-1.45e-3, abs=1e-9)
    assert found["hysteresis_v"] == pytest.approx(0, abs=1e-9)


def test_staircase_that_never_crosses_or_flips_back_fails():
    print("a threshold above the staircase, and a decision that changes in its evaluation")
    levels = reference.staircase(0.5495, 0.5545, 1e-4)
    with pytest.raises(ValueError, match="rising"):
        reference.threshold_figures(decision_table(levels, 0.5505, 5e-3, 5e-3), SUPPLY, len(levels))
    with pytest.raises(ValueError, match="decision 7"):
        reference.threshold_figures(decision_table(levels, 0.5505, 1e-3, 1e-3, flip_at=7), SUPPLY, len(levels))


def test_staircase_threshold_refuses_a_decision_that_goes_back():
    print("decisions 0 0 1 0 1 on the way up")
    offsets = [0.1e-3, 0.2e-3, 0.3e-3, 0.4e-3, 0.5e-3, 0.5e-3, 0.4e-3, 0.3e-3, 0.2e-3, 0.1e-3]
    decided = [False, False, True, False, True, True, True, False, False, False]
    with pytest.raises(ValueError, match="rising"):
        reference.staircase_threshold(offsets, decided)
    with pytest.raises(ValueError, match="even"):
        reference.staircase_threshold(offsets[:-1], decided[:-1])


def test_missing_or_garbled_threshold_tables_fail():
    print("a table without q, with a word in place of a number, and cut short")
    levels = reference.staircase(0.5495, 0.5545, 1e-4)
    text = decision_table(levels, 0.5505, 0.7e-3, 0.7e-3)
    with pytest.raises(ValueError, match="v\\(q\\)"):
        reference.threshold_figures(text.replace("v(q)", "v(k)", 1), SUPPLY, len(levels))
    lines = text.splitlines()
    lines[40] = "0.1 nan 0 0 0 0"
    with pytest.raises(ValueError):
        reference.threshold_figures("\n".join(lines), SUPPLY, len(levels))
    with pytest.raises(ValueError):
        reference.threshold_figures("\n".join(lines[:len(lines) // 2]), SUPPLY, len(levels))


def test_staircase_levels_go_up_and_back_down():
    print("0.5495 to 0.5545 V in 0.1 mV steps")
    levels = reference.staircase(0.5495, 0.5545, 1e-4)
    assert len(levels) == 102
    assert levels[0] == pytest.approx(0.5495) and levels[50] == pytest.approx(0.5545)
    assert levels[51:] == pytest.approx(levels[:51][::-1])
    with pytest.raises(ValueError):
        reference.staircase(0.5495, 0.54955, 1e-4)

# Behavioural model tests

import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from gazdel import model, spectrum

EXAMPLE = Path(__file__).parent / "cases" / "model_example.json"


def example_data():
    return json.loads(EXAMPLE.read_text())


def ideal_with(**changes):
    return dataclasses.replace(model.ideal_parameters(), **changes)


def ota_with_gain(gain_db, output_v=(0.25, 0.4, 0.55, 0.7, 0.85)):
    return dataclasses.replace(
        model.ideal_parameters().ota1, output_v=np.array(output_v, dtype=float),
        gain_db=np.broadcast_to(np.asarray(gain_db, dtype=float), len(output_v)).copy())


# Ideal loop

def plain_loop(vin):
    """The ideal loop's three equations, one row per input sequence."""
    x1 = np.full(vin.shape[0], 0.55)
    x2 = np.full(vin.shape[0], 0.55)
    bits = np.zeros(vin.shape, dtype=int)
    states = np.zeros(vin.shape)
    for n in range(vin.shape[1]):
        q = x2 > 0.55
        bits[:, n] = q
        states[:, n] = x1
        vdac = 0.8 * q
        x1, x2 = x1 + 0.15 * (vin[:, n] - vdac), x2 + 0.16 * (x1 - 0.55) + 0.09 * (0.4 - vdac)
    return bits, states


def test_ideal_bits_from_reset():
    print("the ideal loop at 0.5 V starts 0 1 1 0 1 0 1 1 0 1 0 1 1 0")
    assert list(model.ideal_bits(0.5, 14)) == [0, 1, 1, 0, 1, 0, 1, 1, 0, 1, 0, 1, 1, 0]


@pytest.mark.parametrize("terms", ["none", "all"])
def test_ideal_density_at_half_a_volt(terms):
    print(f"ideal parameters, terms {terms}: 160 ones in 256 periods after 32")
    assert model.ones_density(model.ideal_parameters(), 0.5, 32, 256, terms=terms) == 0.625


def test_every_term_off_follows_the_plain_loop():
    print("x1 of the model with every term off against the plain loop at 0.3123 and 0.5071 V")
    parameters = model.load_parameters(EXAMPLE)
    parameters = dataclasses.replace(parameters, capacitors=dataclasses.replace(
        parameters.capacitors, c1=0.15e-12, c2=1e-12, c3=0.16e-12, c4=0.09e-12, c5=1e-12))
    # Inputs off round values keep x2 away from exact ties with vcm, which rounding could break either way
    vin = np.array([[0.3123], [0.5071]]) * np.ones((1, 200))
    bits, x1, _ = model.simulate(parameters, vin[:, :1], 200, terms="none")
    plain_bits, plain_x1 = plain_loop(vin)
    assert np.array_equal(bits, plain_bits)
    assert np.max(np.abs(x1 - plain_x1)) < 1e-12


def test_ideal_peak_sqnr_matches_the_plain_loop():
    print("peak SQNR from -10 to -1 dBFS: model with every term off against the plain loop and a plain FFT")
    sweep = model.sndr_peak(model.ideal_parameters())
    length, startup = 2 ** 16, 512
    tone_bin = 25
    index = np.arange(startup + length) - startup
    amplitudes = 0.4 * 10 ** (np.arange(-10, 0) / 20)
    vin = 0.4 + amplitudes[:, None] * np.sin(2 * np.pi * tone_bin * index / length)
    bits = plain_loop(vin)[0][:, startup:]

    # Take the tone's three bins against the rest of the band from bin 2 to 1 kHz, under a Hann window
    window = np.hanning(length + 1)[:-1]
    power = np.abs(np.fft.rfft(bits * window, axis=1)) ** 2
    signal = power[:, tone_bin - 1:tone_bin + 2].sum(axis=1)
    noise = power[:, 2:257].sum(axis=1) - signal
    plain_peak = np.max(10 * np.log10(signal / noise))
    print(f"model {sweep.ideal_sqnr_peak_db:.2f} dB at {sweep.ideal_peak_amplitude_dbfs} dBFS, plain loop "
          f"{plain_peak:.2f} dB")
    assert sweep.ideal_sqnr_peak_db == pytest.approx(plain_peak, abs=1.0)
    assert sweep.sndr_peak_db == pytest.approx(sweep.ideal_sqnr_peak_db, abs=1e-9)
    assert sweep.tones[0].frequency_hz == pytest.approx(25 * 256e3 / 2 ** 16)


# Offsets and references

def count_shift(parameters, terms, vin=0.4, counted=1024):
    plain = model.ones_density(model.ideal_parameters(), vin, 32, counted, terms="none") * counted
    moved = model.ones_density(parameters, vin, 32, counted, terms=terms) * counted
    return moved - plain


@pytest.mark.parametrize("offset", [0.008, -0.008])
def test_offset_moves_the_count(offset):
    print(f"{offset * 1e3:+.0f} mV at 0.4 V over 1024 periods moves the count by {1024 * offset / 0.8:+.2f}")
    shift = count_shift(ideal_with(integrator1_offset_v=offset), {"integrator1_offset"})
    print(f"moved by {shift:+.0f}")
    assert shift == pytest.approx(1024 * offset / 0.8, abs=1.0)


@pytest.mark.parametrize("offset", [0.01, -0.01])
def test_comparator_offset_moves_x2(offset):
    print(f"a {offset * 1e3:+.0f} mV comparator offset moves x2 by about as much at 0.4123 V and keeps the density")
    parameters = ideal_with(comparator_offset_v=offset)
    plain_bits, _, plain_x2 = model.simulate(parameters, 0.4123, 1056, terms="none")
    bits, _, x2 = model.simulate(parameters, 0.4123, 1056, terms={"comparator_offset"})
    assert np.mean(x2[:, 32:]) - np.mean(plain_x2[:, 32:]) == pytest.approx(offset, abs=0.002)
    assert abs(int(bits[0, 32:].sum()) - int(plain_bits[0, 32:].sum())) <= 1


@pytest.mark.parametrize("field, values, terms", [
    ("vref_one_v", [0.81], {"vref"}),
    ("vcm_phase1_zero_v", [0.558], {"vcm"}),
    ("vcm_phase1_one_v", [0.538], {"vcm"}),
    ("vcm_one_v", [0.545], {"vcm"}),
])
def test_reference_error_moves_the_count(field, values, terms):
    print(f"{field} of {values[0]} V moves the count at 0.4 V as the mean charge balance says")
    parameters = model.ideal_parameters()
    parameters = dataclasses.replace(
        parameters, reference=dataclasses.replace(parameters.reference, **{field: np.array(values)}))
    expected = 1024 * (model.expected_density(parameters, 0.4, terms) - 0.5)
    shift = count_shift(parameters, terms)
    print(f"moved by {shift:+.0f} against {expected:+.2f}")
    assert abs(expected) > 3
    assert shift == pytest.approx(expected, abs=1.0)


def test_vcm_residue_in_the_first_period():
    print("a +5 mV residue after the reset's zero: x1 steps by 0.15 (vin - r), x2 by 0.09 (0.4 V - r)")
    # C3 samples x1 and vcm1 both moved by r, so only C4's sample of vcm1 and C1's charge carry it
    residue = 0.005
    parameters = model.ideal_parameters()
    parameters = dataclasses.replace(parameters, reference=dataclasses.replace(
        parameters.reference, vcm_phase1_zero_v=np.array([0.55 + residue])))
    caps = parameters.capacitors
    _, x1, x2 = model.simulate(parameters, 0.3, 2, terms={"vcm"})
    assert x1[0, 1] - 0.55 == pytest.approx(caps.c1 / caps.c2 * (0.3 - residue), rel=1e-9)
    assert x2[0, 1] - 0.55 == pytest.approx(caps.c4 / caps.c5 * (0.4 - residue), rel=1e-9)


def test_vref_levels_in_the_first_periods():
    print("vref_phase1 of 0.82 V sets C4's first step, vref_one of 0.79 V the first one fed back")
    parameters = model.ideal_parameters()
    parameters = dataclasses.replace(parameters, reference=dataclasses.replace(
        parameters.reference, vref_phase1_v=np.array([0.82]), vref_one_v=np.array([0.79])))
    caps = parameters.capacitors
    bits, x1, x2 = model.simulate(parameters, 0.5, 3, terms={"vref"})
    assert list(bits[0, :2]) == [0, 1]
    assert x2[0, 1] - 0.55 == pytest.approx(caps.c4 / caps.c5 * 0.41, rel=1e-9)
    assert x1[0, 2] - x1[0, 1] == pytest.approx(caps.c1 / caps.c2 * (0.5 - 0.79), rel=1e-9)


def test_vcm_residue_follows_the_bit_before():
    print("a residue after a one only, at 0.5 V with bits 0 1 1: period 1 follows a zero, period 2 a one")
    residue = 0.004
    parameters = model.ideal_parameters()
    parameters = dataclasses.replace(parameters, reference=dataclasses.replace(
        parameters.reference, vcm_phase1_one_v=np.array([0.55 + residue])))
    ratio = parameters.capacitors.c1 / parameters.capacitors.c2
    bits, x1, _ = model.simulate(parameters, 0.5, 4, terms={"vcm"})
    assert list(bits[0, :3]) == [0, 1, 1]
    assert x1[0, 2] - x1[0, 1] == pytest.approx(ratio * (0.5 - 0.8), rel=1e-9)
    assert x1[0, 3] - x1[0, 2] == pytest.approx(ratio * (0.5 - 0.8 - residue), rel=1e-9)


def test_quadratic_one_level_gives_its_second_harmonic():
    print("vref_one = 0.8 V + c (vin - 0.4 V)^2 at -3 dBFS")
    # With the density d = vin / vref_one(vin) and u = vin - 0.4 V = A sin, d holds -(c/1.6) u^2, so its second
    # harmonic is c A^2 / 3.2 against a fundamental of A / 0.8, which is c A / 4.
    curvature = 0.0141
    amplitude = 0.4 * 10 ** (-3 / 20)
    expected = 20 * math.log10(curvature * amplitude / 4)
    points = np.array([0.05, 0.5, 0.75])
    parameters = model.ideal_parameters()
    parameters = dataclasses.replace(parameters, reference=dataclasses.replace(
        parameters.reference, vin_v=points, vref_zero_v=np.full(3, 0.8), vref_phase1_v=np.full(3, 0.8),
        vref_one_v=0.8 + curvature * (points - 0.4) ** 2, vcm_zero_v=np.full(3, 0.55),
        vcm_one_v=np.full(3, 0.55), vcm_phase1_zero_v=np.full(3, 0.55), vcm_phase1_one_v=np.full(3, 0.55)))
    result = model.sndr(parameters, [-3], terms={"vref"})[0]
    print(f"HD2 {result.hd2_dbc:.2f} dBc against {expected:.2f} dBc")
    assert result.hd2_dbc == pytest.approx(expected, abs=2.0)


# OTA gain and settling

def test_constant_gain_shrinks_the_first_steps():
    print("40 dB OTAs take 1/(1 + C_total/(C_feedback A)) of each first step at 0.5 V")
    parameters = ideal_with(
        ota1=ota_with_gain(40.0), ota2=ota_with_gain(40.0),
        capacitors=dataclasses.replace(model.ideal_parameters().capacitors, vg1=30e-15, vg2=20e-15))
    caps = parameters.capacitors
    _, x1, x2 = model.simulate(parameters, 0.5, 2, terms={"ota_gain"})
    expected = caps.c1 / caps.c2 * 0.5 / (1 + (caps.c1 + caps.c2 + caps.vg1) / (caps.c2 * 100))
    assert x1[0, 1] - 0.55 == pytest.approx(expected, rel=1e-6)
    expected = caps.c4 / caps.c5 * 0.4 / (1 + (caps.c3 + caps.c4 + caps.c5 + caps.vg2) / (caps.c5 * 100))
    assert x2[0, 1] - 0.55 == pytest.approx(expected, rel=1e-6)


def test_falling_gain_is_integrated_over_the_step():
    print("1/A from 1e-3 at 0.55 V to 0.1 at 0.85 V: the step solves the charge balance with e(x) in closed form")
    output = np.linspace(0.25, 0.85, 5)
    inverse = np.array([0.1, 0.01, 1e-3, 0.01, 0.1])
    parameters = ideal_with(ota1=ota_with_gain(-20 * np.log10(inverse), output_v=output))
    caps = parameters.capacitors

    # Integrate 1/A, linear from 1e-3 at 0.55 V to 0.01 at 0.7 V, in closed form
    def gain_error(x):
        return 1e-3 * (x - 0.55) + (0.01 - 1e-3) / 0.15 * (x - 0.55) ** 2 / 2

    vin = 0.8
    low, high = 0.55, 0.7
    for _ in range(60):
        middle = (low + high) / 2
        if caps.c2 * (middle - 0.55) + (caps.c1 + caps.c2) * gain_error(middle) > caps.c1 * vin:
            high = middle
        else:
            low = middle
    _, x1, _ = model.simulate(parameters, vin, 2, terms={"ota_gain"})
    ideal_step = caps.c1 / caps.c2 * vin
    print(f"step {x1[0, 1] - 0.55:.6f} V against {low - 0.55:.6f} V, ideal {ideal_step:.6f} V")
    assert x1[0, 1] == pytest.approx(low, abs=1e-7)
    assert ideal_step - (x1[0, 1] - 0.55) > 1.5 * ideal_step * 1.15e-3


def test_settling_error_in_each_region():
    print("linear, slewing then settling, and still slewing, for both signs")
    slew, tau, duration = 1e6, 1e-7, 1e-6
    assert model.settling_error(0.05, slew, tau, duration) == pytest.approx(0.05 * math.exp(-10))
    slewing = 0.5 / slew - tau
    assert model.settling_error(0.5, slew, tau, duration) == pytest.approx(0.1 * math.exp(-(duration - slewing) / tau))
    assert model.settling_error(-2.0, slew, tau, duration) == pytest.approx(-(2.0 - slew * duration))
    assert model.settling_error(-0.05, slew, tau, duration) == pytest.approx(-0.05 * math.exp(-10))
    steps = np.array([-0.3, 0.01, 0.3, 1.5])
    assert np.allclose(model.settling_error(steps, slew, tau, duration),
                       [model.settling_error(step, slew, tau, duration) for step in steps])


def test_slow_ota1_loses_part_of_the_first_step():
    print("OTA1 slewing at 0.02 V/us through the whole of phase 2 takes the first step to 0.02 V/us x phase 2")
    ota = dataclasses.replace(model.ideal_parameters().ota1, slew_v_per_s=2e4, tau_phase1_s=1e-7, tau_phase2_s=1e-7)
    parameters = ideal_with(ota1=ota)
    _, x1, _ = model.simulate(parameters, 0.5, 2, terms={"settling"})
    assert x1[0, 1] - 0.55 == pytest.approx(2e4 * parameters.clock.phase2_s, rel=1e-9)


def test_phase1_residual_reaches_c3():
    print("OTA1 with tau equal to phase 1: C3 samples x1 short by e^-1 of its load step C3/(C2 + C3) (x1 - vcm)")
    parameters = model.ideal_parameters()
    ota = dataclasses.replace(parameters.ota1, slew_v_per_s=math.inf, tau_phase1_s=parameters.clock.phase1_s)
    parameters = dataclasses.replace(parameters, ota1=ota)
    caps = parameters.capacitors
    _, x1, x2 = model.simulate(parameters, 0.5, 3, terms={"settling"})
    sampled = (x1[0, 1] - 0.55) * (1 - caps.c3 / (caps.c2 + caps.c3) * math.exp(-1))
    assert x1[0, 1] - 0.55 == pytest.approx(caps.c1 / caps.c2 * 0.5, rel=1e-12)
    assert x2[0, 2] - x2[0, 1] == pytest.approx(caps.c3 / caps.c5 * sampled + caps.c4 / caps.c5 * (0.4 - 0.8), rel=1e-9)


def test_swing_ends_in_either_order():
    print("40 dB crossings at 0.30 and 0.80 V, then a narrow low side and a wide high side")
    output = np.array([0.25, 0.35, 0.45, 0.55, 0.65, 0.75, 0.85])
    ota = ota_with_gain([30, 50, 60, 60, 60, 50, 30], output_v=output)
    assert model.swing(ota) == pytest.approx((0.30, 0.80))
    ota = ota_with_gain([20, 30, 45, 60, 60, 60, 60], output_v=output)
    assert model.swing(ota) == pytest.approx((0.35 + 0.1 * 10 / 15, 0.85))
    assert all(math.isnan(end) for end in model.swing(ota_with_gain([30, 30, 35, 35, 35, 30, 30], output_v=output)))


def test_usable_range_follows_the_swing_of_ota1():
    print("a narrow OTA1 swing on one side, then on the other, moves only that end of the usable range")
    output = np.array([0.25, 0.3, 0.35, 0.45, 0.55, 0.65, 0.75, 0.8, 0.85])
    low_side = ota_with_gain([30, 30, 30, 70, 70, 70, 70, 70, 70], output_v=output)
    wide = model.usable_range(ideal_with(ota1=ota_with_gain([70] * 9, output_v=output)))
    narrow_low = model.usable_range(ideal_with(ota1=low_side))
    narrow_high = model.usable_range(ideal_with(ota1=ota_with_gain([70, 70, 70, 70, 70, 70, 30, 30, 30], output_v=output)))
    print(f"wide {wide.low_v} to {wide.high_v} V, narrow low side {narrow_low.low_v} to {narrow_low.high_v} V, "
          f"narrow high side {narrow_high.low_v} to {narrow_high.high_v} V")
    assert narrow_low.low_v > wide.low_v + 0.02 and narrow_low.high_v == wide.high_v
    assert narrow_high.high_v < wide.high_v - 0.02 and narrow_high.low_v == wide.low_v

    # Check that the first level past each end leaves the swing
    low = model.swing(low_side)[0]
    inside = narrow_low.levels_v >= narrow_low.low_v
    assert np.all(narrow_low.x1_low_v[inside & (narrow_low.levels_v <= narrow_low.high_v)] >= low)
    below = np.flatnonzero(narrow_low.levels_v == narrow_low.low_v)[0] - 1
    assert narrow_low.x1_low_v[below] < low


def test_usable_range_of_the_example():
    print("the example parameter set stays usable around 0.4 V and loses both ends")
    result = model.usable_range(model.load_parameters(EXAMPLE))
    print(f"{result.low_v} to {result.high_v} V")
    assert 0 < result.low_v < 0.1 and 0.7 < result.high_v < 0.8


# Noise from .noise

def noise_rows(noise, rows=16, periods=2 ** 16):
    return model.noise_sequence(noise, 256e3, rows, periods, np.random.default_rng(11))


def inband_power(sequence, band_hz, rate=256e3):
    spectrum_rows = np.abs(np.fft.rfft(sequence, axis=1)) ** 2 / sequence.shape[1] ** 2
    spectrum_rows[:, 1:] *= 2
    frequencies = np.fft.rfftfreq(sequence.shape[1], 1 / rate)
    return spectrum_rows[:, frequencies <= band_hz].sum(axis=1).mean()


def test_noise_sequence_carries_the_sampled_variance():
    print("OTA1 of the example: variance against noise_sampled_v2, in-band power against density and floor")
    noise = model.load_parameters(EXAMPLE).ota1.noise
    sequence = noise_rows(noise)
    floor = model.noise_floor(noise, 256e3, 2 ** 16)
    expected = model.inband_noise(noise, 1000) + floor * 1000
    print(f"variance {sequence.var():.3e} against {noise.sampled_v2:.3e} V^2, in-band "
          f"{inband_power(sequence, 1000):.3e} against {expected:.3e} V^2")
    assert sequence.var() == pytest.approx(noise.sampled_v2, rel=0.05)
    assert inband_power(sequence, 1000) == pytest.approx(expected, rel=0.10)


def test_noise_sequence_follows_a_steep_density():
    print("a density 1e4 times higher below 2 kHz than above 8 kHz keeps its shape in the sequence")
    frequency = np.array([0.5, 2e3, 8e3, 1e7])
    noise = model.Noise(frequency_hz=frequency, density_v2_per_hz=np.array([1e-12, 1e-12, 1e-16, 1e-16]),
                        sampled_v2=3e-9)
    sequence = noise_rows(noise)
    floor = model.noise_floor(noise, 256e3, 2 ** 16)
    expected = model.inband_noise(noise, 1000) + floor * 1000
    print(f"in-band {inband_power(sequence, 1000):.3e} against {expected:.3e} V^2, floor share {floor * 1000:.1e}")
    assert floor * 1000 < 0.2 * expected
    assert inband_power(sequence, 1000) == pytest.approx(expected, rel=0.10)
    assert sequence.var() == pytest.approx(3e-9, rel=0.05)


def test_noise_terms_repeat_with_the_seed():
    print("the same seed gives the same bits, another seed other bits")
    parameters = model.load_parameters(EXAMPLE)
    first = model.simulate(parameters, 0.4, 300, seed=4)[0]
    assert np.array_equal(first, model.simulate(parameters, 0.4, 300, seed=4)[0])
    assert not np.array_equal(first, model.simulate(parameters, 0.4, 300, seed=5)[0])


def test_vref_noise_reaches_the_input_through_the_ones():
    print("white vref noise of 2.26 mV rms alone, -6 dBFS tone: a one carries it, so the band holds half its density")
    # The density stands 20 dB above the loop's own quantisation noise at -6 dBFS
    variance = 5.12e-6
    density = 2 * variance / 256e3
    parameters = dataclasses.replace(model.ideal_parameters(), vref_noise=model.Noise(
        frequency_hz=np.array([1.0, 1e9]), density_v2_per_hz=np.full(2, density), sampled_v2=variance))
    result = model.sndr(parameters, [-6], terms={"vref_noise"})[0]
    noise = result.noise_power * 0.8 ** 2
    expected = 0.5 * density * model.BAND_HZ
    print(f"{noise:.3e} against {expected:.3e} V^2")
    assert noise == pytest.approx(expected, rel=0.15)
    assert model.sndr(parameters, [-6], terms="none")[0].noise_power * 0.8 ** 2 < 0.1 * expected


def test_ktc_noise_has_its_in_band_power():
    print("kT/C alone at 125 C with C1 of 3.5 fF: the band's 240 noise bins hold 2kT/C1 of white input noise")
    # C1 and C2 are cut 100 times, so that kT/C stands 20 dB above the loop's own quantisation noise
    parameters = model.ideal_parameters()
    parameters = dataclasses.replace(parameters, temperature_c=125.0, capacitors=dataclasses.replace(
        parameters.capacitors, c1=3.5e-15, c2=3.5e-15 / 0.15))
    result = model.sndr(parameters, [-6], terms={"ktc_noise"})[0]

    # The bits carry vin / 0.8, so their noise power in V^2 at the input is 0.8^2 times larger
    noise = result.noise_power * 0.8 ** 2
    expected = 2 * model.BOLTZMANN * (125 + 273.15) / 3.5e-15 * 2 * 240 / 2 ** 16
    print(f"{noise:.3e} against {expected:.3e} V^2")
    assert noise == pytest.approx(expected, rel=0.15)


# Sweep bookkeeping

def fake_tone(sndr_db):
    return spectrum.ToneSpectrum(97.65625, 25, 1000.0, 1.0, 10 ** (-sndr_db / 10), 0.0, {2: 0, 3: 0, 4: 0, 5: 0})


def test_sweep_picks_the_peak_in_either_order():
    print("peaks at -4 dBFS, then at -7 dBFS")
    amplitudes = tuple(range(-10, 0))
    rising = [70, 71, 72, 73, 74, 75, 78, 76, 60, 50]
    for values, peak in ((rising, -4), (rising[::-1], -7)):
        tones = tuple(fake_tone(value) for value in values)
        sweep = model.ToneSweep(amplitudes, tones, tones)
        assert sweep.peak_amplitude_dbfs == peak
        assert sweep.sndr_peak_db == pytest.approx(78)
        assert sweep.minus3.sndr_db == pytest.approx(values[7])
        figures = sweep.figures()
        assert figures["peak_amplitude_dbfs"] == peak and figures["sndr_minus3_db"] == pytest.approx(values[7])
    with pytest.raises(ValueError, match="no tone at -3"):
        model.ToneSweep(amplitudes[:5], tones[:5], tones[:5]).minus3


# Parameter file

def test_example_file_loads():
    print("load the example parameter file")
    parameters = model.load_parameters(EXAMPLE)
    assert parameters.corner == "example"
    assert parameters.ota1.output_v.size == parameters.ota1.gain_db.size
    assert model.load_parameters(example_data()).capacitors.c2 == pytest.approx(2.334e-12)


def broken(change):
    data = example_data()
    change(data)
    return data


@pytest.mark.parametrize("change, key", [
    (lambda data: data["ota1"].pop("slew_v_per_s"), "ota1.slew_v_per_s"),
    (lambda data: data.pop("reference"), "reference"),
    (lambda data: data["ota2"]["gain_db"].pop(), "ota2.gain_db"),
    (lambda data: data["reference"]["vref_one_v"].pop(), "reference.vref_one_v"),
    (lambda data: data["capacitors_f"].update(c3=float("nan")), "capacitors_f.c3"),
    (lambda data: data["ota1"]["noise_input_v2_per_hz"].__setitem__(3, float("inf")), "ota1.noise_input_v2_per_hz"),
    (lambda data: data["capacitors_f"].update(c4=-4.5e-14), "capacitors_f.c4"),
    (lambda data: data["clock"].update(frequency_hz="256k"), "clock.frequency_hz"),
    (lambda data: data.update(corner=3), "corner"),
    (lambda data: data["ota1"].update(output_v=[0.85, 0.7, 0.55, 0.4, 0.25]), "ota1.output_v"),
    (lambda data: data["ota1"].update(tau_phase2_s=True), "ota1.tau_phase2_s"),
    (lambda data: data["ota2"].update(noise_sampled_v2=1e-12), "ota2.noise_sampled_v2"),
    (lambda data: data["ota2"].update(noise_frequency_hz=data["ota2"]["noise_frequency_hz"][:21],
                                      noise_input_v2_per_hz=data["ota2"]["noise_input_v2_per_hz"][:21]),
     "ota2.noise_frequency_hz"),
    (lambda data: data["reference"].update(vin_v=[0.05, 0.5, 0.75, 0.8]), "reference.vin_v"),
    (lambda data: data.pop("vref_noise"), "vref_noise"),
    (lambda data: data["vref_noise"].update(sampled_v2=1e-12), "vref_noise.sampled_v2"),
    (lambda data: data["vref_noise"]["density_v2_per_hz"].pop(), "vref_noise.density_v2_per_hz"),
    (lambda data: data.update(integrator1_offset_v=0.5), "integrator1_offset_v"),
    (lambda data: data["clock"].update(phase1_s=2e-6, phase2_s=2e-6), "clock.phase1_s"),
])
def test_bad_parameters_name_the_key(change, key):
    print(f"a bad {key} is refused by name")
    with pytest.raises(ValueError, match=key.replace(".", r"\.")):
        model.load_parameters(broken(change))


def test_bad_files_are_refused(tmp_path):
    print("a missing file, text that is not JSON and a list instead of an object")
    with pytest.raises(ValueError, match="cannot read"):
        model.load_parameters(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(EXAMPLE.read_text()[:-40])
    with pytest.raises(ValueError, match="not JSON"):
        model.load_parameters(garbled)
    listed = tmp_path / "listed.json"
    listed.write_text("[1, 2]")
    with pytest.raises(ValueError, match="one JSON object"):
        model.load_parameters(listed)


def test_terms_are_checked():
    print("term names, 'all' and 'none'")
    assert model.term_set("all") == frozenset(model.TERMS)
    assert model.term_set("none") == frozenset()
    assert model.term_set("vref") == frozenset({"vref"})
    with pytest.raises(ValueError, match="unknown term"):
        model.term_set({"vref", "kickback"})


@pytest.mark.parametrize("vin, periods", [(np.nan, 10), (np.zeros((2, 7)), 10), (0.4, 0), (0.4, 2.5)])
def test_simulate_refuses_bad_input(vin, periods):
    print("a non-finite input, a sequence of the wrong length or a bad period count")
    with pytest.raises(ValueError):
        model.simulate(model.ideal_parameters(), vin, periods)


def test_vcm_follows_the_own_bit_in_phase_2():
    print("vcm 5 mV low at the end of a one's phase 2: C1 sees it as input, and x1 follows vg1 down")
    parameters = model.ideal_parameters()
    parameters = dataclasses.replace(parameters, reference=dataclasses.replace(
        parameters.reference, vcm_one_v=np.array([0.545])))
    ratio = parameters.capacitors.c1 / parameters.capacitors.c2
    bits, x1, x2 = model.simulate(parameters, 0.5, 3, terms={"vcm"})
    assert list(bits[0, :3]) == [0, 1, 1]
    assert x1[0, 2] - x1[0, 1] == pytest.approx(ratio * (0.5 - 0.8 - 0.005) - 0.005, rel=1e-9)

# Tone spectrum tests

import numpy as np
import pytest

from gazdel import spectrum

RATE = 256e3
LENGTH = 2 ** 16
RESOLUTION = RATE / LENGTH


def tone(amplitude, tone_bin, harmonics=None, noise=0.0, seed=3):
    index = np.arange(LENGTH)
    samples = amplitude * np.sin(2 * np.pi * tone_bin * index / LENGTH + 0.3)
    for order, dbc in (harmonics or {}).items():
        samples += amplitude * 10 ** (dbc / 20) * np.sin(2 * np.pi * order * tone_bin * index / LENGTH + 0.7 * order)
    return samples + noise * np.random.default_rng(seed).standard_normal(LENGTH)


def test_snr_of_a_sine_in_white_noise():
    print("0.3 V sine at bin 101 in 1 mV rms white noise, 10 kHz band")
    amplitude, sigma, band = 0.3, 1e-3, 10e3
    result = spectrum.analyse_tone(tone(amplitude, 101, noise=sigma), RATE, 101 * RESOLUTION, band)

    # Count the bins that hold only noise: the band less DC's two, and three for the tone and each harmonic
    band_bins = int(band / RESOLUTION) + 1
    noise_bins = band_bins - 2 - 3 * 5
    expected = 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * noise_bins / LENGTH))
    print(f"SNR {result.snr_db:.2f} dB against {expected:.2f} dB")
    assert result.snr_db == pytest.approx(expected, abs=0.5)
    assert result.signal_power == pytest.approx(amplitude ** 2 / 2, rel=1e-3)
    assert result.sndr_db < result.snr_db


def test_known_harmonics_in_either_order():
    print("HD2 -60 dBc with HD3 -75 dBc, then the other way round")
    for hd2, hd3 in ((-60.0, -75.0), (-75.0, -60.0)):
        samples = tone(0.25, 25, {2: hd2, 3: hd3}, noise=1e-7)
        result = spectrum.analyse_tone(samples, RATE, 25 * RESOLUTION, 1000)
        print(f"HD2 {result.hd2_dbc:.2f} dBc, HD3 {result.hd3_dbc:.2f} dBc")
        assert result.hd2_dbc == pytest.approx(hd2, abs=0.2)
        assert result.hd3_dbc == pytest.approx(hd3, abs=0.2)
        assert result.hd4_dbc < -120 and result.hd5_dbc < -120
        expected = -10 * np.log10(10 ** (hd2 / 10) + 10 ** (hd3 / 10))
        assert result.sndr_db == pytest.approx(expected, abs=0.05)


def test_shaped_noise_above_the_band_stays_out_of_it():
    print("second difference of white noise: the band holds what its shaping predicts, not the window's leakage")
    sigma, band = 0.2, 1000.0
    white = sigma * np.random.default_rng(5).standard_normal(LENGTH + 2)
    shaped = white[2:] - 2 * white[1:-1] + white[:-2]
    power = spectrum.power_spectrum(shaped)
    measured = np.sum(power[2:int(band / RESOLUTION) + 1])

    # Integrate (2 sin(pi f / fs))^4 times the white density over the band's bins
    frequencies = np.arange(2, int(band / RESOLUTION) + 1) * RESOLUTION
    expected = np.sum(2 * sigma ** 2 / RATE * (2 * np.sin(np.pi * frequencies / RATE)) ** 4) * RESOLUTION
    print(f"in-band {measured:.3e} V^2 against {expected:.3e} V^2, out of {shaped.var():.3e} V^2")
    assert measured == pytest.approx(expected, rel=0.15)


def test_power_spectrum_keeps_total_power():
    print("the bins of white noise sum to its variance")
    samples = np.random.default_rng(2).standard_normal(LENGTH)
    assert np.sum(spectrum.power_spectrum(samples)) == pytest.approx(1.0, rel=0.02)


def test_coherent_bin_is_odd_and_nearest():
    print("100 Hz at 256 kHz over 2^16 samples is bin 25; 105 Hz is bin 27")
    assert spectrum.coherent_bin(100, RATE, LENGTH) == 25
    assert spectrum.coherent_bin(105, RATE, LENGTH) == 27
    assert spectrum.coherent_bin(101.6, RATE, LENGTH) % 2 == 1


def test_refuses_a_tone_off_its_bin():
    print("a tone between bins")
    with pytest.raises(ValueError, match="off its bin"):
        spectrum.analyse_tone(tone(0.2, 25), RATE, 25.5 * RESOLUTION, 1000)


def test_refuses_a_band_without_harmonics():
    print("a 150 Hz band around a 97.7 Hz tone holds no harmonic, and 400 Hz misses the fifth")
    samples = tone(0.2, 25)
    with pytest.raises(ValueError, match="harmonic 2"):
        spectrum.analyse_tone(samples, RATE, 25 * RESOLUTION, 150)
    with pytest.raises(ValueError, match="harmonic 5"):
        spectrum.analyse_tone(samples, RATE, 25 * RESOLUTION, 400)


@pytest.mark.parametrize("samples, tone_bin, band", [
    (np.full(LENGTH, np.nan), 25, 1000),
    (np.zeros((2, LENGTH)), 25, 1000),
    (np.zeros(10), 1, 100e3),
    (tone(0.2, 2), 2, 1000),
    (tone(0.2, 25), 25, 200e3),
    (np.zeros(LENGTH), 25, 1000),
])
def test_refuses_garbled_records(samples, tone_bin, band):
    print("a non-finite, two-row, short or silent record, a tone on DC's bins, or a band past fs/2")
    with pytest.raises(ValueError):
        spectrum.analyse_tone(samples, RATE, tone_bin * RATE / np.shape(samples)[-1], band)

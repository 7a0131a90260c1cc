# Tone spectrum figures

from dataclasses import dataclass

import numpy as np

HARMONICS = (2, 3, 4, 5)

# The Hann window is used because its sidelobes fall by 18 dB an octave, faster than second-order shaped
# quantisation noise rises, so at 2^16 points the noise above the band leaks nothing measurable into it.
# A coherent tone under the periodic Hann window fills exactly its own bin and the two beside it, so these are
# the main-lobe bins counted for the tone, each harmonic and DC.
LOBE = 1


@dataclass(frozen=True)
class ToneSpectrum:
    frequency_hz: float
    tone_bin: int
    band_hz: float
    signal_power: float
    noise_power: float
    distortion_power: float
    harmonic_power: dict

    @property
    def sndr_db(self):
        return _decibels(self.signal_power, self.noise_power + self.distortion_power)

    @property
    def snr_db(self):
        return _decibels(self.signal_power, self.noise_power)

    def hd_dbc(self, order):
        return _decibels(self.harmonic_power[order], self.signal_power)

    @property
    def hd2_dbc(self):
        return self.hd_dbc(2)

    @property
    def hd3_dbc(self):
        return self.hd_dbc(3)

    @property
    def hd4_dbc(self):
        return self.hd_dbc(4)

    @property
    def hd5_dbc(self):
        return self.hd_dbc(5)


def _decibels(numerator, denominator):
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(np.float64(numerator) / np.float64(denominator)))


def hann(length):
    """Periodic Hann window, whose coherent tones occupy exactly three bins."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)


def coherent_bin(target_hz, sample_rate_hz, length):
    """The odd FFT bin nearest a target frequency, so that the tone visits every phase of the record."""
    resolution = sample_rate_hz / length
    nearest = int(np.floor(target_hz / resolution))
    if nearest % 2 == 0:
        below, above = nearest - 1, nearest + 1
    else:
        below, above = nearest, nearest + 2
    chosen = below if target_hz - below * resolution <= above * resolution - target_hz else above
    if chosen < 1:
        raise ValueError(f"{target_hz} Hz is below the first odd bin of {length} samples at {sample_rate_hz} Hz")
    return chosen


def power_spectrum(samples):
    """One-sided power per bin under the Hann window, scaled so that a tone's lobe sums to its power."""
    samples = np.asarray(samples, dtype=float)
    window = hann(samples.size)
    spectrum = np.abs(np.fft.rfft(samples * window)) ** 2 / (samples.size * np.sum(window ** 2))
    spectrum[1:] *= 2
    if samples.size % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def analyse_tone(samples, sample_rate_hz, tone_hz, band_hz):
    """SNDR, SNR and harmonics 2 to 5 of a coherent tone, counted from DC to the band edge.

    SNDR counts every bin of the band but DC's and the tone's. SNR also leaves out harmonics 2 to 5.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 64:
        raise ValueError(f"need one record of at least 64 samples, got shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the record holds a sample that is not finite")
    if not (sample_rate_hz > 0 and tone_hz > 0 and band_hz > 0):
        raise ValueError("sample rate, tone and band must be positive")
    length = samples.size

    # Place the tone and its harmonics on bins
    position = tone_hz * length / sample_rate_hz
    tone_bin = int(round(position))
    if abs(position - tone_bin) > 1e-6:
        raise ValueError(f"the tone at {tone_hz} Hz sits at bin {position:.4f}, off its bin")
    if tone_bin < 2 * LOBE + 1:
        raise ValueError(f"the tone at bin {tone_bin} overlaps DC's bins")
    if band_hz > sample_rate_hz / 2:
        raise ValueError(f"the band of {band_hz} Hz reaches past half the sample rate")
    band_bin = int(np.floor(band_hz * length / sample_rate_hz + 1e-9))
    for order in HARMONICS:
        if order * tone_bin + LOBE > band_bin:
            raise ValueError(f"harmonic {order} of {tone_hz} Hz falls outside the band of {band_hz} Hz")

    # Sum the bins of each part of the band
    spectrum = power_spectrum(samples)[:band_bin + 1]
    counted = np.ones(band_bin + 1, dtype=bool)
    counted[:LOBE + 1] = False

    def take(center):
        lobe = slice(center - LOBE, center + LOBE + 1)
        power = float(np.sum(spectrum[lobe]))
        counted[lobe] = False
        return power

    signal = take(tone_bin)
    if not signal > 0:
        raise ValueError(f"no tone at {tone_hz} Hz")
    harmonic_power = {order: take(order * tone_bin) for order in HARMONICS}
    return ToneSpectrum(
        frequency_hz=float(tone_hz),
        tone_bin=tone_bin,
        band_hz=float(band_hz),
        signal_power=signal,
        noise_power=float(np.sum(spectrum[counted])),
        distortion_power=sum(harmonic_power.values()),
        harmonic_power=harmonic_power,
    )

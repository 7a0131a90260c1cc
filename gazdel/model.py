# Gazdel behavioural model

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gazdel import spectrum

BOLTZMANN = 1.380649e-23
VREF = 0.8
VCM = 0.55
SUPPLY_MAX = 1.32
MID_INPUT = 0.4
FULL_SCALE = 0.4
SWING_GAIN_DB = 40.0

TERMS = (
    "ktc_noise",
    "ota_gain",
    "settling",
    "ota_noise",
    "comparator_offset",
    "integrator1_offset",
    "vref",
    "vref_noise",
    "vcm",
)

TONE_TARGET_HZ = 100.0
BAND_HZ = 1000.0
TONE_PERIODS = 2 ** 16
TONE_STARTUP = 512
SWEEP_DBFS = tuple(range(-10, 0))

RANGE_STEP_V = 0.005
RANGE_SETTLING = 256
RANGE_COUNTED = 2048
RANGE_DENSITY_ERROR = 0.005

# Three passes after the first guess leave (1.15/A)^4 of the step, about 2 nV of a 0.12 V step at A = 40 dB.
GAIN_PASSES = 3


@dataclass(frozen=True, eq=False)
class Clock:
    frequency_hz: float
    phase1_s: float
    phase2_s: float


@dataclass(frozen=True, eq=False)
class Capacitors:
    c1: float
    c2: float
    c3: float
    c4: float
    c5: float
    vg1: float
    vg2: float


@dataclass(frozen=True, eq=False)
class Noise:
    """A one-sided noise density from .noise and the variance that one sample a period carries (estimates)."""
    frequency_hz: np.ndarray
    density_v2_per_hz: np.ndarray
    sampled_v2: float


@dataclass(frozen=True, eq=False)
class Ota:
    """One OTA in its integrator. A gain_db of None stands for infinite gain at every output."""
    output_v: np.ndarray
    gain_db: np.ndarray
    slew_v_per_s: float
    tau_phase1_s: float
    tau_phase2_s: float
    noise: Noise


@dataclass(frozen=True, eq=False)
class Reference:
    vin_v: np.ndarray
    vref_zero_v: np.ndarray
    vref_one_v: np.ndarray
    vref_phase1_v: np.ndarray
    vcm_zero_v: np.ndarray
    vcm_one_v: np.ndarray
    vcm_phase1_zero_v: np.ndarray
    vcm_phase1_one_v: np.ndarray


@dataclass(frozen=True, eq=False)
class Parameters:
    corner: str
    temperature_c: float
    clock: Clock
    capacitors: Capacitors
    ota1: Ota
    ota2: Ota
    comparator_offset_v: float
    integrator1_offset_v: float
    reference: Reference
    vref_noise: Noise


def ideal_parameters():
    """The ideal loop: exact ratios, infinite gain, instant settling, no noise, no offset, ideal references."""
    unit = 116.7e-15
    quiet = Noise(frequency_hz=np.array([1.0, 1e9]), density_v2_per_hz=np.zeros(2), sampled_v2=0.0)
    silent = Ota(
        output_v=None,
        gain_db=None,
        slew_v_per_s=math.inf,
        tau_phase1_s=0.0,
        tau_phase2_s=0.0,
        noise=quiet,
    )
    single = np.array([MID_INPUT])
    return Parameters(
        corner="ideal",
        # Place the ideal loop at absolute zero, which makes its kT/C noise vanish with the term still on
        temperature_c=-273.15,
        clock=Clock(frequency_hz=256e3, phase1_s=1.85e-6, phase2_s=1.85e-6),
        capacitors=Capacitors(c1=3 * unit, c2=20 * unit, c3=80e-15, c4=45e-15, c5=500e-15, vg1=0.0, vg2=0.0),
        ota1=silent,
        ota2=silent,
        comparator_offset_v=0.0,
        integrator1_offset_v=0.0,
        reference=Reference(
            vin_v=single,
            vref_zero_v=np.full(1, VREF),
            vref_one_v=np.full(1, VREF),
            vref_phase1_v=np.full(1, VREF),
            vcm_zero_v=np.full(1, VCM),
            vcm_one_v=np.full(1, VCM),
            vcm_phase1_zero_v=np.full(1, VCM),
            vcm_phase1_one_v=np.full(1, VCM),
        ),
        vref_noise=quiet,
    )


# Parameter file

def load_parameters(source):
    """A validated parameter set from a JSON file or from a dict of the same shape."""
    if isinstance(source, dict):
        data = source
    else:
        path = Path(source)
        try:
            data = json.loads(path.read_text())
        except OSError as error:
            raise ValueError(f"cannot read the parameter file {path}: {error}") from None
        except json.JSONDecodeError as error:
            raise ValueError(f"the parameter file {path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise ValueError("the parameter file must hold one JSON object")

    corner = _field(data, "", "corner")
    if not isinstance(corner, str) or not corner:
        raise ValueError(f"corner: must be a name, got {corner!r}")
    temperature = _number(data, "", "temperature_c", lambda t: t > -273.15, "above absolute zero")

    # Read the clock and capacitors
    section = _section(data, "clock")
    clock = Clock(
        frequency_hz=_number(section, "clock.", "frequency_hz", _positive, "positive"),
        phase1_s=_number(section, "clock.", "phase1_s", _positive, "positive"),
        phase2_s=_number(section, "clock.", "phase2_s", _positive, "positive"),
    )
    if clock.phase1_s + clock.phase2_s >= 1 / clock.frequency_hz:
        raise ValueError("clock.phase1_s, clock.phase2_s: the two phases together fill the clock period")

    section = _section(data, "capacitors_f")
    values = {}
    for name in ("c1", "c2", "c3", "c4", "c5"):
        values[name] = _number(section, "capacitors_f.", name, _positive, "positive")
    for name in ("vg1", "vg2"):
        values[name] = _number(section, "capacitors_f.", name, _not_negative, "zero or more")
    capacitors = Capacitors(**values)

    ota1 = _read_ota(data, "ota1", clock.frequency_hz)
    ota2 = _read_ota(data, "ota2", clock.frequency_hz)
    offsets = {
        name: _number(data, "", name, lambda v: abs(v) < 0.1, "within 0.1 V of zero")
        for name in ("comparator_offset_v", "integrator1_offset_v")
    }

    # Read the reference levels over the input
    section = _section(data, "reference")
    vin = _list(section, "reference.", "vin_v", None, lambda v: 0 <= v <= VREF, "within the input range 0 to 0.8 V")
    if not 1 <= vin.size <= 3:
        raise ValueError(f"reference.vin_v: needs 1 to 3 inputs, got {vin.size}")
    _ascending(vin, "reference.vin_v")
    level = (lambda v: 0 < v <= SUPPLY_MAX, "between 0 and 1.32 V")
    reference = Reference(
        vin_v=vin,
        vref_zero_v=_list(section, "reference.", "vref_zero_v", vin.size, *level),
        vref_one_v=_list(section, "reference.", "vref_one_v", vin.size, *level),
        vref_phase1_v=_list(section, "reference.", "vref_phase1_v", vin.size, *level),
        vcm_zero_v=_list(section, "reference.", "vcm_zero_v", vin.size, *level),
        vcm_one_v=_list(section, "reference.", "vcm_one_v", vin.size, *level),
        vcm_phase1_zero_v=_list(section, "reference.", "vcm_phase1_zero_v", vin.size, *level),
        vcm_phase1_one_v=_list(section, "reference.", "vcm_phase1_one_v", vin.size, *level),
    )

    # Read vref's noise at the DAC
    vref_noise = _read_noise(_section(data, "vref_noise"), "vref_noise.", "frequency_hz", "density_v2_per_hz",
                             "sampled_v2", clock.frequency_hz)

    return Parameters(
        corner=corner,
        temperature_c=temperature,
        clock=clock,
        capacitors=capacitors,
        ota1=ota1,
        ota2=ota2,
        reference=reference,
        vref_noise=vref_noise,
        **offsets,
    )


def _positive(value):
    return value > 0


def _not_negative(value):
    return value >= 0


def _field(section, prefix, key):
    if key not in section:
        raise ValueError(f"{prefix}{key}: missing")
    return section[key]


def _section(data, key):
    section = _field(data, "", key)
    if not isinstance(section, dict):
        raise ValueError(f"{key}: must be an object")
    return section


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _number(section, prefix, key, check, meaning):
    value = _field(section, prefix, key)
    if not _is_number(value):
        raise ValueError(f"{prefix}{key}: must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{prefix}{key}: is not finite")
    if not check(value):
        raise ValueError(f"{prefix}{key}: must be {meaning}, got {value!r}")
    return float(value)


def _list(section, prefix, key, length, check, meaning):
    values = _field(section, prefix, key)
    if not isinstance(values, list) or not all(_is_number(value) for value in values):
        raise ValueError(f"{prefix}{key}: must be a list of numbers")
    if length is not None and len(values) != length:
        raise ValueError(f"{prefix}{key}: needs {length} values, got {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"{prefix}{key}: holds a value that is not finite")
    if not all(check(value) for value in values):
        raise ValueError(f"{prefix}{key}: every value must be {meaning}")
    return np.array(values, dtype=float)


def _ascending(values, name):
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name}: must rise strictly")


def _read_noise(section, prefix, frequency_key, density_key, sampled_key, frequency_hz):
    frequency = _list(section, prefix, frequency_key, None, _positive, "positive")
    if frequency.size < 2:
        raise ValueError(f"{prefix}{frequency_key}: needs at least 2 points")
    _ascending(frequency, f"{prefix}{frequency_key}")
    if frequency[0] > 1 or frequency[-1] <= frequency_hz / 2:
        raise ValueError(f"{prefix}{frequency_key}: must run from 1 Hz or below to beyond fs/2")
    noise = Noise(
        frequency_hz=frequency,
        density_v2_per_hz=_list(section, prefix, density_key, frequency.size, _positive, "positive"),
        sampled_v2=_number(section, prefix, sampled_key, _positive, "positive"),
    )
    inband = inband_noise(noise, frequency_hz / 2)
    if inband > noise.sampled_v2:
        raise ValueError(
            f"{prefix}{sampled_key}: {noise.sampled_v2:.3g} V^2 is below the {inband:.3g} V^2 that "
            f"{prefix}{density_key} holds below fs/2")
    return noise


def _read_ota(data, name, frequency_hz):
    section = _section(data, name)
    prefix = f"{name}."
    output = _list(section, prefix, "output_v", None, lambda v: 0 <= v <= SUPPLY_MAX, "between 0 and 1.32 V")
    if output.size < 5:
        raise ValueError(f"{prefix}output_v: needs at least 5 points, got {output.size}")
    _ascending(output, f"{prefix}output_v")
    return Ota(
        output_v=output,
        gain_db=_list(section, prefix, "gain_db", output.size, lambda v: True, "finite"),
        slew_v_per_s=_number(section, prefix, "slew_v_per_s", _positive, "positive"),
        tau_phase1_s=_number(section, prefix, "tau_phase1_s", _positive, "positive"),
        tau_phase2_s=_number(section, prefix, "tau_phase2_s", _positive, "positive"),
        noise=_read_noise(section, prefix, "noise_frequency_hz", "noise_input_v2_per_hz", "noise_sampled_v2",
                          frequency_hz),
    )


# Terms

def term_set(terms):
    """The switched-on terms from 'all', 'none', one term name or a collection of names."""
    if isinstance(terms, str):
        if terms == "all":
            return frozenset(TERMS)
        if terms == "none":
            return frozenset()
        terms = (terms,)
    chosen = frozenset(terms)
    unknown = sorted(chosen - set(TERMS))
    if unknown:
        raise ValueError(f"unknown term {', '.join(unknown)}, the terms are {', '.join(TERMS)}")
    return chosen


# OTA gain and swing

def swing(ota):
    """Output range around vcm over which the measured gain is at least 40 dB, inside the measured grid.

    The ends are interpolated in dB between grid points. An OTA under 40 dB at vcm has no swing (nan, nan).
    """
    if ota.gain_db is None:
        return -math.inf, math.inf
    output, gain = ota.output_v, ota.gain_db
    center = int(np.argmin(np.abs(output - VCM)))
    if gain[center] < SWING_GAIN_DB:
        return math.nan, math.nan

    # Walk out from vcm to the first point under 40 dB on each side
    low_index = center
    while low_index > 0 and gain[low_index - 1] >= SWING_GAIN_DB:
        low_index -= 1
    high_index = center
    while high_index < output.size - 1 and gain[high_index + 1] >= SWING_GAIN_DB:
        high_index += 1

    def crossing(inside, outside):
        share = (gain[inside] - SWING_GAIN_DB) / (gain[inside] - gain[outside])
        return float(output[inside] + share * (output[outside] - output[inside]))

    low = crossing(low_index, low_index - 1) if low_index > 0 else float(output[0])
    high = crossing(high_index, high_index + 1) if high_index < output.size - 1 else float(output[-1])
    return low, high


def _gain_error_table(ota):
    """Points of e(x), the integral of 1/A from vcm to x, for np.interp; None for infinite gain.

    1/A is linear between grid points, and e is extended linearly with the end values of 1/A out to
    +-10 V, so that a run that leaves the grid still sees a finite gain.
    """
    if ota.gain_db is None:
        return None
    inverse = 10 ** (-ota.gain_db / 20)
    fine = np.concatenate([
        np.linspace(low, high, 64, endpoint=False) for low, high in zip(ota.output_v[:-1], ota.output_v[1:])
    ] + [ota.output_v[-1:]])
    fine_inverse = np.interp(fine, ota.output_v, inverse)
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (fine_inverse[1:] + fine_inverse[:-1]) * np.diff(fine))))
    if VCM < fine[0]:
        origin = integral[0] - inverse[0] * (fine[0] - VCM)
    elif VCM > fine[-1]:
        origin = integral[-1] + inverse[-1] * (VCM - fine[-1])
    else:
        origin = np.interp(VCM, fine, integral)
    points = np.concatenate(([-10.0], fine, [10.0]))
    values = np.concatenate((
        [integral[0] - inverse[0] * (fine[0] + 10.0)], integral, [integral[-1] + inverse[-1] * (10.0 - fine[-1])]))
    return points, values - origin


# Slew and settling

def settling_error(step, slew, tau, duration):
    """What an OTA leaves unfinished of an output step at the end of a phase, slewing first and then settling.

    A step up to slew x tau settles linearly from the start. A larger one slews for |step|/slew - tau and then
    settles from slew x tau, and one that is still slewing at the end leaves |step| - slew x duration.
    """
    step = np.asarray(step, dtype=float)
    if tau <= 0:
        return np.zeros_like(step)
    size = np.abs(step)
    if size.max() <= slew * tau:
        return step * math.exp(-duration / tau)
    slewing = np.minimum(np.maximum(size / slew - tau, 0.0), duration)
    error = np.minimum(size, slew * tau) * np.exp((slewing - duration) / tau)
    error += np.maximum(size - slew * (duration + tau), 0.0)
    return np.copysign(error, step)


# Noise from .noise

def _density(noise, frequency):
    """Measured density at the given frequencies, interpolated on log scales."""
    frequency = np.maximum(frequency, noise.frequency_hz[0])
    return np.exp(np.interp(np.log(frequency), np.log(noise.frequency_hz), np.log(noise.density_v2_per_hz)))


def inband_noise(noise, upper_hz, lower_hz=0.0):
    """Integral of the measured density from lower_hz to upper_hz, flat below its first frequency."""
    first = noise.frequency_hz[0]
    total = 0.0
    if lower_hz < first:
        total += (min(upper_hz, first) - lower_hz) * float(_density(noise, first))
    start = max(lower_hz, first)
    if upper_hz > start:
        grid = np.geomspace(start, upper_hz, 4001)
        values = _density(noise, grid)
        total += float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))
    return total


def _bin_powers(noise, frequency_hz, periods):
    """The measured density integrated over each bin of a run's spectrum, from DC to fs/2.

    The DC bin holds what lies between the first measured frequency and half a bin, which a finite run sees as a
    slow drift; noise below the first measured frequency is left out.
    """
    width = frequency_hz / periods
    bins = np.fft.rfftfreq(periods, 1 / frequency_hz)
    edges = np.concatenate((np.maximum(bins - width / 2, 0.0), [frequency_hz / 2]))
    first = noise.frequency_hz[0]
    grid = np.geomspace(first, frequency_hz / 2, 20001)
    values = _density(noise, grid)
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))))
    return np.diff(np.interp(edges, grid, cumulative, left=0.0))


def noise_floor(noise, frequency_hz, periods):
    """One-sided density of the white floor that carries the part of sampled_v2 above fs/2."""
    shaped = float(np.sum(_bin_powers(noise, frequency_hz, periods)))
    floor = 2 * (noise.sampled_v2 - shaped) / frequency_hz
    if floor < 0:
        raise ValueError(
            f"the density holds {shaped:.3g} V^2 below fs/2, more than the sampled variance of "
            f"{noise.sampled_v2:.3g} V^2")
    return floor


def noise_sequence(noise, frequency_hz, rows, periods, generator):
    """One noise sample a period in each row (an estimate from .noise).

    Its spectrum is the measured density below fs/2, integrated bin by bin, plus a white floor, made by shaping
    seeded Gaussian noise in the frequency domain, so that its variance is sampled_v2.
    """
    if noise.sampled_v2 == 0:
        return np.zeros((rows, periods))
    width = frequency_hz / periods
    powers = _bin_powers(noise, frequency_hz, periods)
    weights = np.full(powers.size, 2.0)
    weights[0] = 1.0
    if periods % 2 == 0:
        weights[-1] = 1.0
    density = 2 * powers / (weights * width) + noise_floor(noise, frequency_hz, periods)
    white = generator.standard_normal((rows, periods))
    return np.fft.irfft(np.fft.rfft(white, axis=1) * np.sqrt(density * frequency_hz / 2), n=periods, axis=1)


# Loop

def _through(points, values, vin):
    """A reference quantity over the input: constant, straight line or the quadratic through 1 to 3 points."""
    return np.polyval(np.polyfit(points, values, points.size - 1), vin)


def _input(vin, periods):
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise ValueError(f"periods must be a positive count, got {periods!r}")
    vin = np.asarray(vin, dtype=float)
    if vin.ndim == 0:
        vin = vin.reshape(1, 1)
    elif vin.ndim == 1:
        vin = vin.reshape(1, -1)
    if vin.ndim != 2 or vin.shape[1] not in (1, periods) or vin.shape[0] < 1:
        raise ValueError(f"vin of shape {vin.shape} does not fit {periods} periods")
    if not np.all(np.isfinite(vin)):
        raise ValueError("vin holds a value that is not finite")
    return np.broadcast_to(vin, (vin.shape[0], periods))


def _row_terms(terms, row_terms, rows):
    """For each term, a mask of the rows that carry it."""
    if row_terms is None:
        chosen = [term_set(terms)] * rows
    else:
        chosen = [term_set(entry) for entry in row_terms]
        if len(chosen) != rows:
            raise ValueError(f"row_terms names {len(chosen)} rows for {rows} rows of input")
    return {name: np.array([name in entry for entry in chosen]) for name in TERMS}


def simulate(parameters, vin, periods, seed=1, terms="all", row_terms=None):
    """Bits, x1 and x2 of each row from reset, period 0 first, as arrays of shape (rows, periods).

    vin is one row per input: a scalar or a sequence is one row, and a column of DC levels (rows, 1) holds
    each level for every period. x1 and x2 are the states at the start of each period, at the end of the
    phase 2 before it. row_terms, one entry a row, gives each row its own terms in place of terms.
    """
    vin = _input(vin, periods)
    rows = vin.shape[0]
    on = _row_terms(terms, row_terms, rows)
    caps = parameters.capacitors
    clock = parameters.clock
    ota1, ota2 = parameters.ota1, parameters.ota2
    reference = parameters.reference
    generators = [np.random.default_rng(child) for child in np.random.SeedSequence(seed).spawn(5)]
    shape = (periods, rows)
    signal = np.ascontiguousarray(vin.T)

    # Set the reference levels over the input
    vref_one = np.where(on["vref"], _through(reference.vin_v, reference.vref_one_v, signal), VREF)
    vref_phase1 = np.where(on["vref"], _through(reference.vin_v, reference.vref_phase1_v, signal), VREF)

    # vcm ends phase 2 at a level set by that period's own bit, and phase 1 at one set by the bit before
    vcm2_after_zero = np.where(on["vcm"], _through(reference.vin_v, reference.vcm_zero_v, signal), VCM)
    vcm2_change = np.where(on["vcm"], _through(reference.vin_v, reference.vcm_one_v, signal), VCM) - vcm2_after_zero
    vcm1_after_zero = np.where(on["vcm"], _through(reference.vin_v, reference.vcm_phase1_zero_v, signal), VCM)
    vcm1_change = (np.where(on["vcm"], _through(reference.vin_v, reference.vcm_phase1_one_v, signal), VCM)
                   - vcm1_after_zero)

    # Draw the noise at each integrator's input
    input1 = signal.copy()
    noise2 = np.zeros(shape)
    if on["ktc_noise"].any():
        kt = BOLTZMANN * (parameters.temperature_c + 273.15)
        input1 += on["ktc_noise"] * math.sqrt(kt / caps.c1) * generators[0].standard_normal((2,) + shape).sum(axis=0)
        noise2 += on["ktc_noise"] * math.sqrt(kt / caps.c3) * generators[1].standard_normal((2,) + shape).sum(axis=0)
    if on["ota_noise"].any():
        input1 += on["ota_noise"] * noise_sequence(ota1.noise, clock.frequency_hz, rows, periods, generators[2]).T
        noise2 += on["ota_noise"] * noise_sequence(ota2.noise, clock.frequency_hz, rows, periods, generators[3]).T

    # Draw vref's noise, which a one carries into both integrators in phase 2
    # The second integrator's phase-1 sample of vref/2 is taken without it, because the first integrator's gain
    # divides that input in the band.
    vref_noise = np.zeros(shape)
    if on["vref_noise"].any():
        vref_noise = on["vref_noise"] * noise_sequence(parameters.vref_noise, clock.frequency_hz, rows, periods,
                                                       generators[4]).T

    offset1 = on["integrator1_offset"] * parameters.integrator1_offset_v
    comparator_offset = on["comparator_offset"] * parameters.comparator_offset_v
    settling = on["settling"].any()
    settles = on["settling"]
    gains = on["ota_gain"]
    tables = [_gain_error_table(ota) if gains.any() else None for ota in (ota1, ota2)]

    def e1(x):
        return 0.0 if tables[0] is None else gains * np.interp(x, *tables[0])

    def e2(x):
        return 0.0 if tables[1] is None else gains * np.interp(x, *tables[1])

    # Gather the charge that does not depend on the loop's state
    c1, c2, c3, c4, c5 = caps.c1, caps.c2, caps.c3, caps.c4, caps.c5
    cvg1, cvg2 = caps.vg1, caps.vg2
    sampled1 = c1 * input1
    fixed2 = c3 * noise2 + c4 * vref_phase1 / 2
    phase1_share = c3 / (c3 + c2)
    bits, states1, states2 = [], [], []

    # Release the reset with both integrators at vcm and the bit at 0
    x1 = vcm2_after_zero[0].copy()
    x2 = vcm2_after_zero[0].copy()
    vg1 = x1 + offset1 - e1(x1)
    vg2 = x2 - e2(x2)
    vcm2_before = vcm2_after_zero[0]
    q = np.zeros(rows, dtype=bool)
    q_before = q

    for n in range(periods):
        bits.append(q)
        states1.append(x1)
        states2.append(x2)

        # Sample x1 on C3 while OTA1 recovers from the load step
        # vg1 follows vcm while C2 holds its charge, so x1 moves with vcm's residue. The x1 node's own wire and
        # output capacitance are left out of the step, which overstates it by about 1% for 30 fF on x1.
        vcm1 = vcm1_after_zero[n] + q_before * vcm1_change[n]
        vcm2 = vcm2_after_zero[n] + q * vcm2_change[n]
        x1s = x1 + (vcm1 - vcm2_before)
        if settling:
            x1s -= settles * settling_error((x1 - vcm1) * phase1_share, ota1.slew_v_per_s, ota1.tau_phase1_s,
                                            clock.phase1_s)

        # Integrate the first stage
        # C2 x1[n+1] = C2 x1[n] + C1 (vin[n] - vdac[n]) + C1 (vg1[n+1] - vcm1[n]) + (C2 + Cvg1)(vg1[n+1] - vg1[n]),
        # with the vg1[n+1] terms gathered. The first pass starts from vg1 moved by vcm, and each further one
        # takes vg1[n+1] from the last x1[n+1]. The error shrinks by about 1.15/A1 a pass.
        vdac = q * (vref_one[n] + vref_noise[n])
        known1 = (c2 * x1 + sampled1[n] - c1 * (vdac + vcm1) - (c2 + cvg1) * vg1) / c2
        vg1_next = vg1 + (vcm2 - vcm2_before)
        x1_next = known1 + (c1 + c2 + cvg1) / c2 * vg1_next
        for _ in range(GAIN_PASSES if tables[0] is not None else 0):
            x1_next = known1 + (c1 + c2 + cvg1) / c2 * (vcm2 + offset1 - e1(x1_next))
        if settling:
            x1_next -= settles * settling_error(x1_next - x1, ota1.slew_v_per_s, ota1.tau_phase2_s, clock.phase2_s)

        # Integrate the second stage
        # C5 x2[n+1] = C5 x2[n] + C3 (x1s[n] - vcm1[n]) + C3 (vg2[n+1] - vcm2[n]) + C4 (vg2[n+1] - vcm1[n])
        #              + C4 (vref1[n]/2 - vdac[n]) + (C5 + Cvg2)(vg2[n+1] - vg2[n]), gathered the same way.
        known2 = (c5 * x2 + c3 * x1s + fixed2[n] - c3 * vcm2 - (c3 + c4) * vcm1 - c4 * vdac - (c5 + cvg2) * vg2) / c5
        vg2_next = vg2 + (vcm2 - vcm2_before)
        x2_next = known2 + (c3 + c4 + c5 + cvg2) / c5 * vg2_next
        for _ in range(GAIN_PASSES if tables[1] is not None else 0):
            x2_next = known2 + (c3 + c4 + c5 + cvg2) / c5 * (vcm2 - e2(x2_next))
        if settling:
            x2_next -= settles * settling_error(x2_next - x2, ota2.slew_v_per_s, ota2.tau_phase2_s, clock.phase2_s)

        # Decide the next bit in the gap after phase 2
        q_before = q
        q = x2_next > vcm2 + comparator_offset
        vg1 = vcm2 + offset1 - e1(x1_next)
        vg2 = vcm2 - e2(x2_next)
        x1, x2 = x1_next, x2_next
        vcm2_before = vcm2

    return np.array(bits, dtype=int).T, np.array(states1).T, np.array(states2).T


def ideal_bits(vin, periods):
    """Bits of the ideal loop from reset for a DC input, period 0 first."""
    vin = float(vin)
    return simulate(ideal_parameters(), vin, periods, terms="none")[0][0]


def ones_density(parameters, vin, settling=32, counted=256, seed=1, terms="all"):
    """Ones-density of DC inputs over the counted periods after the settling ones, from reset."""
    levels = np.asarray(vin, dtype=float)
    if levels.ndim > 1:
        raise ValueError("vin must be one DC level or a list of them")
    if settling < 0 or counted < 1:
        raise ValueError("need no negative settling count and at least one counted period")
    bits = simulate(parameters, levels.reshape(-1, 1), settling + counted, seed, terms)[0]
    density = bits[:, settling:].mean(axis=1)
    return float(density[0]) if levels.ndim == 0 else density


# Tone figures

def tone_input(parameters, amplitudes_dbfs, periods=TONE_PERIODS, startup=TONE_STARTUP):
    """vin = 0.4 V + A sin on an odd bin near 100 Hz, one row per amplitude, and the tone frequency."""
    frequency_hz = parameters.clock.frequency_hz
    tone_bin = spectrum.coherent_bin(TONE_TARGET_HZ, frequency_hz, periods)
    amplitudes = FULL_SCALE * 10 ** (np.asarray(amplitudes_dbfs, dtype=float).reshape(-1, 1) / 20)
    index = np.arange(startup + periods) - startup
    vin = MID_INPUT + amplitudes * np.sin(2 * np.pi * tone_bin * index / periods)
    return vin, tone_bin * frequency_hz / periods


def sndr(parameters, amplitudes_dbfs, seed=1, terms="all", periods=TONE_PERIODS, startup=TONE_STARTUP,
         row_terms=None):
    """Tone spectrum of the bitstream at each amplitude in dBFS, with the start-up dropped.

    row_terms, one entry an amplitude, gives each its own terms; rows with equal amplitudes then see
    independent noise.
    """
    vin, tone_hz = tone_input(parameters, amplitudes_dbfs, periods, startup)
    bits = simulate(parameters, vin, startup + periods, seed, terms, row_terms)[0]
    return [spectrum.analyse_tone(row[startup:], parameters.clock.frequency_hz, tone_hz, BAND_HZ) for row in bits]


@dataclass(frozen=True)
class ToneSweep:
    amplitudes_dbfs: tuple
    tones: tuple
    ideal_tones: tuple

    def at(self, amplitude_dbfs):
        if amplitude_dbfs not in self.amplitudes_dbfs:
            raise ValueError(f"the sweep holds no tone at {amplitude_dbfs} dBFS")
        return self.tones[self.amplitudes_dbfs.index(amplitude_dbfs)]

    @property
    def peak_amplitude_dbfs(self):
        return self.amplitudes_dbfs[int(np.argmax([tone.sndr_db for tone in self.tones]))]

    @property
    def peak(self):
        return self.at(self.peak_amplitude_dbfs)

    @property
    def sndr_peak_db(self):
        return self.peak.sndr_db

    @property
    def minus3(self):
        return self.at(-3)

    @property
    def ideal_peak_amplitude_dbfs(self):
        return self.amplitudes_dbfs[int(np.argmax([tone.sndr_db for tone in self.ideal_tones]))]

    @property
    def ideal_sqnr_peak_db(self):
        return max(tone.sndr_db for tone in self.ideal_tones)

    def figures(self):
        """The sweep's named figures, peak first."""
        return {
            "sndr_peak_db": self.sndr_peak_db,
            "peak_amplitude_dbfs": self.peak_amplitude_dbfs,
            "hd2_peak_dbc": self.peak.hd2_dbc,
            "hd3_peak_dbc": self.peak.hd3_dbc,
            "sndr_minus3_db": self.minus3.sndr_db,
            "hd2_minus3_dbc": self.minus3.hd2_dbc,
            "hd3_minus3_dbc": self.minus3.hd3_dbc,
            "ideal_sqnr_peak_db": self.ideal_sqnr_peak_db,
            "ideal_peak_amplitude_dbfs": self.ideal_peak_amplitude_dbfs,
        }


def sndr_peak(parameters, seed=1, terms="all"):
    """SNDR from -10 to -1 dBFS in 1 dB steps, and the same sweep with every term off."""
    count = len(SWEEP_DBFS)
    both = sndr(parameters, SWEEP_DBFS * 2, seed, row_terms=[terms] * count + ["none"] * count)
    return ToneSweep(amplitudes_dbfs=SWEEP_DBFS, tones=tuple(both[:count]), ideal_tones=tuple(both[count:]))


def term_costs(parameters, amplitude_dbfs, seed=1, realizations=4):
    """SNDR at one amplitude with every term on and with each term off in turn, each the mean over several
    noise realizations, and the standard error of each mean.
    """
    configurations = [None, *TERMS]
    row_terms = []
    for term in configurations:
        row_terms += [set(TERMS) - {term}] * realizations
    tones = sndr(parameters, [amplitude_dbfs] * len(row_terms), seed, row_terms=row_terms)
    values = np.array([tone.sndr_db for tone in tones]).reshape(len(configurations), realizations)
    means = values.mean(axis=1)
    errors = values.std(axis=1, ddof=1) / math.sqrt(realizations)
    return {"all": (float(means[0]), float(errors[0])),
            **{term: (float(mean), float(error)) for term, mean, error in zip(TERMS, means[1:], errors[1:])}}


# Usable input range

@dataclass(frozen=True, eq=False)
class UsableRange:
    low_v: float
    high_v: float
    levels_v: np.ndarray
    usable: np.ndarray
    density: np.ndarray
    expected_density: np.ndarray
    x1_low_v: np.ndarray
    x1_high_v: np.ndarray
    x2_low_v: np.ndarray
    x2_high_v: np.ndarray
    swing1_v: tuple
    swing2_v: tuple


def expected_density(parameters, vin, terms="all"):
    """Ones-density that the first integrator's mean charge balance gives at DC.

    A one feeds back vref_one, and each period adds vcm's move from the end of its phase 1 (set by the bit
    before) to the end of its phase 2 (set by its own bit), so the density d solves
    d vref_one = vin + offset + (1 - d)(vcm_zero - vcm_phase1_zero) + d (vcm_one - vcm_phase1_one).
    """
    active = term_set(terms)
    vin = np.asarray(vin, dtype=float)
    reference = parameters.reference
    one = _through(reference.vin_v, reference.vref_one_v, vin) if "vref" in active else VREF
    move_zero = move_one = 0.0
    if "vcm" in active:
        move_zero = (_through(reference.vin_v, reference.vcm_zero_v, vin)
                     - _through(reference.vin_v, reference.vcm_phase1_zero_v, vin))
        move_one = (_through(reference.vin_v, reference.vcm_one_v, vin)
                    - _through(reference.vin_v, reference.vcm_phase1_one_v, vin))
    offset = parameters.integrator1_offset_v if "integrator1_offset" in active else 0.0
    return (vin + offset + move_zero) / (one - move_one + move_zero)


def usable_range(parameters, seed=1, terms="all"):
    """Contiguous span of DC inputs around 0.4 V where x1 and x2 stay inside the OTAs' swings and the density holds.

    Inputs run from 0 to 0.8 V in 5 mV steps, each over 2048 periods after 256 from reset.
    """
    active = term_set(terms)
    levels = np.round(np.arange(0, round(VREF / RANGE_STEP_V) + 1) * RANGE_STEP_V, 6)
    bits, x1, x2 = simulate(parameters, levels.reshape(-1, 1), RANGE_SETTLING + RANGE_COUNTED, seed, terms)
    counted = slice(RANGE_SETTLING, None)
    density = bits[:, counted].mean(axis=1)
    expected = expected_density(parameters, levels, terms)

    # Judge each level by the swing and the density
    swing1 = swing(parameters.ota1) if "ota_gain" in active else (-math.inf, math.inf)
    swing2 = swing(parameters.ota2) if "ota_gain" in active else (-math.inf, math.inf)
    x1_low, x1_high = x1[:, counted].min(axis=1), x1[:, counted].max(axis=1)
    x2_low, x2_high = x2[:, counted].min(axis=1), x2[:, counted].max(axis=1)
    usable = ((x1_low >= swing1[0]) & (x1_high <= swing1[1]) & (x2_low >= swing2[0]) & (x2_high <= swing2[1])
              & (np.abs(density - expected) <= RANGE_DENSITY_ERROR))

    # Grow the span out from 0.4 V
    center = int(np.argmin(np.abs(levels - MID_INPUT)))
    if not usable[center]:
        raise ValueError(
            f"the loop is not usable at 0.4 V: density {density[center]:.4f} against {expected[center]:.4f}, "
            f"x1 {x1_low[center]:.3f} to {x1_high[center]:.3f} V, x2 {x2_low[center]:.3f} to {x2_high[center]:.3f} V")
    low = center
    while low > 0 and usable[low - 1]:
        low -= 1
    high = center
    while high < levels.size - 1 and usable[high + 1]:
        high += 1

    return UsableRange(
        low_v=float(levels[low]),
        high_v=float(levels[high]),
        levels_v=levels,
        usable=usable,
        density=density,
        expected_density=expected,
        x1_low_v=x1_low,
        x1_high_v=x1_high,
        x2_low_v=x2_low,
        x2_high_v=x2_high,
        swing1_v=swing1,
        swing2_v=swing2,
    )

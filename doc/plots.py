# Datasheet plots

import argparse
import importlib.util
import os
import sys
import time
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gazdel import bitstream, model, spectrum  # noqa: E402
from gazdel.clocking import PERIOD  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
TYPICAL = "tt"
TYPICAL_SUPPLY = 1.2
COLORS = {"tt": "tab:green", "ss_cold": "tab:blue", "ss_hot": "tab:orange", "ff_hot": "tab:red"}
SEED = 1
SNDR_TARGET_DB = 70.0

# A full-scale input moves the ones-density from 0 to 1, so its tone in the bitstream has amplitude 0.5
FULL_SCALE_POWER = 0.5 ** 2 / 2

# The wide sweep leaves out -10 to -1 dBFS, which come from the model bench's own sweep. It starts at -80 dBFS
# because below about -75 dBFS the tone's bins hold mostly noise and the SNDR is meaningless.
WIDE_DBFS = tuple(range(-80, -10, 5)) + (0,)

DC_STEP_V = 0.005
DC_SETTLING = 32
DC_COUNTED = 2 ** 16
WAVE_PERIODS = 6
SIZE_LIMIT_BYTES = 120_000
WIDTH_IN, HEIGHT_IN, DPI = 7.0, 4.2, 100


# Arithmetic

def density_error_mv(density, vin):
    """Ones-density against the ideal vin / vref of DAC levels 0 and vref, as mV at the input."""
    density = np.asarray(density, dtype=float)
    vin = np.asarray(vin, dtype=float)
    if density.shape != vin.shape:
        raise ValueError(f"{density.size} densities for {vin.size} inputs")
    if not (np.all(np.isfinite(density)) and np.all(np.isfinite(vin))):
        raise ValueError("a density or an input is not finite")
    if np.any((density < 0) | (density > 1)):
        raise ValueError("a ones-density lies outside 0 to 1")
    return (density - vin / model.VREF) * model.VREF * 1e3


def power_dbfs(power):
    """Power of a bitstream's tone or bin against a full-scale tone, in dB."""
    power = np.asarray(power, dtype=float)
    if np.any(power < 0) or not np.all(np.isfinite(power)):
        raise ValueError("a power is negative or not finite")
    with np.errstate(divide="ignore"):
        return 10 * np.log10(power / FULL_SCALE_POWER)


def worst_corner(peaks):
    """The corner with the lowest peak SNDR; a tie goes to the first corner given."""
    if not peaks:
        raise ValueError("no corners to compare")
    for corner, value in peaks.items():
        if not np.isfinite(value):
            raise ValueError(f"{corner}: the peak SNDR is not finite")
    return min(peaks, key=peaks.get)


# Input files

def find_one(folder, tail):
    """The one file under folder whose path ends in the parts of tail.

    Planted-fault reruns (any path through a folder named faults) are left out, because they are not the design.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder} is not a folder")
    parts = tuple(Path(tail).parts)
    found, skipped = [], 0
    for directory, _, names in os.walk(folder, followlinks=True):
        if parts[-1] not in names:
            continue
        path = Path(directory) / parts[-1]
        relative = path.relative_to(folder).parts
        if relative[-len(parts):] != parts:
            continue
        if "faults" in relative[:-len(parts)]:
            skipped += 1
            continue
        found.append(path)
    if not found:
        raise FileNotFoundError(f"no .../{tail} under {folder}" + (f" outside {skipped} fault runs" if skipped else ""))
    if len(found) > 1:
        listed = ", ".join(str(path) for path in sorted(found))
        raise FileExistsError(f"{len(found)} files end in {tail} under {folder}: {listed}")
    return found[0]


def load_convert_timing():
    """The convert bench's own timing, so that the window starts where its count starts."""
    location = ROOT / "benches" / "convert.py"
    specification = importlib.util.spec_from_file_location("convert_bench", location)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module.timing, module.COLUMNS


# Drawing

def new_figure(label, rows=1, height=HEIGHT_IN, ratios=None):
    figure, axes = pyplot.subplots(rows, 1, figsize=(WIDTH_IN, height), dpi=DPI, sharex=True, squeeze=False,
                                   gridspec_kw={"height_ratios": ratios} if ratios else None)
    figure.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=7, color="0.35")
    return figure, axes[:, 0]


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    size = path.stat().st_size
    print(f"plots: wrote {path} ({size / 1e3:.1f} kB)", flush=True)
    if size > SIZE_LIMIT_BYTES:
        raise RuntimeError(f"{path} is {size / 1e3:.1f} kB, over {SIZE_LIMIT_BYTES / 1e3:.0f} kB")


def draw_spectrum(path, label, corner, sweep, bits, frequency_hz):
    peak = sweep.peak
    powers = spectrum.power_spectrum(bits)
    frequencies = np.fft.rfftfreq(bits.size, 1 / frequency_hz)
    levels = power_dbfs(powers)
    figure, (axis,) = new_figure(label)
    axis.semilogx(frequencies[1:], levels[1:], color="0.3", linewidth=0.4)

    # Mark the tone, its harmonics and the band
    axis.plot(peak.frequency_hz, levels[peak.tone_bin], "v", color="tab:blue", markersize=6,
              label=f"tone, {sweep.peak_amplitude_dbfs} dBFS at {peak.frequency_hz:.1f} Hz")
    harmonic_bins = [order * peak.tone_bin for order in spectrum.HARMONICS]
    axis.plot(frequencies[harmonic_bins], levels[harmonic_bins], "v", color="tab:red", markersize=5,
              label="harmonics 2 to 5")
    axis.axvline(model.BAND_HZ, color="tab:green", linestyle="--", linewidth=1, label="1 kHz band edge")
    axis.plot([], [], " ", label=f"SNDR {peak.sndr_db:.1f} dB, HD2 {peak.hd2_dbc:.1f} dBc, HD3 {peak.hd3_dbc:.1f} dBc")

    axis.set_xlim(frequencies[1], frequency_hz / 2)
    axis.set_ylim(-160, 10)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Power per bin (dBFS)")
    axis.set_title(f"Model output spectrum at {corner}, the worst corner ({bits.size} points, Hann window)",
                   fontsize=10)
    axis.grid(True, which="major", linewidth=0.3)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path)


def draw_sndr_amplitude(path, label, curves, sweeps):
    figure, (axis,) = new_figure(label)
    for corner, (amplitudes, values) in curves.items():
        sweep = sweeps[corner]
        axis.plot(amplitudes, values, "-", marker=".", markersize=3, linewidth=1, color=COLORS.get(corner),
                  label=f"{corner}, peak {sweep.sndr_peak_db:.1f} dB at {sweep.peak_amplitude_dbfs} dBFS")
    axis.axhline(SNDR_TARGET_DB, color="black", linestyle="--", linewidth=0.8,
                 label="70 dB, the specification's peak SNDR")
    axis.set_xlim(WIDE_DBFS[0], 0)
    axis.set_xlabel("Input amplitude (dBFS, 0 dBFS = 0.4 V around 0.4 V)")
    axis.set_ylabel("SNDR in the 1 kHz band (dB)")
    axis.set_title("Model SNDR against input amplitude at every corner", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper left", fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path)


def draw_density_error(path, label, errors, ranges):
    figure, (axis,) = new_figure(label)
    for corner, (levels, error) in errors.items():
        color = COLORS.get(corner)
        axis.plot(levels, error, "-", linewidth=1, color=color, label=corner)
        low, high = ranges[corner]
        for edge in (low, high):
            axis.axvline(edge, color=color, linestyle=":", linewidth=1)
        axis.plot([], [], ":", color=color, label=f"{corner} usable range, {low * 1e3:.0f} to {high * 1e3:.0f} mV")
    axis.axhline(0, color="black", linewidth=0.5)
    axis.set_xlim(0, model.VREF)
    axis.set_xlabel("DC input (V)")
    axis.set_ylabel("Error at the input (mV)")
    resolution_mv = model.VREF * 1e3 / DC_COUNTED
    axis.set_title(f"Model ones-density error against vin / 0.8 V, {DC_COUNTED} periods after {DC_SETTLING} "
                   f"(count step {resolution_mv:.3f} mV)", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="best", fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path)


def draw_waveforms(path, label, times, columns, start):
    figure, axes = new_figure(label, rows=2, height=HEIGHT_IN + 0.4, ratios=(3, 1))
    shown = (times - start) * 1e6
    for name, color in (("x1", "tab:blue"), ("x2", "tab:orange")):
        axes[0].plot(shown, columns[f"v(xgazdel.{name})"], color=color, linewidth=1, label=name)
    axes[0].axhline(model.VCM, color="0.5", linestyle="--", linewidth=0.8, label="vcm, 550 mV")
    axes[1].plot(shown, columns["v(bitout)"], color="black", linewidth=1, label="bitout")
    for axis in axes:
        for index in range(WAVE_PERIODS + 1):
            axis.axvline(index * PERIOD * 1e6, color="0.8", linewidth=0.5)
        axis.grid(True, axis="y", linewidth=0.3)
        axis.legend(loc="upper right", fontsize=8)
    axes[0].set_ylabel("Integrator output (V)")
    axes[1].set_ylabel("Bit (V)")
    axes[1].set_xlabel("Time after the 32 settling periods (us), clock periods marked")
    axes[1].set_xlim(0, WAVE_PERIODS * PERIOD * 1e6)
    axes[0].set_title("Convert run on transistors at tt, 0.5 V DC input", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path)


# Steps

def corner_figures(loop):
    """The model bench's sweep at a corner and a wide sweep of amplitudes in rows of its own."""
    sweep = model.sndr_peak(loop, seed=SEED)
    wide = model.sndr(loop, WIDE_DBFS, seed=SEED)
    points = sorted(list(zip(WIDE_DBFS, (tone.sndr_db for tone in wide)))
                    + list(zip(sweep.amplitudes_dbfs, (tone.sndr_db for tone in sweep.tones))))
    amplitudes, values = (np.array(column) for column in zip(*points))
    return sweep, (amplitudes, values)


def peak_bits(loop, sweep):
    """The bitstream behind the sweep's peak, from the bench's rows and seed, checked against its SNDR."""
    count = len(model.SWEEP_DBFS)
    vin, tone_hz = model.tone_input(loop, model.SWEEP_DBFS * 2)
    rows = model.simulate(loop, vin, model.TONE_STARTUP + model.TONE_PERIODS, SEED,
                          row_terms=["all"] * count + ["none"] * count)[0]
    row = rows[sweep.amplitudes_dbfs.index(sweep.peak_amplitude_dbfs)][model.TONE_STARTUP:]
    again = spectrum.analyse_tone(row, loop.clock.frequency_hz, tone_hz, model.BAND_HZ)
    if abs(again.sndr_db - sweep.sndr_peak_db) > 1e-9:
        raise RuntimeError(f"the rerun's SNDR of {again.sndr_db:.4f} dB is not the sweep's "
                           f"{sweep.sndr_peak_db:.4f} dB")
    return row.astype(float)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from one set of runs.")
    parser.add_argument("folder", type=Path, help="folder that holds the model and convert runs")
    parser.add_argument("label", help="run label printed on every plot")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files")
    options = parser.parse_args(arguments)
    if not options.label.strip():
        parser.error("the label is empty")

    try:
        # Find every input before any run
        files = {corner: find_one(options.folder, f"model/{corner}/parameters.json") for corner in CORNERS}
        table = find_one(options.folder, "convert/tt/convert.txt")
        for corner, path in files.items():
            print(f"plots: {corner} parameters from {path}", flush=True)
        print(f"plots: convert table from {table}", flush=True)
        loops = {corner: model.load_parameters(path) for corner, path in files.items()}
        for corner, loop in loops.items():
            if loop.corner != corner:
                raise ValueError(f"{files[corner]} holds the corner {loop.corner}")
        options.out.mkdir(parents=True, exist_ok=True)

        # Sweep the amplitude at every corner
        sweeps, curves = {}, {}
        for corner, loop in loops.items():
            print(f"plots: {corner}: model bench sweep and {len(WIDE_DBFS)} further amplitudes", flush=True)
            sweeps[corner], curves[corner] = corner_figures(loop)
            print(f"plots: {corner}: peak SNDR {sweeps[corner].sndr_peak_db:.2f} dB at "
                  f"{sweeps[corner].peak_amplitude_dbfs} dBFS", flush=True)
        worst = worst_corner({corner: sweep.sndr_peak_db for corner, sweep in sweeps.items()})
        print(f"plots: worst corner {worst}", flush=True)
        draw_sndr_amplitude(options.out / "sndr_amplitude.png", options.label, curves, sweeps)

        # Draw the worst corner's spectrum at its peak
        print(f"plots: {worst}: rerunning the peak's bitstream", flush=True)
        bits = peak_bits(loops[worst], sweeps[worst])
        draw_spectrum(options.out / "spectrum.png", options.label, worst, sweeps[worst], bits,
                      loops[worst].clock.frequency_hz)

        # Measure the DC error and usable range at tt and the worst corner
        levels = np.round(np.arange(round(model.VREF / DC_STEP_V) + 1) * DC_STEP_V, 6)
        errors, ranges = {}, {}
        for corner in dict.fromkeys((TYPICAL, worst)):
            print(f"plots: {corner}: {levels.size} DC inputs over {DC_SETTLING} + {DC_COUNTED} periods",
                  flush=True)
            density = model.ones_density(loops[corner], levels, DC_SETTLING, DC_COUNTED, seed=SEED)
            errors[corner] = (levels, density_error_mv(density, levels))
            usable = model.usable_range(loops[corner], seed=SEED)
            ranges[corner] = (usable.low_v, usable.high_v)
            inside = (levels >= usable.low_v) & (levels <= usable.high_v)
            print(f"plots: {corner}: usable {usable.low_v * 1e3:.0f} to {usable.high_v * 1e3:.0f} mV, error "
                  f"{errors[corner][1][inside].min():.3f} to {errors[corner][1][inside].max():.3f} mV inside it, "
                  f"{errors[corner][1].min():.3f} to {errors[corner][1].max():.3f} mV over 0 to 0.8 V", flush=True)
        draw_density_error(options.out / "density_error.png", options.label, errors, ranges)

        # Cut six periods from the convert run after its settling periods
        print(f"plots: reading {table}", flush=True)
        timing, names = load_convert_timing()
        columns = bitstream.drop_repeated_times(bitstream.read_columns(table.read_text(), names))
        times = columns["time"]
        start = timing(TYPICAL_SUPPLY)[1]
        stop = start + WAVE_PERIODS * PERIOD
        if times[0] > start or times[-1] < stop:
            raise ValueError(f"the table runs from {times[0] * 1e6:.2f} to {times[-1] * 1e6:.2f} us, "
                             f"not over {start * 1e6:.2f} to {stop * 1e6:.2f} us")
        window = (times >= start) & (times <= stop)
        draw_waveforms(options.out / "waveforms.png", options.label, times[window],
                       {name: values[window] for name, values in columns.items()}, start)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"plots: {error}")
        return 1

    print(f"plots: done in {time.process_time():.1f} CPU s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

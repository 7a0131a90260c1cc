# Block simulations for the model's parameters

import math
import re
from pathlib import Path

import numpy as np

from gazdel import bitstream, clocking, edges
from gazdel.clocking import PERIOD, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "benches" / "blocks"
BOLTZMANN = 1.380649e-23
STAGES = {"ota1": "stage1", "ota2": "stage2"}

# Architecture's capacitors, for the sanity check only
DESIGN_CAPACITORS = {"c1": 0.35e-12, "c2": 2.333e-12, "c3": 80e-15, "c4": 45e-15, "c5": 0.5e-12}
CAPACITOR_SPREAD = 0.25
PARASITIC_RANGE = (1e-15, 0.3e-12)

GAIN_OPTIONS = ".options reltol=1e-6 vntol=1e-10 abstol=1e-14"
GAIN_RANGE = (0.25, 0.85)
# Sweep points kept, wide enough for the grid whatever an OTA's offset with mismatch
GAIN_WINDOW = (0.235, 0.865)
GAIN_GRID = 0.025
GAIN_FLOOR_DB = 20
GAIN_AGREEMENT_DB = 0.2

NOISE_BANDWIDTHS = 100
NOISE_IN_BAND = 1e3
RHIGH_TOLERANCE = 0.2

EDGE = 5e-9
BOTTOM_DELAY = 15e-9
SETTLING_OPTIONS = ".options reltol=1e-5"
SETTLING_STEP = 10e-9
BENCH_PHASE1 = 0.6e-6
EXTENSION = 1.5e-6
TRUNCATED = 50e-9
CUT_GAP = 30e-9
SLOPE_SPACING = 5e-9
FINAL_WINDOW = 100e-9
SETTLED_SHARE = 0.01
DRIVEN = ["p1", "p1d", "p2", "p2d", "d1", "d0", "rstd"]

OFFSET_CLOCK_START = 0.2e-6
OFFSET_RESET_PERIODS = 0
OFFSET_SETTLE_PERIODS = 1
OFFSET_PERIODS = 4
OFFSET_PAIR_SPREAD = 0.02e-3
OFFSET_INPUT = 0.4
OFFSET_RATIO = 0.15
OFFSET_LIMIT = 20e-3
# At ss_cold the Sparse solver's Newton, gmin and source stepping miss the operating point for most sub-microvolt
# changes of the deck, and the short pseudo-transient then leaves the loaded generator unsettled. KLU finds it.
OFFSET_OPTIONS = ".option klu"

# Steps of each integrator: its input in phase 1 and the bit in phase 2
# OTA1 moves C1 (vin - vdac), 0.75 V for a large step. OTA2 moves C3 (x1 - vcm) + C4 (vref/2 - vdac),
# about 40 fC at the ends of x1's range, close to zero near x1 = 0.345 V after a zero, and C4's 18 fC at vcm.
# The cut-short phase 2 needs a step that leaves a few millivolts on vg after 50 ns.
STEPS = {
    "ota1": {"rising": (0.75, 0), "falling": (0.05, 1), "small": (0.03, 0), "cut": (0.03, 0)},
    "ota2": {"rising": (0.83, 0), "falling": (0.27, 1), "small": (0.345, 0), "cut": (0.45, 0)},
}


def _say(text):
    print(f"blocks: {text}", flush=True)


def _finite(value, what):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite")
    return value


def _which(which):
    if which not in STAGES:
        raise ValueError(f"no OTA named {which!r}; use one of {', '.join(STAGES)}")
    return STAGES[which]


def deck_text(template, header, netlist, stage=None, options="", extra=""):
    """A block deck from its template, with the corner's header and netlist and absolute includes."""
    title, body = (TEMPLATES / template).read_text().split("\n", 1)
    body = body.replace(".include ../../spice/", f".include {ROOT}/spice/")
    body = body.replace(".include stages.spice", f".include {TEMPLATES}/stages.spice")
    if stage is not None:
        body, count = re.subn(r"(?m)^(Xstage .*) stage1$", rf"\1 {stage}", body)
        if count != 1:
            raise RuntimeError(f"benches/blocks/{template} has no stage instance to set")
    if extra:
        body, count = re.subn(r"(?m)^\.end\s*$", "", body)
        if count != 1:
            raise RuntimeError(f"benches/blocks/{template} has no .end line")
        body = f"{body}\n{extra}\n.end\n"
    return f"{title}\n.include {header}\n{options}\n.include {netlist}\n{body}"


def _run(folder, name, text):
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log, cpu = run_ngspice(deck, folder)
    return folder, log, cpu


def read_values(log, names):
    """Values printed as "name = number", each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
        if len(found) != 1:
            raise ValueError(f"the log prints {name} {len(found)} times, not once")
        try:
            values[name] = _finite(found[0], name)
        except ValueError:
            raise ValueError(f"the log prints {name} as {found[0]!r}, not a finite number") from None
    return values


def read_raw(text):
    """Real vectors of an ngspice ASCII raw file, by name."""
    head, marker, values = text.partition("\nValues:\n")
    variables = re.search(r"(?m)^No\. Variables:\s*(\d+)\s*$", head)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)\s*$", head)
    if not marker or not variables or not points or "Flags: real" not in head:
        raise ValueError("the raw file has no real data with a variable and point count")
    count, length = int(variables.group(1)), int(points.group(1))
    names = []
    for line in head.split("\nVariables:\n", 1)[-1].splitlines():
        fields = line.split("\t")
        if len(fields) >= 3 and fields[1].strip().isdigit():
            names.append(fields[2])
    if len(names) != count:
        raise ValueError(f"the raw file lists {len(names)} variables, not {count}")
    words = values.split()
    if len(words) != length * (count + 1) or length < 2:
        raise ValueError(f"the raw file holds {len(words)} numbers, not {length} points of {count}")
    try:
        table = np.array(words, dtype=float).reshape(length, count + 1)
    except ValueError as error:
        raise ValueError(f"the raw file holds a word that is not a number: {error}") from None
    if not np.array_equal(table[:, 0], np.arange(length)):
        raise ValueError("the raw file's points are out of order")
    if not np.all(np.isfinite(table)):
        raise ValueError("the raw file holds a value that is not finite")
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, table[:, index + 1])
    return vectors


def _temperature(header):
    found = re.findall(r"(?mi)^\.temp\s+(\S+)\s*$", Path(header).read_text())
    if len(found) != 1:
        raise ValueError(f"the header sets the temperature {len(found)} times, not once")
    return _finite(found[0], "the header's temperature")


# Capacitors

def check_capacitors(values):
    """The capacitors in farads, refused when one is far from its design value or a parasitic is absurd."""
    for name, design in DESIGN_CAPACITORS.items():
        if name not in values:
            raise ValueError(f"no value for {name}")
        if abs(values[name] / design - 1) > CAPACITOR_SPREAD:
            raise ValueError(f"{name} = {values[name]:.4g} F is more than {CAPACITOR_SPREAD:.0%} from {design:.4g} F")
    for name in ("vg1", "vg2"):
        if name not in values:
            raise ValueError(f"no value for {name}")
        if not PARASITIC_RANGE[0] <= values[name] <= PARASITIC_RANGE[1]:
            raise ValueError(f"{name} = {values[name]:.4g} F lies outside {PARASITIC_RANGE}")
    return dict(values)


def capacitors(header, netlist, folder, supply):
    """C1 to C5 and the rest of each virtual ground in phase 2, from a 10 kHz .ac of both networks."""
    _say("capacitors: .ac of both integrator networks in phase 2")
    _, log, cpu = _run(folder, "capacitors", deck_text("capacitors.sp", header, netlist))
    names = ["c1", "c2", "c3", "c4", "c5", "vg1", "vg2"]
    printed = read_values(log, [f"{name}_f" for name in names])
    values = check_capacitors({name: printed[f"{name}_f"] for name in names})
    for name in names:
        _say(f"capacitors: {name} = {values[name] * 1e15:.2f} fF")
    return {"capacitors_f": values, "cpu_s": cpu}


# Clock

def high_time(times, values, level, start, period):
    """Time a waveform spends above level in the period from start, wrapped around the period."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    stop = start + period
    found = edges.crossings(times, values, level, start, stop)
    rising = [time for time in found if np.interp(time + 1e-12, times, values) > level]
    falling = [time for time in found if time not in rising]
    if len(rising) != 1 or len(falling) != 1:
        raise ValueError(f"the waveform rises {len(rising)} and falls {len(falling)} times in one period")
    return (falling[0] - rising[0]) % period


def clock(header, netlist, folder, supply):
    """p1 and p2 high times from the clock generator's edge run at this corner."""
    _say("clock: edge run of the clock generator")
    folder = Path(folder) / "clock"
    folder.mkdir(parents=True, exist_ok=True)
    nodes = ["v(p1)", "v(p2)"]
    text, rise = clocking.edge_deck(header, netlist, nodes)
    deck = folder / "clock.sp"
    deck.write_text(text)
    _, cpu = run_ngspice(deck, folder)
    columns = bitstream.read_columns((folder / "edges.txt").read_text(), ["time"] + nodes)
    times = bitstream.drop_repeated_times(columns)
    phases = {}
    for name, node in (("phase1_s", "v(p1)"), ("phase2_s", "v(p2)")):
        phases[name] = high_time(times["time"], times[node], supply / 2, rise, PERIOD)
        if not 0.35 * PERIOD < phases[name] < 0.5 * PERIOD:
            raise ValueError(f"{node} is high for {phases[name] * 1e9:.1f} ns of a {PERIOD * 1e9:.1f} ns period")
        _say(f"clock: {name} = {phases[name] * 1e9:.1f} ns")
    return {"clock": {"frequency_hz": 1 / PERIOD, **phases}, "cpu_s": cpu}


# OTA gain

def sweep_window(output, ground, plus, window=GAIN_WINDOW):
    """The sweep's points whose output lies inside the window, so that the curve rests on the same levels with any offset."""
    output, ground, plus = (np.asarray(values, float) for values in (output, ground, plus))
    if not len(output) == len(ground) == len(plus):
        raise ValueError("the sweep's columns differ in length")
    inside = (output >= window[0]) & (output <= window[1])
    if output.size == 0 or output.min() > window[0] or output.max() < window[1]:
        raise ValueError(f"the sweep's output does not reach {window[0]} to {window[1]} V")
    return output[inside], ground[inside], plus[inside]


def gain_curve(output, ground, plus):
    """Incremental gain d(out)/d(plus - vg) between neighbouring points of a sweep, at their mean output."""
    output, ground, plus = (np.asarray(values, float) for values in (output, ground, plus))
    if not len(output) == len(ground) == len(plus) or len(output) < 2:
        raise ValueError("the sweep needs two or more points of equal length")
    rise = np.diff(output)
    error = np.diff(plus - ground)
    if np.any(rise <= 0):
        raise ValueError("the output does not rise along the sweep")
    if np.any(error <= 0):
        raise ValueError("the error voltage does not rise with the output, so the gain is not positive")
    return (output[1:] + output[:-1]) / 2, 20 * np.log10(rise / error)


def check_gain(levels, gains_db, checks):
    """Refuse a gain curve that misses the output range or the grid, or that disagrees with the .ac readings."""
    if levels[0] > GAIN_RANGE[0] or levels[-1] < GAIN_RANGE[1]:
        raise ValueError(f"the gain covers {levels[0]:.3f} to {levels[-1]:.3f} V, not {GAIN_RANGE[0]} to {GAIN_RANGE[1]} V")
    if np.max(np.diff(levels)) > GAIN_GRID:
        raise ValueError(f"the gain grid has a gap of {np.max(np.diff(levels)):.4f} V")
    if np.min(gains_db) < GAIN_FLOOR_DB:
        raise ValueError(f"the gain falls to {np.min(gains_db):.1f} dB, which is no amplifier")
    for output, reading in checks:
        if not levels[0] <= output <= levels[-1]:
            raise ValueError(f"the .ac check at {output:.3f} V lies outside the sweep")
        swept = float(np.interp(output, levels, gains_db))
        if abs(swept - reading) > GAIN_AGREEMENT_DB:
            raise ValueError(f"at {output:.3f} V the sweep gives {swept:.2f} dB and the .ac at 1 Hz {reading:.2f} dB")


def ota_gain(which, header, netlist, folder, supply):
    """DC gain over the output range, output set by a source across the integrating capacitor."""
    stage = _which(which)
    _say(f"{which} gain: DC sweep of the output in the phase-2 network")
    run, log, cpu = _run(folder, f"{which}_gain", deck_text("gain.sp", header, netlist, stage, GAIN_OPTIONS))
    columns = bitstream.read_columns((run / "gain.txt").read_text(), ["v(out)", "v(vg)", "v(plus)"])
    levels, gains_db = gain_curve(*sweep_window(columns["v(out)"], columns["v(vg)"], columns["v(plus)"]))
    printed = read_values(log, [f"check_{kind}_{point}" for point in (1, 2, 3) for kind in ("out", "gain")])
    checks = [(printed[f"check_out_{point}"], printed[f"check_gain_{point}"]) for point in (1, 2, 3)]
    check_gain(levels, gains_db, checks)
    for output, reading in checks:
        _say(f"{which} gain: {np.interp(output, levels, gains_db):.2f} dB at {output:.3f} V, "
             f"{reading:.2f} dB from .ac at 1 Hz")
    return {which: {"output_v": levels.tolist(), "gain_db": gains_db.tolist()}, "cpu_s": cpu}


# OTA noise

def device_totals(vectors):
    """Each device's output noise vector, without the vectors of its separate noise sources."""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    return [name for name in names if not any(name != other and name.startswith(other + "_") for other in names)]


def own_devices(names):
    """Devices of the OTA under test and of its bias: the OTA, the bias cell and OTA2's bias share."""
    return [name for name in names
            if name.startswith(("onoise_n.xstage.xota.", "onoise_n.xstage.xbias.")) or ".xmshare" in name]


def integrate(frequencies, density, top):
    """Integral of a density from the first frequency to top, trapezoidal on the given grid."""
    frequencies, density = np.asarray(frequencies, float), np.asarray(density, float)
    if len(frequencies) != len(density) or len(frequencies) < 2 or np.any(np.diff(frequencies) <= 0):
        raise ValueError("the density needs two or more points on a rising frequency grid")
    if not frequencies[0] < top <= frequencies[-1]:
        raise ValueError(f"the integral's end {top:.4g} Hz lies outside the grid")
    if np.any(density < 0):
        raise ValueError("the density is negative somewhere")
    inside = frequencies < top
    grid = np.append(frequencies[inside], top)
    values = np.append(density[inside], np.interp(top, frequencies, density))
    return float(np.trapezoid(values, grid))


def closed_loop(frequencies, gain_squared):
    """The plateau noise gain G^2 and the frequency where |H|^2 first falls to G^2/2 above it."""
    frequencies, gain_squared = np.asarray(frequencies, float), np.asarray(gain_squared, float)
    peak = int(np.argmax(gain_squared))
    plateau = gain_squared[peak]
    for factor in (1 / 3, 3):
        near = np.interp(frequencies[peak] * factor, frequencies, gain_squared)
        if abs(near / plateau - 1) > 0.02:
            raise ValueError(f"the noise gain peaks at {frequencies[peak]:.3g} Hz instead of lying flat")
    below = np.flatnonzero(gain_squared[peak:] < plateau / 2)
    if below.size == 0:
        raise ValueError("the noise gain never falls to half its plateau")
    index = peak + below[0]
    corner = np.interp(plateau / 2, gain_squared[[index, index - 1]], frequencies[[index, index - 1]])
    return float(plateau), float(corner)


def rhigh_thermal_ratio(output, reading, series, temperature_c):
    """Noise of an rhigh fed through a noiseless series resistor, against its thermal noise 4kTR.

    The input-referred reading is output/|H|^2 with H = R/(R + series), so the thermal density expected at the
    output is 4kT series H (1 - H).
    """
    if output <= 0 or reading <= 0:
        raise ValueError("the rhigh noise run gave no noise")
    transfer = math.sqrt(output / reading)
    if not 0 < transfer < 1:
        raise ValueError(f"the rhigh divider's transfer is {transfer:.4g}")
    expected = 4 * BOLTZMANN * (temperature_c + 273.15) * series * transfer * (1 - transfer)
    return output / expected


def noise_figures(vectors):
    """Input-referred density of the OTA's own devices, its integral at the output over G^2, and G and f_cl."""
    frequencies = vectors["frequency"]
    gain_squared = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    totals = device_totals(vectors)
    own = own_devices(totals)
    if not any(".xota." in name for name in own):
        raise ValueError("the noise run lists no device of the OTA")
    output = np.sum([vectors[name] for name in own], axis=0)
    everything = np.sum([vectors[name] for name in totals], axis=0)
    if np.max(np.abs(everything / vectors["onoise_spectrum"] - 1)) > 1e-3:
        raise ValueError("the devices' noise does not add up to the output noise")
    plateau, corner = closed_loop(frequencies, gain_squared)
    top = NOISE_BANDWIDTHS * corner
    inside = frequencies <= top
    return {
        "frequency": frequencies[inside],
        "input": (output / gain_squared)[inside],
        "sampled": integrate(frequencies, output, top) / plateau,
        "noise_gain": math.sqrt(plateau),
        "bandwidth": corner,
        "top": top,
    }


def ota_noise(which, header, netlist, folder, supply):
    """Input-referred noise of the OTA and its bias in the phase-2 network, from .noise (an estimate)."""
    stage = _which(which)
    _say(f"{which} noise: .noise in the phase-2 network")
    resistor = re.search(r"(?ms)^\.subckt bias .*?^(X\S+ \S+ \S+ \S+ rhigh [^\n]*)$.*?^\.ends",
                         Path(netlist).read_text())
    if not resistor:
        raise ValueError("the netlist's bias cell holds no rhigh")
    parameters = resistor.group(1).split(maxsplit=5)[5]
    text = deck_text("noise.sp", header, netlist, stage)
    text, count = re.subn(r"(?m)^(Xrhigh rhigh 0 0 rhigh) .*$", rf"\1 {parameters}", text)
    if count != 1:
        raise RuntimeError("benches/blocks/noise.sp has no rhigh to set")
    run, log, cpu = _run(folder, f"{which}_noise", text)
    vectors = read_raw((run / "noise.raw").read_text())
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise ValueError(f"the noise run wrote no {name}")
    figures = noise_figures(vectors)

    # Check that the bias cell's rhigh is noisy, in the run and alone
    printed = read_values(log, ["rhigh_output", "rhigh_input"])
    ratio = rhigh_thermal_ratio(printed["rhigh_output"], printed["rhigh_input"], 1e9, _temperature(header))
    if abs(ratio - 1) > RHIGH_TOLERANCE:
        raise ValueError(f"rhigh makes {ratio:.3f} times its thermal noise")
    bias_resistor = [name for name in device_totals(vectors) if name.startswith("onoise_n.xstage.xbias.xr")]
    if not bias_resistor or not all(np.max(vectors[name]) > 0 for name in bias_resistor):
        raise ValueError("the bias cell's rhigh adds no noise to the output")

    if figures["frequency"][0] >= NOISE_IN_BAND or figures["top"] <= NOISE_IN_BAND:
        raise ValueError("the noise grid does not hold the signal band")
    density = float(np.interp(NOISE_IN_BAND, figures["frequency"], figures["input"]))
    band = integrate(figures["frequency"], figures["input"], NOISE_IN_BAND)
    _say(f"{which} noise: rhigh alone makes {ratio:.3f} times 4kTR")
    _say(f"{which} noise: noise gain {figures['noise_gain']:.4f}, closed-loop bandwidth "
         f"{figures['bandwidth'] / 1e6:.3f} MHz, integrated to {figures['top'] / 1e6:.0f} MHz")
    _say(f"{which} noise: input-referred density at 1 kHz {math.sqrt(density) * 1e9:.1f} nV/sqrt(Hz) (estimate)")
    _say(f"{which} noise: input-referred from {figures['frequency'][0]:.0f} Hz to 1 kHz {band:.3g} V^2 (estimate)")
    _say(f"{which} noise: sampled {figures['sampled']:.3g} V^2 (estimate)")
    return {which: {"noise_frequency_hz": figures["frequency"].tolist(),
                    "noise_input_v2_per_hz": figures["input"].tolist(),
                    "noise_sampled_v2": figures["sampled"]},
            "cpu_s": cpu}


# vref noise

def own_reference_devices(names):
    """Devices of the reference core and of the bias cell; the DAC switches' noise is the model's kT/C."""
    return [name for name in names if name.startswith(("onoise_n.xcore.", "onoise_n.xbias."))]


def vref_noise_figures(vectors):
    """Density at vref from the reference core and the bias cell, and its integral over the whole grid."""
    frequencies = vectors["frequency"]
    totals = device_totals(vectors)
    own = own_reference_devices(totals)
    if not any(name.startswith("onoise_n.xcore.") for name in own):
        raise ValueError("the vref noise run lists no device of the reference core")
    everything = np.sum([vectors[name] for name in totals], axis=0)
    if np.max(np.abs(everything / vectors["onoise_spectrum"] - 1)) > 1e-3:
        raise ValueError("the devices' noise does not add up to the output noise")
    density = np.sum([vectors[name] for name in own], axis=0)
    total = integrate(frequencies, density, frequencies[-1])
    tail = total - integrate(frequencies, density, frequencies[-1] / 10)
    if tail > 0.01 * total:
        raise ValueError(f"the last decade of the grid holds {tail / total:.1%} of vref's noise")
    shares = {name: integrate(frequencies, vectors[name], NOISE_IN_BAND) for name in own}
    return {"frequency": frequencies, "density": density, "sampled": total, "shares": shares}


def vref_noise(header, netlist, folder, supply):
    """vref's noise at the DAC in phase 2, from .noise on the reference core with both DAC loads (an estimate)."""
    _say("vref noise: .noise at vref with both DAC loads in phase 2")
    run, log, cpu = _run(folder, "vref_noise", deck_text("vref_noise.sp", header, netlist))
    vectors = read_raw((run / "vref_noise.raw").read_text())
    for name in ("frequency", "onoise_spectrum"):
        if name not in vectors:
            raise ValueError(f"the vref noise run wrote no {name}")
    figures = vref_noise_figures(vectors)
    if figures["frequency"][0] > 1 or figures["frequency"][-1] <= NOISE_IN_BAND:
        raise ValueError("the vref noise grid does not hold the signal band")
    band = integrate(figures["frequency"], figures["density"], NOISE_IN_BAND)
    _say(f"vref noise: from {figures['frequency'][0]:.0f} Hz to 1 kHz {math.sqrt(band) * 1e6:.2f} uV rms (estimate)")
    _say(f"vref noise: to {figures['frequency'][-1] / 1e6:.0f} MHz {math.sqrt(figures['sampled']) * 1e6:.1f} uV rms "
         "(estimate)")
    ranked = sorted(figures["shares"].items(), key=lambda item: item[1], reverse=True)
    for name, share in ranked[:4]:
        _say(f"vref noise: {name.removeprefix('onoise_n.')} gives {share / band:.1%} of the band")
    return {"vref_noise": {"frequency_hz": figures["frequency"].tolist(),
                           "density_v2_per_hz": figures["density"].tolist(),
                           "sampled_v2": figures["sampled"]},
            "cpu_s": cpu}


# OTA settling

def timeline(periods, phase1, gap):
    """Phase-1 and phase-2 windows of each period, and the final phase 1, from t = 0."""
    start, rows = 0.0, []
    for period in periods:
        phase2_start = start + phase1 + gap
        phase2_end = phase2_start + period["phase2"]
        rows.append({"phase1": (start, start + phase1), "phase2": (phase2_start, phase2_end)})
        start = phase2_end + period.get("gap", gap)
    return rows, (start, start + phase1)


def levels(periods, rows, last, reset_end):
    """Times at which each driven signal goes high and low, as (time, level) lists starting at t = 0."""
    highs = {name: [] for name in DRIVEN}
    for period, row in zip(periods, rows):
        (phase1_start, phase1_end), (phase2_start, phase2_end) = row["phase1"], row["phase2"]
        highs["p1"].append((phase1_start, phase1_end))
        highs["p1d"].append((phase1_start, phase1_end + BOTTOM_DELAY))
        highs["p2"].append((phase2_start, phase2_end))
        for name in ("p2d", "d1" if period["bit"] else "d0"):
            highs[name].append((phase2_start, phase2_end + BOTTOM_DELAY))
    highs["p1"].append(last)
    highs["p1d"].append(last)
    highs["rstd"].append((0.0, reset_end))
    changes = {}
    for name, windows in highs.items():
        points = [(0.0, 0)]
        for begin, end in sorted(windows):
            if begin <= 0:
                points = [(0.0, 1)]
            else:
                points.append((begin, 1))
            points.append((end, 0))
        changes[name] = points
    return changes


def pwl(points, low, high, edge=EDGE):
    """PWL pairs for (time, level) changes, each a ramp of one edge time."""
    pairs, level = [], points[0][1]
    pairs.append((0.0, level))
    for time, new in points[1:]:
        if new == level:
            continue
        if time < pairs[-1][0] + edge:
            raise ValueError(f"a change at {time:.4g} s comes within one edge of the one before")
        pairs += [(time, level), (time + edge, new)]
        level = new
    return " ".join(f"{time:.12g} {low + (high - low) * value:.6g}" for time, value in pairs)


def driver_text(periods, rows, last, reset_end, supply):
    changes = levels(periods, rows, last, reset_end)
    lines = []
    for name in DRIVEN:
        lines.append(f"V{name} {name}_source 0 pwl({pwl(changes[name], 0, supply)})")
        lines.append(f"V{name}b {name}b_source 0 pwl({pwl(changes[name], supply, 0)})")

    # Change the input halfway through each phase 2, while its switch is open
    pairs = [(0.0, periods[0]["input"])]
    for period, row in zip(periods[1:], rows):
        middle = sum(row["phase2"]) / 2
        pairs += [(middle, pairs[-1][1]), (middle + EDGE, period["input"])]
    lines.append("Vinput input_source 0 pwl(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in pairs) + ")")
    return "\n".join(lines)


def max_slope(times, values, start, stop, spacing=SLOPE_SPACING):
    """Largest rise and largest fall per second over the window, on a uniform grid."""
    grid = np.arange(start, stop, spacing)
    if len(grid) < 3 or start < times[0] or stop > times[-1]:
        raise ValueError(f"the window {start:.4g} to {stop:.4g} s does not fit the data")
    slopes = np.diff(np.interp(grid, times, values)) / spacing
    return float(slopes.max()), float(-slopes.min())


def settled_error(times, values, end, extension):
    """Value at end minus the settled value, from a straight line through the last two thirds of the extension.

    The line takes out the slow drift that leakage gives in the extended phase.
    """
    inside = (times >= end + extension / 3) & (times <= end + extension - FINAL_WINDOW / 10)
    if inside.sum() < 5 or end < times[0] or end + extension > times[-1]:
        raise ValueError("the extended phase holds too few points")
    slope, intercept = np.polyfit(times[inside] - end, values[inside], 1)
    return float(np.interp(end, times, values) - intercept)


def time_constant(times, values, start, stop):
    """Settling time constant: the time from the error's peak until it stays within 1% of the peak, over ln 100.

    The error is taken against the mean over the window's last FINAL_WINDOW. For an exponential this is its
    time constant. A response that rings or has a slow tail gets the constant of its envelope, which bounds
    the error left at the end of a phase.
    """
    times, values = np.asarray(times, float), np.asarray(values, float)
    if start < times[0] or stop > times[-1] or stop - start < 3 * FINAL_WINDOW:
        raise ValueError(f"the window {start:.4g} to {stop:.4g} s does not fit the data")
    final = (times >= stop - FINAL_WINDOW) & (times <= stop)
    if final.sum() < 2:
        raise ValueError("the settled part of the window holds too few points")
    inside = (times >= start) & (times <= stop)
    moment, error = times[inside], np.abs(values[inside] - values[final].mean())
    peak = int(np.argmax(error))
    band = SETTLED_SHARE * error[peak]
    outside = np.flatnonzero(error[peak:] > band)
    last = peak + outside[-1]
    if error[peak] == 0 or moment[last] >= stop - FINAL_WINDOW:
        raise ValueError("the error does not settle within the window")
    settled = np.interp(band, error[[last + 1, last]], moment[[last + 1, last]])
    return float((settled - moment[peak]) / math.log(1 / SETTLED_SHARE)), float(error[peak])


def ota_settling(which, header, netlist, folder, supply, clock):
    """Slew rate, linear time constants in both phases and the large step's error at the end of phase 2.

    clock is the clock dict of the parameter file, whose phase lengths the bench drivers take. The periods
    after reset are a rising and a falling large step, the falling one with phase 2 extended, a small step,
    and a small step whose phase 2 is cut short, so that the phase-1 network settles what is left.
    """
    stage = _which(which)
    phase1, phase2 = clock["phase1_s"], clock["phase2_s"]
    gap = (1 / clock["frequency_hz"] - phase1 - phase2) / 2
    if gap < 2 * EDGE + BOTTOM_DELAY:
        raise ValueError(f"a non-overlap gap of {gap * 1e9:.1f} ns leaves no room for the drivers")
    steps = STEPS[which]
    periods = [
        {"input": steps["rising"][0], "bit": steps["rising"][1], "phase2": phase2},
        {"input": steps["falling"][0], "bit": steps["falling"][1], "phase2": phase2 + EXTENSION},
        {"input": steps["small"][0], "bit": steps["small"][1], "phase2": phase2},
        {"input": steps["cut"][0], "bit": steps["cut"][1], "phase2": TRUNCATED, "gap": CUT_GAP},
    ]
    rows, last = timeline(periods, BENCH_PHASE1, gap)
    stop = last[1]
    control = "\n".join([
        driver_text(periods, rows, last, BENCH_PHASE1 / 2, supply),
        ".control",
        "save v(out) v(vg)",
        f"tran {SETTLING_STEP:.3g} {stop:.9g} 0 {SETTLING_STEP:.3g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata settling.txt v(out) v(vg)",
        ".endc",
    ])
    _say(f"{which} settling: transient of {stop * 1e6:.2f} us with bench phase drivers")
    text = deck_text("settling.sp", header, netlist, stage, SETTLING_OPTIONS, control)
    run, _, cpu = _run(folder, f"{which}_settling", text)
    columns = bitstream.drop_repeated_times(
        bitstream.read_columns((run / "settling.txt").read_text(), ["time", "v(out)", "v(vg)"]))
    times, output, ground = columns["time"], columns["v(out)"], columns["v(vg)"]
    if times[-1] < stop * (1 - 1e-6):
        raise ValueError(f"the settling run stopped at {times[-1] * 1e6:.3f} us")

    # Slew rate from both large steps
    rising, _ = max_slope(times, output, *rows[0]["phase2"])
    _, falling = max_slope(times, output, *rows[1]["phase2"])
    slew = min(rising, falling)

    # Error left at the end of the real phase 2, and the linear time constants
    end = rows[1]["phase2"][0] + phase2
    error = settled_error(times, output, end, EXTENSION)
    tau2, kick2 = time_constant(times, ground, rows[2]["phase2"][0], rows[2]["phase2"][1])
    tau1, kick1 = time_constant(times, ground, last[0] + 2 * EDGE, last[1] - EDGE)
    step = np.interp(rows[1]["phase2"][1], times, output) - np.interp(rows[1]["phase2"][0], times, output)
    for value, what in ((slew, "slew rate"), (tau1, "phase-1 time constant"), (tau2, "phase-2 time constant")):
        if not value > 0:
            raise ValueError(f"the {what} is {value:.4g}")
    if not 1e-9 < tau1 < BENCH_PHASE1 / 5 or not 1e-9 < tau2 < phase2 / 5:
        raise ValueError(f"time constants of {tau1 * 1e9:.1f} and {tau2 * 1e9:.1f} ns do not settle in a phase")

    _say(f"{which} settling: slew {rising / 1e6:.3f} V/us rising, {falling / 1e6:.3f} V/us falling")
    _say(f"{which} settling: large step {step * 1e3:.1f} mV, which a linear response of the phase-2 time constant "
         f"would take at {abs(step) / tau2 / 1e6:.3f} V/us")
    _say(f"{which} settling: time constant {tau1 * 1e9:.2f} ns in phase 1 ({kick1 * 1e3:.2f} mV on vg), "
         f"{tau2 * 1e9:.2f} ns in phase 2 ({kick2 * 1e3:.2f} mV on vg)")
    _say(f"{which} settling: error at the end of phase 2 after the large step {error * 1e6:.2f} uV")
    return {which: {"slew_v_per_s": slew, "tau_phase1_s": tau1, "tau_phase2_s": tau2},
            "checks": {f"{which}_phase2_error_v": error}, "cpu_s": cpu}


def ota(which, header, netlist, folder, supply, clock):
    """Every parameter of one OTA: gain, noise and settling, with their CPU seconds added up."""
    merged, checks, cpu = {}, {}, 0.0
    for result in (ota_gain(which, header, netlist, folder, supply), ota_noise(which, header, netlist, folder, supply),
                   ota_settling(which, header, netlist, folder, supply, clock)):
        merged.update(result[which])
        checks.update(result.get("checks", {}))
        cpu += result["cpu_s"]
    return {which: merged, "checks": checks, "cpu_s": cpu}


# First integrator offset

def offset_figures(times, columns, clock_start, first, periods, ones_parity, input_level, ratio):
    """The first integrator's input-referred offset from the drift of x1 - vcm over whole bit pairs.

    Each period adds ratio (vin - vdac + vcm at the end of phase 2 - vcm at the end of phase 1 + offset) to
    x1, so the offset is what the drift leaves once the real vin, vref and vcm levels are taken out. Every
    sample is taken 10 ns before a clock edge, where no phase moves.
    """
    if periods < 2 or periods % 2:
        raise ValueError(f"{periods} periods do not make whole bit pairs")
    times = np.asarray(times, float)
    for name in ("v(x1)", "v(vin)", "v(vref)", "v(vcm)"):
        if name not in columns or len(columns[name]) != len(times):
            raise ValueError(f"no column {name} of the run's length")

    def at(name, instants):
        instants = np.asarray(instants, float)
        if instants.min() < times[0] or instants.max() > times[-1]:
            raise ValueError(f"a sample of {name} lies outside the run")
        return np.interp(instants, times, columns[name])

    index = np.arange(first, first + periods)
    ends = clock_start + (index + 1) * PERIOD - 10e-9
    middles = clock_start + index * PERIOD + PERIOD / 2 - 10e-9
    bounds = clock_start + np.array([first, first + periods]) * PERIOD - 10e-9
    held = at("v(x1)", bounds) - at("v(vcm)", bounds)
    drift = (held[1] - held[0]) / periods
    vin = at("v(vin)", middles).mean()
    ones = (index - ones_parity) % 2 == 0
    vref_one = at("v(vref)", ends[ones]).mean()
    vref_zero = at("v(vref)", ends[~ones]).mean()
    vcm_step = (at("v(vcm)", ends) - at("v(vcm)", middles)).mean()
    offset = drift / ratio - (vin - vref_one / 2) - vcm_step
    return {"offset_v": float(offset), "drift_v": float(drift), "vin_error_v": float(vin - input_level),
            "vref_one_v": float(vref_one), "vref_zero_v": float(vref_zero), "vcm_step_v": float(vcm_step)}


def integrator1_offset(header, netlist, folder, supply):
    """The first integrator's input-referred offset, defined as the 32-period integrator1 bench that this run replaced defined it."""
    reset_end = OFFSET_CLOCK_START + OFFSET_RESET_PERIODS * PERIOD + PERIOD / 4
    first = OFFSET_RESET_PERIODS + OFFSET_SETTLE_PERIODS
    stop = OFFSET_CLOCK_START + (first + OFFSET_PERIODS) * PERIOD + 50e-9
    text = deck_text("offset.sp", header, netlist, options=OFFSET_OPTIONS)
    timing = (f".param period={PERIOD:.9g} clockstart={OFFSET_CLOCK_START:.6g} resetend={reset_end:.9g} "
              f"bitstart={OFFSET_CLOCK_START + OFFSET_RESET_PERIODS * PERIOD:.9g} bitdelay=60n")
    text, count = re.subn(r"(?m)^\.param period=.*$", timing, text)
    if count != 1:
        raise RuntimeError("benches/blocks/offset.sp has no timing line to set")
    control = "\n".join([
        ".control",
        "save v(x1) v(vin) v(vref) v(vcm) v(vcm_load)",
        f"tran 20n {stop:.9g} 0 20n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata offset.txt v(x1) v(vin) v(vref) v(vcm) v(vcm_load)",
        ".endc",
    ])
    text, count = re.subn(r"(?m)^\.end\s*$", control + "\n.end", text)
    if count != 1:
        raise RuntimeError("benches/blocks/offset.sp has no .end line")
    _say(f"integrator1 offset: {OFFSET_PERIODS} periods at vin = {OFFSET_INPUT} V with the bit alternating, "
         f"after {first} from an operating point")
    run, _, cpu = _run(folder, "integrator1_offset", text)
    names = ["time", "v(x1)", "v(vin)", "v(vref)", "v(vcm)", "v(vcm_load)"]
    columns = bitstream.drop_repeated_times(bitstream.read_columns((run / "offset.txt").read_text(), names))
    if columns["time"][-1] < stop * (1 - 1e-6):
        raise ValueError(f"the offset run stopped at {columns['time'][-1] * 1e6:.3f} us")
    if abs(columns["v(vcm_load)"][0] / 0.55 - 1) > 0.02:
        raise ValueError(f"the reference generator on ib3 starts with vcm at {columns['v(vcm_load)'][0]:.3f} V")
    figures = offset_figures(columns["time"], columns, OFFSET_CLOCK_START, first, OFFSET_PERIODS,
                             OFFSET_RESET_PERIODS % 2, OFFSET_INPUT, OFFSET_RATIO)
    if abs(figures["offset_v"]) > OFFSET_LIMIT:
        raise ValueError(f"an offset of {figures['offset_v'] * 1e3:.2f} mV is no working integrator")

    # Check that each bit pair gives the same offset, so that the integrator had settled from reset
    pairs = [offset_figures(columns["time"], columns, OFFSET_CLOCK_START, start, 2, OFFSET_RESET_PERIODS % 2,
                            OFFSET_INPUT, OFFSET_RATIO)["offset_v"]
             for start in range(first, first + OFFSET_PERIODS, 2)]
    if max(pairs) - min(pairs) > OFFSET_PAIR_SPREAD:
        raise ValueError("the bit pairs give offsets of " + ", ".join(f"{pair * 1e3:.4f}" for pair in pairs) +
                         " mV, so the integrator had not settled")
    _say(f"integrator1 offset: drift {figures['drift_v'] * 1e6:.3f} uV a period, vref {figures['vref_one_v']:.5f} V "
         f"after a one, vcm step {figures['vcm_step_v'] * 1e3:.4f} mV")
    _say("integrator1 offset: each bit pair " + ", ".join(f"{pair * 1e3:+.4f}" for pair in pairs) + " mV")
    _say(f"integrator1 offset: {figures['offset_v'] * 1e3:+.4f} mV")
    return {"integrator1_offset_v": figures["offset_v"], "cpu_s": cpu}

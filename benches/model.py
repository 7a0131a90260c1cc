# Behavioural model bench

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gazdel import model, parameters  # noqa: E402

INPUTS = (0.05, 0.5, 0.75)
GAIN_POINTS = (0.25, 0.35, 0.55, 0.75, 0.85)
TARGET_SPAN = (0.35, 0.75)
SEED = 1
REALIZATIONS = 4


def show(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


def print_parameters(values, results):
    """Every parameter the model uses, in engineering units; noise from .noise is marked as an estimate."""
    clock, caps = values["clock"], values["capacitors_f"]
    show("clock_phase1_ns", clock["phase1_s"] * 1e9, 5)
    show("clock_phase2_ns", clock["phase2_s"] * 1e9, 5)
    for name, value in caps.items():
        show(f"cap_{name}_ff", value * 1e15, 5)
    show("ratio_c1_c2", caps["c1"] / caps["c2"], 5)
    show("ratio_c3_c5", caps["c3"] / caps["c5"], 5)
    show("ratio_c4_c5", caps["c4"] / caps["c5"], 5)

    parsed = model.load_parameters(values)
    for which in ("ota1", "ota2"):
        ota = values[which]
        output, gain = np.array(ota["output_v"]), np.array(ota["gain_db"])
        for point in GAIN_POINTS:
            show(f"{which}_gain_{point * 1e3:.0f}mv_db", float(np.interp(point, output, gain)), 4)
        inside = (output >= TARGET_SPAN[0]) & (output <= TARGET_SPAN[1])
        show(f"{which}_gain_drop_350_750mv_db", float(np.interp(0.55, output, gain) - gain[inside].min()), 4)
        low, high = model.swing(getattr(parsed, which))
        if not (math.isfinite(low) and math.isfinite(high)):
            raise ValueError(f"{which} has no swing with 40 dB of gain around vcm")
        show(f"{which}_swing_low_v", low, 4)
        show(f"{which}_swing_high_v", high, 4)
        show(f"{which}_slew_v_per_us", ota["slew_v_per_s"] * 1e-6, 4)
        show(f"{which}_tau_phase1_ns", ota["tau_phase1_s"] * 1e9, 4)
        show(f"{which}_tau_phase2_ns", ota["tau_phase2_s"] * 1e9, 4)
        band = model.inband_noise(getattr(parsed, which).noise, model.BAND_HZ)
        print(f"{which}: input noise in the 1 kHz band and sampled noise are estimates from .noise")
        show(f"{which}_noise_inband_uv_estimate", math.sqrt(band) * 1e6, 4)
        show(f"{which}_noise_sampled_uv_estimate", math.sqrt(ota["noise_sampled_v2"]) * 1e6, 4)
    print("vref: noise at the DAC in the 1 kHz band and sampled noise are estimates from .noise")
    show("vref_noise_inband_uv_estimate", math.sqrt(model.inband_noise(parsed.vref_noise, model.BAND_HZ)) * 1e6, 4)
    show("vref_noise_sampled_uv_estimate", math.sqrt(parsed.vref_noise.sampled_v2) * 1e6, 4)
    for which in ("ota1", "ota2"):
        show(f"{which}_settling_error_uv", results[which]["checks"][f"{which}_phase2_error_v"] * 1e6, 4)
    show("comparator_offset_mv", values["comparator_offset_v"] * 1e3, 4)
    show("integrator1_offset_mv", values["integrator1_offset_v"] * 1e3, 4)
    show("integrator1_offset_abs_mv", abs(values["integrator1_offset_v"]) * 1e3, 4)

    # Reference levels and moves at each input
    reference = values["reference"]
    for index, run in enumerate(results["reference"]["runs"]):
        tag = f"{reference['vin_v'][index] * 1e3:.0f}mv"
        show(f"vref_zero_{tag}_mv", reference["vref_zero_v"][index] * 1e3, 7)
        show(f"vref_shift_{tag}_uv", (reference["vref_one_v"][index] - reference["vref_zero_v"][index]) * 1e6, 4)
        show(f"vref_phase1_{tag}_mv", reference["vref_phase1_v"][index] * 1e3, 7)
        show(f"vcm_zero_{tag}_mv", reference["vcm_zero_v"][index] * 1e3, 7)
        show(f"vcm_shift_{tag}_uv", (reference["vcm_one_v"][index] - reference["vcm_zero_v"][index]) * 1e6, 4)
        show(f"vcm_residue_zero_{tag}_uv", run["vcm_residue_zero_v"] * 1e6, 4)
        show(f"vcm_residue_one_{tag}_uv", run["vcm_residue_one_v"] * 1e6, 4)
        show(f"vcm_residue_zero_worst_{tag}_uv", run["worst"]["vcm_residue_zero_v"] * 1e6, 4)
        show(f"vcm_residue_one_worst_{tag}_uv", run["worst"]["vcm_residue_one_v"] * 1e6, 4)
    shifts = [one - zero for one, zero in zip(reference["vref_one_v"], reference["vref_zero_v"])]
    show("vref_shift_change_uv", (max(shifts) - min(shifts)) * 1e6, 4)


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, supply = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
        temperature, corner = float(os.environ["SIGNOFF_TEMP"]), os.environ.get("SIGNOFF_CORNER", "corner")
    except (KeyError, ValueError) as error:
        print(f"model: the sign-off environment lacks or garbles {error}")
        return 1

    # Measure every parameter at this corner
    try:
        values, results, cpu = parameters.measure(header, netlist, folder, supply, temperature, corner, INPUTS)
        print_parameters(values, results)
        loop = model.load_parameters(values)
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"model: {error}")
        return 1

    # Run the model: tone sweep, each term's cost at the peak, usable range
    print("model: tone sweep from -10 to -1 dBFS, every term on and every term off", flush=True)
    sweep, sweep_cpu = parameters.timed(model.sndr_peak, loop, seed=SEED)
    figures = sweep.figures()
    for name in ("sndr_peak_db", "peak_amplitude_dbfs", "hd2_peak_dbc", "hd3_peak_dbc", "sndr_minus3_db",
                 "hd2_minus3_dbc", "hd3_minus3_dbc", "ideal_sqnr_peak_db", "ideal_peak_amplitude_dbfs"):
        show(name, figures[name], 5)
    show("hd4_peak_dbc", sweep.peak.hd4_dbc, 5)
    show("hd5_peak_dbc", sweep.peak.hd5_dbc, 5)

    print(f"model: SNDR at {sweep.peak_amplitude_dbfs} dBFS with one term off at a time, each the mean of "
          f"{REALIZATIONS} noise realizations", flush=True)
    costs, costs_cpu = parameters.timed(model.term_costs, loop, sweep.peak_amplitude_dbfs, seed=SEED,
                                        realizations=REALIZATIONS)
    base, base_error = costs["all"]
    show("sndr_mean_db", base, 5)
    show("sndr_mean_error_db", base_error, 3)
    for term in model.TERMS:
        mean, error = costs[term]
        show(f"sndr_without_{term}_db", mean, 5)
        show(f"cost_{term}_db", mean - base, 3)
        show(f"cost_{term}_error_db", math.hypot(error, base_error), 3)

    print("model: usable range of DC inputs", flush=True)
    try:
        usable, range_cpu = parameters.timed(model.usable_range, loop, seed=SEED)
    except ValueError as error:
        print(f"model: {error}")
        return 1
    show("usable_low_mv", usable.low_v * 1e3, 4)
    show("usable_high_mv", usable.high_v * 1e3, 4)

    # Report the CPU time of every part
    for name, spent in cpu.items():
        show(f"cpu_{name}_s", spent, 4)
    model_cpu = sweep_cpu + costs_cpu + range_cpu
    show("cpu_model_s", model_cpu, 4)
    show("cpu_s", sum(cpu.values()) + model_cpu, 5)
    return 0


if __name__ == "__main__":
    sys.exit(main())

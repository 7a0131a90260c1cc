# Tests of the block simulations' parsing and arithmetic

import math

import numpy as np
import pytest

from gazdel import blocks
from gazdel.clocking import PERIOD


def raw_text(names, rows):
    """An ngspice ASCII raw file of real vectors, one row per point."""
    lines = ["Title: test", "Date: now", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


# Logs and raw files

def test_read_values_takes_each_name_once():
    print("read two printed values")
    log = "c1_f = 3.5e-13\nnoise here\nc2_f = 2.33e-12\n"
    assert blocks.read_values(log, ["c1_f", "c2_f"]) == {"c1_f": 3.5e-13, "c2_f": 2.33e-12}


@pytest.mark.parametrize("log", ["c2_f = 2.33e-12\n", "c1_f = 1\nc1_f = 2\nc2_f = 1\n",
                                 "c1_f = nan\nc2_f = 1\n", "c1_f = abc\nc2_f = 1\n", ""])
def test_read_values_refuses_a_missing_repeated_or_garbled_value(log):
    print("refuse a missing, repeated, non-finite or garbled value")
    with pytest.raises(ValueError):
        blocks.read_values(log, ["c1_f", "c2_f"])


def test_read_raw_keeps_names_with_spaces():
    print("read a raw file whose names hold spaces")
    names = ["frequency", "onoise_spectrum", "onoise_n.xr.nr1_body thermal noise"]
    vectors = blocks.read_raw(raw_text(names, [[1, 2e-14, 1e-14], [10, 3e-14, 2e-14]]))
    assert list(vectors["frequency"]) == [1, 10]
    assert list(vectors["onoise_n.xr.nr1_body thermal noise"]) == [1e-14, 2e-14]


@pytest.mark.parametrize("damage", ["count", "word", "short", "flags"])
def test_read_raw_refuses_a_garbled_file(damage):
    print(f"refuse a raw file with a bad {damage}")
    text = raw_text(["frequency", "onoise_spectrum"], [[1, 2e-14], [10, 3e-14]])
    text = {"count": text.replace("No. Variables: 2", "No. Variables: 3"),
            "word": text.replace("3.000000000000000e-14", "3.0e-1x"),
            "short": text.rsplit("\t", 1)[0],
            "flags": text.replace("Flags: real", "Flags: complex")}[damage]
    with pytest.raises(ValueError):
        blocks.read_raw(text)


# Capacitors and clock

def test_check_capacitors_refuses_a_factor_of_two_or_a_missing_value():
    print("accept the design values, refuse C2 doubled, a huge parasitic or a missing C5")
    values = dict(blocks.DESIGN_CAPACITORS, vg1=80e-15, vg2=60e-15)
    assert blocks.check_capacitors(values) == values
    for change in ({"c2": 2 * values["c2"]}, {"vg1": 1e-12}):
        with pytest.raises(ValueError):
            blocks.check_capacitors({**values, **change})
    with pytest.raises(ValueError):
        blocks.check_capacitors({name: value for name, value in values.items() if name != "c5"})


@pytest.mark.parametrize("shift", [0.0, 0.6])
def test_high_time_reads_a_pulse_that_wraps_the_window(shift):
    print(f"high time of a 1.85 us pulse, window shifted by {shift} of a period")
    times = np.linspace(0, 3 * PERIOD, 30001)
    phase = (times / PERIOD) % 1
    values = np.where((phase > 0.3) & (phase < 0.3 + 1.85e-6 / PERIOD), 1.2, 0.0)
    assert blocks.high_time(times, values, 0.6, PERIOD * (1 + shift), PERIOD) == pytest.approx(1.85e-6, abs=2e-9)


def test_high_time_refuses_two_pulses_in_a_period():
    print("refuse a waveform that pulses twice in a period")
    times = np.linspace(0, 2 * PERIOD, 20001)
    values = np.where(((times / PERIOD) % 0.5) < 0.2, 1.2, 0.0)
    with pytest.raises(ValueError):
        blocks.high_time(times, values, 0.6, 0.1 * PERIOD, PERIOD)


# Gain

def test_gain_curve_reads_a_known_gain():
    print("a sweep with a gain of 1000 below 0.55 V and 100 above")
    output = np.linspace(0.25, 0.85, 61)
    error = np.where(output < 0.55, (output - 0.55) / 1000, (output - 0.55) / 100)
    levels, gains = blocks.gain_curve(output, 0.55 - error, np.full_like(output, 0.55))
    assert np.allclose(levels[:10], output[:10] + 0.005)
    assert np.allclose(gains[levels < 0.55], 60) and np.allclose(gains[levels > 0.55], 40)


def test_gain_curve_refuses_a_falling_output_or_a_swapped_sign():
    print("refuse an output that falls, and an error voltage of the wrong sign")
    output = np.linspace(0.25, 0.85, 61)
    error = (output - 0.55) / 1000
    plus = np.full_like(output, 0.55)
    with pytest.raises(ValueError):
        blocks.gain_curve(output[::-1], (0.55 - error)[::-1], plus)
    with pytest.raises(ValueError):
        blocks.gain_curve(output, 0.55 + error, plus)


def test_check_gain_refuses_a_short_range_a_coarse_grid_or_a_disagreeing_check():
    print("refuse a sweep short of 0.85 V, a 50 mV grid, and an .ac check 0.5 dB away")
    levels = np.arange(0.245, 0.856, 0.01)
    gains = np.full_like(levels, 60.0)
    blocks.check_gain(levels, gains, [(0.55, 60.1)])
    with pytest.raises(ValueError):
        blocks.check_gain(levels[levels < 0.8], gains[levels < 0.8], [])
    with pytest.raises(ValueError):
        blocks.check_gain(levels[::5], gains[::5], [])
    with pytest.raises(ValueError):
        blocks.check_gain(levels, gains, [(0.55, 60.5)])


# Noise

def test_integrate_a_single_pole_density():
    print("integrate S0/(1 + (f/fc)^2) from 1 Hz to 100 fc")
    frequencies = np.logspace(0, 9, 181)
    density, corner = 1e-14, 2e6
    values = density / (1 + (frequencies / corner) ** 2)
    expected = density * corner * (math.atan(100) - math.atan(1 / corner))
    assert blocks.integrate(frequencies, values, 100 * corner) == pytest.approx(expected, rel=0.01)
    with pytest.raises(ValueError):
        blocks.integrate(frequencies, -values, 100 * corner)
    with pytest.raises(ValueError):
        blocks.integrate(frequencies, values, 1e10)


def test_closed_loop_finds_the_plateau_and_the_corner():
    print("noise gain 1.17 between a 700 Hz hold pole and a 2.7 MHz closed-loop pole")
    frequencies = np.logspace(0, 9, 181)
    hold = (frequencies / 700) ** 2 / (1 + (frequencies / 700) ** 2)
    gain_squared = 1 + (1.17 ** 2 - 1) * hold
    gain_squared = gain_squared / (1 + (frequencies / 2.7e6) ** 2)
    plateau, corner = blocks.closed_loop(frequencies, gain_squared)
    assert plateau == pytest.approx(1.17 ** 2, rel=0.002)
    assert corner == pytest.approx(2.7e6, rel=0.03)


def test_closed_loop_refuses_a_peak():
    print("refuse a noise gain that peaks instead of lying flat")
    frequencies = np.logspace(0, 9, 181)
    gain_squared = 1 + 3 * np.exp(-np.log(frequencies / 1e6) ** 2)
    with pytest.raises(ValueError):
        blocks.closed_loop(frequencies, gain_squared)


def noise_vectors(frequencies):
    """An OTA, its bias resistor and a switch, with a flat noise gain of 1.2 up to 1 MHz."""
    gain_squared = 1.44 / (1 + (frequencies / 1e6) ** 2)
    ota = 1e-14 * gain_squared
    resistor = 1e-16 * gain_squared
    switch = 4e-15 * gain_squared
    output = ota + resistor + switch
    return {
        "frequency": frequencies,
        "inoise_spectrum": output / gain_squared,
        "onoise_spectrum": output,
        "onoise_n.xstage.xota.xm11.nsg13_lv_nmos": ota,
        "onoise_n.xstage.xota.xm11.nsg13_lv_nmos_flicker": ota / 2,
        "onoise_n.xstage.xbias.xr1.nr1": resistor,
        "onoise_n.xstage.xbias.xr1.nr1_body thermal noise": resistor,
        "onoise_n.xstage.xnetwork1.xmtop2n.nsg13_lv_nmos": switch,
    }


def test_noise_figures_keep_the_ota_and_its_bias_and_leave_the_switch_out():
    print("input-referred density and sampled noise of a white OTA behind a 1 MHz closed loop")
    frequencies = np.logspace(0, 9, 181)
    figures = blocks.noise_figures(noise_vectors(frequencies))
    assert np.allclose(figures["input"], 1.01e-14)
    assert figures["noise_gain"] == pytest.approx(1.2, rel=1e-3)
    assert figures["bandwidth"] == pytest.approx(1e6, rel=0.03)
    expected = 1.01e-14 * 1e6 * math.atan(blocks.NOISE_BANDWIDTHS * figures["bandwidth"] / 1e6)
    assert figures["sampled"] == pytest.approx(expected, rel=0.02)
    assert figures["frequency"][-1] <= figures["top"]


def test_noise_figures_refuse_devices_that_do_not_add_up():
    print("refuse a run whose devices miss part of the output noise")
    vectors = noise_vectors(np.logspace(0, 9, 181))
    del vectors["onoise_n.xstage.xnetwork1.xmtop2n.nsg13_lv_nmos"]
    with pytest.raises(ValueError):
        blocks.noise_figures(vectors)


def reference_vectors(frequencies, pole=1e6):
    """A flicker device of the reference core, a bias device and a DAC switch, all behind one pole."""
    rolloff = 1 / (1 + (frequencies / pole) ** 2)
    core = 1e-10 / frequencies * rolloff
    bias = 1e-16 * rolloff
    switch = 4e-15 * rolloff
    return {
        "frequency": frequencies,
        "onoise_spectrum": core + bias + switch,
        "onoise_n.xcore.xgenerator.xm7.nsg13_lv_pmos": core,
        "onoise_n.xcore.xgenerator.xm7.nsg13_lv_pmos_flicker": core,
        "onoise_n.xbias.xm1.nsg13_lv_nmos": bias,
        "onoise_n.xfirst.xdac1.xm1.nsg13_lv_nmos": switch,
    }


def test_vref_noise_keeps_the_core_and_the_bias_and_leaves_the_switch_out():
    print("1/f core noise and a white bias device behind a 1 MHz pole, integrated to 1 GHz")
    frequencies = np.logspace(0, 9, 181)
    figures = blocks.vref_noise_figures(reference_vectors(frequencies))
    assert np.allclose(figures["density"], 1e-10 / frequencies / (1 + (frequencies / 1e6) ** 2)
                       + 1e-16 / (1 + (frequencies / 1e6) ** 2))
    expected = 1e-10 * (math.log(1e9) - 0.5 * math.log(1 + 1e6)) + 1e-16 * 1e6 * math.atan(1e3)
    print(f"sampled {figures['sampled']:.4e} against {expected:.4e} V^2")
    assert figures["sampled"] == pytest.approx(expected, rel=0.02)
    core = figures["shares"]["onoise_n.xcore.xgenerator.xm7.nsg13_lv_pmos"]
    assert core == pytest.approx(1e-10 * math.log(1e3), rel=0.02)
    assert "onoise_n.xfirst.xdac1.xm1.nsg13_lv_nmos" not in figures["shares"]


def test_vref_noise_refuses_a_run_without_the_core_a_lost_device_or_an_open_top():
    print("no core device, devices that miss the output noise, and noise still flat at 1 GHz")
    frequencies = np.logspace(0, 9, 181)
    vectors = reference_vectors(frequencies)
    for name in [name for name in vectors if ".xcore." in name]:
        del vectors[name]
    vectors["onoise_spectrum"] = vectors["onoise_n.xbias.xm1.nsg13_lv_nmos"] + vectors[
        "onoise_n.xfirst.xdac1.xm1.nsg13_lv_nmos"]
    with pytest.raises(ValueError, match="no device of the reference core"):
        blocks.vref_noise_figures(vectors)
    vectors = reference_vectors(frequencies)
    del vectors["onoise_n.xbias.xm1.nsg13_lv_nmos"]
    with pytest.raises(ValueError, match="add up"):
        blocks.vref_noise_figures(vectors)
    with pytest.raises(ValueError, match="last decade"):
        blocks.vref_noise_figures(reference_vectors(frequencies, pole=1e10))


def test_rhigh_thermal_ratio_reads_one_for_4ktr_and_two_for_double():
    print("rhigh of 3.6 MOhm behind 1 GOhm at 27 C")
    resistance, series, temperature = 3.6e6, 1e9, 27.0
    transfer = resistance / (resistance + series)
    output = 4 * blocks.BOLTZMANN * (temperature + 273.15) * resistance * (1 - transfer) ** 2
    assert blocks.rhigh_thermal_ratio(output, output / transfer ** 2, series, temperature) == pytest.approx(1)
    assert blocks.rhigh_thermal_ratio(2 * output, 2 * output / transfer ** 2, series, temperature) == pytest.approx(2)
    with pytest.raises(ValueError):
        blocks.rhigh_thermal_ratio(0.0, 1e-9, series, temperature)


# Settling

def test_drivers_keep_the_phases_apart_and_the_bit_in_phase_2():
    print("bench drivers for a one, a zero and a cut-short phase 2")
    periods = [{"input": 0.05, "bit": 1, "phase2": 1.8e-6}, {"input": 0.75, "bit": 0, "phase2": 1.8e-6},
               {"input": 0.03, "bit": 0, "phase2": 50e-9, "gap": 30e-9}]
    rows, last = blocks.timeline(periods, 0.6e-6, 70e-9)
    changes = blocks.levels(periods, rows, last, 0.3e-6)
    times = np.linspace(0, last[1], 200001)

    def wave(name):
        points = changes[name]
        return np.array([points[np.searchsorted([t for t, _ in points], time, side="right") - 1][1] for time in times])

    p1, p1d, p2, p2d, d1, d0 = (wave(name) for name in ("p1", "p1d", "p2", "p2d", "d1", "d0"))
    assert not np.any(p1 & p2) and not np.any(p1d & p2d)
    assert np.all(p1d >= p1) and np.all(p2d >= p2)
    assert not np.any(d1 & d0) and np.all((d1 | d0) == p2d)
    assert np.any(d1[(times > rows[0]["phase2"][0]) & (times < rows[0]["phase2"][1])])
    assert not np.any(d1[times > rows[0]["phase2"][1] + 20e-9])
    assert changes["rstd"] == [(0.0, 1), (0.3e-6, 0)]
    assert rows[2]["phase2"][1] - rows[2]["phase2"][0] == pytest.approx(50e-9)
    assert last[0] - rows[2]["phase2"][1] == pytest.approx(30e-9)


def test_pwl_ramps_each_change_and_refuses_a_change_within_an_edge():
    print("PWL of a pulse, and of two changes 2 ns apart")
    assert blocks.pwl([(0.0, 0), (1e-6, 1), (2e-6, 0)], 0, 1.2) == "0 0 1e-06 0 1.005e-06 1.2 2e-06 1.2 2.005e-06 0"
    with pytest.raises(ValueError):
        blocks.pwl([(0.0, 0), (1e-6, 1), (1.002e-6, 0)], 0, 1.2)


@pytest.mark.parametrize("order", ["rise first", "fall first"])
def test_max_slope_reads_unequal_slopes_in_both_orders(order):
    print(f"a ramp at 1 V/us and one at -2 V/us, {order}")
    times = np.linspace(0, 2e-6, 20001)
    rise = np.clip(times - 0.2e-6, 0, 0.1e-6) * 1e6
    fall = -np.clip(times - 1.2e-6, 0, 0.05e-6) * 2e6
    if order == "fall first":
        rise, fall = -np.clip(times - 0.2e-6, 0, 0.05e-6) * 2e6, np.clip(times - 1.2e-6, 0, 0.1e-6) * 1e6
    rising, falling = blocks.max_slope(times, rise + fall, 0, 2e-6)
    assert rising == pytest.approx(1e6, rel=0.01) and falling == pytest.approx(2e6, rel=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_time_constant_of_an_exponential_of_either_sign(sign):
    print(f"an exponential of 50 ns and sign {sign} on 0.55 V")
    times = np.linspace(0, 2e-6, 40001)
    values = 0.55 + sign * 10e-3 * np.exp(-np.clip(times - 0.1e-6, 0, None) / 50e-9) * (times >= 0.1e-6)
    constant, peak = blocks.time_constant(times, values, 0, 2e-6)
    assert constant == pytest.approx(50e-9, rel=0.01)
    assert peak == pytest.approx(10e-3, rel=1e-3)


def test_time_constant_takes_the_envelope_of_a_ringing_response():
    print("a response that rings inside an envelope of 40 ns")
    times = np.linspace(0, 2e-6, 40001)
    shifted = np.clip(times - 0.1e-6, 0, None)
    values = 10e-3 * np.exp(-shifted / 40e-9) * np.cos(2 * np.pi * shifted / 200e-9) * (times >= 0.1e-6)
    constant, _ = blocks.time_constant(times, values, 0, 2e-6)
    assert 30e-9 < constant < 42e-9


def test_time_constant_refuses_an_error_that_never_settles():
    print("refuse a ramp that is still moving at the end of the window")
    times = np.linspace(0, 2e-6, 2001)
    with pytest.raises(ValueError):
        blocks.time_constant(times, times * 1e3, 0, 2e-6)


def test_settled_error_takes_out_a_drift():
    print("an exponential 2 uV from settled at the end of the phase, on a 5 uV/us drift")
    times = np.linspace(0, 4e-6, 40001)
    end = 2e-6
    values = 0.5 + 2e-6 * np.exp(-(times - end) / 80e-9) + 5.0 * (times - end)
    assert blocks.settled_error(times, values, end, 1.5e-6) == pytest.approx(2e-6, rel=0.01)


# Offset

def offset_run(offset, vref_one=0.801, vref_zero=0.8015, vcm_step=10e-6, ones_parity=1, periods=8):
    """Sampled-level waveforms of the first integrator at 0.4 V with a known offset."""
    start = 0.2e-6
    times = start + np.arange(0, (periods + 2) * PERIOD, PERIOD / 2)
    rows = {"v(x1)": [], "v(vin)": [], "v(vref)": [], "v(vcm)": []}
    x1, vcm = 0.55, 0.55
    for index in range(periods + 2):
        one = (index - ones_parity) % 2 == 0
        vref = vref_one if one else vref_zero
        # Phase 1, then phase 2, each sample flat over its half period
        rows["v(x1)"] += [x1, x1]
        rows["v(vin)"] += [0.4, 0.41]
        rows["v(vcm)"] += [vcm - vcm_step, vcm]
        rows["v(vref)"] += [0.8, vref]
        x1 += 0.15 * (0.4 - (vref if one else 0) + vcm_step + offset)
        rows["v(x1)"][-1] = x1
    columns = {name: np.repeat(values, 2) for name, values in rows.items()}
    edges = np.repeat(times, 2) + np.tile([0, PERIOD / 2 - 1e-9], len(times))
    order = np.argsort(edges, kind="stable")
    return edges[order], {name: values[order] for name, values in columns.items()}, start


@pytest.mark.parametrize("offset", [0.3e-3, -1.2e-3])
def test_offset_figures_recover_a_known_offset(offset):
    print(f"recover an offset of {offset * 1e3:+.1f} mV with vref, vin and vcm errors taken out")
    times, columns, start = offset_run(offset)
    figures = blocks.offset_figures(times, columns, start, 1, 8, 1, 0.4, 0.15)
    assert figures["offset_v"] == pytest.approx(offset, abs=1e-7)
    assert figures["vref_one_v"] == pytest.approx(0.801) and figures["vref_zero_v"] == pytest.approx(0.8015)
    assert figures["vcm_step_v"] == pytest.approx(10e-6)


def test_offset_figures_depend_on_which_periods_hold_a_one():
    print("the wrong parity reads vref after a zero and misses the offset")
    times, columns, start = offset_run(0.3e-3, vref_one=0.801, vref_zero=0.805)
    figures = blocks.offset_figures(times, columns, start, 1, 8, 0, 0.4, 0.15)
    assert abs(figures["offset_v"] - 0.3e-3) > 1e-3


def test_offset_figures_refuse_half_a_pair_or_a_missing_column():
    print("refuse an odd count of periods and a run without vcm")
    times, columns, start = offset_run(0.3e-3)
    with pytest.raises(ValueError):
        blocks.offset_figures(times, columns, start, 1, 7, 1, 0.4, 0.15)
    del columns["v(vcm)"]
    with pytest.raises(ValueError):
        blocks.offset_figures(times, columns, start, 1, 8, 1, 0.4, 0.15)


# Decks

def test_deck_text_sets_the_stage_and_refuses_an_unknown_ota(tmp_path):
    print("a noise deck for OTA2, and a refusal of OTA3")
    text = blocks.deck_text("noise.sp", tmp_path / "header.spice", tmp_path / "cells.spice", "stage2")
    assert "stage2\n" in text and " stage1\n" not in text
    assert text.splitlines()[1] == f".include {tmp_path / 'header.spice'}"
    with pytest.raises(ValueError):
        blocks.ota_gain("ota3", "header", "netlist", tmp_path, 1.2)


def test_sweep_window_keeps_the_same_levels_whatever_the_offset():
    vset = np.arange(-0.36, 0.3601, 0.01)
    for offset in (-0.012, 0.0, 0.012):
        ground = np.full_like(vset, 0.55 + offset)
        output, kept_ground, plus = blocks.sweep_window(ground + vset, ground, np.full_like(vset, 0.55))
        assert output.min() >= 0.235 and output.max() <= 0.865
        assert output.min() < 0.245 and output.max() > 0.855
        assert len(output) == len(kept_ground) == len(plus)


def test_sweep_window_refuses_a_short_sweep_or_unequal_columns():
    vset = np.arange(-0.31, 0.3101, 0.01)
    ground = np.full_like(vset, 0.54)
    with pytest.raises(ValueError):
        blocks.sweep_window(ground + vset, ground, np.full_like(vset, 0.55))
    with pytest.raises(ValueError):
        blocks.sweep_window(np.linspace(0.2, 0.9, 10), np.zeros(9), np.zeros(10))

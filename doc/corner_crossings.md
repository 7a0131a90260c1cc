# Corner crossings

The four sign-off corners pair slow transistors with low supply and high resistance and capacitance, and
fast transistors with high supply and low passives. These runs cross them: fast and hot at 1.08 V
(ff_hot_low), slow and hot at 1.32 V (ss_hot_high), typical at -40 C and 125 C (tt_cold, tt_hot), and the
passives paired the other way (ff_hot_wcs, ss_cold_bcs). Each block's shortest bench runs once at each
crossing, with two mismatch samples where the bench has samples (the fewest that signoff sim runs). The
reference core (refcore, refcore_plain) is the netlist extracted from its layout; the other cells are
schematics. The table gives the worst figure of each row over the six crossings and where it fell.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA1 phase margin with the integrator load, lower of both phases, schematic | at least 55 | 66.428 | deg | ff_hot_low | 66.428 | 72.35 | met on the schematic |
| OTA2 phase margin with the integrator load, lower of both phases, schematic | at least 55 | 64.517 | deg | ff_hot_low | 64.517 | 71.417 | met on the schematic |
| Reference buffer phase margin with its load, schematic | at least 55 | 64.835 | deg | tt_cold | 64.835 | 76.215 | met on the schematic |
| vcm follower phase margin with its load, schematic | at least 55 | 59.12 | deg | ss_cold_bcs | 59.12 | 71.505 | met on the schematic |
| Bias current reaches 90% of final after the start of a 10 us supply ramp, transistors | at most 20 | 7.9719 | us | ss_cold_bcs | 2.8256 | 7.9719 | met on the schematic |
| Buffered 800 mV against the bench input, fixed-seed mismatch, transistors | at most 1 | 0.25769 | % | ff_hot_low sample 2 | 0.0072375 | 0.25769 | met on the schematic |
| 550 mV against ideal, fixed-seed mismatch, transistors | at most 2 | 0.24745 | % | ff_hot_low sample 1 | 0.0022182 | 0.24745 | met on the schematic |
| Peak disturbance of the 550 mV node, low-kickback over plain StrongArm, extracted | at most 0.5 | 0.28033 |  | ss_hot_high | 0.20029 | 0.28033 | met on the schematic |
| Peak SNDR in a 1 kHz band, model, worst corner | at least 70 | 70.094 | dB | ss_hot_high | 70.094 | 73.144 | met on the schematic |
| Peak SNDR in a 1 kHz band, model, stretch | at least 80 | 70.094 | dB | ss_hot_high | 70.094 | 73.144 | missed on the schematic (stretch) |
| OTA1 loop gain at 100 Hz in its integrator, lower of both phases, schematic | at least 50 | 54.992 | dB | ff_hot_wcs | 54.992 | 63.037 | met on the schematic |
| OTA2 loop gain at 100 Hz in its integrator, lower of both phases, schematic | at least 45 | 49.759 | dB | ff_hot_wcs | 49.759 | 62.9 | met on the schematic |
| First integrator's own input offset (OTA, charge injection, switch leakage) from the drift of x1 over four periods at vin = 0.4 V with the bit alternating, vin, vref and vcm levels taken out, schematic | at most 1 | 0.5073 | mV | ff_hot_wcs | 0.03216 | 0.5073 | met on the schematic |
| vcm at the end of phase 1 against the end of the phase 2 that follows, worst after a 0 or a 1, clocked by the clock generator and DAC logic, fixed-seed mismatch, transistors | at most 0.2 | 0.1555 | mV | ff_hot_low sample 2 | 0.0359 | 0.1555 | met on the schematic |
| Bias current settled after the supply ramp against the same cell held in its working state, transistors | at most 10 | 4.428e-05 | % | tt_hot | 4.7015e-06 | 4.428e-05 | met on the schematic |
| Low-kickback comparator decides 1 mV beyond its own threshold after the opposite decision, clock edge to q | at most 20 | 3.1157 | ns | ss_cold_bcs | 0.80647 | 3.1157 | met on the schematic |

The rows above judge the nominal run at each crossing, except vref and vcm accuracy and the vcm
residue, which judge the mismatch samples. The mismatch samples of the other rows' figures spread as
follows, least and greatest over the two samples at the six crossings (figures as the benches print
them; the offset is signed).

| Figure | Least | Where | Greatest | Where |
|---|---|---|---|---|
| ota_loop.ota1_pm_deg | 66.02 | ff_hot_low | 73.34 | ss_hot_high |
| ota_loop.ota2_pm_deg | 64.21 | ff_hot_low | 72.12 | ss_hot_high |
| ota_loop.ota1_gain_db | 54.04 | ff_hot_wcs | 62.24 | ss_cold_bcs |
| ota_loop.ota2_gain_db | 49.59 | ff_hot_wcs | 63.4 | ss_cold_bcs |
| refgen_loop.refbuf_pm_deg | 62.06 | tt_cold | 75.96 | ss_hot_high |
| refgen_loop.vcmbuf_pm_deg | 58.11 | ss_cold_bcs | 72.71 | ff_hot_wcs |
| startup.t90_us | 2.326 | ff_hot_wcs | 8.106 | ss_cold_bcs |
| startup.settled_error_pct | 4.536e-06 | ff_hot_wcs | 7.356e-05 | ss_hot_high |
| kickback.ratio | 0.198 | ff_hot_low | 0.2842 | ss_hot_high |
| kickback.decision_lowkick_ns | 0.8068 | ff_hot_wcs | 3.485 | ss_cold_bcs |
| model.integrator1_offset_mv | no mismatch figure printed | | | |

Runs that failed:
- model ff_hot_low mismatch: 2 of 2 runs failed: the command of bench model exited with 1: blocks: ota1 settling: error at the end of phase 2 after the large step -12.84 uV; see build/crossings/spec/model/ff_hot_low_sample_1/command.log
- model ss_hot_high mismatch: 2 of 2 runs failed: the command of bench model exited with 1: blocks: ota1 settling: error at the end of phase 2 after the large step 11.87 uV; see build/crossings/spec/model/ss_hot_high_sample_1/command.log
- model tt_cold mismatch: 2 of 2 runs failed: the command of bench model exited with 1: blocks: ota1 settling: error at the end of phase 2 after the large step 0.10 uV; see build/crossings/spec/model/tt_cold_sample_1/command.log
- model tt_hot mismatch: 2 of 2 runs failed: the command of bench model exited with 1: blocks: ota1 settling: error at the end of phase 2 after the large step 2.80 uV; see build/crossings/spec/model/tt_hot_sample_1/command.log
- model ff_hot_wcs mismatch: 2 of 2 runs failed: the command of bench model exited with 1: blocks: ota1 settling: error at the end of phase 2 after the large step 23.08 uV; see build/crossings/spec/model/ff_hot_wcs_sample_1/command.log
- model ss_cold_bcs mismatch: 1 of 2 runs failed: the command of bench model exited with 1: blocks: ota1 settling: error at the end of phase 2 after the large step 0.00 uV; see build/crossings/spec/model/ss_cold_bcs_sample_2/command.log

This note is written by benches/crossings.py (`make crossings`), from
`signoff sim benches/crossings.toml ota_loop refgen_loop startup refgen kickback model --corner ff_hot_low,ss_hot_high,tt_cold,tt_hot,ff_hot_wcs,ss_cold_bcs --samples 2 -j 4 --out build/crossings`,
and is committed with the figures of its last run. A row that failed at a crossing says so in its status.

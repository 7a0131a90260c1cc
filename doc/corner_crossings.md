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
| Reference buffer phase margin with its load, schematic | at least 55 | 68.997 | deg | tt_cold | 68.997 | 78.642 | met on the schematic |
| vcm follower phase margin with its load, schematic | at least 55 | 59.12 | deg | ss_cold_bcs | 59.12 | 71.504 | met on the schematic |
| Bias current reaches 90% of final after the start of a 10 us supply ramp, transistors | at most 20 | 7.9752 | us | ss_cold_bcs | 2.8256 | 7.9752 | met on the schematic |
| Buffered 800 mV against the bench input, fixed-seed mismatch, transistors | at most 1 | 0.23342 | % | ss_cold_bcs sample 2 | 0.013425 | 0.23342 | met on the schematic |
| 550 mV against ideal, fixed-seed mismatch, transistors | at most 2 | 0.25971 | % | ss_hot_high sample 2 | 0.057927 | 0.25971 | met on the schematic |
| Peak disturbance of the 550 mV node, low-kickback over plain StrongArm, extracted | at most 0.5 | 0.28054 |  | ss_hot_high | 0.20008 | 0.28054 | met on the schematic |
| Peak SNDR in a 1 kHz band, model, worst corner | at least 70 | 70.057 | dB | ss_hot_high | 70.057 | 73.07 | met on the schematic |
| Peak SNDR in a 1 kHz band, model, stretch | at least 80 | 70.057 | dB | ss_hot_high | 70.057 | 73.07 | missed on the schematic (stretch) |
| OTA1 loop gain at 100 Hz in its integrator, lower of both phases, schematic | at least 50 | 54.992 | dB | ff_hot_wcs | 54.992 | 63.037 | met on the schematic |
| OTA2 loop gain at 100 Hz in its integrator, lower of both phases, schematic | at least 45 | 49.759 | dB | ff_hot_wcs | 49.759 | 62.9 | met on the schematic |
| vref's noise at the DAC from 1 Hz to 1 kHz, from .noise on the reference core with both DAC loads in phase 2 (an estimate), extracted | at most 30 | 25.3 | uV | ss_hot_high | 17.93 | 25.3 | met on the schematic |
| First integrator's own input offset (OTA, charge injection, switch leakage) from the drift of x1 over four periods at vin = 0.4 V with the bit alternating, vin, vref and vcm levels taken out, schematic | at most 1 | 0.5072 | mV | ff_hot_wcs | 0.0321 | 0.5072 | met on the schematic |
| vcm at the end of phase 1 against the end of the phase 2 that follows, worst after a 0 or a 1, clocked by the clock generator and DAC logic, fixed-seed mismatch, transistors | at most 0.2 | 0.1474 | mV | ss_hot_high sample 1 | 0.0325 | 0.1474 | met on the schematic |
| Bias current settled after the supply ramp against the same cell held in its working state, transistors | at most 10 | 0.00010395 | % | ff_hot_wcs | 2.1093e-05 | 0.00010395 | met on the schematic |
| Low-kickback comparator decides 1 mV beyond its own threshold after the opposite decision, clock edge to q | at most 20 | 3.1205 | ns | ss_cold_bcs | 0.80121 | 3.1205 | met on the schematic |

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
| refgen_loop.refbuf_pm_deg | 67.08 | tt_cold | 78.76 | ss_hot_high |
| refgen_loop.vcmbuf_pm_deg | 58.11 | ss_cold_bcs | 72.72 | ff_hot_wcs |
| startup.t90_us | 2.326 | ff_hot_wcs | 8.117 | ss_cold_bcs |
| startup.settled_error_pct | 2.25e-05 | ss_cold_bcs | 7.614e-05 | ss_hot_high |
| kickback.ratio | 0.1997 | ff_hot_low | 0.2807 | ss_hot_high |
| kickback.decision_lowkick_ns | 0.7989 | ff_hot_wcs | 3.002 | ss_cold_bcs |
| model.integrator1_offset_mv | no mismatch figure printed | | | |

Runs that failed:
- model ff_hot_low mismatch: 2 of 2 runs failed: the command of bench model exited with 1: blocks: ota1 settling: error at the end of phase 2 after the large step -12.84 uV; see build/crossings/spec/model/ff_hot_low_sample_1/command.log
- model ss_hot_high mismatch: 1 of 2 runs failed: the command of bench model exited with 1: blocks: ota1 settling: error at the end of phase 2 after the large step 11.87 uV; see build/crossings/spec/model/ss_hot_high_sample_1/command.log
- model tt_cold mismatch: 2 of 2 runs failed: the command of bench model exited with 1: blocks: ota1 settling: error at the end of phase 2 after the large step 0.10 uV; see build/crossings/spec/model/tt_cold_sample_1/command.log
- model tt_hot mismatch: 1 of 2 runs failed: the command of bench model exited with 1: blocks: ota1 settling: error at the end of phase 2 after the large step 2.80 uV; see build/crossings/spec/model/tt_hot_sample_1/command.log
- model ff_hot_wcs mismatch: 2 of 2 runs failed: the command of bench model exited with 1: blocks: ota1 settling: error at the end of phase 2 after the large step 23.08 uV; see build/crossings/spec/model/ff_hot_wcs_sample_1/command.log
- model ss_cold_bcs mismatch: 2 of 2 runs failed: the command of bench model exited with 1: blocks: ota1 settling: error at the end of phase 2 after the large step -0.00 uV; see build/crossings/spec/model/ss_cold_bcs_sample_1/command.log

This note is written by benches/crossings.py (`make crossings`), from
`signoff sim benches/crossings.toml ota_loop refgen_loop startup refgen kickback model --corner ff_hot_low,ss_hot_high,tt_cold,tt_hot,ff_hot_wcs,ss_cold_bcs --samples 2 -j 4 --out build/crossings`,
and is committed with the figures of its last run. A row that failed at a crossing says so in its status.

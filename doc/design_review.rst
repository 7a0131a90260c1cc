Design review
=============

The plan was reviewed before any circuit work by working concrete cases through it: headroom, range, stability and
start-up at the worst corner, the logic's sequences, budgets and the CPU time of the longest run. A second reading of
the plan against the specification added cases 11 to 13. A review of the first converting circuit, which read every
netlist and bench and the CI run's waveforms, added cases R1 to R4, and a review of the drawn core, its benches and
the CI run's time added R5 to R9 and the minor case of the follower's dummies. Each case below held for the plan or that circuit,
and the fix is now in the design or, where the part is not built yet, in the description of that part on the pending
list. The last column says
which test or run covers the case, and says so plainly where nothing covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - OTA1 at 0.5 uA cannot move C1 x 0.8 V through C2 within phase 2 when C1 is 0.5 pF; slewing costs about 10 dB of SNDR at the cold bias current.
     - serious
     - C1 cut to 0.35 pF; OTA1 sized from 0.28 pC in 0.5 us at ss_cold; bias current nearly flat over temperature.
     - The model bench measures OTA1's slew and settling in its integrator network at every corner (1.11 V/us at ss_cold in the .ci/run of commit a2826cc on 2026-12-25) and the model applies them; the settling term costs -0.38 to -0.54 dB (spread 0.32 to 0.42 dB), below 0.5 dB at every corner, so the ota1_slew design target is dropped. sndr_peak row.
   * - 2
     - vcm hanging from vref through a low-ohmic divider carries every DAC recovery dip of vref, a second-harmonic error near -63 dBc.
     - serious
     - Divider of about 5 MOhm with a filtered tap, buffered by a class-AB vcm follower; vref residue target 0.5 mV per pC.
     - refgen bench (vref_accuracy, vcm_accuracy rows, residues printed); vcmbuf_phase_margin row; the model bench's vref and vcm terms at three inputs (R5, R6).
   * - 3
     - The worst OTA phase margin is in the phase-1 network (C2 alone driving C3, feedback factor near 0.97), which a phase-2 check misses.
     - serious
     - ota_loop measures both phase networks of each OTA and reports the lower margin.
     - ota1_phase_margin and ota2_phase_margin rows.
   * - 4
     - An unmodelled first-integrator input offset of 9 mV moves the 256-period count by 3 and breaks the 0.01 agreement row.
     - serious
     - A first-integrator offset bench feeds the model.
     - The model bench's four-period offset run and its row integrator1_offset at every corner; the model applies the offset, and convert's model_agreement row compares the model's density with the transistors'.
   * - 5
     - A kickback bench at x2 = vcm + 1 mV compares different cases, because each comparator has its own offset and can decide either way.
     - serious
     - Each comparator's threshold is found by bisection, then x2 is set 1 mV above and below it; decisions must match the input's sign.
     - kickback bench and its kickback_ratio row, on both extracted cores.
   * - 6
     - Quantisation noise was under-budgeted by a factor of 2.6, and vref noise was left out; 80 dB is out of reach within 8 uW.
     - serious for the stretch row
     - Budget corrected to 78.4 dB at 125 C; the stretch row stays printed as unmet.
     - The model bench prints the ideal loop's SQNR (83.7 to 85.3 dB) and the peak SNDR (70.5 to 72.9 dB) at every corner in the .ci/run of commit a2826cc on 2026-12-25; the stretch row stays printed as unmet.
   * - 7
     - Minimum-length transmission gates are off from 0.46 to 0.60 V at ss_cold and 1.08 V, which covers vin, the top plates and mid-range x1.
     - minor
     - Switch length chosen for the threshold at ss_cold with body effect; on-resistance from each capacitor and phase time.
     - Switch on-resistance from design runs at ss_cold (not in CI); convert at every corner.
   * - 8
     - A reset of two periods from power-up ends before the bias and references are up.
     - minor
     - rst is held until 40 us after vdd reaches 1.08 V, a timing requirement of the user's system.
     - convert bench at every corner: the supply ramps from 0 V in 10 us and rst is released in the first phase 1 at least 40 us after vdd passes 1.08 V, so the bias cell, both references and the loop start from a dead chip.
   * - 9
     - The whole-modulator run at a 1 ns step takes 25 CPU minutes a corner, which puts CI past 30 minutes.
     - minor
     - convert sets its maximum step for under 8 CPU minutes a corner and prints its CPU time.
     - convert bench (cpu_s). Still open: in the .ci/run of commit a2826cc on 2026-12-25, pinned to two cores, a corner's transistor run took 659 to 834 CPU s, and 1026 s at ff_hot, where it stopped once and ran again with denser breakpoints (pending row convert_cpu). The whole run took 4,489 s and 7,988 CPU s, within its budget of 9,000.
   * - 10
     - A self-biased cell with a positive-TC resistor falls to 0.6 of its typical current at -40 C and starves OTA1.
     - minor
     - rhigh, whose negative TC offsets the mobility's, keeps the current nearly flat; OTAs sized at ss_cold.
     - startup bench at every corner; bias current over temperature from design runs.
   * - 11
     - A test tone near 500 Hz puts every harmonic above the 1 kHz band, so a DAC level error of 0.2% of (0.8 V - vin) gives -68 dB of HD2 that the SNDR row never sees.
     - serious
     - The model's tone sits near 100 Hz on a coherent bin, and harmonics 2 to 5 count in SNDR at every corner.
     - The model's tone sits on a coherent bin near 100 Hz, and harmonics 2 to 5 count in SNDR (model bench, sndr_peak row).
   * - 12
     - A bias cell stuck at 1% of its working current reaches 90% of its own final value at the end of the ramp and passes a t90 row.
     - serious
     - The startup bench measures t90 against the working current of the same cell and corner, taken from a run that does not rest on the start-up, and a project row bounds the settled error at 10%.
     - startup bench, bias_startup and bias_settled rows; planted fault bias_startup_off.
   * - 13
     - With only refcore extracted and refcore_plain left as a schematic, layout capacitance on vcm alone can halve the low-kickback figure and pass a comparator that is no better.
     - serious
     - Both cells are drawn with the same generator layout, checked for DRC and LVS in a configuration of kind analog, and the kickback bench runs on both extracted netlists.
     - Both cells are drawn by one Magic script with one generator procedure and pass DRC, LVS and the planted divider fault in signoff/refcore.toml; signoff/gazdel.toml simulates both extracted netlists in the kickback, refgen and convert benches, so the kickback_ratio row is judged on the extracted cores.
   * - R1
     - vcm is 1.9 to 3.1 mV off its phase-2 value at the end of phase 1 at ss_hot, -2.1 mV after a 0 and +0.5 mV after a 1. The class-AB follower idles at 25 to 67 nA with a 149 kHz crossover on 18 pF, and the RC bias of its sink leaves a slow tail. The unequal part is an input error proportional to vin (0.8 V - vin), HD2 near -67 dBc.
     - serious
     - Follower rebuilt with a diode-loaded first stage (gain near 12 from finger ratios), a 450 nA tail and a 380 nA output pair whose sink mirrors ib directly. The coupling capacitor and the 10 MOhm sink bias are gone. The follower draws 0.83 uA at tt against 0.47 uA, and its ga node is drawn with little wiring because its capacitance sets the residue.
     - refgen bench clocked by the clock generator and driven through the DAC logic, residue after a 0 and after a 1, project row vcm_residue (0.2 mV, 12 samples, every corner, extracted core); vcmbuf_phase_margin row. The model carries both residues at three inputs (R6).
   * - R2
     - Switch leakage into the first virtual ground (about 0.95 fC a period at ff_hot, 2.7 mV at the input) and OTA1's systematic offset grow with temperature, so with no trim the sensor's hot end bends. The first circuit measured -1.22 mV at ss_hot and -4.51 mV at ff_hot in the offset bench.
     - serious
     - Top-plate switches without dummies, their pMOS in an n-well on vcm and their nMOS 0.25 um long, and a one-nMOS reset, which cut the leakage at ff_hot from 317 and 169 pA to 15 and -1 pA. A bypassed source follower lifts the OTA's mirror node so that its cascode stays saturated at ff_hot.
     - The model bench's offset run at every corner and its project row integrator1_offset (1 mV) on the nominal run. With mismatch the offset is several millivolts (pending as integrator1_offset_mismatch).
   * - R3
     - The input range equals the DAC range, so a second-order single-bit loop overloads near both ends, and x1 needs 0.27 to 0.84 V there, where OTA1's gain falls to 28 to 38 dB at ss_hot.
     - serious for the ends of the range
     - The range stays as specified and is measured.
     - make range (transistor runs at 50 and 750 mV at tt and ss_hot, recorded in the note on the input range). In its last run all four give the ideal ones-density exactly (0.0625 and 0.9375), with x1 settled within 0.290 to 0.815 V and x2 within 0.473 to 0.625 V, so the overload did not appear at these two inputs. The model bench prints the usable range at every corner (15 to 785 mV at tt, 20 to 785 mV at ff_hot in the .ci/run of commit a2826cc on 2026-12-25), and make range records the model's density beside the transistors'.
   * - R4
     - Benches that read better than the circuit: the kickback bench decided from a fully precharged comparator, the startup bench loaded ib2 with one diode where the modulator has five, and the README gave the x1 and x2 peaks as their range.
     - minor
     - The kickback bench measures the decision 1 mV from threshold that follows the opposite decision, with q loaded by the DAC logic and its wire; the startup bench loads ib2 with the four sharing diodes too and, since the corner crossings showed that a second instance differs by its own mismatch, compares the ramped cell with the working state of the same instance; convert prints x1 and x2 at the end of each phase beside the peaks.
     - kickback, startup and convert benches.
   * - R5
     - The refgen bench scales vref's end-of-phase move to the 0.123 pC that a one draws at vin = 0.5 V, as though the move were proportional to charge; reruns at 0.05, 0.5 and 0.75 V with each input's bits show it is not (0.175, 0.231 and 0.221 mV at ff_hot sample 11), mostly a gain error.
     - minor once measured
     - The model bench measures vref after a zero and after a one on the nominal reference core with the integrators' switched load, clocked by the clock generator and the DAC logic, at 0.05, 0.5 and 0.75 V, each with that input's ideal-loop bits, and the model applies the levels as quadratics in vin by the bit. The design target becomes the change of the one-level shift across the range.
     - model bench at every corner (vref_shift_*_uv, vref_shift_change_uv, cost_vref_db) and the sndr_peak row. In the .ci/run of commit a2826cc on 2026-12-25 the shift changes by 1.4, 3.0, 31.7 and 59.1 uV across the range at tt, ss_cold, ss_hot and ff_hot, and the vref term costs -0.37, -0.37, -0.34 and -0.23 dB of SNDR (spread 0.20 to 0.25 dB), below 0.5 dB at every corner, so the vref_residue design target is dropped.
   * - R6
     - The vcm residue is measured at 0.5 V only; at ss_hot sample 11 and 0.05 V it reaches 0.29 mV after a zero, over the 0.2 mV target, although C1 then kicks little.
     - serious
     - The model bench measures the residue after each bit at the three inputs and the model applies vcm at the end of each phase as a quadratic in vin by the bit. The cause at the low end is C1's draw on vref, which reaches vcm through the divider's filtered tap (the note on the vcm residue at the low input). The refgen bench's 12-sample rows stay at 0.5 V.
     - model bench at every corner (vcm_residue_*_uv, cost_vcm_db) and the sndr_peak row. In the .ci/run of commit a2826cc on 2026-12-25 the worst residue after a zero at 0.05 V on the nominal sample is 0.083, 0.064, 0.283 and 0.159 mV at tt, ss_cold, ss_hot and ff_hot, and the vcm term costs 0.20, 0.49, 0.38 and 0.37 dB (spread 0.22 to 0.30 dB). The miss at ss_hot stays on the pending list as vcm_residue_low_input.
   * - R7
     - OTA1's offset with mismatch is 2.6 mV sigma at tt, half of it from the pMOS folding sources M13 and M14.
     - serious for the sensor, no row
     - The redesign of the folding sources waits until the specification stands. make offset-split runs OTA1 as a follower at 0.55 V over 12 seeds at tt, once with every device's mismatch and once for each device group alone (the note on the first-stage offset).
     - make offset-split, outside CI, on 2026-12-24: 2.89 mV sigma with every device, and 1.40 mV from the folding sources, 0.99 mV from the input pair and 0.95 mV from the nMOS mirror, each from 12 samples. No row bounds the offset; it stays on the pending list as integrator1_offset_mismatch. The same devices give most of OTA1's in-band noise (the note on OTA1's in-band noise, pending row ota1_noise).
   * - R8
     - CI took 11,600 CPU seconds on eight cores and 5314 s pinned to two cores, before the model added its runs; the extracted core's fingers were separate devices.
     - serious for landing
     - .ci/run prints its total CPU time beside its wall time, budgeted at 9,000 CPU seconds. The extracted cores' fingers are merged into one device each, the 32-period integrator1 bench is replaced by a four-period run in the model bench, the refgen bench runs 11 periods, and the model's and convert's parameters come from DC sweeps, .noise runs and short transients (the note on CI time).
     - .ci/run's printed total; the note on CI time gives each lever before and after at one corner. The .ci/run of commit a2826cc on 2026-12-25, pinned to two cores from a fresh clone with an empty HOME, printed 7,988 CPU s and 4,489 s (75 minutes) of wall time, within the 9,000 s budget and the 120-minute limit.
   * - R9
     - A gain that changes with x1 is an error that follows the signal; the plan's OTA1 target let the gain fall to 40 dB at 0.27 and 0.83 V, which costs a behavioural loop about 8 dB.
     - minor for the circuit, serious for the plan's target
     - The model bench measures OTA1's and OTA2's DC gain on a 25 mV grid from 0.25 to 0.85 V in their own phase-2 networks with the bias cell, checked against .ac at three points, and the model applies it period by period through the charge balance on the virtual ground; the bench prints HD3 beside HD2.
     - model bench at every corner (ota1_gain_*_db, cost_ota_gain_db, hd3_peak_dbc) and the sndr_peak row. In the .ci/run of commit a2826cc on 2026-12-25 OTA1's gain falls by 1.2, 1.6, 2.2 and 3.3 dB from 0.35 to 0.75 V at tt, ss_cold, ss_hot and ff_hot, the gain term costs -0.68, -0.62, -0.71 and -0.47 dB (spread 0.36 to 0.41 dB), HD3 at -1 dBFS is -84.1, -81.9, -85.7 and -83.7 dBc, and the ota1_gain design target is dropped.
   * - R10
     - The model left out vref's noise, which puts ff_hot's peak SNDR at 69.82 dB.
     - serious
     - Buffer mirror 12 by 2 um at twice the current (the note on the reference buffer's flicker noise).
     - model bench, vref_noise and sndr_peak rows.
   * - Dummies
     - The row dummies at the ends of the vcm follower's and the reference buffer's input pairs have their gates on the tails (tailc, tailr), and the end dummies of the follower's pMOS mirror and output rows sit on dc2 and ga, the node that sets the vcm residue.
     - minor
     - Fixed for the input pairs: their end dummies have their gates on the ground rail, with M16 and M17 in the reference generator's schematic for LVS. The first two tries broke the model bench at ss_cold, first in the first-integrator run's operating point and then in the comparator run's time step; both stops also occurred without the dummies under sub-microvolt changes of the deck, and the third try gave the first-integrator run ngspice's KLU solver and the threshold run a 20 ns maximum step (the note on dummy ties and the operating point). The pMOS dummies cannot leave their rows' poly bands beside the diode's band contact within the poly spacing; each is one finger of 0.3 by 1 um against the 8.4 um of M13's gate on ga.
     - refgen and model benches at ss_hot with signoff sim on 2026-12-24, with and without the ties: worst vcm residue over 12 samples at 0.5 V 0.1974 and 0.197 mV, worst after a zero at 0.05 V 0.2833 and 0.283 mV; model bench at tt and ss_cold with signoff sim on 2026-12-25 before and after the third try, every figure within its noise; in the .ci/run of commit a2826cc on 2026-12-25, with the ties, the same residues (0.1974 mV over 12 samples at 0.5 V and 0.283 mV after a zero at 0.05 V at ss_hot), and DRC and LVS passed on both drawn cells. Pending row reference_dummies for the pMOS dummies.

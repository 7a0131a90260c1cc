# Gazdel

Gazdel is a microwatt second-order delta-sigma modulator on IHP SG13G2. It digitises the on-die temperature sensor
of a battery-less RFID tag at fs = 256 kHz with an oversampling ratio of 128, from a single 1.08 to 1.32 V supply over
-40 to 125 C, with no trim. The loop is a single-ended CIFB structure with delaying switched-capacitor integrators,
a 550 mV common mode and DAC levels of 0 and 800 mV. Its comparator is a low-kickback StrongArm latch, so that the
decision does not disturb the 550 mV node that both integrators use as virtual ground and sampling reference.

If you integrate Gazdel, start with the Gazdel datasheet in the doc folder. It gives the ports, the power-up
sequence, the usable input range and every figure with its limit, corner and source.

```
                 vrefin (800 mV)
                    |
              +-----v------+   vref (800 mV)
              |  refgen    +------------------+------------------+
              |  buffer,   |   vcm (550 mV)   |                  |
              |  divider,  +-------+----------|-------+----------|------+
              |  follower  |       |          |       |          |      |
              +------------+       v          v       v          v      v
 vin ---> [C1 sw] ---> ( integrator1 ) --x1--> ( integrator2 ) --x2--> [comparator] --q--> [dac] --> bitout
               ^           OTA1, C2             OTA2, C3, C4, C5           ^                |
               |                                                           |                |
               +---------------- d1, d0 (vref or vss in phase 2) ----------|----------------+
                                                                           |
 clk ---> [clkgen] --> p1, p2, p1d, p2d and complements, clkcmp -----------+
 vdd ---> [bias] --> ib1 (OTA1), ib2 (OTA2), ib3 (refgen)
```

## Results

All figures below come from one run of `.ci/run` (`signoff run` whole on both configurations) on a fresh clone of
commit ad97199 on 2026-12-25, pinned to two cores, except where a row names another run. The circuits, benches and
model here are the same as in that commit. In the Source column, "extracted core" means that the bench simulates
refcore (and refcore_plain) as the netlist extracted from its layout, with each device's fingers merged, "schematic"
that every cell in the bench is a schematic, and "model" that the figure comes from the Python model on that bench's
own block runs at the corner. The other cells (OTAs, switches, bias, clock generator, DAC logic) are schematics in
every bench. The per-corner values stand in that run's build/signoff/gazdel/spec/values.csv and in each bench's log.
The full list of open rows is signoff/pending, which CI prints.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Bench | Source |
|---|---|---|---|---|---|---|---|
| Ones-density, 0.5 V DC | 0.605 to 0.645 | 0.6250 | 0.6250 | 0.6250 | 0.6250 | convert | extracted core |
| Model's ones-density, same input, reset and periods | none | 0.6211 | 0.6211 | 0.6250 | 0.6211 | convert | model |
| Density error, model against transistors | 0.01 | 0.0039 | 0.0039 | 0.0000 | 0.0039 | convert | model, extracted core |
| Supply power (uW) | 8 at tt | 6.73 | 5.09 | 5.93 | 10.22 | convert | extracted core |
| x1 at the end of each phase (V) | none | 0.543 to 0.672 | 0.534 to 0.677 | 0.541 to 0.682 | 0.553 to 0.691 | convert | extracted core |
| x1 peaks (V) | none | 0.290 to 0.794 | 0.282 to 0.783 | 0.297 to 0.790 | 0.310 to 0.825 | convert | extracted core |
| x2 at the end of each phase (V) | none | 0.520 to 0.591 | 0.519 to 0.592 | 0.522 to 0.594 | 0.518 to 0.592 | convert | extracted core |
| x2 peaks (V) | none | 0.474 to 0.614 | 0.475 to 0.617 | 0.475 to 0.617 | 0.472 to 0.609 | convert | extracted core |
| Peak SNDR in 1 kHz, tone near 100 Hz, -10 to -1 dBFS (dB) | 70 (stretch 80) | 72.01 | 73.16 | 70.65 | 70.36 | model | model, extracted core |
| SNDR at -3 dBFS, tone near 100 Hz (dB) | none | 70.55 | 71.91 | 69.28 | 68.92 | model | model, extracted core |
| HD2 and HD3 at the peak (dBc) | none | -89.9, -84.8 | -92.0, -82.1 | -86.6, -87.3 | -82.4, -84.4 | model | model, extracted core |
| HD2 and HD3 at -3 dBFS (dBc) | none | -86.5, -88.9 | -89.0, -88.5 | -84.3, -88.0 | -82.3, -87.0 | model | model, extracted core |
| Ideal loop's peak SQNR, every term off (dB) | none | 83.72 | 83.82 | 83.93 | 85.27 | model | model |
| Usable DC input range (mV) | none | 15 to 785 | 15 to 785 | 10 to 790 | 20 to 785 | model | model, extracted core |
| OTA1 DC gain at 0.55 V (dB) | none | 60.6 | 63.1 | 57.8 | 57.0 | model | schematic |
| OTA1 gain drop from 0.35 to 0.75 V (dB) | none | 1.20 | 1.61 | 2.21 | 3.29 | model | schematic |
| OTA1 input noise 1 Hz to 1 kHz, estimate (uV rms) | none | 61.6 | 53.4 | 74.5 | 72.9 | model | schematic |
| vref noise at the DAC, 1 Hz to 1 kHz, estimate (uV rms) | 30 (own row) | 21.0 | 19.1 | 26.5 | 23.5 | model | extracted core |
| Comparator threshold against vcm (mV) | none | 0.800 | 0.650 | 1.250 | 1.149 | model | extracted core |
| vref one-level shift at 0.05, 0.5, 0.75 V (uV) | none | 1.9, 2.2, 2.2 | 2.2, 2.4, 2.5 | -57.9, -29.8, -11.2 | -58.1, 2.7, 3.0 | model | extracted core |
| Worst vcm residue after a zero at 0.05 V (mV) | none | 0.097 | 0.071 | 0.235 | 0.163 | model | extracted core |
| First integrator offset, nominal (mV) | 1 (own row) | +0.190 | +0.277 | +0.137 | -0.224 | model | schematic |
| OTA1 phase margin (deg) | 55 | 69.7 | 73.1 | 72.4 | 66.7 | ota_loop | schematic |
| OTA2 phase margin (deg) | 55 | 70.2 | 71.6 | 70.7 | 64.9 | ota_loop | schematic |
| OTA1 loop gain at 100 Hz (dB) | 50 (own row) | 60.5 | 63.1 | 57.5 | 56.3 | ota_loop | schematic |
| OTA2 loop gain at 100 Hz (dB) | 45 (own row) | 57.7 | 62.6 | 54.2 | 50.9 | ota_loop | schematic |
| Reference buffer phase margin (deg) | 55 | 73.6 | 77.5 | 83.2 | 68.2 | refgen_loop | schematic |
| vcm follower phase margin (deg) | 55 | 63.1 | 65.1 | 71.4 | 64.5 | refgen_loop | schematic |
| vref error, worst of 12 samples (%) | 1 | 0.42 | 0.39 | 0.42 | 0.57 | refgen | extracted core |
| vcm error, worst of 12 samples (%) | 2 | 1.00 | 1.01 | 0.97 | 1.02 | refgen | extracted core |
| vcm residue at 0.5 V, worst of 12 samples (mV) | 0.2 (own row) | 0.070 | 0.118 | 0.149 | 0.144 | refgen | extracted core |
| vref move per pC at 0.5 V, worst of 12 samples (mV/pC) | none | 0.029 | 0.025 | 0.384 | 1.712 | refgen | extracted core |
| Bias t90 after a 10 us ramp (us) | 20 | 5.33 | 7.62 | 5.54 | 3.35 | startup | schematic |
| Kickback ratio, low-kickback over plain | 0.5 | 0.257 | 0.248 | 0.229 | 0.263 | kickback | extracted core |
| Kick on vcm, low-kickback and plain (mV) | none | 0.044, 0.171 | 0.027, 0.107 | 0.034, 0.150 | 0.069, 0.263 | kickback | extracted core |
| Comparator decision after the opposite one (ns) | 20 (own row) | 1.19 | 3.14 | 2.11 | 0.79 | kickback | extracted core |
| CPU time of convert, transistor run and model runs (s) | 480, a design target, for the transistor run | 1468 + 166 | 1530 + 201 | 1556 + 169 | 1902 + 168 | convert | extracted core |
| CPU time of the model bench (s) | none | 257 | 254 | 221 | 232 | model |  |
| CPU time of the refgen bench, 12 samples (s) | none | 787 | 762 | 716 | 744 | refgen | extracted core |

Power has its limit at tt only; the other corners are printed for the record. The model's figures rest on estimates
where they say so: the OTAs' noise and vref's noise at the DAC come from .noise, since ngspice has no periodic noise
analysis. The model bench also prints what each term costs the peak SNDR, as the mean of four noise realizations with
the term off against all on: OTA noise costs 5.6 to 8.1 dB, vref's noise 0.42 to 0.65 dB, vcm's levels and residue
0.39 to 0.63 dB, and every other term less than 0.32 dB at every corner (a negative cost is a difference within the
spread of 0.13 to 0.63 dB). The OTAs' gain curves, their slew and settling, and vref's one-level shift across the
input range (its change across the range is 0.3, 0.3, 46.7 and 61.2 uV at tt, ss_cold, ss_hot and ff_hot) are not
design targets on the pending list. The peak SNDR holds its 70 dB at every corner, with 0.36 dB to spare at ff_hot;
the 80 dB stretch row is printed as unmet. At ff_hot convert stopped once on a time step too small and ran again with
denser breakpoints (the note on the convert time step). The drawn core alone, in signoff/refcore.toml at tt, gives a
vref error of 0.066% and a vcm error of 0.124% with ib from a bench source. The run used 13,230 CPU s in
7,286 s of wall time, over its budget of 9,000 CPU s and the 120-minute limit, on a slower machine than the last CI's: convert at tt took
1468 CPU s against 659 s, and the buffer change leaves its time points unchanged in a like-for-like run here (the note
on CI time; pending row ci_cpu). Both
configurations ended with SIGNOFF PASS, and each planted fault was caught: the OTA cascode-bias fault by the peak SNDR at
ff_hot (69.25 dB), the decimator's narrow comb by its bench, the bias start-up fault by the bias_startup row, and
the drawn core's early divider ground by LVS.

Still open and printed by CI with their figures: OTA1's in-band noise against the plan's budget (ota1_noise), the vcm
residue at the low end of the input (vcm_residue_low_input), the spread of vref and vcm over mismatch against the
plan's tighter targets (refgen_accuracy), the OTAs' currents against their budgets (ota_current), the first
integrator's offset with mismatch (integrator1_offset_mismatch), convert's CPU time (convert_cpu), CI's total CPU
time on this session's machine (ci_cpu), the follower's pMOS row dummies in the drawn core (reference_dummies) and
the corner-crossings note (crossings_note).

Two notes record runs outside CI. The note on the input range, written by `make range` on 2026-12-24 on the reference
buffer before its mirror was enlarged and not run since, gives the exact ones-density at 50 and 750 mV at tt and
ss_hot, with the model's density equal to it in all four runs. The note on corner
crossings, written by `make crossings` on 2026-12-25 on the circuits and benches of commit 8d33fa8, gives each
block's shortest bench at six corners between the four above. Every row held at all six, the peak SNDR with 70.06 dB
at ss_hot_high. The model bench stopped in 10 of its 12 mismatch samples, because the comparator's own offset with
mismatch moves its threshold out of the staircase, which spans 0.5 mV below vcm to 2.5 mV above (crossings_note on
the pending list).

## Getting started

Two commands do all the set-up on a fresh machine with the tools listed below:

| Command | What it does |
|---|---|
| `make` | netlists the schematics, draws the reference core and simulates the whole modulator at the typical corner, printing its ones-density and power |
| `make test` | what CI runs: netlists, the drawn cells, the Python unit tests, and `signoff run` whole on both configurations |

More targets record figures outside CI:

| Command | What it does |
|---|---|
| `make pictures` | redraws doc/refcore.png and doc/refcore_plain.png from the layout |
| `make range` | runs the modulator at 50 and 750 mV at tt and ss_hot, with the model's density for the same input beside each, and writes the note on the input range (doc/input_range.md) |
| `make crossings` | runs each block's shortest bench at six corners that cross the four sign-off corners and writes the note on corner crossings (doc/corner_crossings.md) |
| `make currents` | runs the modulator at tt for 16 periods with each block on its own supply source and writes each block's current, averaged over the last eight periods, in the note on block currents (doc/currents.md) |
| `make offset-split` | runs OTA1 as a follower over 12 mismatch seeds at tt, with every device's mismatch and with each device group's alone, and writes the note on the first-stage offset (doc/offset_split.md) |
| `make area` | estimates the undrawn blocks' area from their netlists for the datasheet, with the same rule checked against the drawn core |
| `make plots` | draws the datasheet's plots (doc/spectrum.png, doc/sndr_amplitude.png, doc/density_error.png, doc/waveforms.png) from one sign-off run's folder, PLOTS_RUN, by default build/signoff/gazdel |
| `make sinc3-cases` | writes the decimator bench's two bitstream cases again from the committed model parameters of ff_hot |

`.ci/run` installs what the flow uses (make, patch, rsync and git from Debian, pytest and NumPy from PyPI), runs
`make test` with an empty HOME, prints signoff/pending, and prints its total CPU time (user and system of itself and
every process it waited for) beside its wall time. It fails on SIGNOFF FAIL from either configuration. CI may run on a
machine with two cores and a 120-minute limit, so the run is budgeted at 9,000 CPU seconds (the note on CI time).

The project needs these tools on PATH: ngspice 45, xschem, Magic, KLayout, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts in $FLOW_HOME (by default /opt/orfs/flow), and `signoff`, the sign-off command that
judges every bench and every drawn cell against the specification's limits. Only a run whose last line reads SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The kit is IHP SG13G2
under $PDK_ROOT.

## Ports

| Port of gazdel | Direction | Range |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, 0 V |
| vin | analog input | 0 to 800 mV |
| vrefin | analog input | 800 mV, gate load only |
| clk | digital input | 256 kHz, 50% duty |
| rst | digital input | high resets both integrators and holds the bit at 0 |
| bitout | digital output | the bit, valid from the end of the gap after phase 2 until the next one |

The system must hold rst high until 40 us after vdd reaches 1.08 V, so that the bias cell and vref are up before the
loop starts. When cold, vcm settles more slowly and can still be a few percent low then. The 32 periods that are
discarded cover it.

## How it works

Each clock period holds two non-overlapping phases. In phase 1 the first integrator samples vin on C1 and the second
samples x1 on C3. In phase 2 both integrate, with the feedback level chosen by the bit decided before phase 1. The
comparator evaluates x2 against vcm in the gap after phase 2, while every switch on vcm is open, and its SR latch
holds the bit through phase 1 until the DAC uses it in phase 2. The 400 mV mid-level of the second feedback branch
comes from charge sharing on the two halves of C4, so no third reference is needed.

| Block | File | Contents |
|---|---|---|
| ota | cells/ota.sch | folded cascode, long-channel nMOS input pair, own cascode bias from one 100 nA input, a bypassed source follower that keeps the mirror's cascode saturated when hot |
| tgate | cells/tgate.sch | transmission gate with half-size dummies on both sides |
| bias | cells/bias.sch | Vgs over rhigh current reference with start-up, three 100 nA outputs |
| refgen | cells/refgen.sch | 800 mV buffer with pMOS pass device, 5 MOhm rhigh divider with filtered tap, vcm follower with a diode-loaded first stage and a push-pull output pair |
| comparator | cells/comparator.sch | low-kickback StrongArm latch, output buffers, NAND SR latch |
| strongarm_plain | cells/strongarm_plain.sch | plain StrongArm with the same input pair, buffers and latch, kept as the kickback reference |
| clkgen | cells/clkgen.sch | non-overlapping two-phase generator with delayed phases, complements and the comparator clock |
| dac | cells/dac.sch | feedback logic from the bit to the DAC switch controls, and the reset drivers |
| integrator1, integrator2 | spice/ | OTA, switches, cap_cmim arrays, reset switch, wire loads; integrator1's top-plate switches carry no dummies and their pMOS sit in an n-well on vcm, to keep leakage off the virtual ground |
| refcore, refcore_plain | spice/, layout/refcore.tcl | refgen with the comparator, or with strongarm_plain, drawn in Magic |
| gazdel | spice/gazdel.spice | the whole modulator |

### Keeping charge off vcm

A plain StrongArm places its input pair on a clocked tail. At the start of each decision the pair's drains and the
tail fall by most of the supply, and that swing couples through each input device's gate-drain capacitance and
channel onto its gate. On the vcm side that gate is the 550 mV node itself. The Gazdel comparator puts the input pair
at the bottom with its sources on vss and its drains under two clocked switches. The pair stays in triode through the
whole decision, its drains move by only tens of millivolts, and the charge that reaches vcm falls to about a quarter
of the plain latch's on the drawn cells. Both comparators drive the same pair of buffer inverters into the same SR latch, so the
comparison between them rests on the input stage alone.

### The model

gazdel/model.py is the loop as difference equations, one period a step. The first integrator's charge balance is
C2 x1[n+1] = C2 x1[n] + C1 (vin[n] - vdac[n]) + C1 (vg1[n+1] - vcm1[n]) + (C2 + Cvg1)(vg1[n+1] - vg1[n]), and the
second's is written the same way with C3 sampling x1 and the two halves of C4 giving the mid-level. Each non-ideal term
enters where it acts: kT/C noise on C1 and C3 from a seeded generator; the OTAs' measured DC gain as a function of
their output, through the virtual ground vg = vcm - (x - vcm)/A(x); slew, then linear settling in each phase; the OTAs'
input-referred noise shaped to the density that .noise gives (an estimate, since ngspice has no periodic noise
analysis); the comparator's threshold; the first integrator's offset; and vref and vcm at the end of each phase after
each bit, as quadratics through the three inputs that the model bench measures. Every value comes from a block run
at the corner or from the netlist's capacitors. The model bench (benches/model.py) makes those runs, and convert
makes its own for its agreement row; no bench reads another's results.

## Layout

![refcore](doc/refcore.png)
![refcore_plain](doc/refcore_plain.png)

The reference core is drawn in Magic by one script, layout/refcore.tcl, which places the kit's device generators and
draws every wire. `make layout` builds both cells into build/layout/ and writes their GDS. The generator part is drawn
by one procedure and placed identically in both cells, so refcore and refcore_plain differ only in the comparator.
The matching is drawn as follows:

- The comparator's input pair is one diffusion with a dummy at each end and the fingers in the order
  inp inp inm inm inm inm inp inp, so both devices share a centroid. The pair's drains and the latch nodes run on
  tracks of equal span between grounded ones.
- The reference buffer's and the vcm follower's input pairs and mirrors are interdigitated in their rows. The input
  pairs' end dummies have their gates on the ground rail, and the follower's pMOS end dummies stay in their rows'
  poly bands on dc2 and ga (reference_dummies on the pending list).
- The rhigh divider is one array of equal stripes with a grounded dummy at each end and the vcm tap between the fifth
  and sixth segment. The tap filter is drawn in the same array.
- The decoupling MIM capacitors sit above the rows beside the node they hold, vref's to the left and vcm's to the
  right. vcm runs straight to the comparator on metal3, between grounded tracks and under and over grounded metal4
  and metal2 plates, and inside the comparator it runs out between grounded tracks, away from the clock and the
  latch outputs.

Every port is labelled on metal in the top cell. The figures below come from `signoff run signoff/refcore.toml` in
the `.ci/run` of commit ad97199 on 2026-12-25. Netgen counts each port as a device.

| Cell | Area (um^2) | Wiring capacitance (fF) | DRC (KLayout deck) | LVS (Magic extraction against the schematic) |
|---|---|---|---|---|
| refcore | 49,437 | 599 | no violation | 59 devices, 10 of them ports, and 30 nets match |
| refcore_plain | 50,075 | 609 | no violation | 60 devices, 10 of them ports, and 29 nets match |

## Verification

Two configurations are signed off. signoff/gazdel.toml is of kind models. It includes the specification's locked
limits (signoff/gazdel.limits.toml, never edited), lists the leaf cells, and simulates the extracted netlists of
refcore and refcore_plain wherever a bench instantiates them. Those netlists are signoff's extraction with the
parallel fingers of each device merged into one instance of the summed width, with the finger count as ng
(gazdel/fingers.py, built by `make merged` into build/merged/; the note on CI time gives the figures before and
after). signoff/refcore.toml is of kind analog and checks the drawn core alone: DRC, LVS, area and wiring
capacitance, and its reference levels at tt.

| Bench | Configuration | What it runs |
|---|---|---|
| convert | gazdel | the whole modulator at vin = 0.5 V through 10 kOhm from a dead chip: vdd ramps from 0 V in 10 us, the 256 kHz clock starts at 11 us, rst is released at the first phase-1 instant 40 us after vdd passes 1.08 V, then 32 + 256 periods; then the model's ones-density for the same input, reset and periods, from the shortest block runs that give its parameters, and the difference |
| ota_loop | gazdel | each OTA in both of its phase networks with the real capacitors and switches, loop broken at the output by Tian's method |
| refgen_loop | gazdel | the vref buffer and the vcm follower, each loop broken between its output and its feedback port |
| refgen | gazdel | the extracted refcore under the switched-capacitor load of both integrators, clocked by the clock generator and driven through the DAC logic from the ideal loop's bits, 12 fixed-seed mismatch samples a corner; like convert, it places step breakpoints at the clock generator's own edges and runs at reltol 1e-3, and a sample that stalls runs once more at 1e-4 |
| model | gazdel | the Python model on this corner's block runs, made inside the bench through signoff's header and netlist: the clock generator's phase times, the capacitors from .ac, each OTA's DC gain from 0.25 to 0.85 V, its input-referred noise from .noise (an estimate) and its slew and settling in its own integrator network, the first integrator's offset from the drift of x1 over four periods at vin = 0.4 V with the bit alternating, the comparator's threshold from a staircase of x2 around vcm on the extracted core, vref and vcm at the end of each phase after each bit at vin = 0.05, 0.5 and 0.75 V on the extracted core under the integrators' load, each with that input's ideal-loop bits, and vref's noise density at the DAC from .noise on the extracted core with both DAC loads in phase 2 (an estimate); it prints every parameter, the peak SNDR over -10 to -1 dBFS of a coherent tone near 100 Hz in 2^16 samples, the SNDR at -3 dBFS, HD2 to HD5, the ideal loop's SQNR, each term's cost and the usable input range |
| startup | gazdel | the bias cell with the loads that it has in the modulator, supply ramped from 0 V in 10 us, against the working state of the same instance |
| kickback | gazdel | the extracted refcore and refcore_plain side by side, each threshold found by bisection after the opposite decision, then a decision 1 mV past it, with q loaded by the DAC logic |
| sinc3_flow | gazdel | flow/flow.py: the stock OpenROAD flow on sg13g2_stdcell at 256 kHz with the slow and fast Liberty corners, one thread, then each corner timed alone on the routed design with the flow's SPEF and a 5% derate (setup and hold slack), and the detailed router's violation count |
| refcore_dc | refcore | the extracted refcore with its comparator clocked and ib from a bench source, vref and vcm against their targets at tt |
| sinc3_bench | gazdel | rtl/sinc3.sv in Icarus on two cases in tests/cases/: the model's bitstream at ff_hot (a -1 dBFS tone at 93.75 Hz, 512 + 8192 periods) and a run of 1000 ones then 1000 zeros; every output word is compared with a direct convolution of the bits with the 46-tap impulse response of the transfer function (benches/sinc3_reference.py), and the steps case must reach 4096 and 0 |
| sinc3_reset | gazdel | rtl/sinc3.sv in Icarus with registers starting unknown, random bits clocked before, during and after an asynchronous reset, counting every unknown output bit after reset |

The corners are tt (1.20 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 125 C) and ff_hot (1.32 V, 125 C).
The measurement code (bitstream density, power and phase ranges, clock edge timing, threshold search) is in gazdel/
with its tests in tests/, and the model in gazdel/model.py. Four faults are planted as patches that the sign-off applies to a copy:

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/bias_startup_off.patch | the bias start-up pull-down wired to the follower gate instead of the mirror gate | bias_startup row |
| tests/faults/divider_ground_early.patch | the divider's ground strap drawn on the head of R15 instead of R16, so two segments hang from ground with an open end | LVS of refcore.toml |
| tests/faults/ota_cascode_bias.patch | the OTA's cascode-bias triode device M6 drawn at L=10u instead of 20u, which halves its resistance and lowers both OTAs' gain | sndr_peak row (the model's peak SNDR falls below 70 dB at ff_hot) |
| tests/faults/sinc3_narrow_comb.patch | the last comb stage of the decimator declared 12 bits wide, so a full-scale word of 4096 reads 0 | sinc3_bench row (the steps case) |

Design failures met so far are kept as short notes in doc/failures/, and doc/design_review.rst keeps the review of the
plan and of the first circuit with the test or run that covers each case.

# Gazdel datasheet

Gazdel is a second-order, single-bit, discrete-time delta-sigma modulator for the on-die temperature sensor of a
battery-less RFID tag, with a sinc3 decimator for its bitstream. It runs from one supply of 1.08 to 1.32 V over -40
to 125 C, samples at fs = 256 kHz with an oversampling ratio of 128, and draws about 5 uA. Nothing is trimmed. The
analog part is drawn from the kit's sg13_lv devices, cap_cmim capacitors and rhigh resistors on IHP SG13G2. Its
comparator is a low-kickback StrongArm latch, so that each decision leaves the 550 mV node that both integrators use
as virtual ground and sampling reference undisturbed.

Each figure below names its source. "Extracted" means a transistor run in which the drawn reference core (reference
generator and comparator) is the netlist extracted from its layout and every other block is its schematic.
"Schematic" means that every block in the run is its schematic. "Model" means the Python model of the loop, whose
parameters come from block runs at the same corner (on the extracted core where the block is in it). Unless a figure
names another run, it comes from the `.ci/run` of commit ad97199 on 2026-12-25.

## Ports

| Port of gazdel | Direction | Range |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, 0 V |
| vin | analog input | 0 to 800 mV, sampled on 0.35 pF every period |
| vrefin | analog input | 800 mV from the bandgap ladder, gate load only |
| clk | digital input | 256 kHz, 50% duty |
| rst | digital input | high resets both integrators and holds the bit at 0 |
| bitout | digital output | the bit, valid from the end of the gap after phase 2 until the next one |

| Port of sinc3 | Direction | Width |
|---|---|---|
| clk | input | 1, the modulator's clock |
| rst_n | input | 1, active low, asynchronous |
| bit_in | input | 1, the modulator's bitout |
| data | output | 13, unsigned, 0 to 4096 |
| valid | output | 1, high for one clk period in every 16 |

## Operation

Each clock period holds two non-overlapping phases of about 1.85 us. In phase 1 the first integrator samples vin and
the second samples the first's output x1. In phase 2 both integrate, with the feedback level chosen by the bit that
the comparator decided before phase 1. The comparator evaluates the second integrator's output x2 against vcm in
the short gap after phase 2, while every switch on vcm is open, and an SR latch holds the bit until the next
decision.

The ones-density of the bitstream is vin / 800 mV, because the feedback levels are 0 and vref (800 mV buffered from
vrefin). The decimator's transfer function is H(z) = ((1 - z^-16) / (16 (1 - z^-1)))^3 scaled by 4096, so that each
word is 4096 times the weighted density of the last 46 bits and one step of data is 0.195 mV of input. A word leaves
every 16 clock periods (16 kHz), with valid high for one period. The first three words after rst_n rises hold the
reset state of the filter and must be discarded.

## Power-up

1. Ramp vdd. The benches ramp it from 0 V in 10 us.
2. Hold rst high. The bias cell reaches 90% of its final current within 7.62 us of the ramp's start at every corner
   (limit 20 us, schematic), and the reference generator then charges its decoupling.
3. Release rst in phase 1 (clk high), at least 40 us after vdd passes 1.08 V. The benches release it a quarter
   period after a rising edge of clk. Hold the decimator's rst_n low until then as well.
4. Discard the first 32 bits and the first three words. When cold, vcm settles more slowly than vref and can still
   be a few percent low when rst is released; the 32 discarded periods cover it.

## Input range

A second-order single-bit loop overloads near the ends of its range, because the feedback levels equal the ends of
the input range. The usable DC input range, over which the model's loop stays stable and both integrators stay
inside the OTAs' swing, is given at each corner below. make range ran the transistors at 50 and 750 mV at tt and
ss_hot (the note on the input range, 2026-12-24, on the reference buffer before its mirror was enlarged, not run
since), and all four runs gave the ideal ones-density exactly.

| Corner | Usable DC input (mV) | Ones-density at 50 and 750 mV, transistors |
|---|---|---|
| tt | 15 to 785 | 0.0625 and 0.9375, exact |
| ss_cold | 15 to 785 | not run |
| ss_hot | 10 to 790 | 0.0625 and 0.9375, exact |
| ff_hot | 20 to 785 | not run |

So you can count on 20 to 785 mV at every corner. The sensor's front end should keep its output inside that span.
The plot below shows the model's ones-density error, referred to the input, against a DC input over the range at
tt and at ff_hot, the corner with the lowest peak SNDR. At tt the error falls from +0.37 mV at 15 mV to -0.56 mV at
785 mV, an offset with a small gain error, and at ff_hot it lies between +0.02 and +0.15 mV over the usable range.
Over the usable range it stays within -0.56 and +0.37 mV at both corners, under 0.07% of the 800 mV span. A
one-point calibration removes its offset together with that of the next section, and a two-point calibration its
gain error as well. The plot comes from make plots on the model parameters of the model bench runs of commit ad97199 (signoff sim, 2026-12-25).

![DC error of the model's ones-density](density_error.png)

## Performance

Every row of the specification is listed with its limit. "none" marks a figure that has no limit of its own and is
given so that you can judge the design. Every figure comes from the nominal sample, with no mismatch, except the
rows that say so.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| Ones-density, 0.5 V DC, 256 periods after 32 | 0.605 to 0.645 | 0.6250 | 0.6250 | 0.6250 | 0.6250 | extracted |
| Model's ones-density, same input, reset and periods | none | 0.6211 | 0.6211 | 0.6250 | 0.6211 | model |
| Density error, model against transistors | 0.01 | 0.0039 | 0.0039 | 0.0000 | 0.0039 | model, extracted |
| Supply power during conversion (uW) | 8 at tt | 6.73 | 5.09 | 5.93 | 10.22 | extracted |
| Peak SNDR in 1 kHz, tone near 100 Hz, -10 to -1 dBFS (dB) | 70 | 72.01 | 73.16 | 70.65 | 70.36 | model |
| Peak SNDR, stretch, tone near 100 Hz (dB) | 80, printed only | 72.01 | 73.16 | 70.65 | 70.36 | model |
| SNDR at -3 dBFS, tone near 100 Hz (dB) | none | 70.55 | 71.91 | 69.28 | 68.92 | model |
| HD2 and HD3 at the peak (dBc) | none | -89.9, -84.8 | -92.0, -82.1 | -86.6, -87.3 | -82.4, -84.4 | model |
| HD2 and HD3 at -3 dBFS (dBc) | none | -86.5, -88.9 | -89.0, -88.5 | -84.3, -88.0 | -82.3, -87.0 | model |
| Ideal loop's peak SQNR, every term off (dB) | none | 83.72 | 83.82 | 83.93 | 85.27 | model |
| OTA1 input noise from 1 Hz to 1 kHz, estimate (uV rms) | none | 61.6 | 53.4 | 74.5 | 72.9 | schematic, .noise |
| vref noise at the DAC from 1 Hz to 1 kHz, estimate (uV rms) | 30 | 21.0 | 19.1 | 26.5 | 23.5 | extracted, .noise |
| First integrator's input offset, nominal (mV) | 1 | +0.190 | +0.277 | +0.137 | -0.224 | schematic |
| Comparator threshold against vcm (mV) | none | 0.800 | 0.650 | 1.250 | 1.149 | extracted |
| vref's one-level shift at 0.05, 0.5 and 0.75 V (uV) | none | 1.9, 2.2, 2.2 | 2.2, 2.4, 2.5 | -57.9, -29.8, -11.2 | -58.1, 2.7, 3.0 | extracted |
| Worst vcm residue after a zero at 0.05 V (mV) | none | 0.097 | 0.071 | 0.235 | 0.163 | extracted |
| vcm residue at 0.5 V, worst of 12 mismatch samples (mV) | 0.2 | 0.070 | 0.118 | 0.149 | 0.144 | extracted |
| vref error, worst of 12 mismatch samples (%) | 1 | 0.42 | 0.39 | 0.42 | 0.57 | extracted |
| vcm error, worst of 12 mismatch samples (%) | 2 | 1.00 | 1.01 | 0.97 | 1.02 | extracted |
| OTA1 phase margin in its integrator (deg) | 55 | 69.7 | 73.1 | 72.4 | 66.7 | schematic |
| OTA2 phase margin in its integrator (deg) | 55 | 70.2 | 71.6 | 70.7 | 64.9 | schematic |
| OTA1 loop gain at 100 Hz (dB) | 50 | 60.5 | 63.1 | 57.5 | 56.3 | schematic |
| OTA2 loop gain at 100 Hz (dB) | 45 | 57.7 | 62.6 | 54.2 | 50.9 | schematic |
| Reference buffer phase margin (deg) | 55 | 73.6 | 77.5 | 83.2 | 68.2 | schematic |
| vcm follower phase margin (deg) | 55 | 63.1 | 65.1 | 71.4 | 64.5 | schematic |
| Bias current at 90% after a 10 us supply ramp (us) | 20 | 5.33 | 7.62 | 5.54 | 3.35 | schematic |
| Bias current settled against its working state (%) | 10 | 0.00001 | 0.00001 | 0.00003 | 0.00003 | schematic |
| Kickback on vcm, low-kickback over plain StrongArm | 0.5 | 0.257 | 0.248 | 0.229 | 0.263 | extracted |
| Comparator decision 1 mV past its threshold (ns) | 20 | 1.19 | 3.14 | 2.11 | 0.79 | extracted |

The decimator's rows have no corner, since they are RTL runs and a flow that times its own Liberty corners.

| Figure | Limit | Value | Source |
|---|---|---|---|
| Output words compared with the reference | 256 or more | 669 | RTL in Icarus |
| Words that differ from the reference | 0 | 0 | RTL in Icarus |
| Unknown output bits after reset | 0 | 0 | RTL in Icarus |
| Setup slack at the slow and fast corners (ns) | 0 or more | 3121.815, 3123.540 | routed, OpenROAD |
| Hold slack at the slow and fast corners (ns) | 0 or more | 0.366, 0.152 | routed, OpenROAD |
| Routing violations | 0 | 0 | routed, OpenROAD |

The SNDR rows rest on estimates of noise. The OTAs' noise comes from .noise, because ngspice has no periodic noise
analysis, and so does vref's noise at the DAC. The model also prints what each of its terms costs the peak SNDR.
OTA noise costs 5.6 to 8.1 dB, vref's noise 0.42 to 0.65 dB, vcm's levels and residue 0.39 to 0.63 dB, and every
other term less than 0.32 dB at every corner. The peak SNDR holds its 70 dB limit at every corner, with 0.36 dB to
spare at ff_hot. The 80 dB stretch row is printed and not met. These figures are for a tone near 100 Hz. A tone
of a few hundred hertz overloads the loop at a lower amplitude, and its peak SNDR is lower, below 70 dB at ff_hot on
the model.

![Model output spectrum at the worst corner](spectrum.png)

![SNDR against input amplitude](sndr_amplitude.png)

![Transistor run at typical](waveforms.png)

## Offset with mismatch

The first integrator's input offset is an error of the sensor's reading, since nothing is trimmed. On the nominal
sample it stays within ±0.3 mV at every corner (model bench, schematic). With the kit's mismatch, OTA1 as a follower
at 0.55 V shows an offset sigma of 2.89 mV over 12 seeds at tt, which is 0.36% of the 800 mV input range (make
offset-split of 2026-12-24, schematic). Runs with one device group's mismatch at a time split it as follows (each
sigma from 12 samples, about 21% uncertain):

| Group | Offset sigma (mV) |
|---|---|
| folding sources M13, M14 | 1.40 |
| input pair M11, M12 | 0.99 |
| nMOS mirror M19, M20 | 0.95 |
| pMOS cascodes M15, M16 | 0.10 |
| every other device | 0.02 or less |
| every device | 2.89 |

The folding sources give the largest share. A one-point calibration of the sensor removes this offset together
with the sensor's own.

## Supply current

At tt (1.2 V, 27 C), with the modulator converting 0.5 V, averaged over eight periods (make currents of 2026-12-25,
extracted). The bias cell's figure includes the three 100 nA currents that it sources to the others.

| Block | Contents | Current (uA) |
|---|---|---|
| bias | current reference with start-up and its three 100 nA outputs | 0.495 |
| clkgen | clock generator and the phase lines | 0.322 |
| dac | feedback logic and reset drivers | 0.034 |
| integrator1 | OTA1 with its switches | 2.312 |
| integrator2 | OTA2 with its switches | 0.496 |
| refcore | reference generator, comparator and SR latch, with the DAC charge from vref | 1.950 |
| total | | 5.608 |

That is 6.73 uW at 1.2 V, as in the convert bench (6.73 uW). The charge that C1 samples from vin comes from your
source and is in no row. The decimator's current is not simulated.

## Area

| Part | Area (um^2) | Basis |
|---|---|---|
| refcore, drawn (reference generator and comparator) | 49,437 | Magic layout, signoff run of signoff/refcore.toml |
| sinc3, routed (die) | 32,341 | OpenROAD flow, 777 cells, 11,888 um^2 of cell area in a 20,207 um^2 core |
| bias, clkgen, dac, integrator1, integrator2, not drawn | 8,439, an estimate | see below |
| total | about 90,200 | |

The undrawn blocks are estimated from their netlists by `make area` (doc/area_estimate.py, run on 2026-12-25). Each
is given 1.62 times the area of its capacitors and resistors plus 5 times the gate area of its transistors. The same
rule gives 49,272 um^2 for refcore against its drawn 49,437 um^2. By block the estimate is bias 958, clkgen 387, dac 19, integrator1 4,650 (OTA1 1,577 of it)
and integrator2 2,426 um^2. refcore_plain (50,075 um^2) is the kickback reference and is not part of the product.

![Drawn reference core](refcore.png)

## Decimator

The decimator is rtl/sinc3.sv, three integrators at the bit rate and three combs at the output rate in 13-bit
wrap-around arithmetic. Its bench drives it with the model's bitstream at ff_hot (a -1 dBFS tone at 93.75 Hz) and
with 1000 ones followed by 1000 zeros. Each output word is compared with a direct convolution of the bits with the
filter's 46-tap impulse response, which is computed from the transfer function and not from the integrator and comb
structure. The full-scale case reaches 4096 and 0, as it must.

The stock OpenROAD flow places and routes it on sg13g2_stdcell at 256 kHz. Each Liberty corner is then timed alone on
the routed design with the flow's parasitics and a 5% derate.

![Routed decimator](sinc3_layout.png)

## Open items

These items are open. Each is on the pending list that CI prints, with its reason and best figure.

| Item | State |
|---|---|
| Peak SNDR stretch row (80 dB) | printed and not met, 70.36 to 73.16 dB |
| OTA1 noise | 53 to 75 uV rms in band against a budget of about 16 uV, so the OTA noise costs 5.6 to 8.1 dB of the SNDR. The folding sources M13 and M14 give most of it, and their redesign waits with the offset's. |
| Offset with mismatch | 2.89 mV sigma at tt, untrimmed (see Offset with mismatch) |
| vcm residue at the low input | 0.235 mV after a zero at 50 mV at ss_hot, over its 0.2 mV target. The model shows vcm's levels and residue costing 0.63 dB at most. |
| Reference level spread | vref within 0.57% and vcm within 1.02% over 12 mismatch samples, inside the rows (1% and 2%) but over the plan's 0.3% and 0.5% |
| OTA currents | OTA1 2.33 uA and OTA2 0.50 uA at tt, over the plan's budgets of 1.6 and 0.3 uA. The power row holds. |
| Row dummies in the drawn core | The vcm follower's pMOS end dummies sit on dc2 and ga, because they cannot be cut from their rows' poly bands within the poly spacing. Each adds one 0.3 by 1 um finger of gate against the 8.4 um of M13 on ga. |
| Corner crossings | make crossings (2026-12-25) ran each block's shortest bench at six crossings of the corners' supply, temperature and passives. Every row held on the nominal run, the peak SNDR with 70.06 dB at ss_hot_high. The model bench ran 2 of its 12 mismatch samples, because the comparator's own offset with mismatch moves its threshold out of the staircase, which spans 0.5 mV below vcm to 2.5 mV above. Of the two, ss_hot_high sample 2 gave a peak SNDR of 69.61 dB with a first-integrator offset of -1.91 mV. |
| Simulation time | One convert corner's transistor run took 1,468 to 1,902 CPU s in CI on this machine against the plan's 480 s, and CI's total was 13,230 CPU s, over its 9,000 s budget on that machine (the note on CI time). |

# Comparator threshold from a staircase

The model's comparator threshold comes from one run in which x2 steps up through the threshold in 0.1 mV steps and
back down, one decision a step (gazdel/reference.py, comparator_threshold). Three things misled the first versions of
that run.

## x2 read at the clock edge

x2 and vcm were first read where clk passes 10% of the supply. The edge kicks x2 through the input pair by about 50 uV
before clk reaches that level, so every offset read about 0.05 mV high. At
tt the threshold came out at 0.85 mV against 0.79 mV once the input is read 5 ns before the edge. The kickback bench's
bisection, which takes x2 from its source level and vcm 20 ns before the edge, gave 0.73 mV. The staircase puts the
threshold after a 0 between 0.69 and 0.79 mV, which holds that figure.

## Latch flips without step control

A first staircase drove the comparator from the clock generator's clkcmp at the modulator's period, at the
configuration's reltol of 1e-4 and without breakpoints. At tt its latch, holding a 0 with x2 1.5 mV below vcm, turned
to a 1 within one 0.6 ns step, 6 ns before clkcmp fell, with no edge on any of its inputs. It did so in every period
from the third on. With the clock generator's edge breakpoints (gazdel/clocking.py) the same run held every decision.

## Long steps at the modulator's period

With two inverters as the clock driver and a maximum step of a quarter period, the staircase at the modulator's period
gave decisions that went back and forth above the threshold (a 0 at +1.32 mV after a 1 at +1.25 mV). With a 10 ns
maximum step the same staircase gave one clean change each way, 0.05 mV from the result at the 0.5 us period.

## What the run does now

The staircase runs at a 0.5 us period with a 20 ns maximum step (125 ns until 2026-12-25, when it stopped on a time
step too small at ss_cold under sub-microvolt changes of the deck, as the note on dummy ties and the operating point
records) and reads x2 and vcm 5 ns before each edge. It reads q and qb twice in each evaluation and fails when they
disagree, when they hold no logic level, or when either half of the staircase changes its decision more than once.
The runs above were made on 2026-12-24 on refcore extracted with merged fingers (build/merged/refcore.spice of commit
be8e946), nominal sample.

## A fixed window and a stop at ss_hot

The staircase spanned x2 from 549.5 to 552.5 mV, fixed. In make crossings of 2026-12-25 the model bench ran two
mismatch samples at each of six crossings, and 11 of the 12 stopped with "the rising staircase does not go from 0 to 1
in one change", because vcm and the comparator's offset move by millivolts with mismatch (in tt_cold sample 1 the
lowest step lay 1.29 mV above that sample's vcm). After the reference buffer's mirror was enlarged (the note on the
reference buffer's flicker noise), the nominal run at ss_hot stopped on a time step too small at 20.5 us with the Sparse solver,
and with KLU it ran through but every decision was a zero: vcm lay at 551.41 mV, so the top step was 1.09 mV above it,
under the threshold of 1.25 mV.

The steps now ride on vcm's own level, taken through a 10 us RC filter, from 0.5 mV below it to 2.5 mV above, so that
vcm's own offset no longer moves the threshold out of the window, and the run takes KLU. On the nominal sample the
threshold came out at 0.800, 0.650, 1.250 and 1.149 mV at tt, ss_cold, ss_hot and ff_hot, against 0.782, 0.644, none
and 1.059 mV with the fixed window (runs of comparator_threshold on the extracted core of the enlarged mirror,
2026-12-25). The comparator's own offset with mismatch can still move the threshold out of the window; the pending
row crossings_note keeps that until make crossings runs again.

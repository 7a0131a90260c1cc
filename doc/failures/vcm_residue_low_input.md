# vcm residue at the low end of the input range

At ss_hot with vin = 0.05 V, vcm ends phase 1 0.28 mV above its value at the end of the following phase 2 in the
periods where a one follows a zero. This is over the 0.2 mV within which vcm must settle after either bit. The design
review (Review of the drawn core, R6) found 0.29 mV in one mismatch sample. It also noted that C1 then kicks only
0.018 pC into vcm in phase 1, so the residue could not be C1's kick.

## Cause

The residue is not a kick into vcm. In the phase 2 of a one at vin = 0.05 V, C1 draws C1 (0.8 V - vin) = 0.26 pC
from vref, the largest draw anywhere in the input range. vref's dip reaches the rhigh divider, and the filtered tap
(tapf) carries enough of it to the vcm follower's input to move vcm. In that phase 2, tapf falls 255 uV and vcm falls
274 uV with it. Both then recover together with a time constant of about 2.5 periods (10 us), which is set by the
divider and the tap filter and not by the follower. The architecture expects vcm never to carry vref's recovery because the tap is filtered
and buffered. The filter is too fast for a draw this large.

The residue of a period is sorted by the bit of the phase 2 before it, so the dip of the period's own phase 2 lands in
the figure after a zero. At ss_hot and 0.05 V the residue after a zero is 283 uV in the period whose own bit is a one,
and -36 to +5 uV in the other periods, where vcm is recovering from the last one. The mean over loop periods 4 to 13
is +25 uV.

## Runs

The runs used scratch copies of both integrators, in which each load on vcm and vref has its own port. In each case
one group of loads was moved to an ideal bench source held at the corner's vcm (550.98 mV) or vref (800.74 mV), and
everything else stayed as in the moves deck of gazdel/reference.py. That deck is refcore under both integrators'
switched load, clocked by the clock generator and the DAC logic and driven by the ideal bits of 0.05 V from reset
(01100000000010). The runs were made at ss_hot on the nominal sample, with 14 loop periods at reltol 1e-3 and the
clock generator's edge breakpoints. refcore was the extracted netlist with merged fingers (build/merged/refcore.spice
of commit be8e946). They were run on 2026-12-24 and took 58 to 63 CPU s each. The comparator case held refcore's clock
low, so the comparator never decided.

| Loads moved to a bench source | Residue in period 12, one after a zero (uV) | Mean after a zero (uV) | Mean after a one (uV) | tapf in period 12's phase 2 (uV) |
|---|---|---|---|---|
| none | +283.3 | +25.0 | -35.8 | -255.3 |
| C1's DAC switch to vref | +34.7 | +10.9 | +2.4 | -12.5 |
| C4's switches to vref | +281.0 | +37.0 | -22.9 | -253.3 |
| C1's phase-1 top-plate switch and the wells on vcm | +272.4 | +14.0 | -42.4 | -255.3 |
| the phase-1 switch of the top plate that C3 and C4 share | +269.4 | +11.2 | -49.0 | -255.3 |
| C3's phase-2 bottom-plate switch | +285.4 | +26.5 | -34.4 | -255.4 |
| OTA1's input gate | +283.9 | +25.5 | -35.1 | -255.2 |
| OTA2's input gate | +283.8 | +25.4 | -35.3 | -255.3 |
| comparator, never clocked | +283.3 | +25.0 | -35.8 | -255.3 |
| every load on vcm above, and the comparator | +261.6 | +2.7 | -52.5 | -255.5 |

The means count loop periods 4 to 13, as gazdel/reference.py does, and the base case gives the same +25.0 uV as the
moves run through signoff at ss_hot. The same run at the configuration's reltol of 1e-4 moved every residue by at
most 1.2 uV.

C1's draw on vref makes 249 of the 283 uV. The phase-1 top-plate switches of C1 and of C3 and C4 add 11 to 14 uV each
to the mean after a zero. They push C1 (vin - 0) and C4/2 x 0.8 V into vcm after a zero and draw C3 (vcm - x1), about
+18, +18 and -16 fC at this input. The OTAs' input gates, C3's bottom-plate switch and the comparator each move the
figures by less than 2 uV.

## Fix

The evidence points to taking the divider off the switched vref node. The divider can hang from a pass device of its
own (a copy of the vref pass device, driven by the same amplifier and carrying no switched load), so that the DAC's
draw never reaches tapf. A slower tap filter would only shrink the dip in proportion to its time constant and stretch
the recovery over more periods. The circuit was not changed. The model carries the residue after each bit as measured
at 0.05, 0.5 and 0.75 V at every corner.

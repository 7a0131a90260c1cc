# Merged fingers and the plain comparator's threshold

To cut the convert bench's time, make builds a netlist of each drawn core in which the parallel fingers of a device
are one instance with their summed width, their finger count as ng, and their areas and perimeters summed
(gazdel/fingers.py; never m=, which would give every copy one mismatch draw at a single finger's sigma). refcore goes
from 135 MOS instances to 47, refcore_plain from 136 to 48. At tt the operating points of both cores are the same in
both netlists, and convert's ones-density and power did not move (0.625 and 6.074 uW), while its CPU time fell from
1178.5 to 765.4 s (the note on CI time).

The kickback bench at tt did move (signoff sim of the kickback bench at tt on each netlist, 2026-12-24, outside CI): the plain comparator's threshold went from 0.678 to 0.092 mV and the low-kickback
one's from 0.678 to 0.727 mV; the kickback ratio went from 0.239 to 0.257 (limit 0.5) and the low-kickback decision
from 1.190 to 1.186 ns. The model's threshold staircase (the same day, outside CI) gave 0.794 mV for the low-kickback comparator on both netlists,
and 0.479 against -0.109 mV for the plain one.

Cause, from small decks of four 0.5u/0.5u nMOS fingers against one ng=4 instance of the same total width and
diffusion (tt, operating point and .ac at 1 MHz, 2026-12-24, outside CI): the DC current of ng=4 equals the four
fingers', while one ng=1 instance of 2u is 8% off, so ng is needed; but the kit's PSP model gives the ng=4 instance
about 30% less gate-drain overlap capacitance (0.67 against 0.97 fF). The plain StrongARM's threshold rests on the
balance of such capacitances during its regeneration, so it moves by half a millivolt; the low-kickback comparator's,
set by its preamplifier, does not.

Fix, or reason for none: the merged netlist stays, because every row that it serves holds with margin on both netlists
and it is what lets CI fit its CPU budget. The kickback ratio differs by 0.02 between the two, against a limit of 0.5.
The plain comparator is the bench's reference, not part of the modulator. Which of the two overlap figures is the closer
to silicon was not checked; where a figure depends on a comparator's threshold to a fraction of a millivolt, both
netlists should be run (the unmerged one is build/extracted).

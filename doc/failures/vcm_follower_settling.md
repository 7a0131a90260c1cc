# vcm follower too slow for the phase-1 kick

In phase 1 the top plate of C1 pushes C1 (vin - previous DAC level) through vcm, +0.175 pC after a 0 and -0.105 pC after a 1 at vin = 0.5 V, about +10 and -6 mV on the 18 pF of decoupling. vcm must be back within 0.2 mV of its phase-2 value by the end of phase 1. The first follower left 1.9 to 3.1 mV at ss_hot. Its output pair idled at 25 to 67 nA, which gave a crossover of 149 kHz at ss_hot, and its sink gate was biased through 10 MOhm with C6 coupling ga onto it. That network puts a pole-zero pair near 45 kHz, deep inside the loop's band, so about a tenth of each kick settles with a time constant of a few microseconds (0.5 mV at tt).

The tries below were run on scratch copies, outside the repository, of the refgen bench as it was then (bench pulse sources for the phases and DAC lines, vcm read at the end of each phase 1 and at the end of the next phase 2) and of the refgen_loop bench. Residues are nominal unless samples are given. The follower current is the tail plus the output pair at the tt operating point.

| Try | Change to the follower | Follower current at tt (nA) | Lowest vcm loop margin (deg) | Worst residue at ss_hot (mV) | Result |
|---|---|---|---|---|---|
| first circuit | tail 3u/2u, M13 1u/1u, M14 0.3u/2u, C6 0.22 pF | 466 | 60.6 (ff_hot) | 3.10 | missed |
| 1 | output pair three times wider, C6 1.9 pF | 535 | 45.4 (ss_cold) | 0.57 | missed the margin |
| 2 | as 1 with a 6u tail | 1224 | 55.1 (tt) | 0.17 | met, with no margin left and 0.76 uA more; not taken |
| 3 | tail of four 1u fingers, M14 0.9u, C6 cut to 24 fF | 563 | 57.3 (ss_cold) | 1.11 | missed |
| 4 | one-finger diode on ga, sink of two fingers on ib, tail of three, C6 and the resistors removed | 593 | 67.6 (tt) | 0.21 (seed 1 of 12) | missed |
| 5 | as 4 with a tail of four and a sink of three fingers | 829 | 63.1 (tt) | 0.15 (12 samples) | met, taken |

Try 1 failed because C6, in series with the end capacitance of the bias resistors, is about 35 fF of the 50 fF on ga, so more output current moved the crossover onto the ga pole. In try 3 the small C6 no longer lifts the sink gate, and after a 0 the charge left through about 140 nA.

The follower now has a diode-loaded first stage. A one-finger pMOS diode (M15) on ga next to a 14-finger mirror, with a 15-finger diode on dc2, sets the first-stage gain near 12 from a ratio of like devices and puts the ga pole near 2 MHz. The output pair makes up the gain: the sink is three fingers of the ib diode on ib itself (380 nA at tt), and M13 runs at the finger current of M11, so ga rests at dc2 and adds no offset. Without C6 there is no pole-zero pair, and the crossover spreads only from 595 kHz (ss_hot) to 968 kHz (tt).

In the refgen bench clocked by the clock generator (`signoff sim signoff/gazdel.toml refgen --corner C --samples 12`), the worst residue comes from periods whose own phase 2 feeds back a 1: 0.13 to 0.18 mV at ss_hot and 0.11 to 0.15 mV at ff_hot. Periods that feed back a 0 show 0.08 mV or less at every corner, which bounds the follower's own settling. Part of the difference is vref's recovery from the DAC charge, which reaches tapf through the tap filter and which vcm follows. In a scratch copy of that bench at ss_hot with nominal models, doubling C5 lowered those periods from 0.10 to 0.13 mV to 0.07 to 0.09 mV.

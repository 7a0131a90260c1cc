# Dummy ties and the first-integrator run's operating point

The gates of the row dummies at the ends of the reference buffer's and the vcm follower's input pairs sat on the
tails (tailr, tailc). They were tied to the ground rail in the drawn core, and the reference generator's schematic
took them as M16 and M17 (drain and source on the tail, gate on vss) so that LVS still matched. DRC and LVS passed.
At ss_hot, signoff sim of the refgen and model benches on 2026-12-24 gave the same vcm residue as before the ties
(worst of 12 samples at 0.5 V 0.1974 against 0.197 mV; worst after a zero at 0.05 V on the nominal sample 0.2833
against 0.283 mV), so the tails' load does not set the residue.

make crossings on that tree then stopped the model bench at ss_cold_bcs: its first-integrator run, which starts from
an operating point, found vcm at 0.411 V on the reference generator that loads ib3. The same deck at ss_cold gave
0.266 V. In both cases ngspice's gmin and source stepping failed and its transient operating point ended with the
divider tap at 0.42 V and the filtered tap at 0.27 V, far from settled, where the netlist without the two dummies
converged by gmin stepping to 0.551 V. Any two more devices in the schematic did the same (the dummies with every
terminal on the tail failed too), and nodesets on ten of the generator's nodes did not help. The CI's model bench at
ss_cold would have stopped.

Fix: the ties are undone, so the drawn core and the schematic are as before and the bench converges at every corner.
The dummies stay on the tails, dc2 and ga, on the pending list. A start that does not rest on Newton's convergence
(a supply ramp long enough for the divider's filter, or a robust initial state) is needed before any device is added
to the reference generator.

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

## Second attempt: a transient operating point

On 2026-12-24 the ties were put back in a working tree (the cell and layout changes as above) and the
first-integrator run was given `optran 1 1 1 100n 1m 0`, which keeps ngspice's Newton, gmin and source stepping
and, only where all three fail, runs a 1 ms pseudo-transient from zero instead of the default 10 us. Run by hand at
ss_cold, the default iteration and both steppings failed as before, and the 1 ms pseudo-transient ended with the
loaded generator's vcm at 0.5507 V (0.5507 V also with a pure 1 ms pseudo-transient, `optran 0 0 0 100n 1m 0`;
0.5507 V after 200 us; a 1 us step failed on a time step too small). In `signoff sim` of the model bench at ss_cold
the run then passed (offset +0.4098 mV, each bit pair within 0.2 uV) but took 59.3 CPU s, and the next run, the
comparator's threshold with the reference core in the loop, stopped on a time step too small at 24.5 us with
trouble at vrefin, although its operating point had converged by gmin stepping. The reference generator's
solution at ss_cold is fragile with the two extra devices in more than its start, so the ties stay undone and
the row reference_dummies stays pending. What is left to try: find why the generator's matrix is so sensitive at
ss_cold (a node with no DC path other than a gate, or a near-singular loop at the cold slow corner), then tie the
dummies again.

## Third attempt: the solver and the threshold run's step

On 2026-12-25 the ties were put back once more, and the two stops were traced to ngspice's numerics rather than to
the dummies. The reference generator has one DC state. Started from vcm at 0.27 V, a DC run converged to 0.5507 V,
and a transient from that state settled within 300 us, so the 0.27 V was the short pseudo-transient's unsettled
point. The deck without the dummies failed as well, in 7 of 9 runs with vrefin moved in 0.5 uV steps, while at tt
or at 27 C none failed. With ngspice's KLU solver all 18 runs converged. The comparator's threshold run also
stopped at random clock edges without the dummies, in 2 of 9 runs with the bandgap tap moved in 0.5 uV steps, and
writing 0.8 as 0.8000000 in the deck was enough to flip a run. With a 20 ns maximum step in place of 125 ns, none
of 18 such runs stopped at ss_cold and none of 9 at tt, at about a tenth more CPU time.

Fix: the first-integrator run uses `.option klu`, the threshold run steps at most 20 ns, and the input pairs' end
dummies have their gates on the ground rail again (M16 and M17 in the reference generator's schematic). The drawn
core passed its own signoff run (DRC, LVS, its rows and its planted fault). With `signoff sim` of the model bench,
one corner a run, the figures at tt and ss_cold stayed within their noise:

| Corner | Build | Offset (mV) | Threshold (mV) | vcm residue at 0.05 V (mV) | Peak SNDR (dB) | CPU s |
|---|---|---|---|---|---|---|
| tt | as before | +0.1882 | 0.7944 | 0.08288 | 72.12 | 154.1 |
| tt | ties and both options | +0.1891 | 0.8444 | 0.08287 | 72.18 | 155.8 |
| ss_cold | as before | +0.2766 | 0.6388 | 0.06391 | 72.93 | 161.3 |
| ss_cold | ties and both options | +0.2770 | 0.6384 | 0.0639 | 72.91 | 162.1 |

The threshold figure moves in steps of 0.05 mV between runs that differ by sub-microvolt changes of the deck
(0.589, 0.639 and 0.689 mV at ss_cold), so the move at tt is within its resolution. The same bench with the ties
passed at ss_hot, ff_hot and ss_cold_bcs, and startup, refgen_loop and ota_loop met every row at those corners and
at tt and ss_cold. The pMOS end dummies of the follower's mirror and output rows stay on dc2 and ga.


# refgen runs stalled at clkcmp edges

The refgen bench with 12 mismatch samples at each corner stopped with "timestep too small" in 5 of 48 runs (two at ss_cold, two at tt, one at ff_hot), each within 2 ns of a clkcmp edge.
The same runs went through with the comparator's clock held low, or with a 5 ns step limit, which costs about twice the CPU time.
A 1 TOhm shunt on every node (rshunt) cleared those five, but three other samples then stalled in the same way.
The deck now sets rshunt=1e12 and trtol=1, which shrinks the steps into each comparator decision, and all 48 runs complete at the 20 ns step limit for about 30 s of CPU each.
The bench clocked by the clock generator later dropped trtol=1 for step breakpoints at the clock generator's edges, as the note on the refgen bench stalling once clocked by the clock generator describes.

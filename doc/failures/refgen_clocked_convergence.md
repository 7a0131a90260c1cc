# refgen bench stalling once clocked by the clock generator

Once the refgen bench took its phases from the clock generator and its DAC lines from the DAC logic, two kinds of run failed.

The first version ran 18 periods with trtol=1 and no step breakpoints. In `signoff sim signoff/gazdel.toml refgen --corner tt`, sample 3 of 12 stopped with "timestep too small" at 68.93 us (trouble with node vrefin), 73 ns after a falling clock edge, while the non-overlap chain ahead of p2 was switching. This is the stall described in the note on the whole-modulator run stalling at internal clock edges. The bench now places a step breakpoint every 4 ns for 208 ns after each clock edge, from two repeating PWL sources, which covers the slow chain at every corner. On a scratch copy of that sample at tt (first follower, 18 periods), the run with these breakpoints went through in 123 s of analysis with trtol=1 and in 94 s with the default trtol, against 107 s up to the stall without them, and the two agreed on the vcm residue within 0.3 uV. The bench now keeps the default trtol and runs 14 periods, for 66 to 92 s of transient analysis a sample over the four corners.

With the breakpoints in place, `signoff sim signoff/gazdel.toml refgen --corner ss_cold` failed in 4 of 12 samples (2, 8, 10 and 12) at the operating point: dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed. The clock generator alone, at ss_cold with sample 2, also failed gmin and source stepping. In its clock-low state several series nodes of its NOR gates sit between two pMOS devices that are both off. A .nodeset of the phase lines and clkcmp in their clock-low state lets gmin stepping complete in that sample, and the bench now carries it.

The bench later gave up the uniform 4 ns grid for breakpoints at the clock generator's own edges, run at reltol 1e-3, as the note on the refgen bench's step control describes.

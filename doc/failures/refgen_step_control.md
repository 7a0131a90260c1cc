# refgen bench's step control costing half of CI

In the `.ci/run` of commit 3302086 (2026-12-23) the refgen bench took 149 to 178 s of analysis a mismatch sample at
tt and 9141 CPU s over its 48 samples, about half the CPU time of the whole run, which ran over its 30 minutes. The
bench then placed a step breakpoint every 4 ns for 208 ns after each clock edge, at the configuration's reltol of
1e-4. A sample at tt took 18,109 time points, nearly all of them in the first 250 ns after each edge. ngspice cuts
the step to a tenth of the gap after each breakpoint, so a dense grid adds points of its own.

Tries on scratch copies of one sample's deck (`signoff sim signoff/gazdel.toml refgen --corner tt --samples 2`,
sample 1, and at ss_cold samples 3, 6 and 7), 2026-12-24:

| Try | Breakpoints | reltol | Points at tt | Result |
|---|---|---|---|---|
| base | 4 ns grid | 1e-4 | 18,109 | ran |
| 1 | 4 ns grid | 1e-3 | 12,799 | ran at tt, residues within 1.2 uV of the base; stalled at ss_cold sample 6 at 55.2 us |
| 2 | 8 ns grid | 1e-4 | 15,368 | ran at tt and at ss_cold samples 3 and 6 |
| 3 | 8 ns grid | 1e-3 | 9,719 | ran at tt; stalled in 4 of 12 samples at ss_cold |
| 4 | none | 1e-3 | | stalled at 22.0 us |
| 5 | none, chgtol=1e-16 | 1e-3 | | stalled at 41.6 us |
| 6 | none, chgtol=1e-17 | 1e-3 | 18,501 | ran |
| 7 | the convert bench's edge breakpoints | 1e-3 | 10,574 (mean of 12) | stalled in 1 of 12 samples at ss_cold (sample 7, 43.5 us); that sample ran at 1e-4 |

The bench is now a command, benches/refgen.py, around the same deck. Like the convert bench, it first runs the clock
generator alone for three periods at the corner and sample, and places breakpoints at and 2 ns either side of each of
its edges and on an 8 ns grid wherever one of its nets moves faster than 10 mV/ns (gazdel/clocking.py, shared with
convert). It runs the deck at reltol 1e-3 and, where a sample still stalls, runs it once more at the
configuration's 1e-4 with the same breakpoints and says so in its log.

`signoff sim signoff/gazdel.toml refgen --corner C -j 7`, one corner at a time, 2026-12-24:

| Corner | CPU s a sample | Ran again at 1e-4 | vref error, worst | vcm error, worst | vcm residue, worst |
|---|---|---|---|---|---|
| tt | 91 to 112 | none | 0.793% | 0.791% | 0.0683 mV |
| ss_cold | 98 to 118, and 227 for sample 7 | sample 7 | 0.829% | 0.771% | 0.0903 mV |
| ss_hot | 92 to 114 | none | 0.821% | 0.905% | 0.1864 mV |
| ff_hot | 75 to 99 | none | 0.637% | 0.752% | 0.1506 mV |

The same figures in the CI run of 3302086 were 0.79, 0.83, 0.82 and 0.64% for vref, 0.79, 0.77, 0.91 and 0.75% for
vcm, and 0.067, 0.087, 0.188 and 0.154 mV for the vcm residue, in the same order. The 48 samples took 4816 CPU s,
against 9141 s in that CI run. The two are not measured alike: these runs had seven samples beside each other, where
CI runs eight jobs of every bench.

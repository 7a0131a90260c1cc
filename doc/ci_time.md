# CI time on two cores

CI may run on a machine with two cores and a 120-minute limit. `.ci/run` prints its total CPU time (user and system
of itself and every process it waited for) beside its wall time, and the budget is 9,000 CPU seconds, about 75
minutes on two cores. The `.ci/run` of commit 97450c1 used 11,600 CPU seconds on eight cores, and the same tree pinned
to two cores took 5314 s (the design review, R8), before the model added its runs. Each lever below was measured at
one corner before and after, with `signoff sim signoff/gazdel.toml BENCH --corner tt` in its own run folder on
2026-12-24, outside CI.

## Merged fingers in the extracted cores

The extracted reference core listed every finger as its own device: 135 MOS instances in refcore against 41 in its
schematic. make now builds build/merged/refcore.spice and build/merged/refcore_plain.spice from signoff's
extraction with gazdel/fingers.py, which merges the parallel fingers of each device into one instance with the summed
width, the finger count as ng, and areas and perimeters summed (never m=, whose copies share one mismatch draw at a
single finger's sigma). They are the cells' extracted netlists in signoff/gazdel.toml, 47 and 48 instances.

| Bench at tt | Before (every finger) | After (merged) |
|---|---|---|
| convert, CPU s | 1178.5 | 765.4 |
| convert, ones-density and power | 0.625, 6.0741 uW | 0.625, 6.0740 uW |
| refgen, 12 samples, CPU s | 957 | 835 |
| refgen, worst vref error, vcm error, vcm residue | 0.793%, 0.791%, 0.0683 mV | 0.370%, 1.033%, 0.0651 mV |
| kickback ratio, threshold of the plain and low-kickback comparators | 0.239, 0.678 and 0.678 mV | 0.257, 0.092 and 0.727 mV |

The two convert runs ran side by side. The refgen samples differ by their mismatch draws, since a merged device draws
once for its whole area where each finger drew for its own, with the same sigma for the device; the worst figures
stay inside their rows (1% and 2%). The plain comparator's threshold moved because the kit's PSP model gives an ng=4
device about 30% less gate-drain overlap capacitance than four single fingers (the note on merged fingers in
doc/failures).

## The first integrator's offset inside the model bench

The integrator1 bench ran 32 periods for one figure, 309 CPU s at tt. The model bench now measures the offset with
the same definition over four periods after one settling period, from an operating point (gazdel/blocks.py,
integrator1_offset), and the integrator1 bench is gone; its row integrator1_offset takes the model bench's figure.

| Corner | integrator1 bench, 32 periods (mV) | model bench, 4 periods (mV) |
|---|---|---|
| tt | +0.185 | +0.188 |
| ss_cold | +0.2764 | +0.2766 |
| ss_hot | +0.141 | +0.136 |
| ff_hot | -0.228 | -0.2256 |

The short run took 36 to 41 CPU s a corner.

## The refgen bench's length

The refgen bench ran 14 periods in each of its 12 samples; it now runs 11, keeping its eight-period mean window
after three periods of settling. At tt, with merged fingers, 12 samples took 533.7 CPU s against 834.5; the worst
vref error was 0.3708% against 0.3700%, the worst vcm error 1.014% against 1.033%, the worst vcm residue 0.0651 mV in
both, and no sample's vcm error moved by more than 0.02 percentage points.

## The model's and convert's parameter runs

The model bench and convert's model run their blocks as DC sweeps, .noise runs and short transients, never a second
long run: at tt the model bench took 291 CPU s (the reference core's runs at three inputs 185 s of it, the
comparator's staircase 24 s, the first integrator's offset 35 s, the Python loop 19 s) and convert's parameter runs
and model took 131 CPU s beside its 1049 s transistor run, in runs with five others beside them.

## Parallel runs

The same convert deck at tt took 765.4 CPU s with one other run beside it and 1048.6 s with five others (166,669
time points in both), and 941.5 s in a whole `make test` run of 2026-12-24 at eight parallel jobs, which used 8,590
CPU s in 1526 s with convert stalled at ff_hot (the note on the convert time step) and the fault's model runs cut short
by two errors. A `.ci/run` of commit 2a42856 with the modulator's configuration held to two runs at a time
(`signoff run -j 2`), stopped by hand after 45 minutes, gave convert 1035.6, 1111.0 and 998.8 CPU s at tt, ss_cold and
ss_hot, with two to three other runs on the machine beside it: no less than at eight jobs. Holding the runs to two at a
time did not lower their CPU time here and doubled the wall time, so the Makefile runs signoff with its own default
again. The CPU time of one run varies by about a tenth between such runs.

## A longer maximum step in the reference core's runs (tried, not taken)

The refgen bench, the model's reference-core runs and its first-integrator offset run all step at most 20 ns. With
200 ns, as convert uses, 12 refgen samples at tt (signoff sim on 2026-12-24, beside one other run) took 42.5 to 51.6
CPU s a sample, about a tenth less, but the worst vcm residue came out at 0.217 mV against 0.065 mV and the worst vref
move per pC at 0.68 against 0.035 mV/pC, while the level errors stayed within 0.005 percentage points. The model bench
at tt gave a peak SNDR of 71.80 against 72.10 dB. The residues need the short step, so it stays at 20 ns.

## Two cores

The `.ci/run` of commit a2826cc on 2026-12-25 ran from a fresh clone with an empty HOME, pinned to two cores
(`taskset -c 0,1`), with nothing else on those cores. It printed 7,988 CPU s and 4,489 s of wall time (75 minutes)
and exited with status 0, within the budget of 9,000 CPU s and the 120-minute limit. The split, from each bench's
printed CPU time:

| Part | CPU s |
|---|---|
| convert, transistor runs at tt, ss_cold, ss_hot and ff_hot | 659, 733, 834 and 1026 (3,252) |
| convert, parameter runs and model | 105, 102, 105 and 101 (413) |
| refgen, 12 samples a corner | 543, 545, 560 and 486 (2,134) |
| model bench | 178, 196, 202 and 189 (764) |
| the cascode-bias fault's four model-bench runs | 808 |
| the rest (kickback, the short benches, the drawn core's checks, the decimator's flow, make and the unit tests) | about 617 |

The same benches took about a third more CPU time in the eight-core run of commit 091600e (convert 935 s at tt),
where eight runs shared the machine. At ff_hot convert stopped once on a time step too small and ran again with
denser breakpoints, so its figure holds two runs. A two-core run of commit 16f1055 on the same day, stopped during
its model bench when the dummy ties were ready, gave convert 580, 606, 657 and 779 CPU s,
so one run's CPU time varies by a tenth or more between such runs.


The `.ci/run` of commit ad97199 on 2026-12-25 ran the same way on a slower machine. It printed 13,230 CPU s and
7,286 s of wall time, over the budget of 9,000 CPU s and the 120-minute limit, and exited with status 0 (pending
row ci_cpu). convert's transistor run took 1468, 1530, 1556 and 1902 CPU s at tt, ss_cold, ss_hot and
ff_hot, the refgen bench 787, 762, 716 and 744 s, and the model bench 257, 254, 221 and 232 s. The enlarged reference
buffer of that commit is not the cause. On the same machine, 250 us of the tt convert deck with the reference core
before and after the change took 34,369 and 34,325 time points and 282 and 307 CPU s, each run alone on a core while
the CI run held two others. convert at tt spent 8.8 ms of CPU time a time point here (1468 s over 166,665 points).
If the run of commit a2826cc had as many points, as the 250 us comparison suggests, its 659 s make about 4 ms a point.

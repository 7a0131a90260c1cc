# Whole-modulator run stalling at internal clock edges

The first convert runs at tt stopped with "timestep too small" between 12 and 530 us, at a different time for each
choice of tolerance, step limit and integration method. Each stall fell within a few tens of nanoseconds of an edge
that the clock generator makes itself (p2d falling with the comparator clock rising, the slow non-overlap chain before
p1 and p2 rise), never at the clock input's own edges. The clock generator alone stalled the same way at ss_cold, and
with the comparator it did so at tt. In scratch copies, the runs went through when the comparator's clocked switches
used a built-in BSIM4 model, or when the kit's PSP models had gate tunnelling switched off. The charges on these small
nodes lie below ngspice's charge tolerance, so the step is not cut ahead of such an edge, and the kit's OSDI
transistors, which limit no Newton step, can then diverge.
The convert bench now runs the clock generator alone for three periods at the run's corner, placed step breakpoints
at every net crossing and 1 and 2 ns either side of it, and on a 4 ns grid wherever one of its nets moves faster than 10 mV/ns, and
runs the modulator with them. All four corners then ran through, at 14 to 17 CPU minutes a corner and about 4 Newton
iterations a point, against 10 before. A breakpoint set around the output edges alone got tt and ff_hot through but
stalled at ss_cold and ss_hot, where the slow chain ahead of p1 and p2 switches tens of nanoseconds before them.

## CPU time of the convert bench

The plan's target is 8 CPU minutes (480 s) a corner. Runs of `signoff sim signoff/gazdel.toml convert --corner C`
on 2026-12-23, each one corner in its own run folder, with ngspice's `rusage all` in the log:

| Try | Breakpoint offsets, grid | trtol | Corner: CPU s | Result |
|---|---|---|---|---|
| 0 (before) | -2, -1, 0, 1, 2 ns; 4 ns | 7 | tt 797 (212k points), ss_cold 911, ss_hot 1024, ff_hot 867 | all four corners ran |
| A | -2, -1, 0, 1, 2 ns; 4 ns | 20 | ss_cold 796 | ran |
| B | -2, 0, 2 ns; 8 ns | 7 | tt 680, ss_cold 670, ss_hot 765, ff_hot 677 | all four corners ran |
| C | -2, 0, 2 ns; 8 ns | 20 | tt 560, ss_cold 578 (140k points), ss_hot 639 | stalled at ff_hot at 43.2 us |
| D | 0 ns only; 8 ns | 20 | none | stalled at ss_cold and ss_hot at 138.8 us |

The ones-density was the same in every run that finished (0.625 at tt and ss_cold, 0.6211 at ss_hot, 0.6172 at
ff_hot). Nearly all points lie within 130 ns after each clock edge, where p1 or p2 switches the integrators' capacitors
and the steps fall to about 0.1 ns; a period holds about 480 to 720 points, at about 3 Newton iterations a point and
1.1 ms of device evaluation an iteration. Try D shows that the points on either side of each edge are needed, and try C
that a looser truncation error lets a step cross a decision that the breakpoints do not mark. The bench now runs try B,
a quarter below try 0. The target is still missed by 40 to 60% and stays on the pending list as convert_cpu.

## Later tries with the extracted core

With the extracted reference core, try B took 1317 CPU s at ss_cold (173,437 points, 553,074 Newton iterations;
`signoff sim signoff/gazdel.toml convert --corner ss_cold` on 2026-12-24, beside three other runs). About 430 of the
533 points a period lie in five clusters of breakpoints a few tens of nanoseconds long, where the edges of the
generator's nets fall within a nanosecond of each other and ngspice cuts the step to a tenth of each gap. Tries on
copies of the project, each changing only the breakpoints, 2026-12-24:

| Try | Breakpoint offsets, grid | Corner: CPU s | Result |
|---|---|---|---|
| E | 0 ns only; 8 ns | | stalled at ss_cold at 18.8 us |
| F | -2, 0 ns; 8 ns | | stalled at ss_cold at 546 us |
| G | -2, 0, 2 ns; 16 ns | | stalled at ss_cold at 11.1 us |
| H | -2, 0, 2 ns; 8 ns, with breakpoints closer than 1 ns to the one before dropped | ff_hot 1167 (136,953 points, 538,277 iterations) | stalled at ss_cold at 913 us and at ss_hot at 863 us |

Try H took 136,953 points at ff_hot, a fifth fewer than try B at ss_cold, but 538,277 Newton iterations, against
542,088 at tt and 553,074 at ss_cold with try B (ff_hot with try B was not rerun), since each longer step needs more of
them; and it stalled at two corners. The bench keeps try B.

## A stall at ff_hot with merged fingers

With the extracted cores' fingers merged (the note on CI time), a whole `make test` run of 2026-12-24 passed convert
at tt, ss_cold and ss_hot but stopped at ff_hot at 233.67 us with "timestep too small", 14 ns after a clock edge:
the node voltages saved up to the stall show the clock generator's lag2 falling and p2dn rising at the start of p2d's
fall, which the last step took in 0.8 ns, a few tenths of a nanosecond ahead of where the generator alone puts that edge. Four more
runs of ff_hot on copies of the project, each changing one setting (2026-12-24, outside CI):

| Try | Setting | Result |
|---|---|---|
| I | maximum step 190 ns in place of 200 ns | stalled at 327.42 us, 14 ns after a clock edge |
| J | itl4=100 | stalled at 233.67 us |
| K | chgtol=1e-16 | ran through: ones-density 0.625, power 9.52 uW, 289,239 points, 1522 CPU s |
| L | breakpoints at -2, -1, 0, 1 and 2 ns of each edge (8 ns grid kept), after the stall of the first run | ran through: ones-density 0.625, power 9.52 uW, 210,032 points; the stalled run and the rerun together 1235 CPU s |

Try K would cost about half again at every corner. The bench now keeps try B's breakpoints and, only where a run
stalls, runs once more with try L's, which keeps the truncation tolerances as they were and adds steps of at most
1 ns around each edge. Only ff_hot has stalled with merged fingers so far.

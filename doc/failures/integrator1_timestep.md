# Offset bench stalling at clock generator edges

The first version of the integrator1 bench ran from an operating point with a steady supply, under the configuration's
method=gear and reltol=1e-4 and a 20 ns step limit. At tt it stopped with "timestep too small" at 65.5 us, 70 ns after
a falling clock edge, where the slow chain ahead of p2 switches. With a 5 ns step limit it stopped at 98.7 us instead,
12 ns after a rising clock edge, where p2d falls. Both failures are of the kind described in the note on whole-modulator
stalls.

A 1 TOhm shunt on every node with trtol=1, as in the refgen bench, took the same run at tt through in 252 CPU s.

With that option, the operating point with a steady supply then failed at ss_cold after gmin and source stepping. The
bench now ramps the supply from 0 V in 5 us, as the convert bench does. Because the vcm follower then takes about 20
periods to settle at ss_cold (vcm moved by 12 mV over a window that started 8 periods after reset), the 32-period window
starts 20 periods after reset, where vcm moves by less than 2 mV. The bench takes x1 against vcm, so the error left from
that move is below 0.02 mV of offset.

Two later runs stopped in period 49 after the clock started: one at ff_hot with the first cut of the OTA's mirror level
shift, which was ringing (see the note on the mirror follower), and one at ss_hot with the new switches and OTA, 27 ns after a
rising edge. With the bit alternating, x1 averages about 30 mV below vcm, and the second integrator integrates that
difference, so x2 had run into the lower rail of OTA2 long before (it was at 0.48 V five periods after reset at
ff_hot). The bench now holds the second integrator in reset. Its C3 still samples x1 in phase 1 and its capacitors
still load vcm and vref as in the modulator, and x2 stays at vcm. The comparator, whose input would then sit at its
threshold, is left out, and the reference generator runs on its own with the core's wire loads. The same run at ss_hot
then went through in 253 CPU s.

## Step control for CPU time, tried and given up

At trtol=1 the bench took 76,844 time points and 379 CPU s at tt (`signoff sim signoff/gazdel.toml integrator1
--corner tt`, 2026-12-24, beside two other runs), and 432 to 511 s a corner in the `.ci/run` of commit 3302086. A
step breakpoint every 8 ns for 208 ns after each clock edge with the default trtol, in place of trtol=1, read
+0.157, +0.275 and +0.140 mV at tt, ss_cold and ss_hot, near the +0.18, +0.28 and +0.14 mV of that CI run, but
+0.258 mV at ff_hot against -0.23 mV (`signoff sim ... --corner C`, 2026-12-24). Scratch copies of the ff_hot run
then read -0.228 mV as the bench stands (trtol=1, no grid, 329 s of analysis), -0.255 mV with the 8 ns grid and
trtol=1 (370 s), and -0.255 mV with a 4 ns grid and the default trtol (303 s). The drift that the offset comes from is
about 30 uV of x1 a period, so a small charge error a period moves it by tenths of a millivolt. The 8 ns grid is too
coarse for this bench, the 4 ns grid saves only 8%, and the bench keeps trtol=1.

A window that started 10 periods after reset in place of 20, at trtol=1, read +0.204, +0.366 and -0.228 mV at tt,
ss_cold and ff_hot (`signoff sim ... --corner C` on a copy of the project, 2026-12-24), against +0.185 mV at tt that
day and +0.28 and -0.23 mV in the CI run of 3302086, so at ss_cold the first integrator still settles after 10 periods,
and the bench keeps 20.

# Convert bench slowed by the extracted core

Once the benches simulated refcore as the netlist extracted from its layout, the first `.ci/run` of this state
(commit a5bc43c, 2026-12-23) failed: convert at ss_hot ran past the bench's 30-minute time-out, the other three
corners took 1649 to 1733 CPU s, and the run took 2508 s. The extracted core lists 135 transistor instances where
its schematic has 41, which brings the whole modulator from 285 to 379, and adds about 600 fF of wiring on its own
nodes. The Newton iterations stayed the same (542,088 against 538,930 at tt), but each costs more. Run at tt
with only one other run beside it, convert took 1337 CPU s with the extracted core and 932 s with the same core
as a schematic, at the same ones-density, and CI's eight parallel jobs add about 40% more.

The bench's time-out is now 45 minutes (commit 3302086), and the next `.ci/run` passed with convert at 1762 to
2091 CPU s a corner, in 2708 s. That is not a fix. CI still runs over its 30 minutes, and the plan's 8 CPU minutes
a corner are further away. Both stay on the pending list as convert_cpu until convert's transistor count or
iterations, or the refgen bench's 48 samples, cost less.

The refgen bench then took the convert bench's step control: breakpoints at the clock generator's own edges at
reltol 1e-3, with a stalled sample run again at 1e-4 (the note on the refgen bench's step control). Its 48 samples
took 4340 CPU s in the `.ci/run` of commit 0bc2d44 (2026-12-24) against 9141 s before, convert took 1295 to 1459 CPU s
a corner, and the whole run took 1662 s, inside its 30 minutes. The plan's 8 CPU minutes for a convert corner are
still missed and stay on the pending list as convert_cpu.

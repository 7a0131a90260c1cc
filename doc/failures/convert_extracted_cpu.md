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

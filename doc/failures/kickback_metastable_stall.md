# Kickback search stalled at a metastable point

In the first `make crossings` run the kickback bench failed at ss_cold_bcs in mismatch sample 1. The twelfth
halving of the threshold search put x2 within a few microvolts of the plain StrongArm's threshold after a 0,
the latch hung at its balance point through the second decision, and ngspice stopped with a time step too
small on x2_plain at 3.924 us, 4 ns after the clock edge. The bench treated the stopped run as a failure, so
the whole bench gave no figure at that crossing.

A search point that is metastable carries no information about the threshold beyond "here", so the bench now
repeats a run that stops on a too-small time step once, with both x2 levels 6.1 uV higher, a quarter of the
last halving's width, which stays inside the bracket at every halving. Any other failure, or a second stop,
still fails the bench. The bracket is still halved at the middle, so the threshold gains at most 6 uV of error
against the 1 mV step of the measured decisions. Run again with
`signoff sim benches/crossings.toml kickback --corner ss_cold_bcs --samples 2`, the stopped point repeated
once and all three runs gave figures: ratio 0.226 to 0.242, decision 3.06 to 3.16 ns.

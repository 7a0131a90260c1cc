# Kickback bench on the extracted core

With refcore and refcore_plain given their layouts in signoff/gazdel.toml, `signoff sim signoff/gazdel.toml kickback --corner tt` stopped at its first search run with "Error: no such vector xcore_low.xcomparator.xs".
The extracted netlists are flat, so the latch output that the deck saved is xcore_low.xcomparator_xs there, and likewise ys and the plain core's nodes.
signoff renames such probes in plain decks, but kickback.py builds its deck itself and passes the names through unchanged.
The bench now probes only ports (q, qb, vcm and the clock), whose names the extracted cores keep, and times each decision to q or qb.
Both toggle in every measured decision, because it follows the opposite one.

Once the names were right, the same run at tt did not finish within the bench's 15 minutes.
Each of its 30 runs took about 30 CPU s, because a transient with a 1 ns print step and no step limit holds ngspice to 1 ns over the 4.2 us.
The deck now sets a 10 ns step limit, and one search run at tt took 8 s instead of 31 s with the same decisions and kicks within 0.1% (0.0484 and 0.198 mV).
The whole bench at tt now takes about 4 CPU minutes.

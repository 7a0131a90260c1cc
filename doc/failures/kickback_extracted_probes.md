# Kickback bench fails on the extracted core

With refcore and refcore_plain given their layouts in signoff/gazdel.toml, `signoff sim signoff/gazdel.toml kickback --corner tt` stops at its first search run with "Error: no such vector xcore_low.xcomparator.xs".
The extracted netlists are flat, so the latch output that the deck saves and writes is xcore_low.xcomparator_xs there, and likewise ys and the plain core's nodes.
signoff renames such probes in plain decks, but kickback.py builds its deck itself and passes the names through unchanged.
The deck needs the flat names whenever the cores are extracted, and keeps the hierarchical ones for --schematic runs; until the bench does that, the extracted kickback figures come from runs outside CI.

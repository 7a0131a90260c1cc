# Input range near both ends

The DAC levels equal the ends of the input range, so a second-order single-bit loop overloads near 0 and
800 mV. These transistor runs show how the modulator behaves at 50 and 750 mV. Each is the convert bench
(power-up, 32 settling periods, 256 counted periods) with the input changed, on the schematics but for
the reference core, which is the netlist extracted from its layout. The ones-density should equal
vin/0.8 V. The model's density comes from the same run: the convert bench runs the model on its own
block simulations at that corner and input, from reset over the same 32 + 256 periods. x1 and x2 are given
at the end of phase 1 and of phase 2 over the counted periods, and as their peaks, which include the spikes
at the start of each phase.

| Corner | vin (V) | vin/0.8 V | Ones-density | Model's density | Difference | x1 end of phase 1 (V) | x1 end of phase 2 (V) | x1 peaks (V) | x2 end of phase 1 (V) | x2 end of phase 2 (V) | x2 peaks (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.05 | 0.0625 | 0.0625 | 0.0625 | 0.0000 | 0.290 to 0.419 | 0.290 to 0.419 | 0.266 to 0.753 | 0.472 to 0.559 | 0.473 to 0.559 | 0.459 to 0.632 |
| tt | 0.75 | 0.9375 | 0.9375 | 0.9375 | 0.0000 | 0.685 to 0.814 | 0.685 to 0.814 | 0.303 to 0.834 | 0.537 to 0.626 | 0.537 to 0.626 | 0.462 to 0.641 |
| ss_hot | 0.05 | 0.0625 | 0.0625 | 0.0625 | 0.0000 | 0.294 to 0.423 | 0.294 to 0.423 | 0.272 to 0.735 | 0.477 to 0.562 | 0.478 to 0.562 | 0.462 to 0.633 |
| ss_hot | 0.75 | 0.9375 | 0.9375 | 0.9375 | 0.0000 | 0.689 to 0.814 | 0.689 to 0.815 | 0.315 to 0.833 | 0.538 to 0.622 | 0.538 to 0.622 | 0.464 to 0.637 |

4 of 4 runs give a ones-density within one count of vin/0.8 V over the 256
counted periods. These are two inputs at two corners, not a search for the edge of the stable range;
the model finds that edge at every corner.

signoff sim exited with 1. Its convert rows are written for the specification's
0.5 V input (ones-density 0.605 to 0.645), so they miss at these inputs by design; only the figures
above are read from these runs.

This note is written by benches/range.py (`make range`), from
`signoff sim signoff/gazdel.toml convert --corner tt,ss_hot --at vin=0.05,0.75 -j 2 --out build/range`,
and is committed with the figures of its last run. A run that failed is listed with the reason it gave.

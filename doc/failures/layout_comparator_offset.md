# Layout offset of the low-kickback comparator

The first extracted kickback run at tt put the low-kickback comparator's threshold 19.0 mV from vcm, against -0.78 mV on the schematic; the plain StrongArm's moved from 3.56 to 1.13 mV.
Balancing the pair's drains alone, with p and r on tracks of equal span between grounded tracks, left it at 18.9 mV.
The cause was the latch nodes' wiring: clk coupled 0.51 fF into xo and 0.31 fF into yo, and xa 0.50 fF into yo, because the clock column c3 stood beside xo's buffer column, xa's riser ran beside yo's, and the buffers sit on one side of the core.
The comparators now have grounded metal2 lines on both sides of the first buffers' columns, grounded metal4 risers beside the latch risers, xo and yo on equal spans between grounded tracks, and the reset transistors with the latch node on their inner side.
clk now couples 0.30 fF into each of xo and yo, and the same run gives 0.64 mV (plain 0.88 mV) with a kickback ratio of 0.234.
These runs were made outside CI, on a copy of the project whose kickback deck probes the extracted node names (xcore_low.xcomparator_xs in place of xcore_low.xcomparator.xs).

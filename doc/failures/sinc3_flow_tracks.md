# Decimator routing slow on the platform's own tracks

With the ihp-sg13g2 platform's own routing tracks, the sinc3 flow took 1292 CPU s (1288 s wall) on one thread, in a
scratch run on 2026-12-24 with every other setting as in flow/config.mk at 40% core utilisation. Pin access alone took
150 s in global routing and 137 s in detailed routing, and the detailed router reported 23 violation counts, 16 of
them stuck at 4, before it reached 0 after 1078 s. The platform's horizontal tracks on Metal1 and Metal3 lie 0.48 um
apart, off the cells' 0.42 um grid, and its vertical Metal5 tracks 3.48 um apart, so the router finds few legal ways
into each pin.

The flow now makes its own tracks (flow/make_tracks.tcl) on Metal1 to Metal5, vertical ones 0.48 um apart and
horizontal ones 0.42 um apart. With every other setting the same, including the global router's layer adjustment of
0.3 (flow/fastroute.tcl), the flow took 185 CPU s, with pin access at 19 to 21 s in each router and a clean route
after six iterations. At the chosen 55% utilisation it takes 175 to 200 CPU s, the spread coming from the machine's
load, since the runs wrote identical databases at every step.

# rhigh resistors came out of Magic as rppd

Magic writes rhigh without nSD (7/0) and EXTBlock (111/0), so the KLayout deck read every divider stripe as an rppd and reported Rppd and Rhi errors, and LVS found no rhigh.
Copying each resistor's pSD shape onto both layers gave 280 Rhi.d errors, because Magic merges the resistor's pSD with its guard ring's into one polygon, so the guard ring became part of the resistor.
The two layers are now drawn from the resistor poly grown by 0.18 um, as the kit's PCell does, and closed over the 0.48 um gaps between stripes, where EXTB.b asks for 0.31 um.
layout/resistor_layers.py adds them to the GDS that Magic writes, and the sign-off configurations read that GDS.

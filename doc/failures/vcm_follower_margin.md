# vcm follower phase margin below 55 degrees

The refgen_loop bench gave 47.9 degrees for the vcm follower at tt once the sink bias resistor was raised to 10 MOhm.
With the long bias resistor, the coupling capacitor carries ga to the sink gate over the whole loop band, so the output transconductance rose and the crossover moved onto the pole at ga.
The follower tail was raised to three times ib and the output devices were shrunk, which moves the ga pole up, and the lowest margin is now 60.6 degrees (ff_hot).
The follower was later rebuilt around a diode-loaded first stage, and its lowest margin is then 63.1 degrees (tt), as the note on the vcm follower being too slow for the phase-1 kick describes.

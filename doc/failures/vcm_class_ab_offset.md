# Floating class-AB control offset the vcm follower

A first follower with a floating class-AB control between two gain nodes put vcm 11 mV low in an early loop run at tt.
The control needs equal currents from its pMOS source and nMOS sink, and the nMOS mirrors of this process change their current by tens of percent with drain voltage, so the first stage absorbed about 16 nA as offset.
The follower now drives the pMOS output from its gain node directly and biases the nMOS output from ib through 10 MOhm, with a capacitor coupling ga to that gate, so no current balance enters the offset.
The coupling capacitor and the 10 MOhm were removed later, when the follower was rebuilt to settle within phase 1, as the note on the vcm follower being too slow for the phase-1 kick describes.

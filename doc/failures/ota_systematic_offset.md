# Systematic offset of the OTA at ff_hot

The OTA's nMOS mirror is a wide-swing cascode: the gates of M19 and M20 sit on the drain of the cascode M17. At ff_hot
the threshold of the long nMOS devices is so low that M19 needs only 0.22 V of gate voltage, while vbn holds the
sources of M17 and M18 at 0.17 and 0.20 V. M17 then works with 48 mV across it, in triode, and its source sits 28 mV
below M18's. M20 carries 2% more than M19 (13 nA), and the input pair must take that up: the offset was -1.59 mV at
ff_hot against -0.24 mV at tt. This was seen in DC runs of the OTA alone with its bias cell, at an output of 0.52 V,
outside CI, and it made the larger part of the first integrator's offset at ff_hot after the switch leakage was cut.

| Try, DC runs of the OTA alone | Offset at ff_hot (mV) | DC gain at ff_hot (dB) | Result |
|---|---|---|---|
| as drawn | -1.59 | 57.0 | missed |
| vbn lowered (M6 L=10u, then 5u) | -2.01, -2.70 | 48.1, 42.3 | missed: M19 and M20 fall into triode, so the gain drops and the small source difference that is left weighs more |
| M19, M20 1u/6u | -0.83 | 53.1 | missed |
| M19, M20 0.5u/6u | -0.62 | 47.7 | missed: too little gain left for the 50 dB loop-gain row |
| M19, M20 1u/1u and 2u/2u | -3.98, -4.78 | 53.9, 55.1 | missed |
| follower level shift, M19, M20 1u/3u | -0.25 | 56.5 | missed: random offset sigma up from 2.7 to 3.6 mV at tt |
| follower level shift, M19, M20 2u/6u | -0.26 | 57.2 | kept |

Both cascode and mirror devices cannot be saturated when the mirror's gate voltage is the only headroom, because at
ff_hot that voltage is smaller than the two saturation voltages together. A source follower (M21, biased by a copy of
the ib diode) now lifts the mirror node by its own Vgs above the gates of M19 and M20, so M17 keeps more than 0.15 V at
every corner. With it, the offset at an output of 0.52 V is between -0.26 and +0.14 mV over the four corners, and the
DC gain is unchanged. In `signoff sim signoff/gazdel.toml ota_loop` at the four corners the phase margins move by at
most 1.5 degrees and stay above 64 degrees. The OTA draws about 0.1 uA more.

The first follower version also cut M19 and M20 to 1u/3u, to keep the load on the follower small. In 12 mismatch
samples of the OTA alone at tt (DC runs with the kit's mismatch models, seeds 1 to 12) that raised the random offset's
sigma from 2.65 to 3.6 mV, and `signoff sim signoff/gazdel.toml integrator1 --corner tt --samples 12` gave a sigma of
3.91 mV for the first integrator. M19 and M20 are back at 2u/6u (sigma 2.68 mV in the same DC samples), and the
bypass capacitor of the follower was raised from 0.2 to 0.49 pF to suit their gates. The note on the mirror follower
describes that capacitor.

# OTA1's in-band noise

The plan's noise budget gives OTA1's thermal and flicker noise about 2.5e-10 V^2 in the 1 kHz band, referred to vin
(about 16 uV rms). The model bench's .noise run of OTA1 with its bias cell in the phase-2 network (gazdel/blocks.py,
ota_noise) gives an input-referred estimate from 1 Hz to 1 kHz of 61.6 uV rms at tt, 53.4 at ss_cold, 74.5 at ss_hot
and 72.9 at ff_hot (model bench in the .ci/run of commit a2826cc on 2026-12-25; ngspice has no periodic noise
analysis, so each is an estimate). That is 11 to 22 times the budget in power. In the model the OTA noise term costs
7.2 dB of the mean SNDR at tt (72.6 against 79.8 dB with it off, same run), and the peak stays
above the specification's 70 dB at every corner: 72.18, 72.91, 70.86 and 70.47 dB at tt, ss_cold, ss_hot and ff_hot.

Cause: the pMOS folding sources M13 and M14. At tt they give 89% of the output noise at 100 Hz, mostly flicker, and
74% at 100 kHz, with the input pair (M11, M12) at 5% and 13% and the nMOS sources M19 and M20 at 6% and 12% (the same
.noise deck run once more at tt on 2026-12-24 outside CI, per-device contributions read from its output). Each carries about 1 uA, more than its half of the input pair's
tail, and their gm is 2.3 times the input pair's (the design review, R7), so their current noise, referred to the
input through the pair's gm, outweighs the pair's own. The same
devices carry half of OTA1's offset with mismatch (the design review's R7).

Fix, or reason for none: the remedy is the one that R7 names, folding sources at a lower gm/Id (longer L at the same
or a larger area) with the output headroom at ss_cold kept, which cuts their referred noise by their gm ratio squared.
The design review (R7) defers that redesign until the rest of the specification stands, so the noise stays on the pending list as the
design target ota1_noise with the figures above.

# Flicker noise of the reference buffer's mirror

A one puts C1's bottom plate on vref in phase 2, so vref's noise in the 1 kHz band enters the first integrator as
input noise, weighted by the bit. The model had no term for it, and the OTA noise run fed vref from an ideal source.
Once the model bench took vref's noise from .noise on the reference core with both DAC loads in phase 2 (an estimate,
gazdel/blocks.py, vref_noise), it gave 52.6 uV rms from 1 Hz to 1 kHz at ff_hot and 58.0 uV at ss_hot, a term cost
of 0.92 and 1.11 dB, and a peak SNDR of 69.82 dB at ff_hot, under the specification's 70 dB (signoff sim of the model
bench on commit 4227c1f, 2026-12-25, extracted core).

Cause: the buffer's pMOS mirror M6 and M7, each four fingers of 0.75 by 1 um. In .noise on the schematic with these fingers
they gave 93% of vref's in-band noise at ff, mostly flicker, and the input pair M4 and M5 7%. In weak inversion the mirror's
noise referred to the input depends on its gate area and on the ratio of its gm to the pair's, and not on the current.

Fix: M6 and M7 are four fingers of 3 by 2 um, and the tail M2 has two fingers of 3 um where it had two of 1.5 um,
which raises the buffer's current from 0.41 to 0.96 uA at tt. A larger mirror alone lowers the pole at dr1, and more
current moves that pole up again, while the loop's unity-gain frequency, which M8 and the decoupling set, moves little.
The schematic now gives each of these devices the drawn finger width. M1's single 1 um finger sits at a higher
threshold than the wider fingers, so the currents do not follow the widths' ratio.

The sizes were chosen in .noise and the loop-gain bench on the schematic (2026-12-25). The first rows were run with
one finger per device, the last two as drawn:

| M6, M7 (um) | Tail M2 (um) | vref noise at ff (uV) | Phase margin at ff (deg) | Why not |
|---|---|---|---|---|
| 6 / 2 | 3 | 26.5 | 59.7 | noisier than the fix |
| 9 / 3 | 3 | 20.3 | 55.0 | margin at the limit |
| 12 / 4 | 3 | 17.6 | 50.1 | margin under 55 |
| 3 / 4 | 3 | 22.3 | 61.6 | M4 leaves saturation at ss_hot, vref 1.8% high |
| 18 / 3 | 6 | 17.8 | 64.4 | a wider row for 4 uV |
| 3 / 1 in four fingers | 3 in two | 49.0 | 63.8 | the design before, as drawn |
| 12 / 2 in four fingers | 6 in two | 22.0 | 68.2 | chosen, as drawn |

The drawn core follows: the mirror's ten fingers are 3 by 2 um, the halves of M2 are 3 um, and the follower moves
right of the pass device. DRC and LVS pass on both drawn cells. LVS compares total widths only, so the schematic's
one-finger M2, M6 and M7 had run at other currents than the drawn fingers; the input pair M4 and M5 is still one
8 um finger in the schematic against four 2 um fingers drawn, and the other devices were not compared finger by
finger.

With the fix the model bench gives 20.96, 19.11, 26.46 and 23.5 uV at tt, ss_cold, ss_hot and ff_hot, a term cost of
0.42, 0.49, 0.65 and 0.45 dB, and a peak SNDR of 72.01, 73.16, 70.65 and 70.36 dB (the .ci/run of commit ad97199 on
2026-12-25, extracted core).

The refgen bench's worst vref error over 12 mismatch samples on the extracted core rose at ff_hot from 0.416% to
0.565% (the .ci/runs of commits a2826cc and ad97199), although the buffer's random offset falls with
the larger mirror. The extracted netlist lists its devices in another order after the layout change, so each sample
draws another mismatch. On the schematic with the drawn fingers, where the order stays and only the sizes change, the
same 12 seeds give a worst vref error of 0.419% before and 0.376% after at tt and 0.320% before and 0.252% after at
ff_hot, with the rms over the samples falling from 0.217% to 0.197% and from 0.206% to 0.164%. vcm's worst error falls
from 0.809% to 0.771% and from 0.855% to 0.794% (refgen bench with signoff sim --schematic, 2026-12-25).

# First-stage offset by device group

Written by `make offset-split` (benches/offset_split.py with the deck benches/offset_split.sp). OTA1 runs as a
follower at 0.55 V, biased by the bias cell, at typical process, 1.2 V and 27 C, and each
operating point gives its input offset less the nominal run's (-0.003 mV). It was last run on 2026-12-24.
Each of the 12 seeds (1 to 12) runs once with every device's mismatch and once for
each group with only that group's mismatch (the kit's mm_ok switch off on every other device).

| Group with mismatch | Offset sigma (mV) | Share of the variance | Mean (mV) |
|---|---|---|---|
| input pair M11, M12 | 0.99 | 12% | +0.38 |
| folding sources M13, M14 | 1.40 | 24% | -0.24 |
| pMOS cascodes M15, M16 | 0.10 | 0% | -0.04 |
| nMOS cascodes M17, M18 | 0.02 | 0% | +0.01 |
| nMOS mirror M19, M20 | 0.95 | 11% | +0.33 |
| OTA bias devices M1 to M10, M21, M22 | 0.01 | 0% | -0.00 |
| bias cell | 0.01 | 0% | -0.00 |
| every device | 2.89 | 100% | +0.76 |

A device whose mismatch is off draws no random number, so each run of a seed draws its own values and the
groups' offsets do not add up to the run with every device, seed by seed. Each sigma comes from 12 samples,
whose relative uncertainty is about 21% (one sigma), and the shares need not add up to 100%.

# First-integrator offset at the hot corners

The integrator1 bench gives the first integrator's own input offset from the drift of x1 at vin = 0.4 V with the bit
alternating. With the switches and OTA of the first converting circuit, it missed the 1 mV row at the hot corners. Each
figure below comes from `signoff sim signoff/gazdel.toml integrator1 --corner C` with the bench of commit 5e0a42f.

| Circuit | tt (mV) | ss_cold (mV) | ss_hot (mV) | ff_hot (mV) |
|---|---|---|---|---|
| first circuit | -0.16 | -0.01 | -1.22 | -4.51 |
| switches on vg changed | -0.09 | -0.01 | -0.42 | -1.59 |
| and OTA mirror level shift, M19 and M20 cut to 1u/3u | +0.21 | +0.30 | +0.18 | -0.23 |
| and M19 and M20 back at 2u/6u | +0.19 | +0.26 | +0.15 | -0.22 |

## Leakage into the virtual ground

Every transmission gate that touched vg had half-size dummies, and two of those dummies conduct whenever the main
devices are off. At ff_hot an nMOS dummy with its gate at 1.32 V tunnels about 41 pA into vg, a pMOS dummy or main
device with its p+ junction biased against the n-well at vdd adds about 20 pA, and each off gate side leaked 85 pA.
The table below comes from DC runs of the switches alone with both ends at 0.55 V, outside CI, as current into the
integrating node (vg with the top plate of C1 in phase 2, vg alone in phase 1).

| Leakage at ff_hot (pA) | Phase 2 | Phase 1 |
|---|---|---|
| first circuit: Xtop2 on, Xtop1 and Xreset off | 317 | 169 |
| now: XMtop2n and XMtop2p on, XMtop1n, XMtop1p and XMreset off | 15 | -1 |

The top-plate switches now have no dummies, their pMOS sit in an n-well tied to vcm, and their nMOS is 0.25 um long,
which tunnels a third as much as 0.5 um when on. The reset switch is one 0.15 um by 0.5 um nMOS. A dummy whose two ends
sit on one node gives back within each cycle the charge that it takes, and the two top-plate switches are equal, so
their channel charges largely cancel. At ss_cold, where leakage is negligible, the change moved the offset by less
than 0.001 mV. What is left beyond the OTA's own DC offset is +0.12 to +0.17 mV at tt, ss_cold and ss_hot and
+0.03 mV at ff_hot, from the switching itself. A first cut with 0.5 um nMOS gave -0.49 mV at ff_hot in a scratch copy of
the bench, from their on-state tunnelling.

## OTA offset

With the leakage gone, ff_hot still missed at -1.59 mV, which is OTA1's own systematic offset at that corner (-1.59 mV
in a DC run of the OTA alone at 0.52 V). The note on the OTA's systematic offset gives its cause and fix.

Since 2026-12-24 the integrator1 bench is gone: the model bench measures the same offset, with the same definition,
over four periods after one settling period, and the row integrator1_offset takes that figure (the note on CI time
gives both at each corner).

# Gate wiring on ga pushed the vcm residue over its limit

The first drawing of the new vcm follower put all 58 pMOS fingers of M11, M12, M15 and M13 on one diffusion, each gate with its own contact, metal1 and metal2 pads and a metal2 drop to a gate track under the row, and the drains of M12 and M11 on two long tracks above it.
Extraction gave 28.5 fF of wiring on ga, 4.3 fF of it to dc2, where the gates of M13 present 24 fF at the ss_hot operating point.
`signoff sim -j 2 signoff/gazdel.toml refgen --corner ss_hot --samples 12` on that core gave a worst vcm residue of 0.293 mV, with 7 of the 12 samples above 0.2 mV, all of them after a 0.

Sample 2 of that run was repeated in scratch copies of its deck with the wiring capacitors of one net removed at a time.

| Wiring removed | vcm residue (mV) |
|---|---|
| none | 0.293 |
| all | 0.159 |
| all, with the schematic core in place of the extracted one | 0.167 |
| ga | 0.158 |
| ga to dc2 only (4.3 fF) | 0.244 |
| ga to vdd only (15.7 fF) | 0.207 |
| dc2 | 0.240 |
| tailc | 0.286 |

The cause was the capacitance on ga, which lowers the pole of the diode-loaded first stage, and a femtofarad from ga to dc2 cost about twice as much as one to ground.
The tap filter and vcm carry capacitors of picofarads and were not tried.

The mirror (dc2 gates) and the output source with M15 (ga gates) are now two devices side by side in one well.
The gates of each device join on a poly band under the row, with a poly contact only where a diode strip, a dummy or a riser meets it, and the strips carry no vias except where a drain leaves on metal2.
Diode and dummy strips reach their band on short metal1 jogs, the drains of M12 join on one metal2 line over the mirror, and both ga drains of the input pair rise straight to it.
The bottom side of each guard ring is contacted on small islands only, to leave no long metal beside the band.
The extracted ga wiring is 16.6 fF, 0.9 fF of it to dc2, and the same 12-sample run gives a worst residue of 0.193 mV.

# Via pads on one track left metal3 and metal4 notches

The first reference generator layout had M3.b errors where two vias of one net sat 0.01 to 0.2 um apart on a track, for example the dc2 riser next to a mirror gate, and M4.b errors on a 0.45 um riser between two vias.
The 0.3 um landing pads stood out of the 0.2 um wires and left slots narrower than the spacing rule, and at a 0.5 um pitch the pads of neighbouring tracks were 0.2 um apart.
Tracks are now as wide as the pads, 0.3 um, at a 0.55 um pitch, and a riser shorter than 1 um is drawn 0.3 um wide.

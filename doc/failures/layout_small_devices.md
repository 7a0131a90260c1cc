# Narrow transistors from Magic's generator failed the KLayout deck

The first comparator layout, drawn with Magic's generator at its default rules, had M1.b, M2.b, V1.b, pSD.i and pSD.j errors at every transistor 0.15 to 0.3 um wide.
For such widths the generator places the gate contact and the guard ring too close to the source and drain contacts and to the gate.
Every transistor is now generated with gate_to_polycont 0.4 and diff_gate_space 0.3, which moves both out.
The source and drain contacts of those devices still had too little metal1 (M1.d), so each contact that a wire leaves gets a metal1 patch that extends away from the gate contact.

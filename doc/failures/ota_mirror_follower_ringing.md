# Mirror follower ringing in the OTA

The first cut of the level shift in the OTA's nMOS mirror was a bare source follower (M21 with a copy of the ib diode as
its sink) between the mirror node and the gates of M19 and M20. The ota_loop bench in a scratch run at ff_hot gave
higher margins than before, but a transient of the integrator1 bench at ff_hot showed OTA1 ringing at about 12 MHz in
phase 1, with 250 mV on the mirror node, 97 mV on the follower's output and 24 mV on x1. The run needed 2000 time
points a period instead of about 1000, and one such run stopped with "timestep too small".

The mirror is a local loop that ota_loop does not break. Its unity-gain frequency is gm19 over the mirror node's
capacitance, some tens of megahertz, and the follower's output pole (3 uS into the gates of M19 and M20) sat below it.
A cap_cmim from the mirror node to the follower's output now carries the signal past the follower above a few
megahertz, so the follower sets only the DC shift. With 1u/3u mirror devices 0.2 pF was enough: in the same transient
the mirror node then moved by 0.03 mV in the quiet part of phase 1. With the final 2u/6u devices the capacitor is
0.49 pF, and transients at ff_hot and ss_cold show at most 0.05 mV on OTA1's mirror node and about 1100 time points a
period.

* First integrator

.subckt integrator1_network vin x1 vg vcm vref p1 p1b p1d p1db p2 p2b d1 d1b d0 d0b rstd rstdb vdd vss

* C1 bottom plate: vin in phase 1, DAC level in phase 2
* The vin switch is two units, because both of its devices are weak near 0.6 V.
Xin1 vin bottom p1d p1db vdd vss tgate
Xin2 vin bottom p1d p1db vdd vss tgate
Xdac1 vref bottom d1 d1b vdd vss tgate
Xdac0 vss bottom d0 d0b vdd vss tgate

* C1 top plate
* Leakage into vg at 125 C acts as an input offset, and an on-state dummy or a p+ junction biased against vdd
* leaks tens of picoamperes. These switches therefore carry no dummies, and their pMOS sit in an n-well on vcm.
* Both are the same, so that their channel charges cancel.
* nMOS L=0.25u: near the lowest on-resistance at tt, a third of the gate tunnelling of L=0.5u when on at ff_hot
XMtop1n vcm p1 top vss sg13_lv_nmos w=0.3u l=0.25u
* pMOS with its well on vcm: no body effect, no junction bias against vg, 130k at ss_cold
XMtop1p vcm p1b top vcm sg13_lv_pmos w=0.3u l=0.5u
* same as XMtop1n
XMtop2n vg p2 top vss sg13_lv_nmos w=0.3u l=0.25u
* same as XMtop1p
XMtop2p vg p2b top vcm sg13_lv_pmos w=0.3u l=0.5u

* C1, three units of 116.7 fF
XC1a top bottom cap_cmim w=8.77u l=8.77u
XC1b top bottom cap_cmim w=8.77u l=8.77u
XC1c top bottom cap_cmim w=8.77u l=8.77u

* C2, twenty units, top plates on the virtual ground
XC2a vg x1 cap_cmim w=8.77u l=8.77u
XC2b vg x1 cap_cmim w=8.77u l=8.77u
XC2c vg x1 cap_cmim w=8.77u l=8.77u
XC2d vg x1 cap_cmim w=8.77u l=8.77u
XC2e vg x1 cap_cmim w=8.77u l=8.77u
XC2f vg x1 cap_cmim w=8.77u l=8.77u
XC2g vg x1 cap_cmim w=8.77u l=8.77u
XC2h vg x1 cap_cmim w=8.77u l=8.77u
XC2i vg x1 cap_cmim w=8.77u l=8.77u
XC2j vg x1 cap_cmim w=8.77u l=8.77u
XC2k vg x1 cap_cmim w=8.77u l=8.77u
XC2l vg x1 cap_cmim w=8.77u l=8.77u
XC2m vg x1 cap_cmim w=8.77u l=8.77u
XC2n vg x1 cap_cmim w=8.77u l=8.77u
XC2o vg x1 cap_cmim w=8.77u l=8.77u
XC2p vg x1 cap_cmim w=8.77u l=8.77u
XC2q vg x1 cap_cmim w=8.77u l=8.77u
XC2r vg x1 cap_cmim w=8.77u l=8.77u
XC2s vg x1 cap_cmim w=8.77u l=8.77u
XC2t vg x1 cap_cmim w=8.77u l=8.77u

* Output load for phase margin in phase 1, where C3 alone loads x1
XCload x1 vss cap_cmim w=10.9u l=10.9u

* Reset across C2
* One small nMOS with its gate at 0 V in operation, so that no junction against vdd and no conducting dummy
* sits on vg. At ss_cold it still has about 130k, which resets C2 within a period.
XMreset vg rstd x1 vss sg13_lv_nmos w=0.15u l=0.5u

* Wire loads, estimated from the 45 um C2 array, the MIM bottom plates and the run to the second integrator
Xwire_vg vg vss cparasitic c=20f
Xwire_top top vss cparasitic c=10f
Xwire_bottom bottom vss cparasitic c=15f
Xwire_x1 x1 vss cparasitic c=30f
Xwire_vcm vcm vss cparasitic c=30f
Xwire_vref vref vss cparasitic c=30f
.ends integrator1_network

.subckt integrator1 vin x1 vcm vref p1 p1b p1d p1db p2 p2b d1 d1b d0 d0b rstd rstdb ib vdd vss
Xnetwork vin x1 vg vcm vref p1 p1b p1d p1db p2 p2b d1 d1b d0 d0b rstd rstdb vdd vss integrator1_network
Xota vcm vg x1 ib vdd vss ota
.ends integrator1

* Second integrator

.subckt integrator2_network x1 x2 vg vcm vref p1 p1b p1d p1db p2 p2b p2d p2db d1 d1b d0 d0b rstd rstdb ib vdd vss

* C3 bottom plate: x1 in phase 1, vcm in phase 2
Xsample x1 bottom3 p1d p1db vdd vss tgate
Xhold vcm bottom3 p2d p2db vdd vss tgate

* C4 halves: vss and vref in phase 1, both on the DAC level in phase 2
Xlow vss bottom4a p1d p1db vdd vss tgate
Xdac1a vref bottom4a d1 d1b vdd vss tgate
Xdac0a vss bottom4a d0 d0b vdd vss tgate
Xhigh vref bottom4b p1d p1db vdd vss tgate
Xdac1b vref bottom4b d1 d1b vdd vss tgate
Xdac0b vss bottom4b d0 d0b vdd vss tgate

* Shared top plate
Xtop1 vcm top p1 p1b vdd vss tgate
Xtop2 vg top p2 p2b vdd vss tgate

* C3 80 fF, C4 two halves of 22.5 fF, C5 0.50 pF
XC3 top bottom3 cap_cmim w=7.25u l=7.25u
XC4a top bottom4a cap_cmim w=3.82u l=3.82u
XC4b top bottom4b cap_cmim w=3.82u l=3.82u
XC5 vg x2 cap_cmim w=18.2u l=18.2u

* Output load for phase margin in phase 1, where only the comparator loads x2
XCload x2 vss cap_cmim w=8.11u l=8.11u

* Reset across C5
Xreset vg x2 rstd rstdb vdd vss tgate

* Scale the OTA bias to a fifth
* Four copies of the OTA's ib diode share ib, so the OTA mirrors 20 nA; integrator2 draws 0.50 uA at tt (the note on block currents).
XMshare1 ib ib vss vss sg13_lv_nmos w=1u l=2u ng=2
XMshare2 ib ib vss vss sg13_lv_nmos w=1u l=2u ng=2
XMshare3 ib ib vss vss sg13_lv_nmos w=1u l=2u ng=2
XMshare4 ib ib vss vss sg13_lv_nmos w=1u l=2u ng=2

* Wire loads, estimated
Xwire_vg vg vss cparasitic c=10f
Xwire_top top vss cparasitic c=10f
Xwire_x2 x2 vss cparasitic c=20f
Xwire_vcm vcm vss cparasitic c=30f
Xwire_vref vref vss cparasitic c=30f
.ends integrator2_network

.subckt integrator2 x1 x2 vcm vref p1 p1b p1d p1db p2 p2b p2d p2db d1 d1b d0 d0b rstd rstdb ib vdd vss
Xnetwork x1 x2 vg vcm vref p1 p1b p1d p1db p2 p2b p2d p2db d1 d1b d0 d0b rstd rstdb ib vdd vss integrator2_network
Xota vcm vg x2 ib vdd vss ota
.ends integrator2

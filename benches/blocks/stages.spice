* Integrator stages for the block benches

* First integrator with OTA1, loaded by the second integrator held in reset
* plus is OTA1's non-inverting input, which the modulator ties to vcm. A bench may drive it on its own.
.subckt stage1 plus vg out input vcm vref p1 p1b p1d p1db p2 p2b p2d p2db d1 d1b d0 d0b rstd rstdb vdd vss
Xbias ib1 ib2 ib3 vdd vss bias
XMrefgen ib3 ib3 vss vss sg13_lv_nmos w=1u l=2u ng=1
Xnetwork1 input out vg vcm vref p1 p1b p1d p1db p2 p2b d1 d1b d0 d0b rstd rstdb vdd vss integrator1_network
Xota plus vg out ib1 vdd vss ota
Xnetwork2 out x2 vg2 vcm vref p1 p1b p1d p1db p2 p2b p2d p2db d1 d1b d0 d0b vdd vss ib2 vdd vss integrator2_network
Xota2 vcm vg2 x2 ib2 vdd vss ota
.ends stage1

* Second integrator with OTA2, its input x1 from the bench
.subckt stage2 plus vg out input vcm vref p1 p1b p1d p1db p2 p2b p2d p2db d1 d1b d0 d0b rstd rstdb vdd vss
Xbias ib1 ib2 ib3 vdd vss bias
XMrefgen ib3 ib3 vss vss sg13_lv_nmos w=1u l=2u ng=1
* OTA1's input diode on ib1
XMota1 ib1 ib1 vss vss sg13_lv_nmos w=1u l=2u ng=2
Xnetwork input out vg vcm vref p1 p1b p1d p1db p2 p2b p2d p2db d1 d1b d0 d0b rstd rstdb ib2 vdd vss integrator2_network
Xota plus vg out ib2 vdd vss ota
.ends stage2

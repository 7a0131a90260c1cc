Gazdel integrator capacitances

.include ../../spice/integrator1.spice
.include ../../spice/integrator2.spice

Vdd vdd 0 {vdd}
Xbias ib1 ib2 ib3 vdd 0 bias
XMrefgen ib3 ib3 0 0 sg13_lv_nmos w=1u l=2u ng=1

* First integrator in phase 2 after a one
* Each plate's far side and the OTA output sit on a source of their own, so that each source's current
* is the charge of one capacitor. vg1 carries the test signal.
Vvg1 vg1 0 dc 0.55 ac 1
Vx1 x1 0 0.55
Vvcm1 vcm1 0 0.55
Vvref1 vref1 0 0.8
Vvin1 vin1 0 0.5
Vplus1 plus1 0 0.55
Vout1 out1 0 0.55
Xnetwork1 vin1 x1 vg1 vcm1 vref1 0 vdd 0 vdd vdd 0 vdd 0 0 vdd 0 vdd vdd 0 integrator1_network
Xota1 plus1 vg1 out1 ib1 vdd 0 ota

* Second integrator in phase 2 after a one
Vvg2 vg2 0 dc 0.55 ac 1
Vx2 x2 0 0.55
Vvcm2 vcm2 0 0.55
Vvref2 vref2 0 0.8
Vin2 in2 0 0.55
Vplus2 plus2 0 0.55
Vout2 out2 0 0.55
Xnetwork2 in2 x2 vg2 vcm2 vref2 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd 0 vdd ib2 vdd 0 integrator2_network
Xota2 plus2 vg2 out2 ib2 vdd 0 ota

* Second integrator with C3 on its input and the top plate on vg
* In phase 2 C3's bottom plate shares vcm with the open top-plate switch, so C3 is read here on its own.
Vvg3 vg3 0 dc 0.55 ac 1
Vx3 x3 0 0.55
Vvcm3 vcm3 0 0.55
Vvref3 vref3 0 0.8
Vin3 in3 0 0.55
Xnetwork3 in3 x3 vg3 vcm3 vref3 0 vdd vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd ib3off vdd 0 integrator2_network
Vib3 ib3off 0 0

.control
ac lin 1 10k 10k
let omega = 2*pi*real(frequency)
let c1_f = imag(i(vvref1))/omega
let c2_f = imag(i(vx1))/omega
let c3_f = imag(i(vin3))/omega
let c4_f = imag(i(vvref2))/omega
let c5_f = imag(i(vx2))/omega
let vg1_f = -imag(i(vvg1))/omega - c1_f - c2_f
let vg2_f = -imag(i(vvg2))/omega - c3_f - c4_f - c5_f
print c1_f c2_f c3_f c4_f c5_f vg1_f vg2_f
.endc

.end

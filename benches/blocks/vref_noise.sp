Gazdel vref noise at the DAC in phase 2

.include ../../spice/integrator1.spice
.include ../../spice/integrator2.spice

* KLU gives wrong .noise results, so the run takes the Sparse solver
.options sparse

Vdd vdd 0 {vdd}
Xbias ib1 ib2 ib3 vdd 0 bias

* Bandgap tap through its source resistance
* The tap's own noise belongs to the system, not to the generator, so the resistor is noiseless.
Vbandgap bandgap 0 dc 0.8 ac 1
Rbandgap bandgap vrefin 10k noisy=0

* Reference core, the comparator in reset on x2
Xcore vrefin x2 0 ib3 q qb vref vcm vdd 0 refcore
Vx2 x2 0 0.55

* Both DAC loads in phase 2 after a one, each top plate on an ideal virtual ground
Vvg1 vg1 0 0.55
Vx1 x1 0 0.55
Vvin vin 0 0.5
Xfirst vin x1 vg1 vcm vref 0 vdd 0 vdd vdd 0 vdd 0 0 vdd 0 vdd vdd 0 integrator1_network
Vvg2 vg2 0 0.55
Vout2 out2 0 0.55
Xsecond x1 out2 vg2 vcm vref 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd 0 vdd ib2off vdd 0 integrator2_network
Vib2 ib2off 0 0

.control
set sqrnoise
set filetype=ascii
noise v(vref) vbandgap dec 20 1 1g 1
setplot noise1
write vref_noise.raw
.endc

.end

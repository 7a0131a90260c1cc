Reference core under the integrators' switched load, driven by one input's ideal bits
* gazdel/reference.py sets the timing line, the bit source and the run length, and adds the step breakpoints

* Time the clock, the bits and the reset release, and set the input
.param period=3.90625u clockstart=0.5u bitdelay=60n resetend={clockstart+2.25*period} input=0.5

* Supply
vsupply vdd 0 {vdd}

* Feed the bandgap tap and the sensor through their source resistance
vbandgap bandgap 0 0.8
rbandgap bandgap vrefin 10k
vsensor sensor 0 {input}
rsensor sensor vin 10k

* Bias OTA1, OTA2 and the generator from one bias cell
xbias ib1 ib2 ib3 vdd 0 bias

* Clock the phases from a driver with 5 ns edges and 1 kOhm output resistance
vclock clock 0 pulse(0 {vdd} {clockstart} 5n 5n {period/2-5n} {period})
rclock clock clk 1k
xclock clk p1 p1b p1d p1db p2 p2b p2d p2db clkcmp vdd 0 clkgen

* Reset the loop for two periods, releasing it in the middle of phase 1
vreset reset 0 pwl(0 {vdd} {resetend} {vdd} {resetend+5n} 0)
rreset reset rst 1k

* Drive the ideal loop's bits, one a period from the first period after reset
* Each bit moves bitdelay after the clock's rising edge, once p2d has fallen, and holds until the next one, as the
* comparator's SR latch holds it.
vbit bit 0 pwl(0 0 1 0)
rbit bit q 1k

* Decode the bit into the DAC lines
xfeedback q rst p2d bitout d1 d1b d0 d0b rstd rstdb vdd 0 dac

* Load the lines as the modulator's top level does, and bitout with the decimator input
xwire_clk clk 0 cparasitic C=20f
xwire_rst rst 0 cparasitic C=20f
xwire_p1 p1 0 cparasitic C=40f
xwire_p1b p1b 0 cparasitic C=40f
xwire_p1d p1d 0 cparasitic C=40f
xwire_p1db p1db 0 cparasitic C=40f
xwire_p2 p2 0 cparasitic C=40f
xwire_p2b p2b 0 cparasitic C=40f
xwire_p2d p2d 0 cparasitic C=40f
xwire_p2db p2db 0 cparasitic C=40f
xwire_d1 d1 0 cparasitic C=30f
xwire_d1b d1b 0 cparasitic C=30f
xwire_d0 d0 0 cparasitic C=30f
xwire_d0b d0b 0 cparasitic C=30f
xwire_rstd rstd 0 cparasitic C=30f
xwire_rstdb rstdb 0 cparasitic C=30f
xwire_clkcmp clkcmp 0 cparasitic C=15f
xwire_q q 0 cparasitic C=10f
xwire_bitout bitout 0 cparasitic C=20f

* Load the generator with both integrators and the comparator
.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
xintegrator1 vin x1 vcm vref p1 p1b p1d p1db p2 p2b d1 d1b d0 d0b rstd rstdb ib1 vdd 0 integrator1
xintegrator2 x1 x2 vcm vref p1 p1b p1d p1db p2 p2b p2d p2db d1 d1b d0 d0b rstd rstdb ib2 vdd 0 integrator2
xcore vrefin x2 clkcmp ib3 decision decisionb vref vcm vdd 0 refcore

* Load the comparator's own decision with its wire and the DAC logic's input gates
xwire_decision decision 0 cparasitic C=10f
xdecision_load_p decision_load decision vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xdecision_load_n decision_load decision 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1

* Start the phases in their clock-low state
* Without this guess the operating point of the refgen bench failed at ss_cold in 4 of 12 mismatch samples.
.nodeset v(p1)=0 v(p1b)={vdd} v(p1d)=0 v(p1db)={vdd} v(p2)={vdd} v(p2b)=0 v(p2d)={vdd} v(p2db)=0 v(clkcmp)=0

* Shunt every node with 1 TOhm
* Without it, some samples of the refgen bench stopped with timestep too small at a clkcmp edge.
.option rshunt=1e12

.control
save v(vref) v(vcm) v(p1) v(p2) v(d1) v(d0)
tran 20n 55u
rusage trantime tranpoints
set wr_singlescale
set wr_vecnames
wrdata moves.txt v(vref) v(vcm) v(p1) v(p2) v(d1) v(d0)
.endc
.end

Gazdel first integrator offset, short

.include ../../spice/integrator1.spice
.include ../../spice/integrator2.spice

* Clock start, end of reset and the bit's delay after each rising clock edge
.param period=3.90625u clockstart=0.2u resetend=5.0828u bitstart=4.1563u bitdelay=60n

* Steady supply, so that the run starts from an operating point
vsupply vdd 0 {vdd}

* Input through its source impedance
vinput input 0 0.4
rinput input vin 10k
cinput vin 0 1p

* vref and vcm from bench sources through the reference core's output resistance and decoupling
* The reference generator's own slow settling then drops out. Its levels are measured and taken out.
vreference reference 0 0.8
rreference reference vref 1k
xdecouple_vref1 vref 0 cap_cmim w=60u l=60u
xdecouple_vref2 vref 0 cap_cmim w=60u l=60u
xdecouple_vref3 vref 0 cap_cmim w=60u l=60u
xdecouple_vref4 vref 0 cap_cmim w=60u l=60u
vcommon common 0 0.55
rcommon common vcm 1k
xdecouple_vcm1 vcm 0 cap_cmim w=55u l=55u
xdecouple_vcm2 vcm 0 cap_cmim w=55u l=55u
xdecouple_vcm3 vcm 0 cap_cmim w=55u l=55u
xdecouple_vcm4 vcm 0 cap_cmim w=55u l=55u

* Clock and reset from a driver with 5 ns edges and 1 kOhm output resistance
vclock clock 0 pulse(0 {vdd} {clockstart} 5n 5n {period/2-5n} {period})
rclock clock clk 1k
vreset reset 0 pwl(0 {vdd} {resetend} {vdd} {resetend+5n} 0)
rreset reset rst 1k

* Bit of 1 in the first period after reset and every other one after it
vbit bit 0 pulse(0 {vdd} {bitstart+bitdelay} 2n 2n {period-2n} {2*period})
rbit bit q 1k

* Bias, clock phases and feedback logic
xbias ib1 ib2 ib3 vdd 0 bias
xclock clk p1 p1b p1d p1db p2 p2b p2d p2db clkcmp vdd 0 clkgen
xfeedback q rst p2d bitout d1 d1b d0 d0b rstd rstdb vdd 0 dac

* The reference generator as the bias cell's load on ib3, its outputs on their own decoupling
* With a diode alone on ib3, the offset read 0.13 mV higher at ss_cold. The nodeset starts Newton near the
* generator's one DC state, which the default solver and a short pseudo-transient can miss at ss_cold.
vrefin_load refin_source 0 0.8
rrefin_load refin_source refin_load 10k
xgenerator refin_load vref_load vcm_load vref_load vcm_load ib3 vdd 0 refgen
.nodeset v(vcm_load)=0.55 v(xgenerator.tap)=0.55 v(xgenerator.tapf)=0.55

* First integrator, and the second held in reset as its load
xintegrator1 vin x1 vcm vref p1 p1b p1d p1db p2 p2b d1 d1b d0 d0b rstd rstdb ib1 vdd 0 integrator1
xintegrator2 x1 x2 vcm vref p1 p1b p1d p1db p2 p2b p2d p2db d1 d1b d0 d0b hold holdb ib2 vdd 0 integrator2
vhold holdsource 0 {vdd}
rhold holdsource hold 1k
rholdb holdb 0 1k

* Wire loads as in the modulator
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
xwire_hold hold 0 cparasitic C=30f
xwire_holdb holdb 0 cparasitic C=30f
xwire_core_vref vref 0 cparasitic C=20f
xwire_core_vcm vcm 0 cparasitic C=30f

* Shunt every node with 1 TOhm and tighten the truncation error, as the 32-period integrator1 bench that this run
* replaced did, so that its offset figures carry over
.option rshunt=1e12 trtol=1

.end

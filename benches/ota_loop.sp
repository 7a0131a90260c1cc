OTA loop gain in both phase networks

.include ../spice/integrator1.spice
.include ../spice/integrator2.spice

* Both integrators with one OTA output brought out
* o1 and o2 are the OTA outputs, x1 and x2 the integrator outputs. Each copy has its own bias cell
* and references, so that a probe in one copy cannot disturb another.
.subckt integrators x1 o1 x2 o2 p1 p1b p1d p1db p2 p2b p2d p2db d1 d1b d0 d0b clkcmp ib1 ib2 vdd vss
Vvcm vcm_source vss 0.55
Rvcm vcm_source vcm 2k
Vvref vref_source vss 0.8
Rvref vref_source vref 2k
Vvin vin_source vss 0.5
Rvin vin_source vin 2k

* Bias cell, with the reference generator's input diode on ib3
Xbias bias1 bias2 bias3 vdd vss bias
Vib1 bias1 ib1 0
Vib2 bias2 ib2 0
XMrefgen bias3 bias3 vss vss sg13_lv_nmos w=1u l=2u ng=1

Xnetwork1 vin x1 vg1 vcm vref p1 p1b p1d p1db p2 p2b d1 d1b d0 d0b vss vdd vdd vss integrator1_network
Xota1 vcm vg1 o1 ib1 vdd vss ota
Xnetwork2 x1 x2 vg2 vcm vref p1 p1b p1d p1db p2 p2b p2d p2db d1 d1b d0 d0b vss vdd ib2 vdd vss integrator2_network
Xota2 vcm vg2 o2 ib2 vdd vss ota
Xcomparator x2 vcm clkcmp q qb vdd vss comparator

* Hold the DC point through 100 MOhm across C2 and C5
* A switched-capacitor integrator has no DC path at its virtual ground, and switch leakage at 125 C
* would pull a higher resistance off its operating point. These poles sit below 4 kHz, far under the
* band that sets the margins.
Rhold1 x1 vg1 100meg
Rhold2 x2 vg2 100meg
.ends integrators

Vdd vdd 0 {vdd}

* Phase 1: p1, p1d and clkcmp high. Phase 2: p2, p2d and d1 high.
Xota1_p1 x1a o1a x2a x2a vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd vdd ib1a ib2a vdd 0 integrators
Xota1_p2 x1b o1b x2b x2b 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd 0 ib1b ib2b vdd 0 integrators
Xota2_p1 x1c x1c x2c o2c vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd vdd ib1c ib2c vdd 0 integrators
Xota2_p2 x1d x1d x2d o2d 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd 0 ib1d ib2d vdd 0 integrators

* Tian probes at the OTA outputs
Vprobe_ota1_p1 x1a o1a dc 0 ac 0
Iprobe_ota1_p1 0 x1a dc 0 ac 0
Vprobe_ota1_p2 x1b o1b dc 0 ac 0
Iprobe_ota1_p2 0 x1b dc 0 ac 0
Vprobe_ota2_p1 x2c o2c dc 0 ac 0
Iprobe_ota2_p1 0 x2c dc 0 ac 0
Vprobe_ota2_p2 x2d o2d dc 0 ac 0
Iprobe_ota2_p2 0 x2d dc 0 ac 0

.control
save v(x1a) v(o1a) v(x1b) v(o1b) v(x2c) v(o2c) v(x2d) v(o2d)
save i(vprobe_ota1_p1) i(vprobe_ota1_p2) i(vprobe_ota2_p1) i(vprobe_ota2_p2)
save i(v.xota1_p1.vib1) i(v.xota2_p1.vib2)

* Bias currents from the bias cell
op
let ota1_bias_na = i(v.xota1_p1.vib1)*1e9
let ota2_bias_na = i(v.xota2_p1.vib2)*1e9
print ota1_bias_na ota2_bias_na

* Inject voltage
foreach net ota1_p1 ota1_p2 ota2_p1 ota2_p2
  alter vprobe_$net acmag=1
end
ac dec 40 10 1g
set voltage_plot = $curplot
let tv_ota1_p1 = -v(o1a)/v(x1a)
let tv_ota1_p2 = -v(o1b)/v(x1b)
let tv_ota2_p1 = -v(o2c)/v(x2c)
let tv_ota2_p2 = -v(o2d)/v(x2d)

* Inject current
foreach net ota1_p1 ota1_p2 ota2_p1 ota2_p2
  alter vprobe_$net acmag=0
  alter iprobe_$net acmag=1
end
ac dec 40 10 1g

* Combine both into the loop gain
foreach net ota1_p1 ota1_p2 ota2_p1 ota2_p2
  let returned = -i(vprobe_$net)
  let current_ratio = -returned/(1 + returned)
  let voltage_ratio = {$voltage_plot}.tv_$net
  let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
  let magnitude_$net = db(loop)
  let phase_$net = 180/pi*cph(loop)
end

* Crossover, phase there, and loop gain at 100 Hz
meas ac ota1_p1_ugf_hz when magnitude_ota1_p1=0 fall=1
meas ac ota1_p1_crossover_deg find phase_ota1_p1 when magnitude_ota1_p1=0 fall=1
meas ac ota1_p1_gain_db find magnitude_ota1_p1 at=100
meas ac ota1_p2_ugf_hz when magnitude_ota1_p2=0 fall=1
meas ac ota1_p2_crossover_deg find phase_ota1_p2 when magnitude_ota1_p2=0 fall=1
meas ac ota1_p2_gain_db find magnitude_ota1_p2 at=100
meas ac ota2_p1_ugf_hz when magnitude_ota2_p1=0 fall=1
meas ac ota2_p1_crossover_deg find phase_ota2_p1 when magnitude_ota2_p1=0 fall=1
meas ac ota2_p1_gain_db find magnitude_ota2_p1 at=100
meas ac ota2_p2_ugf_hz when magnitude_ota2_p2=0 fall=1
meas ac ota2_p2_crossover_deg find phase_ota2_p2 when magnitude_ota2_p2=0 fall=1
meas ac ota2_p2_gain_db find magnitude_ota2_p2 at=100
let ota1_p1_pm_deg = 180 + ota1_p1_crossover_deg
let ota1_p2_pm_deg = 180 + ota1_p2_crossover_deg
let ota2_p1_pm_deg = 180 + ota2_p1_crossover_deg
let ota2_p2_pm_deg = 180 + ota2_p2_crossover_deg
print ota1_p1_pm_deg ota1_p2_pm_deg ota2_p1_pm_deg ota2_p2_pm_deg

* Lower margin and lower loop gain of each OTA
let ota1_pm_deg = (ota1_p1_pm_deg + ota1_p2_pm_deg - abs(ota1_p1_pm_deg - ota1_p2_pm_deg))/2
let ota2_pm_deg = (ota2_p1_pm_deg + ota2_p2_pm_deg - abs(ota2_p1_pm_deg - ota2_p2_pm_deg))/2
let ota1_gain_db = (ota1_p1_gain_db + ota1_p2_gain_db - abs(ota1_p1_gain_db - ota1_p2_gain_db))/2
let ota2_gain_db = (ota2_p1_gain_db + ota2_p2_gain_db - abs(ota2_p1_gain_db - ota2_p2_gain_db))/2
print ota1_pm_deg ota2_pm_deg ota1_gain_db ota2_gain_db
.endc

.end

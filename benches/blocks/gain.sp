Gazdel OTA gain over the output range

.include ../../spice/integrator1.spice
.include ../../spice/integrator2.spice
.include stages.spice

Vdd vdd 0 {vdd}
Vplus plus_source 0 0.55
Rplus plus_source plus 2k
Vvcm vcm_source 0 0.55
Rvcm vcm_source vcm 2k
Vvref vref_source 0 0.8
Rvref vref_source vref 2k
Vinput input_source 0 0.5
Rinput input_source input 2k

* Integrator in phase 2 after a zero, reset open
Xstage plus vg out input vcm vref 0 vdd 0 vdd vdd 0 vdd 0 0 vdd vdd 0 0 vdd vdd 0 stage1

* Output set across the integrating capacitor
Vset out vg dc 0 ac 1

.control
save v(out) v(vg) v(plus)
dc vset -0.36 0.36 0.01
set wr_singlescale
set wr_vecnames
wrdata gain.txt v(out) v(vg) v(plus)

* Read the gain at three points a second way, from .ac at 1 Hz
foreach point 1 2 3
  if $point = 1
    alter vset dc = -0.2
  end
  if $point = 2
    alter vset dc = 0
  end
  if $point = 3
    alter vset dc = 0.2
  end
  op
  let check_out_$point = v(out)
  print check_out_$point
  ac lin 1 1 1
  let check_gain_$point = db(v(out)/(v(plus) - v(vg)))
  print check_gain_$point
end
.endc

.end

First integrator input offset

.include ../spice/integrator1.spice
.include ../spice/integrator2.spice

* Supply ramp, clock start, end of reset, and the bit's delay after each rising clock edge
.param ramp=5u period=3.90625u clockstart=6u resetend={clockstart + 4.25*period} bitdelay=60n

* Supply, ramped from 0 V so that the run starts from a known state
vsupply vdd 0 pwl(0 0 {ramp} {vdd})

* Input and bandgap tap through their source impedances
vinput input 0 0.4
rinput input vin 10k
cinput vin 0 1p
vreference reference 0 0.8
rreference reference vrefin 10k
creference vrefin 0 1p

* Clock and reset from a driver with 5 ns edges and 1 kOhm output resistance
vclock clock 0 pulse(0 {vdd} {clockstart} 5n 5n {period/2-5n} {period})
rclock clock clk 1k
vreset reset 0 pwl(0 0 {ramp} {vdd} {resetend} {vdd} {resetend+5n} 0)
rreset reset rst 1k

* Bit of 1 in even periods from the first after reset, 0 in odd ones
* It changes in the gap after phase 2, once clkcmp has risen, as the comparator's latch would set it.
vbit bit 0 pulse(0 {vdd} {clockstart+4*period+bitdelay} 2n 2n {period-2n} {2*period})
rbit bit q 1k

* Bias, clock phases and feedback logic
xbias ib1 ib2 ib3 vdd 0 bias
xclock clk p1 p1b p1d p1db p2 p2b p2d p2db clkcmp vdd 0 clkgen
xfeedback q rst p2d bitout d1 d1b d0 d0b rstd rstdb vdd 0 dac

* First integrator, loaded by the second and fed by the reference generator
xintegrator1 vin x1 vcm vref p1 p1b p1d p1db p2 p2b d1 d1b d0 d0b rstd rstdb ib1 vdd 0 integrator1
xintegrator2 x1 x2 vcm vref p1 p1b p1d p1db p2 p2b p2d p2db d1 d1b d0 d0b hold holdb ib2 vdd 0 integrator2
xgenerator vrefin vref vcm vref vcm ib3 vdd 0 refgen

* Hold the second integrator in reset
* With the bit alternating, x2 would run into a rail within the window. Held, its C3 still samples x1 in phase 1
* and its C3 and C4 still load vcm and vref exactly as in the modulator.
vhold holdsource 0 pwl(0 0 {ramp} {vdd})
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

.save v(x1) v(vin) v(vref) v(vcm)

* Shunt every node with 1 TOhm and tighten the truncation error
* Without these, the run stopped with timestep too small near a clock generator edge at tt.
.option rshunt=1e12 trtol=1

.control
let period = 3.90625e-6
let clockstart = 6e-6
let first = 20
let periods = 32
let stop = clockstart + (first + periods)*period + 50n
tran 20n $&stop 0 20n

* Sample 10 ns ahead of each clock edge, before any phase moves
* Each measure writes nothing when it succeeds, and a failed one still reports its error.
* x1 is taken against vcm at the end of phase 2, so that a slow move of vcm drops out.
let at = clockstart + first*period - 10n
meas tran x1_start find v(x1) at=$&at > /dev/null
meas tran vcm_start find v(vcm) at=$&at > /dev/null
let at = clockstart + (first + periods)*period - 10n
meas tran x1_stop find v(x1) at=$&at > /dev/null
meas tran vcm_stop find v(vcm) at=$&at > /dev/null
let held_drift = (x1_stop - vcm_stop) - (x1_start - vcm_start)

* Sample vin and vcm at the end of each phase 1, vref and vcm at the end of each phase 2
* Every sum counts its terms, so that a failed measure leaves a short count rather than an old value.
let vin_sum = 0
let vcm_step_sum = 0
let vref_one_sum = 0
let vref_zero_sum = 0
let found = 0
let index = first
while index < first + periods
  let at = clockstart + index*period + period/2 - 10n
  meas tran vin_$&index find v(vin) at=$&at > /dev/null
  meas tran vcm_sampled_$&index find v(vcm) at=$&at > /dev/null
  let at = clockstart + (index + 1)*period - 10n
  meas tran vref_$&index find v(vref) at=$&at > /dev/null
  meas tran vcm_held_$&index find v(vcm) at=$&at > /dev/null
  let vin_sum = vin_sum + vin_$&index
  let vcm_step_sum = vcm_step_sum + vcm_held_$&index - vcm_sampled_$&index
  let found = found + 1 + 0*(vin_$&index + vcm_held_$&index + vcm_sampled_$&index + vref_$&index)
  if index - 2*floor(index/2) = 0
    let vref_one_sum = vref_one_sum + vref_$&index
  else
    let vref_zero_sum = vref_zero_sum + vref_$&index
  end
  let index = index + 1
end

* Offset referred to the input, with the real vin, vref and vcm steps taken out
* Each period adds 0.15 (vin - vdac + vcm at the end of phase 2 - vcm at the end of phase 1 + offset) to x1.
let vin_mean = vin_sum/periods
let vref_mean = vref_one_sum/(periods/2)
let vref_zero_mean = vref_zero_sum/(periods/2)
let vcm_step_mean = vcm_step_sum/periods
let drift_per_period = held_drift/periods
let raw_offset = drift_per_period/0.15 - (0.4 - 0.8/2)
let integrator1_offset_mv = (drift_per_period/0.15 - (vin_mean - vref_mean/2) - vcm_step_mean)*1e3
let integrator1_offset_abs_mv = abs(integrator1_offset_mv)

* Report only a complete set of samples
let complete = 0
let complete = found + 0*held_drift
if complete = periods
  let drift_uv_per_period = drift_per_period*1e6
  let raw_offset_mv = raw_offset*1e3
  let vin_error_mv = (vin_mean - 0.4)*1e3
  let vref_error_mv = (vref_mean - 0.8)*1e3
  let vref_after_zero_mv = (vref_zero_mean - 0.8)*1e3
  let vcm_step_mv = vcm_step_mean*1e3
  print drift_uv_per_period raw_offset_mv vin_error_mv vref_error_mv vref_after_zero_mv vcm_step_mv
  print integrator1_offset_mv integrator1_offset_abs_mv
else
  echo "Error: integrator1: only $&found of $&periods periods were sampled"
end
rusage all
.endc

.end

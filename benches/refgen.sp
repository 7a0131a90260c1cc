Reference generator under the integrators' switched load
* benches/refgen.py runs this deck, adding step breakpoints at the clock generator's edges and the tolerance

* Time the clock, the run, the bits and the reset release
.param period=3.90625u clockstart=0.5u periods=11 bitdelay=60n resetend={clockstart+2.25*period}
.csparam period={period}
.csparam clockstart={clockstart}
.csparam periods={periods}
.csparam bitdelay={bitdelay}
.csparam supply={vdd}

* Supply the core from its own source, to read its current
vsupply vdd 0 {vdd}
vcore core_vdd 0 {vdd}

* Feed the bandgap tap and the sensor through their source resistance
vbandgap bandgap 0 0.8
rbandgap bandgap vrefin 10k
vsensor sensor 0 0.5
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

* Drive the bits that the ideal loop makes for 0.5 V, one a period from period 0: 00011010110
* The first two fall in reset. Each bit moves bitdelay after the clock's rising edge, which is after p2d has
* fallen, and holds until the next one, as the comparator's SR latch holds it.
vbit bit 0 pwl(0 0
+ {clockstart+3*period+bitdelay} 0 {clockstart+3*period+bitdelay+5n} {vdd}
+ {clockstart+5*period+bitdelay} {vdd} {clockstart+5*period+bitdelay+5n} 0
+ {clockstart+6*period+bitdelay} 0 {clockstart+6*period+bitdelay+5n} {vdd}
+ {clockstart+7*period+bitdelay} {vdd} {clockstart+7*period+bitdelay+5n} 0
+ {clockstart+8*period+bitdelay} 0 {clockstart+8*period+bitdelay+5n} {vdd}
+ {clockstart+10*period+bitdelay} {vdd} {clockstart+10*period+bitdelay+5n} 0)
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
xcore vrefin x2 clkcmp ib3 decision decisionb vref vcm core_vdd 0 refcore

* Load the comparator's own decision with its wire and the DAC logic's input gates
xwire_decision decision 0 cparasitic C=10f
xdecision_load_p decision_load decision vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xdecision_load_n decision_load decision 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1

.save v(vref) v(vcm) v(vrefin) v(p1) v(p2) v(p2d) v(d1) v(d0) i(vcore)

* Start the phases in their clock-low state
* Without this guess the operating point failed at ss_cold in 4 of 12 mismatch samples.
.nodeset v(p1)=0 v(p1b)={vdd} v(p1d)=0 v(p1db)={vdd} v(p2)={vdd} v(p2b)=0 v(p2d)={vdd} v(p2db)=0 v(clkcmp)=0

* Shunt every node with 1 TOhm
* Without it, some mismatch samples stopped with timestep too small at a clkcmp edge.
.option rshunt=1e12

.control
let stop = clockstart + (periods + 0.1)*period
tran 20n $&stop
rusage trantime tranpoints

* Count every measure that fails, so that no figure rests on one
* ngspice keeps a vector's old value when a measure fails, so each is preset to a value it cannot take.
let failures = 0
let high = 0.9*supply
let half = 0.5*supply
let low = 0.1*supply

* Average vref, vrefin, vcm and the core current over the last eight periods
let window_start = clockstart + (periods - 8)*period
let window_stop = clockstart + periods*period
let vref_mean = -1
let vrefin_mean = -1
let vcm_mean = -1
let core_current = 1
meas tran vref_mean avg v(vref) from=$&window_start to=$&window_stop
meas tran vrefin_mean avg v(vrefin) from=$&window_start to=$&window_stop
meas tran vcm_mean avg v(vcm) from=$&window_start to=$&window_stop
meas tran core_current avg i(vcore) from=$&window_start to=$&window_stop
if vref_mean lt 0 or vrefin_mean lt 0 or vcm_mean lt 0 or core_current gt 0
  let failures = failures + 1
end

* Find the residues of every period after reset at the clock generator's own edges
* vcm is sampled as p1 and p2 start to fall. Each period is sorted by the DAC level of the phase 2 before it,
* read from d1 and d0 themselves and checked against the bits of vbit. vref is taken at the end of each of the
* last eight phases 2, sorted by that phase's own level.
let worst_zero = 0
let worst_one = 0
let count_zero = 0
let count_one = 0
let vref_zero = 0
let vref_one = 0
let count_vref_zero = 0
let count_vref_one = 0
compose pattern values 0 0 0 1 1 0 1 0 1 1 0
if length(pattern) ne periods
  let failures = failures + 1
  echo "refgen: the bit pattern does not cover the run"
end
let index = 2
while index lt periods
  let period_start = clockstart + index*period
  let p1_count = index + 1
  let p2_count = index + 2
  let p1_end = -1
  let p2_end = -1
  meas tran p1_end when v(p1)=$&high fall=$&p1_count
  meas tran p2_end when v(p2)=$&high fall=$&p2_count
  if p1_end lt period_start + 0.3*period or p1_end gt period_start + 0.7*period
    let failures = failures + 1
    echo "refgen: phase 1 of period $&index does not end in its period"
  end
  if p2_end lt period_start + period or p2_end gt period_start + 1.2*period
    let failures = failures + 1
    echo "refgen: phase 2 of period $&index does not end in its period"
  end

  * Check that the bit moves inside the gap, with p2d low
  let p2d_count = index + 1
  let p2d_fall = -1
  let p2d_rise = -1
  meas tran p2d_fall when v(p2d)=$&half fall=$&p2d_count
  meas tran p2d_rise when v(p2d)=$&half rise=$&p2d_count
  if p2d_fall lt period_start or p2d_fall gt period_start + bitdelay or p2d_rise lt period_start + bitdelay + 5e-9
    let failures = failures + 1
    echo "refgen: the bit of period $&index moves while p2d is high"
  end

  * Read the DAC level of the phase 2 before, and of this period's own phase 2
  let before = period_start - 0.25*period
  let after = p2_end - 0.25*period
  let d1_before = -1
  let d0_before = -1
  let d1_after = -1
  let d0_after = -1
  meas tran d1_before find v(d1) at=$&before
  meas tran d0_before find v(d0) at=$&before
  meas tran d1_after find v(d1) at=$&after
  meas tran d0_after find v(d0) at=$&after
  let one_before = (d1_before gt high) and (d0_before lt low) and (d0_before gt -0.5)
  let zero_before = (d0_before gt high) and (d1_before lt low) and (d1_before gt -0.5)
  let one_after = (d1_after gt high) and (d0_after lt low) and (d0_after gt -0.5)
  let zero_after = (d0_after gt high) and (d1_after lt low) and (d1_after gt -0.5)
  if (one_before + zero_before) ne 1 or (one_after + zero_after) ne 1
    let failures = failures + 1
    echo "refgen: d1 and d0 do not hold one level around period $&index"
  end
  if one_before ne pattern[index - 1] or one_after ne pattern[index]
    let failures = failures + 1
    echo "refgen: the DAC lines around period $&index do not follow the ideal loop's bits"
  end

  * Sample vcm at both ends and sort the residue by the bit before
  let vcm_p1 = -1
  let vcm_p2 = -1
  let vref_p2 = -1
  meas tran vcm_p1 find v(vcm) at=$&p1_end
  meas tran vcm_p2 find v(vcm) at=$&p2_end
  meas tran vref_p2 find v(vref) at=$&p2_end
  if vcm_p1 lt 0 or vcm_p2 lt 0 or vref_p2 lt 0
    let failures = failures + 1
  end
  let residue = abs(vcm_p1 - vcm_p2)*1e3
  if one_before
    echo "refgen: period $&index after a 1, vcm residue $&residue mV"
    let count_one = count_one + 1
    if residue gt worst_one
      let worst_one = residue
    end
  else
    echo "refgen: period $&index after a 0, vcm residue $&residue mV"
    let count_zero = count_zero + 1
    if residue gt worst_zero
      let worst_zero = residue
    end
  end
  if index ge periods - 8
    if one_after
      let vref_one = vref_one + vref_p2
      let count_vref_one = count_vref_one + 1
    else
      let vref_zero = vref_zero + vref_p2
      let count_vref_zero = count_vref_zero + 1
    end
  end
  let index = index + 1
end

* Check that both bits occur in both sets
if count_zero lt 1 or count_one lt 1 or count_vref_zero lt 1 or count_vref_one lt 1
  let failures = failures + 1
  echo "refgen: the pattern lacks a 0 or a 1"
end

* Report only when every check held
if failures gt 0
  echo "Error: refgen: $&failures checks failed, so no figures are printed"
  quit 1
end

* Scale the vref residue to the phase-2 DAC charge
* A one draws C1 (0.35 pF) from 0.5 V to vref and one C4 half (22.5 fF) from 0 V, 0.123 pC in all.
let vref_residue_mv_per_pc = abs(vref_zero/count_vref_zero - vref_one/count_vref_one)*1e3/0.123

* Take the worst vcm residue after a 0 and after a 1
let vcm_residue_zero_mv = worst_zero
let vcm_residue_one_mv = worst_one
let vcm_residue_mv = worst_zero
if worst_one gt worst_zero
  let vcm_residue_mv = worst_one
end

* Compare the means with their targets
let vref_error_pct = abs(vref_mean - vrefin_mean)/vrefin_mean*100
let vcm_error_pct = abs(vcm_mean - 0.55)/0.55*100
let core_current_ua = -core_current*1e6
print vref_error_pct vcm_error_pct vref_residue_mv_per_pc vcm_residue_zero_mv vcm_residue_one_mv vcm_residue_mv
print core_current_ua count_zero count_one
.endc
.end

Bias start-up from a 10 us supply ramp

* Ramped supply through its source resistance
vramp ramp 0 pwl 0 0 10u {vdd}
rramp ramp vddramp 100
xbias ib1 ib2 ib3 vddramp 0 bias

* Receiving blocks of the ramped cell, OTAs as followers
* ib2 also feeds the four diodes that scale OTA2's bias in the second integrator.
vout1 ib1 load1 0
vout2 ib2 load2 0
vout3 ib3 load3 0
rtop vddramp mid 1meg
rbottom mid 0 1meg
xota1 mid out1 out1 load1 vddramp 0 ota
xota2 mid out2 out2 load2 vddramp 0 ota
xshare1 load2 load2 0 0 sg13_lv_nmos w=1u l=2u ng=2
xshare2 load2 load2 0 0 sg13_lv_nmos w=1u l=2u ng=2
xshare3 load2 load2 0 0 sg13_lv_nmos w=1u l=2u ng=2
xshare4 load2 load2 0 0 sg13_lv_nmos w=1u l=2u ng=2
vrefin refin 0 pwl 0 0 10u 0.8
rrefin refin vrefin 10k
xrefgen vrefin vref vcm vref vcm load3 vddramp 0 refgen

* Reference copy on a steady supply with the same loads
vsteady steady 0 {vdd}
rsteady steady vddwork 100
xwork work1 work2 work3 vddwork 0 bias
vwork1 work1 held1 0
vwork2 work2 held2 0
vwork3 work3 held3 0
rtopwork vddwork midwork 1meg
rbottomwork midwork 0 1meg
xotawork1 midwork outwork1 outwork1 held1 vddwork 0 ota
xotawork2 midwork outwork2 outwork2 held2 vddwork 0 ota
xsharework1 held2 held2 0 0 sg13_lv_nmos w=1u l=2u ng=2
xsharework2 held2 held2 0 0 sg13_lv_nmos w=1u l=2u ng=2
xsharework3 held2 held2 0 0 sg13_lv_nmos w=1u l=2u ng=2
xsharework4 held2 held2 0 0 sg13_lv_nmos w=1u l=2u ng=2
vrefwork refwork 0 0.8
rrefwork refwork vrefwork 10k
xrefgenwork vrefwork vrefheld vcmheld vrefheld vcmheld held3 vddwork 0 refgen

* The copy's mirror gate is forced into conduction for the operating point and its start-up is
* held idle, so that its current is the working value whether or not the start-up circuit works.
.ic v(xwork.pgate)={vdd-0.35} v(xwork.sense)={vdd}

.control
tran 20n 40u

* Settled currents of both copies
meas tran ramped1 avg i(vout1) from=35u to=40u
meas tran ramped2 avg i(vout2) from=35u to=40u
meas tran ramped3 avg i(vout3) from=35u to=40u
meas tran working1 avg i(vwork1) from=35u to=40u
meas tran working2 avg i(vwork2) from=35u to=40u
meas tran working3 avg i(vwork3) from=35u to=40u

* Find the last time each port is below 90% of its working current
let stop = time[length(time) - 1]
let t90 = 0
let error = 0
foreach port 1 2 3
  let target = 0.9 * working$port
  let late = vecmax(time * (i(vout$port) lt target))
  if late > t90
    let t90 = late
  end
  let deviation = 100 * abs(ramped$port - working$port) / working$port
  if deviation > error
    let error = deviation
  end
end

* Report
if t90 >= stop
  echo "bias current below 90% of the working current at the end of the run"
end
let t90_us = t90 * 1e6
let settled_error_pct = error
let working_na = working1 * 1e9
print t90_us settled_error_pct working_na
.endc

.end

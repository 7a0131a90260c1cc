Bias start-up from a 10 us supply ramp

* Ramped supply through its source resistance. The dc value is the supply that the working-state
* operating point below uses; the transient follows the ramp from 0 V.
vramp ramp 0 dc {vdd} pwl 0 0 10u {vdd}
rramp ramp vddramp 100
xbias ib1 ib2 ib3 vddramp 0 bias

* Receiving blocks, OTAs as followers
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
vrefin refin 0 dc 0.8 pwl 0 0 10u 0.8
rrefin refin vrefin 10k
xrefgen vrefin vref vcm vref vcm load3 vddramp 0 refgen

* The working state is the operating point of this same instance on the steady supply, so that
* mismatch samples compare the cell with itself. The mirror gate is set into conduction and the
* start-up idle as the operating point starts, so that it finds the working state whether or not
* the start-up circuit works. At the start of the ramp the supply is 0 V and the only solution is
* the dead cell, so these settings do not start the ramped run.
.nodeset v(xbias.pgate)={vdd-0.35} v(xbias.sense)={vdd}

.control
* Working currents on the steady supply
op
let working1 = i(vout1)
let working2 = i(vout2)
let working3 = i(vout3)

tran 20n 40u

* Settled currents after the ramp
meas tran ramped1 avg i(vout1) from=35u to=40u
meas tran ramped2 avg i(vout2) from=35u to=40u
meas tran ramped3 avg i(vout3) from=35u to=40u

* Find the last time each port is below 90% of its working current
let stop = time[length(time) - 1]
let t90 = 0
let error = 0
foreach port 1 2 3
  let target = 0.9 * op1.working$port
  let late = vecmax(time * (i(vout$port) lt target))
  if late > t90
    let t90 = late
  end
  let deviation = 100 * abs(ramped$port - op1.working$port) / op1.working$port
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
let working_na = op1.working1 * 1e9
print t90_us settled_error_pct working_na
.endc

.end

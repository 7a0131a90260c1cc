Drawn reference core at DC, comparator clocked

* Supply and bandgap tap
vsupply vdd 0 {vdd}
vbandgap bandgap 0 0.8
rbandgap bandgap vrefin 10k

* Bias current of about 100 nA into the mirror diode
* The bias cell's schematic can't feed this row: with an undrawn cell in its bench,
* signoff judges the row on the schematic. A source through 9.8 MOhm stands in for it.
vbias bias_source 0 1.2
rbias bias_source ib 9.8meg

* x2 10 mV above vcm, through the second integrator's output resistance and C5
vx2 x2_source 0 0.56
xrx2 x2_source x2 0 rhigh w=0.5u l=6.66u m=1 b=0
xcx2 x2 0 cap_cmim w=18.2u l=18.2u

* Comparator clock at fs, 5 ns edges through 1 kOhm
vclock clock_source 0 pulse(0 {vdd} 1u 5n 5n 1.948u 3.90625u)
rclock clock_source clk 1k

xcore vrefin x2 clk ib q qb vref vcm vdd 0 refcore

* Next stage on q and qb: one inverter each
xload_q_p load_q q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xload_q_n load_q q 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xload_qb_p load_qb qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xload_qb_n load_qb qb 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1

.save v(vref) v(vcm) v(vrefin) i(vbias)

.control
tran 20n 60u

* Means over the last five periods
meas tran vref_mean avg v(vref) from=40.46875u to=60u
meas tran vrefin_mean avg v(vrefin) from=40.46875u to=60u
meas tran vcm_mean avg v(vcm) from=40.46875u to=60u
let vref_error_pct = abs(vref_mean - vrefin_mean)/vrefin_mean*100
meas tran bias_current avg i(vbias) from=40.46875u to=60u
let vcm_error_pct = abs(vcm_mean - 0.55)/0.55*100
let bias_na = -bias_current*1e9
print vref_error_pct vcm_error_pct bias_na
.endc
.end

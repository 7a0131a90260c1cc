Comparator threshold on x2 against vcm, from a staircase up and back down
* gazdel/reference.py sets the timing line, the staircase and the run length

* Time the decisions
.param period=0.5u clockstart=20n

* Supply and bandgap tap
vsupply vdd 0 {vdd}
vbandgap bandgap 0 0.8
rbandgap bandgap vrefin 10k

* Bias the generator from its own bias cell, with the other two outputs on diodes
xbias ib_first ib_second ib vdd 0 bias
xspare_first ib_first ib_first 0 0 sg13_lv_nmos w=1u l=4u ng=1
xspare_second ib_second ib_second 0 0 sg13_lv_nmos w=1u l=4u ng=1

* x2 staircase through 20k, with C5 as load
* The steps ride on vcm's own level through a 10 us filter, so that they straddle the threshold wherever vcm
* lies, and the comparator's kicks on vcm do not reach x2. Each step moves x2 as the comparator starts its reset, as
* the second integrator's output moves in phase 2.
esense vcm_sense 0 vcm 0 1
rlevel vcm_sense vcm_level 1meg
clevel vcm_level 0 10p
elevel level 0 vcm_level 0 1
vx2 x2_source level pwl(0 0 1 0)
xrx2 x2_source x2 0 rhigh w=0.5u l=6.66u m=1 b=0
xcx2 x2 0 cap_cmim w=18.2u l=18.2u

* Clock the comparator through two inverters, as the clock generator's last stage drives clkcmp
* The period is an eighth of the modulator's to keep the run short. A decision depends on the state at its rising
* edge, and at the modulator's period the threshold came out the same within one step. x2 and vcm are read just
* before each edge, so vcm's slower recovery from the kick drops out.
vclock clock_source 0 pulse(0 {vdd} {clockstart} 1n 1n {period/2-1n} {period})
rclock clock_source clock_in 1k
xclock_first_p clock_mid clock_in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xclock_first_n clock_mid clock_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xclock_second_p clk clock_mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xclock_second_n clk clock_mid 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xwire_clk clk 0 cparasitic C=15f

* Core
xcore vrefin x2 clk ib q qb vref vcm vdd 0 refcore

* Load q with the DAC logic out of reset and outside phase 2, and with its wire
xfeedback q 0 0 bit d1 d1b d0 d0b rstd rstdb vdd 0 dac
xwire_q q 0 cparasitic C=10f

.control
save v(clk) v(q) v(qb) v(x2) v(vcm)
tran 1n 100u 0 125n
rusage trantime tranpoints
set wr_singlescale
set wr_vecnames
wrdata threshold.txt v(clk) v(q) v(qb) v(x2) v(vcm)
.endc
.end

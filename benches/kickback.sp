Comparator kickback on vcm

* Supply and bandgap tap
vsupply vdd 0 {vdd}
vbandgap bandgap 0 0.8
rbandgap bandgap vrefin 10k

* Bias currents, one bias cell per core
xbias_low ib_low spare_low_first spare_low_second vdd 0 bias
xbias_plain ib_plain spare_plain_first spare_plain_second vdd 0 bias
xspare_low_first spare_low_first spare_low_first 0 0 sg13_lv_nmos w=1u l=4u ng=1
xspare_low_second spare_low_second spare_low_second 0 0 sg13_lv_nmos w=1u l=4u ng=1
xspare_plain_first spare_plain_first spare_plain_first 0 0 sg13_lv_nmos w=1u l=4u ng=1
xspare_plain_second spare_plain_second spare_plain_second 0 0 sg13_lv_nmos w=1u l=4u ng=1

* x2 levels of the first and second decision, set by the threshold search
.param first_lowkick=0.5 first_plain=0.5 second_lowkick=0.55 second_plain=0.55

* x2 sources: 20k output resistance and C5 as load
* x2 moves while the comparators reset, as the second integrator's output does in phase 2.
vx2_low x2_low_source 0 pwl(0 {first_lowkick} 2u {first_lowkick} 2.1u {second_lowkick})
xrx2_low x2_low_source x2_low 0 rhigh w=0.5u l=6.66u m=1 b=0
xcx2_low x2_low 0 cap_cmim w=18.2u l=18.2u
vx2_plain x2_plain_source 0 pwl(0 {first_plain} 2u {first_plain} 2.1u {second_plain})
xrx2_plain x2_plain_source x2_plain 0 rhigh w=0.5u l=6.66u m=1 b=0
xcx2_plain x2_plain 0 cap_cmim w=18.2u l=18.2u

* Two decisions, at 20 ns and 3.92 us, through two inverters, one line to both cores
vclock clock_source 0 pulse(0 {vdd} 20n 1n 1n 1.8u 3.9u)
rclock clock_source clock_in 1k
xclock_first_p clock_mid clock_in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xclock_first_n clock_mid clock_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xclock_second_p clk clock_mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xclock_second_n clk clock_mid 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xwire_clk clk 0 cparasitic C=20f

* Cores side by side
xcore_low vrefin x2_low clk ib_low q_low qb_low vref_low vcm_low vdd 0 refcore
xcore_plain vrefin x2_plain clk ib_plain q_plain qb_plain vref_plain vcm_plain vdd 0 refcore_plain

* Next stage on q: the feedback logic out of reset, outside phase 2, with the wire to it
xdac_low q_low 0 0 bit_low d1_low d1b_low d0_low d0b_low rstd_low rstdb_low vdd 0 dac
xwire_q_low q_low 0 cparasitic C=10f
xdac_plain q_plain 0 0 bit_plain d1_plain d1b_plain d0_plain d0b_plain rstd_plain rstdb_plain vdd 0 dac
xwire_q_plain q_plain 0 cparasitic C=10f

* Probe ports only, whose names the extracted cores keep
.save v(clk) v(vcm_low) v(vcm_plain) v(q_low) v(qb_low) v(q_plain) v(qb_plain)

.control
tran 1n 4.17u 0 10n

* Both decisions, and vcm before the second edge
meas tran first_level_lowkick find v(q_low) at=1.5u
meas tran first_level_plain find v(q_plain) at=1.5u
meas tran level_lowkick find v(q_low) at=4.1u
meas tran level_plain find v(q_plain) at=4.1u
meas tran baseline_lowkick find v(vcm_low) at=3.9u
meas tran baseline_plain find v(vcm_plain) at=3.9u

* Waveforms for the kickback peaks
set wr_singlescale
wrdata kickback.txt v(clk) v(vcm_low) v(vcm_plain) v(q_low) v(qb_low) v(q_plain) v(qb_plain)
.endc
.end

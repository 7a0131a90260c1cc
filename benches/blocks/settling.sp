Gazdel OTA settling in its integrator

.include ../../spice/integrator1.spice
.include ../../spice/integrator2.spice
.include stages.spice

Vdd vdd 0 {vdd}
Vvcm vcm_source 0 0.55
Rvcm vcm_source vcm 2k
Vvref vref_source 0 0.8
Rvref vref_source vref 2k

* Integrator under test, with its OTA's input on vcm as in the modulator
Xstage vcm vg out input vcm vref p1 p1b p1d p1db p2 p2b p2d p2db d1 d1b d0 d0b rstd rstdb vdd 0 stage1

* Input through its source impedance
Rinput input_source input 10k
Cinput input 0 1p

* Phase drivers with 1 kOhm output resistance, and the wire loads of the modulator
Rp1 p1_source p1 1k
Rp1b p1b_source p1b 1k
Rp1d p1d_source p1d 1k
Rp1db p1db_source p1db 1k
Rp2 p2_source p2 1k
Rp2b p2b_source p2b 1k
Rp2d p2d_source p2d 1k
Rp2db p2db_source p2db 1k
Rd1 d1_source d1 1k
Rd1b d1b_source d1b 1k
Rd0 d0_source d0 1k
Rd0b d0b_source d0b 1k
Rrstd rstd_source rstd 1k
Rrstdb rstdb_source rstdb 1k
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

.end

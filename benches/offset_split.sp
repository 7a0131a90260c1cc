OTA1 input offset with mismatch on one device group

.include ota_split.spice
.include bias_split.spice

Vdd vdd 0 {vdd}
Vplus plus_source 0 0.55
Rplus plus_source plus 2k

* Bias cell with OTA2's and the reference generator's input diodes, which draw no mismatch
Xbias ib1 ib2 ib3 vdd 0 bias
XMota2 ib2 ib2 0 0 sg13_lv_nmos w=1u l=2u ng=2 mm_ok=0
XMrefgen ib3 ib3 0 0 sg13_lv_nmos w=1u l=2u ng=1 mm_ok=0

* OTA1 as a follower at vcm
Xota plus out out ib1 vdd 0 ota

.control
op
let offset = v(plus) - v(out)
echo "offset_v = $&offset"
.endc

.end

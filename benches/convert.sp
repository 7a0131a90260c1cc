Gazdel conversion of a DC input

.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include ../spice/gazdel.spice

* Supply ramp, clock start, end of reset and input level
.param ramp=10u period=3.90625u clockstart=11u resetend=50.7656u input=0.5

* Supply
vsupply vdd 0 pwl(0 0 {ramp} {vdd})

* Sensor input and reference through their source impedances
vinput input 0 {input}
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

* Modulator with the decimator input as its load
xgazdel vdd 0 vin vrefin clk rst bitout gazdel
xwire_bitout bitout 0 cparasitic C=20f

.end

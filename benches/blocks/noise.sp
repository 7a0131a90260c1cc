Gazdel OTA noise in the phase-2 network

.include ../../spice/integrator1.spice
.include ../../spice/integrator2.spice
.include stages.spice

* KLU gives wrong .noise results, so the run takes the Sparse solver
.options sparse

Vdd vdd 0 {vdd}
Vplus plus 0 dc 0.55 ac 1
Vvcm vcm_source 0 0.55
Rvcm vcm_source vcm 2k noisy=0
Vvref vref_source 0 0.8
Rvref vref_source vref 2k noisy=0
Vinput input_source 0 0.5
Rinput input_source input 2k noisy=0

* Integrator in phase 2 after a zero, reset open
Xstage plus vg out input vcm vref 0 vdd 0 vdd vdd 0 vdd 0 0 vdd vdd 0 0 vdd vdd 0 stage1

* Hold the DC point across the integrating capacitor, without noise of its own
* The pole that this resistor adds lies near 700 Hz for C2 and 3 kHz for C5. The input-referred density is
* a ratio at each frequency and does not depend on it.
Rhold out vg 100meg noisy=0

* The bias cell's rhigh alone, sized as in the netlist, fed through a noiseless 1 GOhm
Vrhigh rhigh_source 0 dc 0.3 ac 1
Rrhigh rhigh_source rhigh 1g noisy=0
Xrhigh rhigh 0 0 rhigh w=0.5e-6 l=46e-6 b=23

.control
set sqrnoise
set filetype=ascii
noise v(out) vplus dec 20 1 1g 1
setplot noise1
write noise.raw
noise v(rhigh) vrhigh lin 1 10k 10k
setplot noise3
let rhigh_output = onoise_spectrum
let rhigh_input = inoise_spectrum
print rhigh_output rhigh_input
.endc

.end

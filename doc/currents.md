# Block supply currents

Every block of the modulator draws its current through its own vdd pin. The table gives each block's current at
typical process, 1.2 V and 27 C, averaged over 8 whole clock periods of a conversion at vin = 0.5 V DC. The
reference core (refcore) is the netlist extracted from its layout with each device's fingers merged, and every
other block is its schematic.

| Block | Contents | Current at tt (uA) | Share |
|---|---|---|---|
| bias | current reference with start-up and its three 100 nA outputs | 0.495 | 8.8% |
| clkgen | clock generator and the phase lines | 0.322 | 5.7% |
| dac | feedback logic and reset drivers, with the DAC and reset lines | 0.034 | 0.6% |
| integrator1 | OTA1 with its switches | 2.312 | 41.2% |
| integrator2 | OTA2 with its switches | 0.496 | 8.8% |
| refcore | reference generator, comparator and SR latch, with the DAC charge from vref | 1.950 | 34.8% |
| total | | 5.608 | 100% |

The bias cell's current includes the outputs ib1, ib2 and ib3 that it sources, so the OTAs and the reference
generator, which mirror them, carry only the rest of their own current. A block also carries the charge of the
lines and gates that it drives, so the clock generator's row includes the phase lines, and refcore's includes the
DAC charge drawn from vref. The charge that C1 samples from vin comes from the input source and is in no row.

## Measurement

benches/currents.py writes a copy of the top level from spice/gazdel.spice, in which each block's vdd pin is moved
to a net of its own and fed from the supply through a 0 V source. It fails if a block's instance or its vdd pin is
not found, or if anything else on the top level is left on vdd. The testbench is the convert bench's: vdd is ramped
from 0 V in 10 us, rst is released in the first phase 1 that starts 40 us after vdd passes 1.08 V, and 16 periods
of conversion follow. Each current is the charge through its source over the last 8 periods (85.22 to 116.47 us),
divided by their length. The supply source carried 5.608 uA over the same periods, and the script fails where the
sum of the blocks differs from it by more than 0.5%. The simulator options are the configuration's (method=gear
reltol=1e-4).

The run of 2026-12-25 (`python3 benches/currents.py build/currents`) took 194 CPU s.

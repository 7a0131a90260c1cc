* Reference core with the plain StrongArm

.subckt refcore_plain vrefin x2 clk ib q qb vref vcm vdd vss
xgenerator vrefin vref vcm vref vcm ib vdd vss refgen
xcomparator x2 vcm clk q qb vdd vss strongarm_plain
.ends

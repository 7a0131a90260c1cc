* Reference core with the low-kickback comparator

.subckt refcore vrefin x2 clk ib q qb vref vcm vdd vss
xgenerator vrefin vref vcm vref vcm ib vdd vss refgen
xcomparator x2 vcm clk q qb vdd vss comparator
.ends

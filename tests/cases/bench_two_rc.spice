* two equal RC sections with an ideal unity buffer between them
.subckt gmc_lpf vdd vss vin vout ibias
r1 vin n1 $resistance
c1 n1 vss $capacitance
ebuffer n2 vss n1 vss 1
r2 n2 vout $resistance
c2 vout vss $capacitance
rbias ibias vss 1meg
.ends

* single RC low-pass
.subckt gmc_lpf vdd vss vin vout ibias
r1 vin vout $resistance
c1 vout vss $capacitance
rbias ibias vss 1meg
.ends

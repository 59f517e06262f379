* a known resistor from vdd to vss
.subckt gmc_lpf vdd vss vin vout ibias
rload vdd vss $resistance
rout vout vss 1meg
rbias ibias vss 1meg
.ends

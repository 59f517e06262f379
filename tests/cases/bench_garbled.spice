* a resistor whose value ngspice cannot read
.subckt gmc_lpf vdd vss vin vout ibias
rload vin vout ten
rbias ibias vss 1meg
.ends

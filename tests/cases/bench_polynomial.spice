* vout = vin + a2 d^2 + a3 d^3 with d = vin - vdd/2
.subckt gmc_lpf vdd vss vin vout ibias
bdeviation d vss v = v(vin, vss) - v(vdd, vss)/2
bout vout vss v = v(vin, vss) + $a2*v(d)*v(d) + $a3*v(d)*v(d)*v(d)
rbias ibias vss 1meg
.ends

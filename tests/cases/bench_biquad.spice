* ideal gm-C biquad: G1 charges C1 at n1 from vin - vout, G2 charges C2 at vout from n1 - vout
.subckt gmc_lpf vdd vss vin vout ibias
g1 vss n1 vin vout $gm
c1 n1 vss $c1
g2 vss vout n1 vout $gm
c2 vout vss $c2
rbias ibias vss 1meg
.ends

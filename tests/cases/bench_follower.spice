* follower made of a high-gain VCVS with an offset source in series with its input
.subckt gmc_lpf vdd vss vin vout ibias
voffset plus vin $offset
eamplifier vout vss plus vout $gain
rbias ibias vss 1meg
.ends

* lpf: a stand-in netlist whose hash the run's report lists
.subckt lpf vdd vss vin vout ibias
r1 vin vout 1k
c1 vout vss 159n
.ends

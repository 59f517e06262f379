* MIM units and no parasitic capacitance at all
.subckt flat
X0 c1 vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X1 c2 vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
.ends

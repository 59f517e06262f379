* parasitics on c2, which has no MIM unit
.subckt flat
X0 c1 vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X1 c1 vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
C0 c1 vss 0.1p
C1 c2 vss 30.5f
.ends

* an unlabelled island of metal beside the two banks
.subckt flat
X0 c1 vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X1 c2 vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
C0 c1 vss 0.1p
C1 c2 vss 30.5f
C2 a_9264_40# vss 50f
.ends

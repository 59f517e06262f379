* two banks as Magic's ext2spice writes them, capacitors in both node orders
.subckt flat
X0 c1 vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X1 c2 vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X2 c1 vss sky130_fd_pr__cap_mim_m3_1
+ l=20 w=20
C0 c1 vss 0.1p
C1 vss c1 20f
C2 c2 vss 30.5f
C3 VSUBS c2 1.5f $ **FLOATING
C4 c1 VSUBS 4f $ **FLOATING
C5 c1 c2 0.25f
C6 c2 c1 250a
C7 vss VSUBS 60f $ **FLOATING
.ends

* the two banks of extraction_two_banks.spice, c2 first and every capacitor's nodes swapped
.subckt flat
X1 c2 vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X0 c1 vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X2 c1 vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
C6 c1 c2 250a
C5 c2 c1 0.25f
C3 c2 VSUBS 1.5f $ **FLOATING
C2 vss c2 30.5f
C7 VSUBS vss 60f $ **FLOATING
C4 VSUBS c1 4f $ **FLOATING
C1 c1 vss 20f
C0 vss c1 0.1p
.ends

* The same pair after Magic's ext2spice merge conservative: M = 2 and the first finger's areas
.subckt pair d_a d_b s g vss
X0 d_a g s vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=5.0 as=3.0 ps=9.0 w=4 l=0.5 M=2
X2 d_b g s vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=5.0 as=2.0 ps=7.0 w=4 l=0.5 M=2
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=5.0 as=0 ps=0 w=4 l=0.5 M=1
C0 d_a vss 1.5f
C1 d_b vss 1.5f
.ends

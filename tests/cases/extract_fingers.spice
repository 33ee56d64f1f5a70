* Four-finger pair as Magic writes it, one device a finger, for the merged-extraction tests
* Fingers of each side are drawn both ways round with unequal end areas, and one shorted dummy
* sits at the end.
.subckt pair d_a d_b s g vss
X0 d_a g s vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=5.0 as=3.0 ps=9.0 w=4 l=0.5
X1 s g d_a vss sky130_fd_pr__nfet_01v8 ad=2.0 pd=7.0 as=1.0 ps=5.0 w=4 l=0.5
X2 d_b g s vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=5.0 as=2.0 ps=7.0 w=4 l=0.5
X3 s g d_b vss sky130_fd_pr__nfet_01v8 ad=3.0 pd=9.0 as=1.0 ps=5.0 w=4 l=0.5
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=5.0 as=0 ps=0 w=4 l=0.5
C0 d_a vss 1.5f
C1 d_b vss 1.5f
.ends

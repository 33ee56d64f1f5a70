* Schematic of the same pair, for the device map test
.subckt pair d_a d_b s g vss
xa1 d_a g s vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.5 as=2.5 pd=6 ps=8
xa2 d_a g s vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.5 as=2.5 pd=6 ps=8
xb1 d_b g s vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=2 as=1.5 pd=7 ps=6
xb2 d_b g s vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=2 as=1.5 pd=7 ps=6
.ends pair

* RF transistor pair
.subckt rf_fet d g cg vss

* common source, 24 fingers of 2 um, one instance a finger so that each
* finger gets the kit's width-dependent corner shift of the one-finger bias copy
xm1_1 s2 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
xm1_2 s2 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
xm1_3 s2 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
xm1_4 s2 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
xm1_5 s2 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
xm1_6 s2 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
xm1_7 s2 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
xm1_8 s2 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
xm1_9 s2 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
xm1_10 s2 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
xm1_11 s2 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
xm1_12 s2 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
xm1_13 s2 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
xm1_14 s2 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
xm1_15 s2 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
xm1_16 s2 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
xm1_17 s2 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
xm1_18 s2 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
xm1_19 s2 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
xm1_20 s2 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
xm1_21 s2 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
xm1_22 s2 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
xm1_23 s2 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
xm1_24 s2 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6

* common-gate cascode, 24 fingers of 1 um
xm2_1 d cg s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm2_2 d cg s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm2_3 d cg s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm2_4 d cg s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm2_5 d cg s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm2_6 d cg s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm2_7 d cg s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm2_8 d cg s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm2_9 d cg s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm2_10 d cg s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm2_11 d cg s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm2_12 d cg s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm2_13 d cg s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm2_14 d cg s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm2_15 d cg s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm2_16 d cg s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm2_17 d cg s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm2_18 d cg s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm2_19 d cg s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm2_20 d cg s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm2_21 d cg s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm2_22 d cg s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm2_23 d cg s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
xm2_24 d cg s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6

.ends rf_fet

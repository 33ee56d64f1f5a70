* RF transistor pair
.subckt rf_fet d g cg vss

* common source, 24 fingers of 2 um for about 3.5 mS at 250 uA
* Fingers are counted with m, not nf, so each keeps the width of the one-finger bias copy
* and gets the same width-dependent corner shift from the kit's model.
xm1 s2 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=24 ad=0.3 as=0.3 pd=2.6 ps=2.6

* common-gate cascode, 24 fingers of 1 um, isolation for stability to 10 GHz
xm2 d cg s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=24 ad=0.15 as=0.15 pd=1.6 ps=1.6
.ends rf_fet

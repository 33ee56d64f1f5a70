* bb_pair
.subckt bb_pair inp inn outp outn tail well

* 192 fingers of 5/0.5 keep 10 uA in weak inversion, and 480 um2 each gives 0.38 mV offset sigma
xinp outn inp tail well sky130_fd_pr__pfet_01v8 w=960 l=0.5 nf=192 ad=139.2 as=140.6 pd=1016 ps=1026
xinn outp inn tail well sky130_fd_pr__pfet_01v8 w=960 l=0.5 nf=192 ad=139.2 as=140.6 pd=1016 ps=1026

.ends bb_pair

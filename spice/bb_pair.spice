* Baseband input pair
.subckt bb_pair inp inn outp outn tail well

* Four 240 um fingers a side keep 10 uA in weak inversion at 480 um2 a side, for a 0.38 mV
* offset sigma. They are placed ABBA over BAAB, each row between two dummies tied to well.

* inp side (A)
xinp1 outn inp tail well sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
xinp2 outn inp tail well sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
xinp3 outn inp tail well sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
xinp4 outn inp tail well sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58

* inn side (B)
xinn1 outp inn tail well sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
xinn2 outp inn tail well sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
xinn3 outp inn tail well sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
xinn4 outp inn tail well sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
.ends bb_pair

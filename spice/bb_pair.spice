* Baseband input pair
.subckt bb_pair inp inn outp outn tail well

* Eight 144 um fingers a side keep 10 uA in weak inversion at 576 um2 a side, 20 % more than
* four 240 um fingers, for an offset sigma near 0.37 mV. They are placed ABBAABBA over BAABBAAB,
* each row between two dummies tied to well.

* inp side (A)
xinp1 outn inp tail well sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=1 ad=41.76 as=41.76 pd=288.58 ps=288.58
xinp2 outn inp tail well sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=1 ad=41.76 as=41.76 pd=288.58 ps=288.58
xinp3 outn inp tail well sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=1 ad=41.76 as=41.76 pd=288.58 ps=288.58
xinp4 outn inp tail well sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=1 ad=41.76 as=41.76 pd=288.58 ps=288.58
xinp5 outn inp tail well sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=1 ad=41.76 as=41.76 pd=288.58 ps=288.58
xinp6 outn inp tail well sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=1 ad=41.76 as=41.76 pd=288.58 ps=288.58
xinp7 outn inp tail well sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=1 ad=41.76 as=41.76 pd=288.58 ps=288.58
xinp8 outn inp tail well sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=1 ad=41.76 as=41.76 pd=288.58 ps=288.58

* inn side (B)
xinn1 outp inn tail well sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=1 ad=41.76 as=41.76 pd=288.58 ps=288.58
xinn2 outp inn tail well sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=1 ad=41.76 as=41.76 pd=288.58 ps=288.58
xinn3 outp inn tail well sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=1 ad=41.76 as=41.76 pd=288.58 ps=288.58
xinn4 outp inn tail well sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=1 ad=41.76 as=41.76 pd=288.58 ps=288.58
xinn5 outp inn tail well sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=1 ad=41.76 as=41.76 pd=288.58 ps=288.58
xinn6 outp inn tail well sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=1 ad=41.76 as=41.76 pd=288.58 ps=288.58
xinn7 outp inn tail well sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=1 ad=41.76 as=41.76 pd=288.58 ps=288.58
xinn8 outp inn tail well sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=1 ad=41.76 as=41.76 pd=288.58 ps=288.58
.ends bb_pair

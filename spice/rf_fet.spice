* RF transistor pair
.subckt rf_fet d g cg vss dnw

* Both devices sit in a p-well over a deep n-well, with their bodies and the p-well's taps on
* vss and the deep n-well's n-well ring on dnw, which rf_stage ties to vdd. The well junctions
* are no devices of the kit's extraction, so dnw joins nothing here; the benches carry them
* (spice/offcore.spice, die_ground).

* Four wide fingers a device, counted with m, because Magic extracts one device per gate
* finger and every extracted device costs about 0.6 % of the chain time. The bias copy in
* rf_stage is half a finger of each device, because narrower fingers fall in another model bin.

* common source, 4 fingers of 12 um for about 3 mS at 204 uA
xm1 s2 g vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=4 ad=1.98 as=2.85 pd=12.33 ps=18.48

* common-gate cascode, 4 fingers of 6 um, isolation for stability to 10 GHz
xm2 d cg s2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 m=4 ad=0.99 as=1.43 pd=6.33 ps=9.48
.ends rf_fet

* thr_dac
.subckt thr_dac thr0 thr1 thr2 thr3 thr4 thr5 outp outn ib en vdd vss

* unit mirror, 1.02 uA over 57 1/2 fingers of 1/8 gives 17.7 nA a unit
* The finger count and bias_gen's input current set the step against the 20 uA tail of the
* input pair, for 0.198 mV at the baseband input at ss_hot, with 12.05 mV of span left at ff,
* 1.9 V and 0 C. The half finger is two in series.
xdiode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 m=57 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhalf1 half1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhalf2 ib ib half1 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fixed 1.2 units into outp
* It moves every rising trip down by 0.6 step, so the rising trips of codes 0 and 63 sit
* symmetrically about zero once the comparator's half hysteresis (0.7 step) and its offset
* of about -0.02 mV are added.
xfixed outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff ib en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 0, 1 unit
xinv0p thr0_b thr0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv0n thr0_b thr0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf0p thr0_t thr0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf0n thr0_t thr0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit0 source0 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteerp0 outp thr0_b source0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteern0 outn thr0_t source0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1, 2 units
xinv1p thr1_b thr1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1n thr1_b thr1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf1p thr1_t thr1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf1n thr1_t thr1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit1 source1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteerp1 outp thr1_b source1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteern1 outn thr1_t source1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2, 4 units
xinv2p thr2_b thr2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2n thr2_b thr2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf2p thr2_t thr2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf2n thr2_t thr2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit2 source2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteerp2 outp thr2_b source2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteern2 outn thr2_t source2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 3, 8 units
xinv3p thr3_b thr3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv3n thr3_b thr3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf3p thr3_t thr3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf3n thr3_t thr3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit3 source3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteerp3 outp thr3_b source3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteern3 outn thr3_t source3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 4, 16 units
xinv4p thr4_b thr4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv4n thr4_b thr4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf4p thr4_t thr4_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf4n thr4_t thr4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit4 source4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteerp4 outp thr4_b source4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteern4 outn thr4_t source4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 5, 32 units
xinv5p thr5_b thr5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv5n thr5_b thr5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf5p thr5_t thr5_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf5n thr5_t thr5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit5 source5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteerp5 outp thr5_b source5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteern5 outn thr5_t source5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends thr_dac

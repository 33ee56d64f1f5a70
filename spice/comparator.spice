* comparator
.subckt comparator inp inn dout ib en ready vdd vss

* bias, 1 uA sourced into a 7-finger diode, mirrored 5:1 into the tail
xbiasn ib ib vss vss sky130_fd_pr__nfet_01v8 w=7 l=4 nf=7 ad=1.16 as=1.16 pd=10.32 ps=10.32
xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=35 l=4 nf=35 ad=5.22 as=5.22 pd=46.44 ps=46.44

* input pair, 20 um2 each keeps its offset near 0.1 mV at the baseband input
xinp left inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xinn right inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* diode loads with a cross-coupled pair at half their size for extra gain
xloadl left left vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadr right right vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcrossl left right vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrossr right left vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage, low while inp is above inn
xoutl mirror left vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutr decide right vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink decide mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdecp above decide vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecn above decide vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hysteresis, a 24 nA sink steered to the input below the decision
* It is 1/210 of the tail, six quarter fingers in series, and sets the hysteresis at the
* baseband input to 2 I / g_m of the input pair, so it tracks the DAC step and not the loads.
xhyst1 hyst ib hyst2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst2 hyst2 ib hyst3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst3 hyst3 ib hyst4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst4 hyst4 ib hyst5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst5 hyst5 ib hyst6 vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst6 hyst6 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering switches, pfets with their wells on their own inputs
* A pfet turns the sink onto an input with a falling gate, so each dout edge couples charge
* onto the inputs with the decision. Nfets needed a rising gate, whose kick against the
* decision made dout chatter at the falling trip at ss, 1.9 V and 0 C. Without back bias a
* 2 um switch passes 1.3 times the sink's current down to a 0.6 V common mode at ss and 0 C.
* A low-threshold pfet would reach lower, but its model takes another count of mismatch
* draws, which gives every later device of the macro a new mismatch sample.
xsteerp inp dout hyst inp sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsteern inn dout_b hyst inn sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold request, high while en or ready is low
xholdpa hold en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdpb hold ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdna hold en holdmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdnb holdmid ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* timer current, about 60 nA turned round by a pfet diode
xtimef timep ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimed timep timep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold timer, about 60 nA into 1.4 pF reaches the first inverter's threshold after about 16 us
* The detector pair and the baseband amplifier need up to 10 us after ready to settle from a
* cold start, and a mismatched pair reads as a carrier until then. The timer is held at vss,
* its state with the supply off, so a supply ramp starts it held.
xcharge timer timep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset timer hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtimer timer vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5

* timer threshold, long channels to limit the crowbar current on the slow ramp
xtimp timed_b timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtimn timed_b timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrelp release timed_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreln release timed_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output gate, dout low until released
xgatepa dout_b above vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgatepb dout_b release vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgatena dout_b above gatemid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgatenb gatemid release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdoutp dout dout_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdoutn dout dout_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comparator

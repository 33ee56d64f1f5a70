* osc

* Threshold trim unit
.subckt osc_unit a b vss
xr a b vss sky130_fd_pr__res_high_po w=0.69 l=26
.ends osc_unit

.subckt osc ib_osc osc0 osc1 osc2 osc3 osc4 corr_en clk vdd vss

* Reference input, 1 uA sunk by bias_gen
* The series switch is long and narrow, because its leakage with corr_en low sets the off
* current three times over through the diode and both mirrors.
xm1 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmen pg corr_en ib_osc vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4

* Threshold and ramp currents, 1 uA each
xmt ref_gate pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmo cmp pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=5 ad=0.58 as=0.58 pd=4.6 ps=4.6

* Comparator
* The ramp current reaches the capacitor through xmc, which cuts off once the ramp meets the
* threshold string's top, since xmd stands on that node with the same body bias. xmd is 16
* times wider, so the trip falls below the string's voltage by a Vgs difference that grows with
* temperature and cancels the resistor's +0.05 %/K.
xmd ref_gate ref_gate ref vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=16 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmc cmp ref_gate ramp vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6

* Keeper and clock driver
* The keeper latches cmp high after a trip. It also holds the off state, with clk low and the
* ramp reset, once the reference is gone, whether corr_en or bias_gen removed it.
xmk cmp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4
xi1p clk cmp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xi1n clk cmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6

* Reset delay
* A low clk phase of at least 50 ns at ff needs a delay, so the reset follows clk through an RC
* of the timing passives' own kinds and tracks their corners. The long pfet puts the trip of the
* slow input near 0.35 vdd and keeps its crossing current small.
xrd clk dly vss sky130_fd_pr__res_high_po w=0.35 l=565
xcd dly vss sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xi2p rst dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4
xi2n rst dly vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmr ramp rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* Timing capacitor, 1.12 pF, of which osc4 removes 0.44 pF
* The switched part returns to vdd through a pfet, so osc4 drives its gate directly. With
* osc4 high its plate floats and leaves about 10 fF on the ramp.
xc1 ramp vss sky130_fd_pr__cap_mim_m3_1 w=18.47 l=18.47
xc2 ramp cap_bottom sky130_fd_pr__cap_mim_m3_1 w=14.86 l=14.86
xs4 cap_bottom osc4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6

* Threshold string, fixed part and 15 units
* Each set bit of osc0..osc3 shorts its segment at the grounded end, where the switch sees the
* full gate drive, so a higher code gives a lower threshold and a higher frequency.
xrmin ref tap3 vss sky130_fd_pr__res_high_po w=0.69 l=874
xu8a tap3 a1 vss osc_unit
xu8b a1 a2 vss osc_unit
xu8c a2 a3 vss osc_unit
xu8d a3 a4 vss osc_unit
xu8e a4 a5 vss osc_unit
xu8f a5 a6 vss osc_unit
xu8g a6 a7 vss osc_unit
xu8h a7 tap2 vss osc_unit
xu4a tap2 b1 vss osc_unit
xu4b b1 b2 vss osc_unit
xu4c b2 b3 vss osc_unit
xu4d b3 tap1 vss osc_unit
xu2a tap1 e1 vss osc_unit
xu2b e1 tap0 vss osc_unit
xu1a tap0 vss vss osc_unit

* Segment shorts
xs3 tap3 osc3 tap2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xs2 tap2 osc2 tap1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xs1 tap1 osc1 tap0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xs0 tap0 osc0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
.ends osc

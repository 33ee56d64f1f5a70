* bias_gen

* Trim resistor unit
* Every segment is built from equal units so that the head resistance keeps the binary ratios.
.subckt bias_unit a b vss
xr a b vss sky130_fd_pr__res_high_po w=1.41 l=1.88
.ends bias_unit

* Core resistor, 16 fixed units and segments of 1, 2, 4 and 8 units
.subckt bias_trim top b0 b1 b2 b3 vss
xf1 top f1 vss bias_unit
xf2 f1 f2 vss bias_unit
xf3 f2 f3 vss bias_unit
xf4 f3 f4 vss bias_unit
xf5 f4 f5 vss bias_unit
xf6 f5 f6 vss bias_unit
xf7 f6 f7 vss bias_unit
xf8 f7 f8 vss bias_unit
xf9 f8 f9 vss bias_unit
xf10 f9 f10 vss bias_unit
xf11 f10 f11 vss bias_unit
xf12 f11 f12 vss bias_unit
xf13 f12 f13 vss bias_unit
xf14 f13 f14 vss bias_unit
xf15 f14 f15 vss bias_unit
xf16 f15 a0 vss bias_unit

* Bit 0
xs0u1 a0 a1 vss bias_unit
* Bit 1
xs1u1 a1 c1 vss bias_unit
xs1u2 c1 a2 vss bias_unit
* Bit 2
xs2u1 a2 c21 vss bias_unit
xs2u2 c21 c22 vss bias_unit
xs2u3 c22 c23 vss bias_unit
xs2u4 c23 a3 vss bias_unit
* Bit 3
xs3u1 a3 c31 vss bias_unit
xs3u2 c31 c32 vss bias_unit
xs3u3 c32 c33 vss bias_unit
xs3u4 c33 c34 vss bias_unit
xs3u5 c34 c35 vss bias_unit
xs3u6 c35 c36 vss bias_unit
xs3u7 c36 c37 vss bias_unit
xs3u8 c37 vss vss bias_unit

* Segment shorts
* Wide switches keep Ron near 1 % of one unit, since every closed switch stays in series.
xm0 a0 b0 a1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xm1 a1 b1 a2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xm2 a2 b2 a3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xm3 a3 b3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
.ends bias_trim

* Beta multiplier core
* Every ratio uses m of one unit device, since the binned models give unequal currents per
* finger for the same finger width at different nf.
* pgd is the drain of the pfet diode and pg the mirror gate line. bias_gen joins them, and the loop
* bench breaks the loop between them.
.subckt bias_core pgd pg ng b0 b1 b2 b3 vdd vss
* pfet mirror, 0.2 uA units of 2/4 um shared by every pfet mirror, L 4 for low channel-length modulation
xmp1 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=25 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmp2 pgd pgd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=25 ad=0.58 as=0.58 pd=4.6 ps=4.6

* nfet diode, W/L 10 at 5 uA for near weak inversion, L 4 against DIBL
xmn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 m=4 ad=2.9 as=2.9 pd=21 ps=21

* Ratio 8 nfet as one instance
* mult gives it the kit's mismatch of 32 averaged units, so it costs one device in the chain.
xmn2 pgd ng nr vss sky130_fd_pr__nfet_01v8 w=10 l=4 m=32 mult=32 ad=2.9 as=2.9 pd=21 ps=21

* Trimmed resistor
xtrim nr b0 b1 b2 b3 vss bias_trim
.ends bias_core

* Bias generator body
.subckt bias_body bias0 bias1 bias2 bias3 ibias_mon ready ib_rf ib_det ib_cm ib_bb ib_dac ib_cmp en test_en vdd vss pgd pg
+ ib_osc
xcore pgd pg ng bias0 bias1 bias2 bias3 vdd vss bias_core

* Enable logic
xmeip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmein enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6

* Off state
xmoffp pg en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmoffn ng enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmoffs ngs enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
* Clear the ready comparison too, or its stale high state would assert ready for the first
* microsecond after en rises.
xmoffr rs enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* Start-up
* The weak pull-up holds st high until the ng copy outgrows it, and st then stays near vss, so
* the start-up device is off with Vgs near zero once the loop runs.
xmsue su enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmsu1 su2 vss su vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmsu2 st vss su2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmsd st ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 m=2 ad=2.9 as=2.9 pd=21 ps=21
xmsoff st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmst pg st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4

* Sourced outputs
* 117 units of 0.2 uA for the eighth-stage bias copy in rf_stage, about 204 uA in the stage at tt
xmrf ib_rf pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=117 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmcm ib_cm pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=5 ad=0.58 as=0.58 pd=4.6 ps=4.6
* 0.6 uA of detector gate bias, three whole units
* A 3 um unit set by width gave 0.25 uA, not 0.3 uA, because narrower and wider pfets fall in
* other model bins. The decay on the real baseband load needs the higher current.
xmdet ib_det pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=3 ad=0.58 as=0.58 pd=4.6 ps=4.6

* Sink mirror, fed 2 uA
* A separate L 8 nfet in moderate inversion gives the sunk outputs far lower DIBL than the core nfets.
xmsf ngs pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=10 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmsn ngs ngs vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmbb ib_bb ngs vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=10 ad=0.58 as=0.58 pd=4.6 ps=4.6
* 3 % over a tenth of the baseband's current, for the DAC's span of at least 12 mV at 1.9 V
* and 0 C. The span's spread over the corners is held near 4 % by the baseband's wide test
* switches, and thr_dac's unit count sets the step within 0.2 mV.
xmdac ib_dac ngs vss vss sky130_fd_pr__nfet_01v8 w=2.065 l=8 ad=0.6 as=0.6 pd=4.73 ps=4.73

* Comparator bias, sourced
* 1 uA into the comparator's nfet diode, which mirrors it 5:1 into the tail, so the comparator
* needs no pfet diode of its own to turn a sunk current round.
xmcmp ib_cmp pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=5 ad=0.58 as=0.58 pd=4.6 ps=4.6

* Monitor enable, test_en and en
xmtp1 tmb test_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmtp2 tmb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmtn1 tmb test_en tn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmtn2 tn en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmtip tm tmb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmtin tm tmb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6

* Monitor mirror
xmgn pg tm pm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmgp pg tmb pm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmgoff pm tm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmmon ibias_mon pm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=50 ad=0.58 as=0.58 pd=4.6 ps=4.6

* Ready detector
* The replica is 40 um on ten times the trimmed resistor, so it sinks less than the 3/16 copy
* of the diode current above about half the settled current, at any code. At the settled
* current the copy is 1.7 times the replica, which leaves room for mismatch at ss.
xmrc rc ng vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 ad=2.18 as=2.18 pd=15.6 ps=15.6
xmrp1 rc rc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=3 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmrp2 rs rc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=3 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmrr rs ng rr vss sky130_fd_pr__nfet_01v8 w=5 l=4 m=8 ad=1.45 as=1.45 pd=10.6 ps=10.6
xrtrim rr bias0 bias1 bias2 bias3 vss bias_trim10

* Ready logic
* The first inverter is long to limit its crossing current while rs moves slowly.
xmr1p rsb rs vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmr1n rsb rs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmr2p rn1 rsb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmr2q rn2 st rn1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmr2r rnd enb rn2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmr2n rnd rsb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xmr2m rnd st vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xmr2o rnd enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xmr3p rdb rnd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmr3n rdb rnd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xmr4p ready rdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmr4n ready rdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* Oscillator reference, 1 uA sunk
* It is the last device, so the mismatch draws of every device above it stay as they were.
xmosc ib_osc ngs vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.6 ps=4.6
.ends bias_body

* Replica resistor, ten times the core resistor at every code
* Each segment is one long resistor, sized for ten units including its head resistance.
.subckt bias_trim10 top b0 b1 b2 b3 vss
xf1 top f1 vss sky130_fd_pr__res_high_po w=1.41 l=123.85
xf2 f1 f2 vss sky130_fd_pr__res_high_po w=1.41 l=123.85
xf3 f2 f3 vss sky130_fd_pr__res_high_po w=1.41 l=123.85
xf4 f3 a0 vss sky130_fd_pr__res_high_po w=1.41 l=123.85
xs0 a0 a1 vss sky130_fd_pr__res_high_po w=1.41 l=30.06
xs1 a1 a2 vss sky130_fd_pr__res_high_po w=1.41 l=61.32
xs2 a2 a3 vss sky130_fd_pr__res_high_po w=1.41 l=123.85
xs3 a3 c3 vss sky130_fd_pr__res_high_po w=1.41 l=123.85
xs4 c3 vss vss sky130_fd_pr__res_high_po w=1.41 l=123.85
xm0 a0 b0 a1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
xm1 a1 b1 a2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
xm2 a2 b2 a3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
xm3 a3 b3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
.ends bias_trim10

.subckt bias_gen bias0 bias1 bias2 bias3 ibias_mon ready ib_rf ib_det ib_cm ib_bb ib_dac ib_cmp en test_en vdd vss
+ ib_osc
xbody bias0 bias1 bias2 bias3 ibias_mon ready ib_rf ib_det ib_cm ib_bb ib_dac ib_cmp en test_en vdd vss pg pg
+ ib_osc bias_body
.ends bias_gen

* RF stage
.subckt rf_stage rf_in rf_load ib en vdd vss vss_rf

* amplifier
* M1's source, the gate network, the gate bias and the cascode gate all return on vss_rf, a
* ground pin and bond of the stage's own. On the macro's shared ground bond the stage fell to
* a mu of 0.82 at 6 GHz and needed about 3.3 dB of in-band damping. The p-substrate under
* every block is one conductor, so M1 and M2 sit in a p-well isolated by a deep n-well, whose
* n-well ring is tied to vdd here; joined on the die through 10 ohm, the grounds gave a mu of
* 0.86. The benches join vss_rf and vss through what the deep n-well leaves between them
* (spice/offcore.spice, die_ground).
* Every device that returns on vss_rf (M1 and M2, the bias copy, the cascode diodes and the
* pull-downs) has its body on vss_rf, because the plan draws them all in that isolated p-well,
* whose taps are vss_rf, so that rf_stage's LVS will find them there. With the bodies on vss
* and no path between the grounds the stage had a mu of 1.018 to 20 GHz at ss_hot; with them
* on vss_rf and the path at either estimate, 1.003.
xfet rf_load g cg vss_rf vdd rf_fet

* load resistor
* Sets mu at 0.1 to 1 GHz (about 1 + 100 ohm over the resistance at rf_load), so it is held
* near 4.1 kOhm for a mu of 1.02 at the high resistor corner.
xrl vdd rf_load vss sky130_fd_pr__res_high_po w=1.41 l=18

* supply decoupling, damped
* The series resistor damps the loop of the supply and ground bonds through this capacitor,
* which would otherwise resonate near 2.2 GHz.
xrdec vdd dec vss sky130_fd_pr__res_high_po w=5.73 l=0.31
xcdec dec vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42

* DC block and shunt match capacitor
xcb rf_in g sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xcm g vss_rf sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4

* gate bias, a half-width finger of M1 under a half-width finger of M2
* The copy carries an eighth of the stage current (23.4 uA for about 204 uA at tt). Fingers
* narrower than 6 um fall in another model bin and no longer hold the ratio.
xb1 mir ib vss_rf vss_rf sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.86 as=1.86 pd=12.62 ps=12.62
xb2 ib cg mir vss_rf sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.93 as=0.93 pd=6.62 ps=6.62
xcib ib vss_rf sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* Rg, about 3.2 kOhm, sets the resistance that the L-match transforms up from 50 ohm
xrg ib g vss sky130_fd_pr__res_high_po w=1.41 l=14

* cascode gate, two diodes fed from vdd while enabled
xpon rc_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc rc_top cg vss sky130_fd_pr__res_high_po w=0.35 l=100
xd1 cg cg dmid vss_rf sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2 dmid dmid vss_rf vss_rf sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xccg cg vss_rf sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* enable inverter
xinp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pull-downs while disabled
xpdg g en_b vss_rf vss_rf sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdc cg en_b vss_rf vss_rf sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends rf_stage

* Cold-FET detector with replica
.subckt detector rf_load det ref ib_det ib_cm en test_en vdd vss

* detector and replica, gates on the ib_det line
xpair d_rf d_ref det ref ib_det vss det_pair

* gate-bias diode, a copy of MD, so the channel at zero drain bias is U_T / I(ib_det)
xmb ib_det ib_det ib_cm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gate line decoupling keeps the carrier off the detector gate
xcg ib_det vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* RF coupling, 100 fF against a few fF on d_rf passes about 95 % of the tank swing
xcc rf_load d_rf sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* replica coupling to vdd matches the load seen by d_ref
xccr vdd d_ref sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* drain return to v_cm, 20 kOhm adds about 15 % to the channel in the decay path
xrd ib_cm d_rf vss sky130_fd_pr__res_high_po w=0.35 l=21
xrdr ib_cm d_ref vss sky130_fd_pr__res_high_po w=0.35 l=21

* hold capacitors, 1 pF with the channel gives a decay near 0.2 us
xch det vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xchr ref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* v_cm generator
* The ib_cm pin is the v_cm node: a weak-inversion diode carries ib_cm and the gate-bias current.
xmcm ib_cm ib_cm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* v_cm decoupling against the detector's charging current
xccm ib_cm vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* gate pull-down in test mode and while disabled, so the detectors load no test input
xinv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_en ib_det en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_test ib_det test_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends detector

* Cold-FET detector with replica
.subckt detector rf_load det ref ib_det ib_cm en test_en vdd vss

* detector and replica, gates on the ib_det line
xpair d_rf d_ref det ref ib_det vss det_pair

* gate-bias diode, one finger of MD
* At zero drain bias the channel of MD is then near U_T / (2 I(ib_det)), about 21 kOhm at 0.6 uA.
xmb ib_det ib_det ib_cm vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98
* gate line decoupling keeps the carrier off the detector gate
xcg ib_det vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* RF coupling, 390 fF against about 75 fF of MD's channel on d_rf passes 84 % of the tank swing
xcc rf_load d_rf sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* replica coupling to vdd matches the load seen by d_ref
xccr vdd d_ref sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* drain return to v_cm, 10 kOhm is far above the 170 ohm of Cc and adds 20 % to the decay
xrd ib_cm d_rf vss sky130_fd_pr__res_high_po w=0.35 l=10.5
xrdr ib_cm d_ref vss sky130_fd_pr__res_high_po w=0.35 l=10.5

* The baseband pair's gates hold det and ref, so there is no hold capacitor of its own.

* v_cm generator
* The ib_cm pin is the v_cm node: a weak-inversion diode carries ib_cm and the gate-bias current.
xmcm ib_cm ib_cm vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* v_cm decoupling against the detector's charging current
xccm ib_cm vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* gate pull-down in test mode and while disabled, so the detectors load no test input
xinv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_en ib_det en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_test ib_det test_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends detector

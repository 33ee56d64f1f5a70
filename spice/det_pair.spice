* Detector pair
.subckt det_pair d_rf d_ref det ref gate vss

* Fingers are placed D R R D between two grounded dummies, which LVS drops.
* Each finger is the gate-bias diode's size, so the channel of MD is U_T / (2 I).

* cold detector, no drain bias
xmd1 d_rf gate det vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd2 d_rf gate det vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica, same size and bias, no RF
xmr1 d_ref gate ref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2 d_ref gate ref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends det_pair

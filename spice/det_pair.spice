* Detector pair
.subckt det_pair d_rf d_ref det ref gate vss

* Fingers are placed D R R D between two grounded dummies, which LVS drops.
* Each finger is the gate-bias diode's size, so the channel of MD is U_T / (2 I).
* 7.2/1.8 um keeps the diode's W/L at 3.2 times the area of a 4/1 um finger, for a
* pair offset sigma near 1.5 mV.

* cold detector, no drain bias
xmd1 d_rf gate det vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98
xmd2 d_rf gate det vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98

* replica, same size and bias, no RF
xmr1 d_ref gate ref vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98
xmr2 d_ref gate ref vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98
.ends det_pair

* Detector pair
.subckt det_pair d_rf d_ref det ref gate vss
* cold detector, no drain bias; twice the bias diode's width, so the channel is U_T / (2 I)
xmd d_rf gate det vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* replica, same size and bias, no RF
xmr d_ref gate ref vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends det_pair

* Detector pair
.subckt det_pair d_rf d_ref det ref gate vss
* cold detector, no drain bias; 4/1 keeps sigma(Vth) near 2.7 mV with a few fF on d_rf
xmd d_rf gate det vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* replica, same size and bias, no RF
xmr d_ref gate ref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends det_pair

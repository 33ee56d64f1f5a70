* det_pair
.subckt det_pair d_rf d_ref det ref gate vss
.ends det_pair

* Off-core match, load coils and package

* Package
* Extraction gives no inductance, so the bonds are bench elements here. The bonds are lossless,
* which is the pessimistic case for the RF stage's stability.
.subckt package rf_in_pin rf_load_pin supply ground rf_in rf_load vdd vss vss_rf

* bond wires, 1 nH a signal or supply bond and 0.5 nH a ground bond
lbond_in rf_in_pin rf_in 1n
lbond_load rf_load_pin rf_load 1n
lbond_vdd supply vdd 1n
lbond_vss vss ground 0.5n
lbond_vss_rf vss_rf ground 0.5n

* pad estimates
* The rf_in pad is shielded to the stage's own ground and the rf_load pad to the macro's. A pad
* on the other ground couples the ports through that ground's bond and costs the stability.
cpad_in rf_in vss_rf 0.15p
cpad_load rf_load vss 0.15p
.ends package

* Board and package around the macro
* rf_in, rf_load, vdd, vss and vss_rf are the die's pads. coil is the board end of the load
* coil, kept apart from supply so that a bench can read the coil current.
.subckt offcore port coil supply ground rf_in rf_load vdd vss vss_rf lm=11.5n ld=15.5n

* series match coil, Q of 8 at 2.45 GHz
lm port lm_mid {lm}
rlm lm_mid rf_in_pin {6.2832 * 2.45e9 * lm / 8}

* load coil, Q of 8 at 2.45 GHz
ld coil ld_mid {ld}
rld ld_mid rf_load_pin {6.2832 * 2.45e9 * ld / 8}

xpackage rf_in_pin rf_load_pin supply ground rf_in rf_load vdd vss vss_rf package
.ends offcore

* Off-core match and load coils
.subckt offcore port rf_in rf_load vdd vss lm=10n ld=17n

* series match coil, Q of 8 at 2.45 GHz
lm port lm_mid {lm}
rlm lm_mid rf_in {6.2832 * 2.45e9 * lm / 8}

* load coil, Q of 8 at 2.45 GHz
ld vdd ld_mid {ld}
rld ld_mid rf_load {6.2832 * 2.45e9 * ld / 8}

* pad estimates
cpad_in rf_in vss 0.15p
cpad_load rf_load vss 0.15p

.ends offcore

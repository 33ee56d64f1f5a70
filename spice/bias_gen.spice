* bias_gen
.subckt bias_gen bias0 bias1 bias2 bias3 ibias_mon ready ib_rf ib_det ib_cm ib_bb ib_dac ib_cmp en test_en vdd vss
.ends bias_gen

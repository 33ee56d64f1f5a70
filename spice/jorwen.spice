* Jorwen wake-up receiver
.subckt jorwen vdd vss vss_rf rf_in rf_load en test_en test_p test_n thr0 thr1 thr2 thr3 thr4 thr5
+ bias0 bias1 bias2 bias3 ibias_mon dout

* signal path
xrf rf_in rf_load ib_rf en vdd vss vss_rf rf_stage
xdet rf_load det ref ib_det ib_cm en test_en vdd vss detector
xbb ref det test_p test_n outp outn ib_bb en test_en vdd vss bb_amp
xdac thr0 thr1 thr2 thr3 thr4 thr5 outp outn ib_dac en vdd vss thr_dac
xcmp outp outn dout ib_cmp en ready vdd vss comparator

* bias
* ib_osc feeds the wake-pattern oscillator, which the macro does not hold yet, so its sink's
* drain rests at vss and draws nothing.
xbias bias0 bias1 bias2 bias3 ibias_mon ready ib_rf ib_det ib_cm ib_bb ib_dac ib_cmp en test_en
+ vdd vss ib_osc bias_gen

* wire load estimates
* About 0.1 fF/um over the expected route between blocks. Wiring inside the drawn cells comes
* from their extraction, and none of these nets lies inside one.
cw_rf_load rf_load vss 15f
cw_det det vss 8f
cw_ref ref vss 8f
cw_outp outp vss 6f
cw_outn outn vss 6f
cw_ib_rf ib_rf vss 20f
cw_ib_det ib_det vss 20f
cw_ib_cm ib_cm vss 20f
cw_ib_bb ib_bb vss 15f
cw_ib_dac ib_dac vss 15f
cw_ib_cmp ib_cmp vss 10f
cw_ib_osc ib_osc vss 40f
cw_ready ready vss 15f
cw_en en vss 40f
cw_test_en test_en vss 30f
cw_dout dout vss 10f
.ends jorwen

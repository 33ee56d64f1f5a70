* Jorwen macro on the bench
.include spice/rf_stage.spice
.include spice/detector.spice
.include spice/bb_amp.spice
.include spice/jorwen.spice
.include spice/offcore.spice

xdut vdd_pad vss_pad vss_rf_pad rf_in rf_load en test_en test_p test_n thr0 thr1 thr2 thr3 thr4 thr5
+ bias0 bias1 bias2 bias3 ibias_mon dout jorwen

* board, coils and package, with the load coil's current read in vld
xoff port vdd_ld vdd 0 rf_in rf_load vdd_pad vss_pad vss_rf_pad offcore
vld vdd vdd_ld dc 0

* the on-die path between the two grounds, at the estimate that ground_estimate selects
xground vdd_pad vss_pad vss_rf_pad die_ground estimate={ground_estimate}

* code pins through 1 kOhm at threshold code 19 and bias code 10, the nominal codes
* The set bits follow vdd times code_on, so a deck can drop every pin low.
.param code_on = 1
ecode code_high 0 vdd 0 {code_on}
rthr0 code_high thr0 1k
rthr1 code_high thr1 1k
rthr2 thr2 0 1k
rthr3 thr3 0 1k
rthr4 code_high thr4 1k
rthr5 thr5 0 1k
rbias0 bias0 0 1k
rbias1 code_high bias1 1k
rbias2 bias2 0 1k
rbias3 code_high bias3 1k

* tester pins at rest
vtp test_p_drive 0 dc 0.55
rtp test_p_drive test_p 1k
vtn test_n_drive 0 dc 0.55
rtn test_n_drive test_n 1k
vmon ibias_mon 0 dc 0.9
cdout dout 0 0.5p

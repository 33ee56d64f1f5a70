* Correlator in d_cosim under Icarus

* The RTL runs from build/cosim/correlator_cosim.vvp (make cosim), named from the project root,
* which is every bench's working folder. The list order of each vector is its most significant
* bit first, as the shim module correlator_cosim takes it.
.subckt correlator clk dout en corr_en test_en pat0 pat1 pat2 pat3 pat4 pat5 pat6 pat7 pat8 pat9
+ pat10 pat11 pat12 pat13 pat14 pat15 err0 err1 wake clk_mon vdd vss

ain [%vd(clk vss) %vd(dout vss) %vd(en vss) %vd(corr_en vss) %vd(test_en vss)
+ %vd(pat15 vss) %vd(pat14 vss) %vd(pat13 vss) %vd(pat12 vss) %vd(pat11 vss) %vd(pat10 vss)
+ %vd(pat9 vss) %vd(pat8 vss) %vd(pat7 vss) %vd(pat6 vss) %vd(pat5 vss) %vd(pat4 vss)
+ %vd(pat3 vss) %vd(pat2 vss) %vd(pat1 vss) %vd(pat0 vss) %vd(err1 vss) %vd(err0 vss)]
+ [d_clk d_dout d_en d_corr_en d_test_en d_pat15 d_pat14 d_pat13 d_pat12 d_pat11 d_pat10
+ d_pat9 d_pat8 d_pat7 d_pat6 d_pat5 d_pat4 d_pat3 d_pat2 d_pat1 d_pat0 d_err1 d_err0] to_logic

acore [d_clk d_dout d_en d_corr_en d_test_en d_pat15 d_pat14 d_pat13 d_pat12 d_pat11 d_pat10
+ d_pat9 d_pat8 d_pat7 d_pat6 d_pat5 d_pat4 d_pat3 d_pat2 d_pat1 d_pat0 d_err1 d_err0]
+ [d_wake d_clk_mon] core

aout [d_wake d_clk_mon] [wake_vss clk_mon_vss] to_level
ewake wake vss wake_vss 0 1
eclk_mon clk_mon vss clk_mon_vss 0 1

.model to_logic adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=2n fall_delay=2n
.model core d_cosim simulation="ivlng" sim_args=["build/cosim/correlator_cosim.vvp"] delay=2n
.model to_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=5n t_fall=5n
.ends

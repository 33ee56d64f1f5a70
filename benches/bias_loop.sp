bias generator reference loop gain, broken at the pfet mirror gate

vsup vdd 0 {vdd}
ren vdd en 1k
rtest vdd test_en 1k

* Mid code 10 through 1 kOhm
rb0 bias0 0 1k
rb1 vdd bias1 1k
rb2 bias2 0 1k
rb3 vdd bias3 1k

* Outputs at their nominal compliance voltages
vmon ibias_mon 0 0.9
vrf ib_rf 0 0.65
vdet ib_det 0 1.0
vcm ib_cm 0 0.55
vbb ib_bb 0 {vdd-0.7}
vdac ib_dac 0 {vdd-0.7}
vcmp ib_cmp 0 {vdd-0.7}
vosc ib_osc 0 {vdd-0.7}
cready ready 0 5f

* Loop break between the pfet diode and the mirror gate line
* The inductor closes the loop at DC and opens it in AC, and the source drives the gate line.
lbreak pgd pg 1e6
cinject pg inject 1
vinject inject 0 dc 0 ac 1

.include spice/bias_gen.spice
xbody bias0 bias1 bias2 bias3 ibias_mon ready ib_rf ib_det ib_cm ib_bb ib_dac ib_cmp en test_en vdd 0 pgd pg
+ ib_osc bias_body

.control
set num_threads=1
op
let imon_ua = i(vmon) * 1e6
print imon_ua
ac dec 20 1 1g
let gain = v(pgd) / v(pg)
let gain_db = db(gain)
meas ac loop_gain_db max gain_db
meas ac loop_dc_db find gain_db at=10
.endc
.end

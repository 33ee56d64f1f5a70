Detector CW response
.include spice/detector.spice

* bias from the bench, stand-in for the bias generator
iidet vdd ib_det dc 0.2u
iicm vdd ib_cm dc 1u
xdet rf_load det ref ib_det ib_cm en test_en vdd 0 detector

* baseband pair gates as a load
cinp ref 0 3.5p
cinn det 0 3.5p

vdd vdd 0 {vdd}
ven en_d 0 {vdd}
ren en_d en 1k
vtest test_d 0 0
rtest test_d test_en 1k

* tank stand-in: 8 us of settling, then 2.45 GHz carriers of 25 mV and 50 mV peak
vload rf_load_d 0 dc {vdd}
bload rf_load 0 v = v(rf_load_d) + v(amp) * sin(6.283185307e9 * 2.45 * time)
vamp amp 0 pwl(0 0 8u 0 8.01u 25m 12u 25m 12.01u 0 14u 0 14.01u 50m 18u 50m 18.01u 0 21u 0)

.tran 34p 21u 0 34p
.control
run
let vd = v(ref) - v(det)
meas tran vcm find v(ib_cm) at=7.9u
meas tran base find vd at=7.9u
meas tran d25 avg vd from=11.5u to=12u
meas tran d50 avg vd from=17.5u to=18u
let thr = base + (d50 - base) * 0.3679
meas tran tdecay when vd=thr fall=1 from=18.01u
let det25_mv = (d25 - base) * 1000
let det50_mv = (d50 - base) * 1000
let decay_us = (tdecay - 18.01u) * 1e6
let vcm_v = vcm
print det25_mv det50_mv decay_us vcm_v
.endc
.end

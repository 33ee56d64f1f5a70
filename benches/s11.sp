RF stage input reflection
.include ../spice/rf_stage.spice
.include ../spice/offcore.spice

* supplies, the coil supply through its own ammeter
vdd vdd 0 {vdd}
vld vdd vdd_ld 0
ven en_d 0 {vdd}
ren en_d en 1k

* gate-bias current, stand-in for the bias generator
iib vdd ib 10u

* RF stage with the off-core network and the detector's coupling load
xrf rf_in rf_load ib en vdd 0 rf_stage
xoff port rf_in rf_load vdd_ld 0 offcore
cdet rf_load 0 0.1p

* 50 ohm port at the antenna pin
vport port 0 dc 0 ac 1 portnum 1 z0 50

* the analysis needs a second port, here on a separate matched load
vspare spare 0 dc 0 ac 0 portnum 2 z0 50
rspare spare 0 50

.control
* settle the bias with the port attached, then read the coil current
tran 2n 4u
meas tran iload avg i(vld) from=3.5u to=4u
let lna_ua = iload * 1e6
print lna_ua
sp lin 1 2.45g 2.45g
let s11_db = db(s_1_1)
print s11_db
.endc
.end

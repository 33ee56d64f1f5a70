Input reflection at the port, whole macro biased, behind its package
.include benches/macro.inc

vdd vdd 0 {vdd}
ren vdd en 1k
rtest_en test_en 0 1k

* 50 ohm port at the antenna pin, and the second port that the analysis needs on its own load
vport port 0 dc 0 ac 1 portnum 1 z0 50
vspare spare 0 dc 0 ac 0 portnum 2 z0 50
rspare spare 0 50

.control
* settle the bias with the port attached, then read the coil and supply currents
save i(vld) i(vdd) @m.xdut.xrf.xb1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xrf.xd1.msky130_fd_pr__nfet_01v8[id]
tran 10n 6u
meas tran iload avg i(vld) from=5u to=6u
meas tran isupply avg i(vdd) from=5u to=6u
meas tran icopy avg @m.xdut.xrf.xb1.msky130_fd_pr__nfet_01v8[id] from=5u to=6u
meas tran icascode avg @m.xdut.xrf.xd1.msky130_fd_pr__nfet_01v8[id] from=5u to=6u
let lna_ua = iload * 1e6
let supply_ua = -isupply * 1e6
let copy_ua = icopy * 1e6
let cascode_ua = icascode * 1e6
print lna_ua supply_ua copy_ua cascode_ua
delete all
sp lin 1 2.45g 2.45g
let s11_db = db(s_1_1)
print s11_db

* sweep for the datasheet, written to the run's folder and not printed
set wr_vecnames
set wr_singlescale
sp lin 201 1.5g 3.5g
let s11_sweep_db = db(s_1_1)
wrdata s11_sweep.txt s11_sweep_db
.endc
.end

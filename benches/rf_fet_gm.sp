RF pair transconductance at the stage current
* The cell alone, biased by bench sources: drain at vdd as the load coil holds it, cascode gate
* at the stage's nominal 1.4 V, and the gate voltage found for the stage current of 204 uA.
* The deep n-well under the pair sits at vdd on a source of its own, so that no well current
* is read as drain current.

vdrain d 0 {vdd}
vcg cg 0 1.4
vgate g 0 dc 0.6 ac 1
vdnw dnw 0 {vdd}
xdut d g cg 0 dnw rf_fet

.control
* find the gate voltage for 204 uA
dc vgate 0.3 1.2 1m
let id = -i(vdrain)
meas dc vg_bias find v(g) when id=204u
alter vgate dc = vg_bias

* short-circuit transconductance into the drain at the carrier
ac lin 1 2.45g 2.45g
let gm_ms = mag(i(vdrain)) * 1e3
print gm_ms
.endc
.end

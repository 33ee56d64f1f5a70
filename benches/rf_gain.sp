RF gain from the port to the detector, whole macro biased
.include benches/macro.inc

vdd vdd 0 {vdd}
ren vdd en 1k
rtest_en test_en 0 1k

* -40 dBm source, 6.32 mV peak behind 50 ohm, so 3.16 mV at a matched port
vsrc emf 0 dc 0 ac 6.32m
rsrc emf port 50

.control
ac lin 301 1.5g 4.5g
let vgate = mag(v(xdut.xrf.g))
let vload = mag(v(rf_load))
let vdrain = mag(v(xdut.xdet.d_rf))
meas ac gate_25 find vgate at=2.45g
meas ac load_25 find vload at=2.45g
meas ac drain_25 find vdrain at=2.45g

* find the frequency of the largest rf_load swing
let points = length(vload)
let index = 0
let peak = 0
while index < points
  if vload[index] > vload[peak]
    let peak = index
  end
  let index = index + 1
end
let f_peak_ghz = real(frequency[peak]) / 1e9
let match_gain_db = db(gate_25 / 3.16m)
let stage_gain_db = db(load_25 / gate_25)
let total_gain_db = db(load_25 / 3.16m)
let load_mv = load_25 * 1e3
let drain_mv = drain_25 * 1e3
print match_gain_db stage_gain_db total_gain_db f_peak_ghz load_mv drain_mv
.endc
.end

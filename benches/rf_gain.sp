RF stage gain through the off-core network
.include ../spice/rf_stage.spice
.include ../spice/offcore.spice

* supplies and enable
vdd vdd 0 {vdd}
ven en_d 0 {vdd}
ren en_d en 1k

* gate-bias current, stand-in for the bias generator
iib vdd ib 10u

* RF stage with the off-core network and the detector's coupling load
xrf rf_in rf_load ib en vdd 0 rf_stage
xoff port rf_in rf_load vdd 0 offcore
cdet rf_load 0 0.1p

* -40 dBm source, 6.32 mV peak behind 50 ohm, so 3.16 mV at a matched port
vsrc emf 0 dc 0 ac 6.32m
rsrc emf port 50

.control
ac lin 601 1.5g 4.5g
let vgate = mag(v(xrf.g))
let vload = mag(v(rf_load))
meas ac gate_25 find vgate at=2.45g
meas ac load_25 find vload at=2.45g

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
let f_peak = real(frequency[peak])
let match_gain_db = db(gate_25 / 3.16m)
let stage_gain_db = db(load_25 / gate_25)
let total_gain_db = db(load_25 / 3.16m)
let f_peak_ghz = f_peak / 1e9
let load_mv = load_25 * 1e3
print match_gain_db stage_gain_db total_gain_db f_peak_ghz load_mv
.endc
.end

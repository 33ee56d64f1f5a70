RF stage stability between rf_in and rf_load
.include ../spice/rf_stage.spice

* supplies and enable
vdd vdd 0 {vdd}
ven en_d 0 {vdd}
ren en_d en 1k

* gate-bias current, stand-in for the bias generator
iib vdd ib 59.4u

* RF stage, with the detector and wire load that rf_load carries in the macro
xrf rf_in rf_load ib en vdd 0 rf_stage
cdet rf_load 0 30f

* drain bias tee, ideal, so that only the 50 ohm ports load the stage
lfeed vdd rf_load 1m
cblock rf_load out 1u

* 50 ohm ports
vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 out 0 dc 0 ac 1 portnum 2 z0 50

.control
sp dec 100 0.1g 10g

* Edwards-Sinsky mu over the band
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let s11_conj = real(s_1_1) - j(imag(s_1_1))
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta * s11_conj) + mag(s_1_2 * s_2_1))

* find the least mu and its frequency
let mu_real = real(mu)
let points = length(mu_real)
let index = 0
let least = 0
while index < points
  if mu_real[index] < mu_real[least]
    let least = index
  end
  let index = index + 1
end
let mu_min = mu_real[least]
let mu_min_ghz = real(frequency[least]) / 1e9
print mu_min mu_min_ghz
.endc
.end

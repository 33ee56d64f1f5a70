RF stage stability with its package, from the rf_in pin to the rf_load pin
.include ../spice/rf_stage.spice
.include ../spice/offcore.spice

* supplies and enable on the board
vdd vdd 0 {vdd}
ven en_d 0 {vdd}
ren en_d en 1k

* RF stage behind its bonds, with the detector and wire load that rf_load carries in the macro
xpackage rf_in_pin rf_load_pin vdd 0 rf_in rf_load vdd_die vss_die vss_rf package
xrf rf_in rf_load ib en vdd_die vss_die vss_rf rf_stage
cdet rf_load vss_die 30f

* the on-die path between the two grounds, at the estimate that ground_estimate selects
xground vdd_die vss_die vss_rf die_ground estimate={ground_estimate}

* gate-bias current, stand-in for the bias generator
iib vdd_die ib 23.4u

* drain bias tee, ideal, so that only the 50 ohm ports load the stage
lfeed vdd rf_load_pin 1m
cblock rf_load_pin out 1u

* 50 ohm ports on the package pins
vp1 rf_in_pin 0 dc 0 ac 1 portnum 1 z0 50
vp2 out 0 dc 0 ac 1 portnum 2 z0 50

.control
* mu_min and its 20 GHz figures on the low estimate of the path between the grounds (60 ohm
* of substrate), then the same, named _high, on the high estimate (6.7 kOhm)
foreach estimate 0 1
  alterparam ground_estimate = $estimate
  reset
  sp dec 100 0.1g 20g

  * Edwards-Sinsky mu
  let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
  let s11_conj = real(s_1_1) - j(imag(s_1_1))
  let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta * s11_conj) + mag(s_1_2 * s_2_1))

  * find the least mu to 10 GHz and to 20 GHz
  let mu_real = real(mu)
  let points = length(mu_real)
  let index = 0
  let least = 0
  let least_20 = 0
  while index < points
    if real(frequency[index]) < 10.001e9
      if mu_real[index] < mu_real[least]
        let least = index
      end
    end
    if mu_real[index] < mu_real[least_20]
      let least_20 = index
    end
    let index = index + 1
  end

  if $estimate = 0
    let mu_min = mu_real[least]
    let mu_min_ghz = real(frequency[least]) / 1e9
    let mu_min_20ghz = mu_real[least_20]
    let mu_min_20ghz_at = real(frequency[least_20]) / 1e9
    print mu_min mu_min_ghz mu_min_20ghz mu_min_20ghz_at
  else
    let mu_min_high = mu_real[least]
    let mu_min_high_ghz = real(frequency[least]) / 1e9
    let mu_min_high_20ghz = mu_real[least_20]
    let mu_min_high_20ghz_at = real(frequency[least_20]) / 1e9
    print mu_min_high mu_min_high_ghz mu_min_high_20ghz mu_min_high_20ghz_at
  end
end
.endc
.end

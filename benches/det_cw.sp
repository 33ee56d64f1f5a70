Detector CW response
.include spice/detector.spice
.include spice/bb_amp.spice
.include build/extract/probes.inc

* bias from the bench, stand-in for the bias generator
iidet vdd ib_det dc 0.6u
iicm vdd ib_cm dc 1u
xdet rf_load det ref ib_det ib_cm en test_en vdd 0 detector

* baseband amplifier as the load, with its bench tail current and its next stage's inputs
* Its input pair's gate capacitance and the feedback through it to the loaded outputs set
* the decay's tail, so a plain capacitor in its place reads the decay about 1.4 times fast.
iibb ibb 0 dc 10u
xbb ref det test_p test_n outp outn ibb en test_en vdd 0 bb_amp
coutp outp 0 30f
coutn outn 0 30f
vtp test_p 0 0.55
vtn test_n 0 0.55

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
* MD in the merged extraction of det_pair, named by make extract (xmd1 and xmd2 in the
* schematic, one device once merged). A name that is not there stops the deck.
set md_fingers = ( @m.xdet.xpair.{$det_pair_xmd1}.msky130_fd_pr__nfet_01v8_lvt[delvto] @m.xdet.xpair.{$det_pair_xmd2}.msky130_fd_pr__nfet_01v8_lvt[delvto] )

* 3 sigma of the drawn pair's offset (det_offset, 1.58 mV on 100 samples)
set shifts = ( 4.74m -4.74m )

run

* detected levels of the pair as drawn
let vd = v(ref) - v(det)
meas tran vcm find v(ib_cm) at=7.9u
meas tran base find vd at=7.9u
meas tran d25 avg vd from=11.5u to=12u
meas tran d50 avg vd from=17.5u to=18u
let det25_mv = (d25 - base) * 1000
let det50_mv = (d50 - base) * 1000
let vcm_v = vcm
print det25_mv det50_mv vcm_v

* keep the 1/e point for comparison with earlier records
let thr = base + (d50 - base) * 0.3679
meas tran tdecay when vd=thr fall=1 from=18.01u
let decay_1e_us = (tdecay - 18.01u) * 1e6
print decay_1e_us

* fit the tail on log(ref - det) between 60 % and 10 % of the 50 mV level
* The early part of the decay is faster than its tail, and the tail is what a 1 leaves on the
* next bit, so the time constant is taken from a least-squares line through the tail only.
set taus = ( )
set case = 0
while $case < 3
  if $case > 0
    set index = 1
    foreach finger $md_fingers
      let delvto = $nominal[$index] + $shifts[$case]
      alter $finger = delvto
      let next = $index + 1
      set index = "$&next"
    end
    tran 34p 21u 0 34p
    let vd = v(ref) - v(det)
    meas tran base find vd at=7.9u
    meas tran d50 avg vd from=17.5u to=18u
  else
    set nominal = ( )
    foreach finger $md_fingers
      let delvto = $finger
      set nominal = ( $nominal "$&delvto" )
    end
  end
  let upper = base + 0.6 * (d50 - base)
  let lower = base + 0.1 * (d50 - base)
  meas tran t_upper when vd=upper fall=1 from=18.01u
  meas tran t_lower when vd=lower fall=1 from=18.01u
  let inside = (time ge t_upper) * (time le t_lower)
  let weight = mean(inside)
  let log_excess = ln(abs(vd - base) + 1e-12)
  let t_mean = mean(inside * time) / weight
  let y_mean = mean(inside * log_excess) / weight
  let spread = mean(inside * (time - t_mean) * (time - t_mean))
  let slope = mean(inside * (time - t_mean) * (log_excess - y_mean)) / spread
  let tau_us = -1e6 / slope
  set taus = ( $taus "$&tau_us" )
  let next = $case + 1
  set case = "$&next"
end

* report each case and the worst
let decay_drawn_us = $taus[1]
let decay_high_us = $taus[2]
let decay_low_us = $taus[3]
print decay_drawn_us decay_high_us decay_low_us
let decay_us = decay_drawn_us
if decay_high_us > decay_us
  let decay_us = decay_high_us
end
if decay_low_us > decay_us
  let decay_us = decay_low_us
end

* A shift that misses MD leaves the decay unchanged, so the row is failed with a decay of 99 us.
if decay_high_us < 1.02 * decay_drawn_us
  echo det_cw: the shift of md_fingers did not slow the decay, so they are not MD
  let decay_us = 99
end
if decay_low_us > 0.98 * decay_drawn_us
  echo det_cw: the negative shift of md_fingers did not speed the decay, so they are not MD
  let decay_us = 99
end
print decay_us
.endc
.end

Start-up after a supply ramp and after en rises, no RF
.include benches/macro.inc
.include build/extract/probes.inc

* 10 us supply ramp, en low from 80 to 100 us
* Each phase leaves 45 us for the bias to settle and the comparator to release dout, then the
* 20 us that dout is read for. With every pin low, release comes up to about 40 us after en
* rises (ss, 1.9 V, 0 C, in the crossing record).
vsup vdd 0 pwl(0 0 10u {vdd})
ven en_drive 0 pwl(0 0 10u {vdd} 80u {vdd} 80.001u 0 100u 0 100.001u {vdd})
ren en_drive en 1k
vtest test_drive 0 dc 0
rtest test_drive test_en 1k

* port at rest
rport port 0 50

.control
* threshold shift of MD in det_pair, one entry for each schematic finger
* The names come from make extract, which merges MD's two fingers into one device, so both
* entries may name it. A name that is not there stops the deck, so the start-up rows fail
* rather than pass.
set detector_fingers = ( @m.xdut.xdet.xpair.{$det_pair_xmd1}.msky130_fd_pr__nfet_01v8_lvt[delvto] @m.xdut.xdet.xpair.{$det_pair_xmd2}.msky130_fd_pr__nfet_01v8_lvt[delvto] )

save i(vmon) i(vsup) v(dout) v(vdd) v(en) v(xdut.xcmp.release)

* reference settling, seen at ibias_mon in test mode
* Gear integration, because trapezoidal steps of 20 ns ring on the package's bond and supply
* decoupling, and that ripple of up to 7 % on i(vmon) alternates sign at every step.
option method=gear
alter @vtest[dc] = 1.8
tran 20n 170u 0 20n
let supply = vecmax(v(vdd))
let iref = i(vmon)

* find the en edges
let en_low = (time gt 11u) * (v(en) lt 0.5 * supply)
let t_en_fall = vecmin(time * en_low + 1 * (1 - en_low))
let en_high = (time gt t_en_fall) * (v(en) gt 0.5 * supply)
let t_en_rise = vecmin(time * en_high + 1 * (1 - en_high))
let t_stop = vecmax(time)
set en_fall = "$&t_en_fall"
set en_rise = "$&t_en_rise"
set stop = "$&t_stop"

* settled current just before en falls and at the end
let w_supply = (time gt (t_en_fall - 4u)) * (time lt (t_en_fall - 1u))
let w_enable = (time gt (t_stop - 4u)) * (time lt (t_stop - 1u))
let final_supply = mean(iref * w_supply) / mean(w_supply)
let final_enable = mean(iref * w_enable) / mean(w_enable)
print final_supply final_enable

* take the last point outside the 2 % band after each start
let out_supply = (time gt 10u) * (time lt (t_en_fall - 1u)) * (abs(iref / final_supply - 1) gt 0.02)
let out_enable = (time gt t_en_rise) * (abs(iref / final_enable - 1) gt 0.02)
let supply_us = (vecmax(time * out_supply + 10u * (1 - out_supply)) - 10u) * 1e6
let enable_us = (vecmax(time * out_enable + t_en_rise * (1 - out_enable)) - t_en_rise) * 1e6

* a reference that never reaches half its nominal 10 uA has not started at all
if final_supply < 5u
  let supply_us = 30
end
if final_enable < 5u
  let enable_us = 20
end
print supply_us enable_us

* supply current with en low, over the last 5 us before en rises
* The current is taken from the transient, since an operating point with en low can leave the
* latches in any state.
let w_standby = (time gt (t_en_rise - 5u)) * (time lt (t_en_rise - 0.5u))
let standby = -mean(i(vsup) * w_standby) / mean(w_standby) * 1e6
echo "standby_test_ua = $&standby"
set standbys = ( "$&standby" )

* dout in normal mode, from the comparator's release to 20 us after it
* The detector pair is shifted by 5 mV (just over 3 sigma of the drawn pair, 1.58 mV) and by
* 9 mV either way,
* and then every pin is low. The release
* is the last rise of the comparator's release node in each phase, so a glitch during the
* ramp cannot stand for it. A phase with no release, or too little time after it, fails.
* During the ramp itself the logic has no defined levels, so that peak is printed on its own.
* Every tran makes a new plot, so counters and results are kept in shell variables.
alter @vtest[dc] = 0
set nominal = ( )
foreach finger $detector_fingers
  let delvto = $finger
  set nominal = ( $nominal "$&delvto" )
end
set shifts = ( 5m -5m 9m -9m 0 )
set peaks = ( )
set ramps = ( )
set case = 1
foreach name high low high3 low3 zero
  if $case = 5
    alterparam code_on = 0
    reset
  end
  set index = 1
  foreach finger $detector_fingers
    let delvto = $nominal[$index] + $shifts[$case]
    alter $finger = delvto
    let next = $index + 1
    set index = "$&next"
  end
  tran 20n 170u 0 20n
  let supply = vecmax(v(vdd))
  let released = v(xdut.xcmp.release) gt 0.5 * supply

  * last held point after the ramp and after en rises
  let held_supply = (time ge 10u) * (time lt $en_fall) * (1 - released)
  let held_enable = (time ge $en_rise) * (1 - released)
  let release_supply = vecmax(time * held_supply + 10u * (1 - held_supply))
  let release_enable = vecmax(time * held_enable + $en_rise * (1 - held_enable))
  let release_supply_us = (release_supply - 10u) * 1e6
  let release_enable_us = (release_enable - $en_rise) * 1e6
  echo "release_{$name}_supply_us = $&release_supply_us"
  echo "release_{$name}_enable_us = $&release_enable_us"

  * highest dout in each window
  let window_supply = (time ge release_supply) * (time le (release_supply + 20u))
  let window_enable = (time ge release_enable) * (time le (release_enable + 20u))
  let peak_supply = vecmax(v(dout) * window_supply)
  let peak_enable = vecmax(v(dout) * window_enable)
  if (release_supply + 20u) > $en_fall
    echo "case $name: dout is not released 20 us before en falls"
    let peak_supply = supply
  end
  if (release_enable + 20u) > $stop
    echo "case $name: dout is not released 20 us before the end"
    let peak_enable = supply
  end
  let ramp_window = time lt 10u
  let peak_ramp = vecmax(v(dout) * ramp_window)
  echo "peak_{$name} = $&peak_supply"
  echo "peak_{$name}_enable = $&peak_enable"
  echo "ramp_{$name} = $&peak_ramp"
  set peaks = ( $peaks "$&peak_supply" "$&peak_enable" )
  set ramps = ( $ramps "$&peak_ramp" )
  let w_standby = (time gt ($en_rise - 5u)) * (time lt ($en_rise - 0.5u))
  let standby = -mean(i(vsup) * w_standby) / mean(w_standby) * 1e6
  echo "standby_{$name}_ua = $&standby"
  set standbys = ( $standbys "$&standby" )
  let next = $case + 1
  set case = "$&next"
end

* take the highest of each kind
let dout_peak_v = 0
foreach peak $peaks
  if $peak > dout_peak_v
    let dout_peak_v = $peak
  end
end
let dout_ramp_peak_v = 0
foreach peak $ramps
  if $peak > dout_ramp_peak_v
    let dout_ramp_peak_v = $peak
  end
end
echo "dout peaks: $peaks"
print dout_peak_v dout_ramp_peak_v

* highest supply current with en low over every case
let standby_ua = 0
foreach current $standbys
  if $current > standby_ua
    let standby_ua = $current
  end
end
print standby_ua
.endc
.end

Start-up after a supply ramp and after en rises, no RF
.include benches/macro.inc

* 10 us supply ramp, en low from 40 to 60 us
vsup vdd 0 pwl(0 0 10u {vdd})
ven en_drive 0 pwl(0 0 10u {vdd} 40u {vdd} 40.001u 0 60u 0 60.001u {vdd})
ren en_drive en 1k
vtest test_drive 0 dc 0
rtest test_drive test_en 1k

* port at rest
rport port 0 50

.control
save i(vmon) v(dout) v(vdd)

* reference settling, seen at ibias_mon in test mode
alter @vtest[dc] = 1.8
tran 10n 80u 0 20n
let iref = i(vmon)
meas tran final_supply avg i(vmon) from=36u to=39u
meas tran final_enable avg i(vmon) from=76u to=79u
let err_supply = abs(iref / final_supply - 1)
let err_enable = abs(iref / final_enable - 1)

* find the last point outside the 2 % band after each start
let n = length(time)
let t_out_supply = 10u
let t_out_enable = 60u
let k = 0
while k < n
  let tk = time[k]
  if tk > 10u
    if tk < 39u
      if err_supply[k] > 0.02
        let t_out_supply = tk
      end
    end
  end
  if tk > 60u
    if err_enable[k] > 0.02
      let t_out_enable = tk
    end
  end
  let k = k + 1
end
let supply_us = (t_out_supply - 10u) * 1e6
let enable_us = (t_out_enable - 60u) * 1e6

* a reference that never reaches half its nominal 10 uA has not started at all
if final_supply < 5u
  let supply_us = 30
end
if final_enable < 5u
  let enable_us = 20
end
print supply_us enable_us

* dout in normal mode, within 20 us of the supply reaching vdd and of en rising
* During the ramp itself the logic has no defined levels, so that peak is printed on its own.
* The detector pair is mismatched by 5 mV either way, and then every pin is low.
alter @vtest[dc] = 0
let md = @m.xdut.xdet.xpair.xmd.msky130_fd_pr__nfet_01v8_lvt[delvto]
let md_high = md + 5m
let md_low = md - 5m
set md_low = "$&md_low"
alter @m.xdut.xdet.xpair.xmd.msky130_fd_pr__nfet_01v8_lvt[delvto] = md_high
tran 10n 80u 0 20n
meas tran peak_high max v(dout) from=10u to=30u
meas tran ramp_high max v(dout) from=0 to=10u
meas tran peak_high_enable max v(dout) from=60u to=80u
set peaks = ( "$&peak_high" "$&peak_high_enable" )
set ramps = ( "$&ramp_high" )
alter @m.xdut.xdet.xpair.xmd.msky130_fd_pr__nfet_01v8_lvt[delvto] = $md_low
tran 10n 80u 0 20n
meas tran peak_low max v(dout) from=10u to=30u
meas tran ramp_low max v(dout) from=0 to=10u
meas tran peak_low_enable max v(dout) from=60u to=80u
set peaks = ( $peaks "$&peak_low" "$&peak_low_enable" )
set ramps = ( $ramps "$&ramp_low" )
alterparam code_on = 0
reset
tran 10n 80u 0 20n
meas tran peak_zero max v(dout) from=10u to=30u
meas tran ramp_zero max v(dout) from=0 to=10u
meas tran peak_zero_enable max v(dout) from=60u to=80u
set peaks = ( $peaks "$&peak_zero" "$&peak_zero_enable" )
set ramps = ( $ramps "$&ramp_zero" )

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
.endc
.end

bias generator start-up after a supply ramp and after en rises

* Supply ramp over 10 us, en low from 40 to 60 us
vsup vdd 0 pwl(0 0 10u {vdd})
ven en_src 0 pwl(0 0 10u {vdd} 40u {vdd} 40.001u 0 60u 0 60.001u {vdd})
ren en_src en 1k
rtest vdd test_en 1k

* Mid code 10 through 1 kOhm
rb0 bias0 0 1k
rb1 vdd bias1 1k
rb2 bias2 0 1k
rb3 vdd bias3 1k

* Monitor held by the tester
vmon ibias_mon 0 0.9

* Sourced outputs into nfet diodes
xlrf ib_rf ib_rf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xldet ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4
xlcm ib_cm ib_cm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* Sunk outputs from pfet diodes
xlbb ib_bb ib_bb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=41 ps=41
xldac ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xlcmp ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=21 ps=21

* Ready into a logic input
cready ready 0 5f

xbias bias0 bias1 bias2 bias3 ibias_mon ready ib_rf ib_det ib_cm ib_bb ib_dac ib_cmp en test_en vdd 0 bias_gen

.control
set num_threads=1
save i(vmon) v(ready) v(vdd) v(en) i(vsup)
tran 10n 80u 0 20n

* Settling to 2 % of the value just before each disturbance
let iref = i(vmon)
meas tran final_supply avg i(vmon) from=36u to=39u
meas tran final_enable avg i(vmon) from=76u to=79u
let err_supply = abs(iref / final_supply - 1)
let err_enable = abs(iref / final_enable - 1)

* Find the last point outside the band in each window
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
print supply_us enable_us

* Ready edges, and the reference current when ready rises
let vhalf = v(vdd)[n - 1] / 2
meas tran t_ready_supply when v(ready)=vhalf rise=1
meas tran t_ready_enable when v(ready)=vhalf rise=1 from=60u
let ready_supply_us = (t_ready_supply - 10u) * 1e6
let ready_enable_us = (t_ready_enable - 60u) * 1e6
meas tran i_at_ready_supply find i(vmon) at=t_ready_supply
meas tran i_at_ready_enable find i(vmon) at=t_ready_enable
let ready_supply_frac = i_at_ready_supply / final_supply
let ready_enable_frac = i_at_ready_enable / final_enable
print ready_supply_us ready_enable_us ready_supply_frac ready_enable_frac

* Off state while en is low
meas tran ready_off_max max v(ready) from=41u to=60u
meas tran idd_off avg i(vsup) from=55u to=59u
let idd_off_na = abs(idd_off) * 1e9
print ready_off_max idd_off_na
.endc
.end

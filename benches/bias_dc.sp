bias generator dc currents, trim codes, supply and compliance

* Supply and logic pins through 1 kOhm
vsup vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vtest test_src 0 {vdd}
rtest test_src test_en 1k
vb0 b0_src 0 0
rb0 b0_src bias0 1k
vb1 b1_src 0 {vdd}
rb1 b1_src bias1 1k
vb2 b2_src 0 0
rb2 b2_src bias2 1k
vb3 b3_src 0 {vdd}
rb3 b3_src bias3 1k

* Monitor held by the tester
vmon ibias_mon 0 0.9

* Outputs held at their nominal compliance voltages
vrf ib_rf 0 0.65
vdet ib_det 0 1.0
vcm ib_cm 0 0.55
vcmp ib_cmp 0 0.6
vbb ib_bb 0 {vdd-0.7}
vdac ib_dac 0 {vdd-0.7}
vosc ib_osc 0 {vdd-0.7}

* Ready into a logic input
cready ready 0 5f

xbias bias0 bias1 bias2 bias3 ibias_mon ready ib_rf ib_det ib_cm ib_bb ib_dac ib_cmp en test_en vdd 0 ib_osc
+ bias_gen

.control
set num_threads=1

* Keep results in the constants plot, since every op makes a new plot
setplot const
let imon = vector(16)
let vnom = 0
let logic = 0
let code = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let step_max_pct = 0
let step_min_pct = 0
let best_err_pct = 0
let best_code = 0
let err = 0
let step = 0
let i_mon = 0
let i_rf = 0
let i_det = 0
let i_cm = 0
let i_bb = 0
let i_dac = 0
let i_cmp = 0
let lo = 0
let hi = 0
let lo_bb = 0
let lo_dac = 0
let lo_cmp = 0
let vlo = 0
let vhi = 0
let vmid = 0
let comply_rf_pct = 0
let comply_det_pct = 0
let comply_cm_pct = 0
let vs_now = 0
let vload = 0
let mon_a = 0
let mon_b = 0
let mon_c = 0
let rf_a = 0
let rf_b = 0
let rf_c = 0
let bb_a = 0
let bb_b = 0
let bb_c = 0
op
let vnom = v(vdd)
let logic = vnom

* Sweep every code
let imon = vector(16)
let code = 0
while code < 16
  let bit0 = (code % 2) * logic
  let bit1 = (floor(code / 2) % 2) * logic
  let bit2 = (floor(code / 4) % 2) * logic
  let bit3 = (floor(code / 8) % 2) * logic
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  op
  let imon[code] = i(vmon) * 1e6
  let code = code + 1
end
let imon_code0_ua = imon[0]
let imon_code8_ua = imon[8]
let imon_code10_ua = imon[10]
let imon_code15_ua = imon[15]
print imon_code0_ua imon_code8_ua imon_code10_ua imon_code15_ua

* Find the largest step and the code nearest 10 uA
let step_max_pct = 0
let best_err_pct = 100
let best_code = 0
let code = 0
while code < 16
  let err = abs(imon[code] / 10 - 1) * 100
  if err < best_err_pct
    let best_err_pct = err
    let best_code = code
  end
  if code > 0
    let step = (imon[code] / imon[code - 1] - 1) * 100
    if step > step_max_pct
      let step_max_pct = step
    end
  end
  let code = code + 1
end
let step_min_pct = 100
let code = 1
while code < 16
  let step = (imon[code] / imon[code - 1] - 1) * 100
  if step < step_min_pct
    let step_min_pct = step
  end
  let code = code + 1
end
let range_low_pct = (imon[0] / imon[10] - 1) * 100
let range_high_pct = (imon[15] / imon[10] - 1) * 100
print step_max_pct step_min_pct range_low_pct range_high_pct best_code best_err_pct

* Hold the nominal code 10
alter vb0 dc = 0
alter vb1 dc = $&logic
alter vb2 dc = 0
alter vb3 dc = $&logic
op
let i_mon = i(vmon)
let i_rf = i(vrf)
let i_det = i(vdet)
let i_cm = i(vcm)
let i_bb = -i(vbb)
let i_dac = -i(vdac)
let i_cmp = i(vcmp)
let ib_rf_ua = i_rf * 1e6
let ib_det_ua = i_det * 1e6
let ib_cm_ua = i_cm * 1e6
let ib_bb_ua = i_bb * 1e6
let ib_dac_ua = i_dac * 1e6
let ib_cmp_ua = i_cmp * 1e6
let ib_osc_ua = -i(vosc) * 1e6
print ib_rf_ua ib_det_ua ib_cm_ua ib_bb_ua ib_dac_ua ib_cmp_ua ib_osc_ua
let overhead_ua = (-i(vsup) - i_mon - i_rf - i_det - i_cm - i_cmp) * 1e6
print overhead_ua

* Check each output at the ends of its compliance range
alter vrf dc = 0.5
op
let lo = i(vrf)
alter vrf dc = 0.8
op
let hi = i(vrf)
alter vrf dc = 0.65
let comply_rf_pct = abs(hi - lo) / i_rf * 100
alter vdet dc = 0.8
op
let lo = i(vdet)
alter vdet dc = 1.2
op
let hi = i(vdet)
alter vdet dc = 1.0
let comply_det_pct = abs(hi - lo) / i_det * 100
alter vcm dc = 0.4
op
let lo = i(vcm)
alter vcm dc = 0.7
op
let hi = i(vcm)
alter vcm dc = 0.55
let comply_cm_pct = abs(hi - lo) / i_cm * 100
let vlo = vnom - 0.9
let vhi = vnom - 0.5
let vmid = vnom - 0.7
alter vbb dc = $&vlo
alter vdac dc = $&vlo
alter vcmp dc = 0.45
op
let lo_bb = i(vbb)
let lo_dac = i(vdac)
let lo_cmp = i(vcmp)
alter vbb dc = $&vhi
alter vdac dc = $&vhi
alter vcmp dc = 0.75
op
let comply_bb_pct = abs(i(vbb) - lo_bb) / i_bb * 100
let comply_dac_pct = abs(i(vdac) - lo_dac) / i_dac * 100
let comply_cmp_pct = abs(i(vcmp) - lo_cmp) / i_cmp * 100
alter vbb dc = $&vmid
alter vdac dc = $&vmid
alter vcmp dc = 0.6
print comply_rf_pct comply_det_pct comply_cm_pct comply_bb_pct comply_dac_pct comply_cmp_pct

* Move the supply with the code held
* The sunk loads follow vdd, as the pfet diodes of their consumers do.
foreach vs 1.7 1.8 1.9
  let vs_now = $vs
  let vload = vs_now - 0.7
  alter vsup dc = $vs
  alter ven dc = $vs
  alter vtest dc = $vs
  alter vb1 dc = $vs
  alter vb3 dc = $vs
  alter vbb dc = $&vload
  alter vdac dc = $&vload
  op
  if vs_now < 1.75
    let mon_a = i(vmon)
    let rf_a = i(vrf)
    let bb_a = i(vbb)
  end
  if vs_now > 1.75
    if vs_now < 1.85
      let mon_b = i(vmon)
      let rf_b = i(vrf)
      let bb_b = i(vbb)
    end
  end
  if vs_now > 1.85
    let mon_c = i(vmon)
    let rf_c = i(vrf)
    let bb_c = i(vbb)
  end
end
let imon_1v7_ua = mon_a * 1e6
let imon_1v8_ua = mon_b * 1e6
let imon_1v9_ua = mon_c * 1e6
let supply_mon_pct = max(abs(mon_a / mon_b - 1), abs(mon_c / mon_b - 1)) * 100
let supply_rf_pct = max(abs(rf_a / rf_b - 1), abs(rf_c / rf_b - 1)) * 100
let supply_bb_pct = max(abs(bb_a / bb_b - 1), abs(bb_c / bb_b - 1)) * 100
print imon_1v7_ua imon_1v8_ua imon_1v9_ua supply_mon_pct supply_rf_pct supply_bb_pct

* Restore the corner supply
alter vsup dc = $&vnom
alter ven dc = $&vnom
alter vtest dc = $&vnom
alter vb1 dc = $&vnom
alter vb3 dc = $&vnom
alter vbb dc = $&vmid
alter vdac dc = $&vmid

* Leave test mode
alter vtest dc = 0
op
let imon_off_na = abs(i(vmon)) * 1e9
print imon_off_na

* Disable the generator
alter vtest dc = $&vnom
alter ven dc = 0
op
let idd_off_na = abs(i(vsup)) * 1e9
let iout_off_na = (abs(i(vmon)) + abs(i(vrf)) + abs(i(vdet)) + abs(i(vcm)) + abs(i(vbb)) + abs(i(vdac)) + abs(i(vcmp)) + abs(i(vosc))) * 1e9
let ready_off_v = v(ready)
print idd_off_na iout_off_na ready_off_v
.endc
.end

cmp_dc: trip points, hysteresis, dout edges, DAC step and range, latency and hold in test mode
.include spice/bb_amp.spice

.param vcm=0.55
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0

* differential test input, six points set by the control block
.param v1=-12.5m v2=-12.5m v3=12.5m v4=-12.5m v5=-12.5m v6=-12.5m
.param t2=18u t3=268u t4=518u t5=519u t6=520u
.param tdrop=1 tback=2

* supply, with ammeters on the comparator and the DAC
vsup vdd 0 {vdd}
vmcmp vdd vdd_cmp 0
vmdac vdd vdd_dac 0

* bias currents, the sunk ones through a copy of bias_gen's sink mirror
* The DAC's step rests on the mirror's width ratio, so the copy carries its process spread.
isf 0 ngs dc 2u
xmsn ngs ngs 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 m=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmbb ibb ngs 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 m=10 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmdac idac ngs 0 0 sky130_fd_pr__nfet_01v8 w=2.065 l=8 ad=0.6 as=0.6 pd=4.73 ps=4.73
iicmp 0 icmp dc 1u

* logic through 1 kOhm with 1 ns edges, ready rises 1 us after the start
ven en_src 0 {vdd}
ren en_src en 1k
vready ready_src 0 pwl(0 0 1u 0 1.001u {vdd} {tdrop} {vdd} {tdrop+1n} 0 {tback} 0 {tback+1n} {vdd})
rready ready_src ready 1k
vten ten_src 0 {vdd}
rten ten_src test_en 1k

* threshold code
vthr0 thr0_src 0 {bit0*vdd}
vthr1 thr1_src 0 {bit1*vdd}
vthr2 thr2_src 0 {bit2*vdd}
vthr3 thr3_src 0 {bit3*vdd}
vthr4 thr4_src 0 {bit4*vdd}
vthr5 thr5_src 0 {bit5*vdd}
rthr0 thr0_src thr0 1k
rthr1 thr1_src thr1 1k
rthr2 thr2_src thr2 1k
rthr3 thr3_src thr3 1k
rthr4 thr4_src thr4 1k
rthr5 thr5_src thr5 1k

* tester, split about the nominal v_cm
vcm cm 0 {vcm}
vdiff diff 0 pwl(0 {v1} {t2} {v2} {t3} {v3} {t4} {v4} {t5} {v5} {t6} {v6})
etestp test_p cm diff 0 0.5
etestn test_n cm diff 0 -0.5

* detector stand-in on the amplifier inputs
rdetp inp cm 100k
rdetn inn cm 100k
cdetp inp 0 1.5p
cdetn inn 0 1.5p

xamp inp inn test_p test_n outp outn ibb en test_en vdd 0 bb_amp
xdac thr0 thr1 thr2 thr3 thr4 thr5 outp outn idac en vdd_dac 0 thr_dac
xcmp outp outn dout icmp en ready vdd_cmp 0 comparator
cdout dout 0 20f

.control
set noaskquit
save v(diff) v(dout) v(vdd) i(vsup) i(vmcmp) i(vmdac)

* Each code gets a coarse triangle at 0.1 mV/us to find its trips, then a fine run at
* 0.02 mV/us and a 10 ns step through 0.5 mV windows about them. The fine run starts 1 mV
* under the rising trip, below the hysteresis band, so dout is released low, and counts
* every dout edge from the start, the release included.
set codes = ( 0 12 13 21 23 28 31 63 )
set window = 0.25m
set hyst_min = 1
set hyst_max = -1
set edges_min = 1000
set edges_max = -1

foreach code $codes
  * set the code's bits
  let c = $code
  let b0 = c - 2 * floor(c / 2)
  let b1 = floor(c / 2) - 2 * floor(c / 4)
  let b2 = floor(c / 4) - 2 * floor(c / 8)
  let b3 = floor(c / 8) - 2 * floor(c / 16)
  let b4 = floor(c / 16) - 2 * floor(c / 32)
  let b5 = floor(c / 32) - 2 * floor(c / 64)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  alterparam bit4 = $&b4
  alterparam bit5 = $&b5

  * find both trips on the coarse triangle
  alterparam v1 = -12.5m
  alterparam v2 = -12.5m
  alterparam v3 = 12.5m
  alterparam v4 = -12.5m
  alterparam v5 = -12.5m
  alterparam v6 = -12.5m
  alterparam t2 = 18u
  alterparam t3 = 268u
  alterparam t4 = 518u
  alterparam t5 = 519u
  alterparam t6 = 520u
  reset
  tran 0.2u 520u 0 0.2u
  let vmid = v(vdd)[0] / 2
  set vm = "$&vmid"
  meas tran t_coarse_rise when v(dout)=$vm rise=1
  meas tran t_coarse_fall when v(dout)=$vm fall=1 td=268u
  meas tran v_coarse_rise find v(diff) at=t_coarse_rise
  meas tran v_coarse_fall find v(diff) at=t_coarse_fall
  set coarse_rise = "$&v_coarse_rise"
  set coarse_fall = "$&v_coarse_fall"

  * ramp slowly through each trip at a 10 ns step
  let lead = $coarse_rise - 1m
  let rise_start = $coarse_rise - $window
  let rise_end = $coarse_rise + $window
  let fall_start = $coarse_fall + $window
  let fall_end = $coarse_fall - $window
  alterparam v1 = $&lead
  alterparam v2 = $&lead
  alterparam v3 = $&rise_start
  alterparam v4 = $&rise_end
  alterparam v5 = $&fall_start
  alterparam v6 = $&fall_end
  alterparam t2 = 28u
  alterparam t3 = 30u
  alterparam t4 = 55u
  alterparam t5 = 57u
  alterparam t6 = 82u
  reset
  tran 10n 82u 0 10n
  echo "swept code $code"

  * count dout edges before and after the rising window ends
  let high = v(dout) gt $vm
  let points = length(high)
  let last = points - 1
  let before = points - 2
  let change = abs(high[1,$&last] - high[0,$&before])
  let later = time[1,$&last]
  let rising_edges = mean(change * (later lt 55u)) * length(change)
  let falling_edges = mean(change * (later ge 55u)) * length(change)
  echo "edges_rise_code{$code} = $&rising_edges"
  echo "edges_fall_code{$code} = $&falling_edges"
  foreach count $&rising_edges $&falling_edges
    if $count > $edges_max
      set edges_max = $count
    end
    if $count < $edges_min
      set edges_min = $count
    end
  end

  * trips at the first edge in each window
  meas tran t_fine_rise when v(dout)=$vm rise=1
  meas tran t_fine_fall when v(dout)=$vm fall=1 td=55u
  meas tran v_fine_rise find v(diff) at=t_fine_rise
  meas tran v_fine_fall find v(diff) at=t_fine_fall
  let trip = v_fine_rise * 1e3
  let fall = v_fine_fall * 1e3
  let hyst = trip - fall
  echo "trip_code{$code}_mv = $&trip"
  echo "fall_code{$code}_mv = $&fall"
  echo "hyst_code{$code}_mv = $&hyst"
  set trip{$code} = "$&trip"
  set hyst{$code} = "$&hyst"
  if hyst < $hyst_min
    set hyst_min = "$&hyst"
  end
  if hyst > $hyst_max
    set hyst_max = "$&hyst"
  end

  * time dout spends between 10 and 90 % of vdd, and the idle currents, at code 31
  if $code = 31
    let vlow10 = v(vdd)[0] * 0.1
    let vhigh90 = v(vdd)[0] * 0.9
    let dout_mid = (v(dout) gt vlow10) and (v(dout) lt vhigh90)
    let mid_time = integ(dout_mid)
    let dout_mid_ns = mid_time[length(mid_time) - 1] * 1e9
    set mid = "$&dout_mid_ns"
    meas tran idd_avg avg i(vsup) from=26u to=28u
    meas tran cmp_avg avg i(vmcmp) from=26u to=28u
    meas tran dac_avg avg i(vmdac) from=26u to=28u
    set idd = "$&idd_avg"
    set cmp = "$&cmp_avg"
    set dac = "$&dac_avg"
  end
end

* step 1 mV across the code 31 rising trip, 30 us after the start and well after the hold
let vlow = $trip31 * 1m - 0.5m
let vhigh = $trip31 * 1m + 0.5m
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
alterparam bit3 = 1
alterparam bit4 = 1
alterparam bit5 = 0
alterparam v1 = $&vlow
alterparam v2 = $&vlow
alterparam v3 = $&vhigh
alterparam v4 = $&vhigh
alterparam v5 = $&vhigh
alterparam v6 = $&vhigh
alterparam t2 = 30u
alterparam t3 = 30.001u
alterparam t4 = 33u
alterparam t5 = 34u
alterparam t6 = 35u
reset
tran 10n 35u 0 10n
echo "stepped code 31"
meas tran t_out when v(dout)=$vm rise=1
let latency_us = (t_out - 30u) * 1e6
print latency_us

* hold after ready rises, and again after a 0.5 us drop of ready
alterparam v1 = 3m
alterparam v2 = 3m
alterparam v3 = 3m
alterparam v4 = 3m
alterparam v5 = 3m
alterparam v6 = 3m
alterparam tdrop = 35u
alterparam tback = 35.5u
reset
tran 10n 65u 0 20n
echo "checked hold"
meas tran t_release when v(dout)=$vm rise=1
meas tran t_drop when v(dout)=$vm fall=1
meas tran t_rerelease when v(dout)=$vm rise=2
let hold_us = (t_release - 1.001u) * 1e6
let drop_ns = (t_drop - 35u) * 1e9
let rehold_us = (t_rerelease - 35.501u) * 1e6
print hold_us drop_ns rehold_us

* report the worst code, the DAC and the currents
let edges_max = $edges_max
let edges_min = $edges_min
let hyst_min_mv = $hyst_min
let hyst_max_mv = $hyst_max
let hyst_mv = $hyst31
let dac_high_mv = $trip0
let dac_low_mv = $trip63
let dac_span_mv = $trip0 - $trip63
let step_mv = dac_span_mv / 63
let idd_ua = -$idd * 1e6
let cmp_ua = $cmp * 1e6
let dac_ua = $dac * 1e6
let dout_mid_ns = $mid
print edges_max edges_min hyst_min_mv hyst_max_mv
print dac_low_mv dac_high_mv dac_span_mv step_mv
print idd_ua cmp_ua dac_ua dout_mid_ns
.endc
.end

cmp_dc: trip points, hysteresis, DAC step and latency of the baseband path in test mode
.include spice/bb_amp.spice

.param vcm=0.55
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0

* differential test input, a slow triangle by default
* The ramp runs at 0.02 mV/us, so a 0.5 us decision delay moves a trip point by 0.01 mV.
.param vstart=-12m vturn=12m vend=-12m
.param tstart=12u tturn=1212u tend=2412u
.param tdrop=1 tback=2

* supply and bench bias currents
vsup vdd 0 {vdd}
iibb ibb 0 dc 10u
iidac idac 0 dc 1u
iicmp icmp 0 dc 5u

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
vdiff diff 0 pwl(0 {vstart} {tstart} {vstart} {tturn} {vturn} {tend} {vend})
etestp test_p cm diff 0 0.5
etestn test_n cm diff 0 -0.5

* detector stand-in on the amplifier inputs
rdetp inp cm 100k
rdetn inn cm 100k
cdetp inp 0 1.5p
cdetn inn 0 1.5p

xamp inp inn test_p test_n outp outn ibb en test_en vdd 0 bb_amp
xdac thr0 thr1 thr2 thr3 thr4 thr5 outp outn idac en vdd 0 thr_dac
xcmp outp outn dout icmp en ready vdd 0 comparator
cdout dout 0 20f

.control
set noaskquit
save v(diff) v(dout) v(vdd) i(vsup)

* sweep code 0
alterparam bit0=0
alterparam bit1=0
alterparam bit2=0
alterparam bit3=0
alterparam bit4=0
alterparam bit5=0
reset
tran 0.1u 2412u 0 1u
echo "swept code 0"
let vmid = v(vdd)[0]/2
let vlow10 = v(vdd)[0]*0.1
let vhigh90 = v(vdd)[0]*0.9
set vm = "$&vmid"
set v10 = "$&vlow10"
set v90 = "$&vhigh90"
meas tran t_rise when v(dout)=$vm rise=1
meas tran t_fall when v(dout)=$vm fall=1
meas tran v_rise find v(diff) at=t_rise
meas tran v_fall find v(diff) at=t_fall
set rise0 = "$&v_rise"
set fall0 = "$&v_fall"
meas tran idd_avg avg i(vsup) from=11u to=12u
set idd = "$&idd_avg"

* sweep code 31, and time dout spends between 10 and 90 % of vdd
alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
alterparam bit3=1
alterparam bit4=1
alterparam bit5=0
reset
tran 0.1u 2412u 0 1u
echo "swept code 31"
meas tran t_rise when v(dout)=$vm rise=1
meas tran t_fall when v(dout)=$vm fall=1
meas tran v_rise find v(diff) at=t_rise
meas tran v_fall find v(diff) at=t_fall
set rise31 = "$&v_rise"
set fall31 = "$&v_fall"
let dout_mid = (v(dout) gt $v10) and (v(dout) lt $v90)
let mid_time = integ(dout_mid)
let mid_last = mid_time[length(mid_time)-1]
set mid = "$&mid_last"

* sweep code 63
alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
alterparam bit3=1
alterparam bit4=1
alterparam bit5=1
reset
tran 0.1u 2412u 0 1u
echo "swept code 63"
meas tran t_rise when v(dout)=$vm rise=1
meas tran t_fall when v(dout)=$vm fall=1
meas tran v_rise find v(diff) at=t_rise
meas tran v_fall find v(diff) at=t_fall
set rise63 = "$&v_rise"
set fall63 = "$&v_fall"

* step 1 mV across the code 31 rising trip, 5 us after release
let vlow = $rise31 - 0.5m
let vhigh = $rise31 + 0.5m
alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
alterparam bit3=1
alterparam bit4=1
alterparam bit5=0
alterparam vstart = $&vlow
alterparam vturn = $&vhigh
alterparam vend = $&vhigh
* the step comes after the 16 us hold that follows ready
alterparam tstart = 25u
alterparam tturn = 25.001u
alterparam tend = 30u
reset
tran 10n 30u 0 10n
echo "stepped code 31"
meas tran t_out when v(dout)=$vm rise=1
let latency_us = (t_out - 25u)*1e6
print latency_us

* hold after ready rises, and again after a 0.5 us drop of ready
alterparam vstart = 3m
alterparam vturn = 3m
alterparam vend = 3m
alterparam tdrop = 30u
alterparam tback = 30.5u
reset
tran 10n 60u 0 20n
echo "checked hold"
meas tran t_release when v(dout)=$vm rise=1
meas tran t_drop when v(dout)=$vm fall=1
meas tran t_rerelease when v(dout)=$vm rise=2
let hold_us = (t_release - 1.001u)*1e6
let drop_ns = (t_drop - 30u)*1e9
let rehold_us = (t_rerelease - 30.501u)*1e6
print hold_us drop_ns rehold_us

* report trips referred to the test input
let trip_code0_mv = $rise0*1e3
let trip_code31_mv = $rise31*1e3
let trip_code63_mv = $rise63*1e3
let fall_code0_mv = $fall0*1e3
let fall_code31_mv = $fall31*1e3
let fall_code63_mv = $fall63*1e3
let hyst_mv = ($rise31 - $fall31)*1e3
let hyst_code0_mv = ($rise0 - $fall0)*1e3
let hyst_code63_mv = ($rise63 - $fall63)*1e3
let step_mv = ($rise0 - $rise63)/63*1e3
let idd_ua = -$idd*1e6
let dout_mid_ns = $mid*1e9
print trip_code0_mv trip_code31_mv trip_code63_mv
print fall_code0_mv fall_code31_mv fall_code63_mv
print hyst_mv hyst_code0_mv hyst_code63_mv step_mv
print idd_ua dout_mid_ns
.endc
.end

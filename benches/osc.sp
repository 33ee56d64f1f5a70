Oscillator on bench currents: frequency at every code, start-up and current

* supply through an ammeter
vsup vdd 0 {vdd}
vmeter vdd vdd_osc 0

* reference sunk from the pin by a copy of bias_gen's sink mirror, with the route's load
* An ideal sink would pull the pin below ground once corr_en opens the oscillator's input.
isf 0 ngs pwl(0 2u 1 2u)
xmsn ngs ngs 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 m=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmosc ib_osc ngs 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.6 ps=4.6
cw_ib_osc ib_osc 0 40f

* corr_en rises at 1 us through 1 kOhm with a 1 ns edge
vcorr corr_src 0 pwl(0 0 1u 0 1.001u {vdd})
rcorr corr_src corr_en 1k

* trim code through 1 kOhm
vosc0 osc0_src 0 dc 0
vosc1 osc1_src 0 dc 0
vosc2 osc2_src 0 dc 0
vosc3 osc3_src 0 dc 0
vosc4 osc4_src 0 dc 0
rosc0 osc0_src osc0 1k
rosc1 osc1_src osc1 1k
rosc2 osc2_src osc2 1k
rosc3 osc3_src osc3 1k
rosc4 osc4_src osc4 1k

xdut ib_osc osc0 osc1 osc2 osc3 osc4 corr_en clk vdd_osc 0 osc

* correlator clock input and route
cclk clk 0 20f

.control
set num_threads=1
save v(clk) v(vdd) i(vmeter)
setplot const
let logic = 0
let half = 0
let code = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let bit4 = 0
let middle = 16
let startup_us = 0
let current_ua = 0
let clk_low_ns = 0
let clk_high_ns = 0
let off_current_ua = 0
let off_clk_v = 0
let stop_current_ua = 0
let stop_clk_v = 0
op
let logic = v(vdd)
let half = logic / 2
setplot const

* Time 8 periods at every code
* Rising edges 3 and 11 after corr_en rises leave the start-up out of the count.
while code < 32
  let bit0 = (code % 2) * logic
  let bit1 = (floor(code / 2) % 2) * logic
  let bit2 = (floor(code / 4) % 2) * logic
  let bit3 = (floor(code / 8) % 2) * logic
  let bit4 = (floor(code / 16) % 2) * logic
  alter vosc0 dc = $&bit0
  alter vosc1 dc = $&bit1
  alter vosc2 dc = $&bit2
  alter vosc3 dc = $&bit3
  alter vosc4 dc = $&bit4
  tran 1n 13u 0 2n
  meas tran t_first when v(clk)=$&half rise=3 td=1u
  meas tran t_last when v(clk)=$&half rise=11 td=1u
  echo osc_edges $&code $&t_first $&t_last
  if code = middle
    meas tran t_second when v(clk)=$&half cross=2 td=1u
    meas tran i_run avg i(vmeter) from=$&t_first to=$&t_last
    meas tran clk_low_min trig v(clk) val=$&half fall=3 td=1u targ v(clk) val=$&half rise=4 td=1u
    meas tran clk_high_min trig v(clk) val=$&half rise=3 td=1u targ v(clk) val=$&half fall=3 td=1u
    let startup_us = (t_second - 1u) * 1e6
    let current_ua = i_run * 1e6
    let clk_low_ns = clk_low_min * 1e9
    let clk_high_ns = clk_high_min * 1e9
  end
  setplot const
  let code = code + 1
end

* Start-up, current and phase lengths at the middle code
print startup_us current_ua clk_low_ns clk_high_ns

* Drop corr_en after 4 us of running, then read the supply current and clk 15 to 20 us later
alter @vcorr[pwl] = [ 0 0 1u 0 1.001u $&logic 5u $&logic 5.001u 0 ]
tran 2n 25u 0 5n
meas tran i_off avg i(vmeter) from=20u to=25u
meas tran clk_off max v(clk) from=20u to=25u
let off_current_ua = abs(i_off) * 1e6
let off_clk_v = clk_off
setplot const

* Stop the sink with corr_en high, as bias_gen does when en falls, and read the same
alter @vcorr[pwl] = [ 0 0 1u 0 1.001u $&logic ]
alter @isf[pwl] = [ 0 2u 5u 2u 5.01u 0 ]
tran 2n 25u 0 5n
meas tran i_stop avg i(vmeter) from=20u to=25u
meas tran clk_stop_max max v(clk) from=20u to=25u
meas tran clk_stop_min min v(clk) from=20u to=25u
let stop_current_ua = abs(i_stop) * 1e6
let stop_clk_v = min(clk_stop_max, logic - clk_stop_min)
print off_current_ua off_clk_v stop_current_ua stop_clk_v
.endc
.end

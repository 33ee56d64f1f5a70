bb_ac: baseband amplifier gain, pole, headroom, current and noise on the trimmed bias
.include spice/bb_amp.spice

.param vcm=0.55

* supply, with an ammeter on the amplifier
vsup vdd 0 {vdd}
vmbb vdd vdd_bb 0

* logic through 1 kOhm, the DAC at code 32 where its currents into outp and outn nearly balance
ven en_src 0 {vdd}
ren en_src en 1k
vten ten_src 0 0
rten ten_src test_en 1k
vmonen monen_src 0 {vdd}
rmonen monen_src monitor_en 1k
vlow low_src 0 0
rlow low_src low 1k
vhigh high_src 0 {vdd}
rhigh high_src high 1k
vb0 b0_src 0 0
rb0 b0_src bias0 1k
vb1 b1_src 0 0
rb1 b1_src bias1 1k
vb2 b2_src 0 0
rb2 b2_src bias2 1k
vb3 b3_src 0 0
rb3 b3_src bias3 1k

* bias generator, its other outputs held near their loads' levels
xbias bias0 bias1 bias2 bias3 ibias_mon ready ib_rf ib_det ib_cm ib_bb ib_dac ib_cmp en monitor_en
+ vdd 0 ib_osc bias_gen
vmon ibias_mon 0 0.9
vrf ib_rf 0 0.65
vdet ib_det 0 1.0
vcmb ib_cm 0 0.55
vosc ib_osc 0 {vdd-0.7}

* detector stand-in, 100 kOhm and 1.5 pF on each input
vcm cm 0 {vcm}
vsigp sigp cm dc 0 ac 0.5
vsign sign cm dc 0 ac -0.5
rdetp sigp leakp 100k
rdetn sign leakn 100k
vleakp leakp inp 0
vleakn leakn inn 0
cdetp inp 0 1.5p
cdetn inn 0 1.5p

* common-mode current step into both outputs at 10 us, for the bleed loop's check
icmp 0 outp dc 0 pulse(0 0.2u 10u 10n 10n 1 1)
icmn 0 outn dc 0 pulse(0 0.2u 10u 10n 10n 1 1)

* test pins held low in normal mode, the worst case for switch leakage
vtestp test_p 0 0
vtestn test_n 0 0

xamp inp inn test_p test_n outp outn ib_bb en test_en vdd_bb 0 bb_amp

* the amplifier's loads, with the wire estimates between the blocks
xdac low low low low low high outp outn ib_dac en vdd 0 thr_dac
xcmp outp outn dout ib_cmp en ready vdd 0 comparator
cdout dout 0 20f
cwp outp 0 6f
cwn outn 0 6f

* the row's temperature as a node voltage
btemp row_temp 0 v = temper

.control
set noaskquit

* keep the row's corner in the constants plot, since every op makes a new plot
setplot const
let temp_row = 0
let vdd_row = 0
let code = 0
let bit = 0
let best_code = 0
let best_err = 100
let err = 0
op
let temp_row = v(row_temp)
let vdd_row = v(vdd)
set temp_at = "$&temp_row"

* trim the bias at 27 C and 1.8 V as production does, to the code nearest 10 uA into ibias_mon
option temp = 27
alter vsup dc = 1.8
alter ven dc = 1.8
alter vmonen dc = 1.8
alter vhigh dc = 1.8
while code < 16
  let bit = (code % 2) * 1.8
  alter vb0 dc = $&bit
  let bit = (floor(code / 2) % 2) * 1.8
  alter vb1 dc = $&bit
  let bit = (floor(code / 4) % 2) * 1.8
  alter vb2 dc = $&bit
  let bit = (floor(code / 8) % 2) * 1.8
  alter vb3 dc = $&bit
  op
  let err = abs(i(vmon) * 1e5 - 1)
  if err < best_err
    let best_err = err
    let best_code = code
  end
  let code = code + 1
end
let bias_code = best_code
print bias_code

* return to the row's temperature and supply with the code held and the monitor off
option temp = $temp_at
alter vsup dc = $&vdd_row
alter ven dc = $&vdd_row
alter vhigh dc = $&vdd_row
alter vmonen dc = 0
let bit = (best_code % 2) * vdd_row
alter vb0 dc = $&bit
let bit = (floor(best_code / 2) % 2) * vdd_row
alter vb1 dc = $&bit
let bit = (floor(best_code / 4) % 2) * vdd_row
alter vb2 dc = $&bit
let bit = (floor(best_code / 8) % 2) * vdd_row
alter vb3 dc = $&bit

* measure current from a transient, after the operating point
tran 10n 5u
meas tran idd_avg avg i(vmbb) from=4u to=5u
let idd_ua = idd_avg*1e6
print idd_ua

* measure leakage into the inputs with the test gates off, and the pair's headroom
op
let leak_na = max(abs(i(vleakp)), abs(i(vleakn)))*1e9
print leak_na
let vout_cm = (v(outp)+v(outn))/2
let vtail = v(xamp.tail)
let vds_min_v = vtail - max(v(outp), v(outn))
print vout_cm vtail vds_min_v

* measure gain and pole at the amplifier inputs
ac dec 40 1k 100meg
let gain_db_vec = vdb(outp,outn) - vdb(inp,inn)
meas ac gain_db find gain_db_vec at=10k
let g3 = gain_db - 3
meas ac pole_hz when gain_db_vec=g3 fall=1
let pole_khz = pole_hz/1e3
print gain_db pole_khz
set gain_mid = "$&gain_db"

* check gain at both ends of the common-mode range
alter vcm dc = 0.4
ac dec 10 10k 20k
let gain_low_vec = vdb(outp,outn) - vdb(inp,inn)
meas ac gain_cm_low_db find gain_low_vec at=10k
print gain_cm_low_db
alter vcm dc = 0.75
ac dec 10 10k 20k
let gain_high_vec = vdb(outp,outn) - vdb(inp,inn)
meas ac gain_cm_high_db find gain_high_vec at=10k
print gain_cm_high_db
alter vcm dc = 0.55

* integrate output noise and refer it to the input with the midband gain
* onoise_total is already an rms voltage, because sqrnoise is not set
noise v(outp,outn) vsigp dec 20 1k 10meg 1
let noise_uv = onoise_total/10^($gain_mid/20)*1e6
print noise_uv

* step the outputs' common mode and look for ringing in the bleed loop
* The outputs first rise by the step times the loads, and the loop then pulls them back to
* the final level, so ringing shows as a dip below that level after the first peak.
tran 10n 30u
let vout_cm_wave = (v(outp) + v(outn)) / 2
meas tran cm_before avg vout_cm_wave from=8u to=10u
meas tran cm_after avg vout_cm_wave from=28u to=30u
meas tran cm_peak max vout_cm_wave from=10u to=30u
meas tran cm_dip min vout_cm_wave from=11u to=30u
let cm_step_mv = (cm_after - cm_before) * 1e3
let cm_peak_pct = (cm_peak - cm_after) / (cm_after - cm_before) * 100
let cm_ringing_pct = (cm_after - cm_dip) / (cm_after - cm_before) * 100
print cm_step_mv cm_peak_pct cm_ringing_pct
.endc
.end

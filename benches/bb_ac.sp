bb_ac: baseband amplifier gain, pole, current and noise
.include spice/bb_amp.spice

.param vcm=0.55

* supply and bias
vsup vdd 0 {vdd}
iib ib 0 dc 10u
ven en_src 0 {vdd}
ren en_src en 1k
vten ten_src 0 0
rten ten_src test_en 1k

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

* test pins held low in normal mode, the worst case for switch leakage
vtestp test_p 0 0
vtestn test_n 0 0

xamp inp inn test_p test_n outp outn ib en test_en vdd 0 bb_amp

* comparator and DAC input estimate
cloadp outp 0 30f
cloadn outn 0 30f

.control
set noaskquit

* measure current from a transient, after the operating point
tran 10n 5u
meas tran idd_avg avg i(vsup) from=4u to=5u
let idd_ua = -idd_avg*1e6
print idd_ua

* measure leakage into the inputs with the test gates off
op
let leak_na = max(abs(i(vleakp)), abs(i(vleakn)))*1e9
print leak_na
let vout_cm = (v(outp)+v(outn))/2
let vtail = v(xamp.tail)
print vout_cm vtail

* measure gain and pole at the amplifier inputs
ac dec 40 1k 100meg
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
let gain = abs(vout/vin)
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
.endc
.end

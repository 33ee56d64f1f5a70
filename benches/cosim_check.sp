Correlator d_cosim wrapper check

* The chain's pattern is sent twice on dout at 250 kb/s after six idle bits, first with the
* pattern on the pattern pins and then, after en has fallen and risen again, with its
* complement there. wake must rise after the first send and stay low through the second.
.param vdd = 1.8
.param pattern = 63364
.param bit0 = {floor(pattern / 1) - 2 * floor(pattern / 2)}
.param bit1 = {floor(pattern / 2) - 2 * floor(pattern / 4)}
.param bit2 = {floor(pattern / 4) - 2 * floor(pattern / 8)}
.param bit3 = {floor(pattern / 8) - 2 * floor(pattern / 16)}
.param bit4 = {floor(pattern / 16) - 2 * floor(pattern / 32)}
.param bit5 = {floor(pattern / 32) - 2 * floor(pattern / 64)}
.param bit6 = {floor(pattern / 64) - 2 * floor(pattern / 128)}
.param bit7 = {floor(pattern / 128) - 2 * floor(pattern / 256)}
.param bit8 = {floor(pattern / 256) - 2 * floor(pattern / 512)}
.param bit9 = {floor(pattern / 512) - 2 * floor(pattern / 1024)}
.param bit10 = {floor(pattern / 1024) - 2 * floor(pattern / 2048)}
.param bit11 = {floor(pattern / 2048) - 2 * floor(pattern / 4096)}
.param bit12 = {floor(pattern / 4096) - 2 * floor(pattern / 8192)}
.param bit13 = {floor(pattern / 8192) - 2 * floor(pattern / 16384)}
.param bit14 = {floor(pattern / 16384) - 2 * floor(pattern / 32768)}
.param bit15 = {floor(pattern / 32768) - 2 * floor(pattern / 65536)}

.include ../spice/correlator_cosim.spice

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 5n 5n 245n 500n)
ven en 0 pwl(0 0 1u 0 1.01u {vdd} 100u {vdd} 100.01u 0 110u 0 110.01u {vdd})
vcorr_en corr_en 0 {vdd}
vtest_en test_en 0 0
verr0 err0 0 0
verr1 err1 0 0
bpat0 pat0 0 v = {vdd} * (time < 105u ? {bit0} : {1 - bit0})
bpat1 pat1 0 v = {vdd} * (time < 105u ? {bit1} : {1 - bit1})
bpat2 pat2 0 v = {vdd} * (time < 105u ? {bit2} : {1 - bit2})
bpat3 pat3 0 v = {vdd} * (time < 105u ? {bit3} : {1 - bit3})
bpat4 pat4 0 v = {vdd} * (time < 105u ? {bit4} : {1 - bit4})
bpat5 pat5 0 v = {vdd} * (time < 105u ? {bit5} : {1 - bit5})
bpat6 pat6 0 v = {vdd} * (time < 105u ? {bit6} : {1 - bit6})
bpat7 pat7 0 v = {vdd} * (time < 105u ? {bit7} : {1 - bit7})
bpat8 pat8 0 v = {vdd} * (time < 105u ? {bit8} : {1 - bit8})
bpat9 pat9 0 v = {vdd} * (time < 105u ? {bit9} : {1 - bit9})
bpat10 pat10 0 v = {vdd} * (time < 105u ? {bit10} : {1 - bit10})
bpat11 pat11 0 v = {vdd} * (time < 105u ? {bit11} : {1 - bit11})
bpat12 pat12 0 v = {vdd} * (time < 105u ? {bit12} : {1 - bit12})
bpat13 pat13 0 v = {vdd} * (time < 105u ? {bit13} : {1 - bit13})
bpat14 pat14 0 v = {vdd} * (time < 105u ? {bit14} : {1 - bit14})
bpat15 pat15 0 v = {vdd} * (time < 105u ? {bit15} : {1 - bit15})

* Bits start every 4 us from 0 and from 110 us: 1111 0111 1000 0100 as bits 6 to 21
vdout dout 0 pwl(0 0
+ 24u 0 24.01u {vdd}
+ 40u {vdd} 40.01u 0
+ 44u 0 44.01u {vdd}
+ 60u {vdd} 60.01u 0
+ 76u 0 76.01u {vdd}
+ 80u {vdd} 80.01u 0
+ 134u 0 134.01u {vdd}
+ 150u {vdd} 150.01u 0
+ 154u 0 154.01u {vdd}
+ 170u {vdd} 170.01u 0
+ 186u 0 186.01u {vdd}
+ 190u {vdd} 190.01u 0)

xdut clk dout en corr_en test_en pat0 pat1 pat2 pat3 pat4 pat5 pat6 pat7 pat8 pat9
+ pat10 pat11 pat12 pat13 pat14 pat15 err0 err1 wake clk_mon vdd 0 correlator

.control
tran 20n 210u
meas tran wake_s when v(wake) = {0.5 * vdd} rise = 1
meas tran wake_after_drop_v find v(wake) at = 102u
meas tran complement_wake_max_v max v(wake) from = 105u to = 210u
meas tran clk_mon_max_v max v(clk_mon)
let wake_us = wake_s * 1e6
let wake_after_last_bit_us = wake_us - 84
print wake_us wake_after_last_bit_us wake_after_drop_v complement_wake_max_v clk_mon_max_v
.endc
.end

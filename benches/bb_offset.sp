bb_offset: input offset of the baseband pair at its 10 uA tail
.include spice/bb_pair.spice

.param vcm=0.55 vout=0.85

* tail current from the bench, well on the tail as in the amplifier
vsup vdd 0 {vdd}
itail vdd tail dc 10u

* both gates at v_cm, drains held at the amplifier's output common mode
vcm cm 0 {vcm}
vinp inp cm dc 0
vinn inn cm dc 0
voutp outp 0 dc {vout}
voutn outn 0 dc {vout}

xdut inp inn outp outn tail tail bb_pair

.control
set noaskquit

* measure the current difference with no input
op
let unbalance = i(voutn) - i(voutp)
let tail_v = v(tail)
set unbalance0 = "$&unbalance"
print tail_v

* apply 0.1 mV for the transconductance
alter vinp dc = 0.1m
op
let gm_us = ($unbalance0 - (i(voutn) - i(voutp))) / 0.1m * 1e6

* input that balances the drain currents, positive when inp must rise
let offset_mv = $unbalance0 / (gm_us * 1e-6) * 1e3
print gm_us offset_mv
.endc
.end

bias generator dc
vsup vdd 0 {vdd}
.control
op
print v(vdd)
.endc
.end

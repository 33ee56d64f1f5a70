det_match: channel mismatch of the detector pair at zero drain bias
.include spice/det_pair.spice

.param vcm=0.55

* gate line from a gate-bias diode as in the detector, 0.6 uA with its source at v_cm
vsup vdd 0 {vdd}
vcm cm 0 {vcm}
iidet vdd bias dc 0.6u
xmb bias bias cm 0 sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98
vshift bias gate dc 0

* sources at v_cm, drains 1 mV above it, far below U_T
vdet det cm dc 0
vref ref cm dc 0
vdrf d_rf cm dc 1m
vdref d_ref cm dc 1m

xdut d_rf d_ref det ref gate 0 det_pair

.control
set noaskquit

* measure both channels at the diode's gate voltage
op
let g_md = -i(vdrf) / 1m
let g_mr = -i(vdref) / 1m
let r_md_kohm = 1e-3 / g_md
let r_mr_kohm = 1e-3 / g_mr
let vgate = v(gate) - v(cm)
set g_md0 = "$&g_md"
set g_mr0 = "$&g_mr"
print r_md_kohm r_mr_kohm vgate

* raise the gate by 1 mV for the slope of each channel
alter vshift dc = -1m
op
let g_md1 = -i(vdrf) / 1m
let g_mr1 = -i(vdref) / 1m
let slope = (g_md1 - $g_md0 + g_mr1 - $g_mr0) / 2

* gate shift that would make MR conduct as MD, positive when MD conducts more
let offset_mv = ($g_md0 - $g_mr0) / slope
let conductance_pct = ($g_md0 / $g_mr0 - 1) * 100
print offset_mv conductance_pct
.endc
.end

* bb_amp
.subckt bb_amp inp inn test_p test_n outp outn ib en test_en vdd vss

* tail mirror, 1:2 from the 10 uA bias
* wide and long so the tail still works with under 0.1 V across it at ss_cold and v_cm 0.75 V
xdiode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
xtail tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
xoff ib en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, well on the tail to remove body effect from the headroom
xpair inp inn outp outn tail tail bb_pair

* loads, 80 kOhm for about 23 dB, long for 0.2 % matching, tapped at 0.68 for the bleed
xloadp outp tapp vss sky130_fd_pr__res_high_po w=1.41 l=120
xloadp2 tapp vss vss sky130_fd_pr__res_high_po w=1.41 l=255
xloadn outn tapn vss sky130_fd_pr__res_high_po w=1.41 l=120
xloadn2 tapn vss vss sky130_fd_pr__res_high_po w=1.41 l=255

* common-mode bleed
* The trimmed tail current and the hot, high-resistance loads put the outputs within 40 mV
* of the tail at 70 C, while the comparator needs them near 0.67 V at ss, 0 C and low
* resistance. The bleeds sink current from both outputs once the taps' mean passes about an
* nfet threshold, which clamps the common mode near 1 V at 70 C and leaves it alone when
* cold. Their gates see the mean alone, so the differential gain keeps its loads.
* 1 MOhm sense resistors cost the gain 0.3 dB through the taps
xsensep tapp sense vss sky130_fd_pr__res_high_po w=0.35 l=1080
xsensen tapn sense vss sky130_fd_pr__res_high_po w=0.35 l=1080
* 64 um2 and 30 kOhm of degeneration hold each bleed's mismatch near 15 nA, 0.08 mV at the input
* Larger bleeds slowed the sense node past 1 us, and dout then gave three edges at a falling
* trip at tt, 1.9 V and 0 C.
xbleedp outp sense bleedp vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xbleedn outn sense bleedn vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xdegp bleedp vss vss sky130_fd_pr__res_high_po w=1.41 l=140
xdegn bleedn vss vss sky130_fd_pr__res_high_po w=1.41 l=140

* pole capacitor across the loads, 0.8 pF for about 630 kHz in the macro with the larger pair
xpole outp outn sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* test switches, nfets alone since the tester holds both pins near 0.55 V
* 32 um keeps their on-resistance under 1 % of the 100 kOhm that the DAC bench hangs on each
* input, where 2 um had moved the DAC's span by 2 % between ss hot and ff cold. L of 0.5 for
* low off leakage at 70 C.
xtgpn inp test_en test_p vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtgnn inn test_en test_n vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

.ends bb_amp

* bb_amp
.subckt bb_amp inp inn test_p test_n outp outn ib en test_en vdd vss

* tail mirror, 1:2 from the 10 uA bias
* wide and long so the tail still works with under 0.1 V across it at ss_cold and v_cm 0.75 V
xdiode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
xtail tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
xoff ib en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, well on the tail to remove body effect from the headroom
xpair inp inn outp outn tail tail bb_pair

* loads, 80 kOhm for about 23 dB, long for 0.2 % matching
xloadp outp vss vss sky130_fd_pr__res_high_po w=1.41 l=375
xloadn outn vss vss sky130_fd_pr__res_high_po w=1.41 l=375

* pole capacitor across the loads, 0.8 pF for about 630 kHz in the macro with the larger pair
xpole outp outn sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* test enable inverter
xteninvp test_en_b test_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xteninvn test_en_b test_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* test transmission gates, L of 0.5 for low off leakage at 70 C
xtgpn inp test_en test_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgpp inp test_en_b test_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgnn inn test_en test_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgnp inn test_en_b test_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bb_amp

* thr_dac
.subckt thr_dac thr0 thr1 thr2 thr3 thr4 thr5 outp outn ib en vdd vss
.ends thr_dac

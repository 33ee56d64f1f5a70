* comparator
.subckt comparator inp inn dout ib en ready vdd vss
.ends comparator

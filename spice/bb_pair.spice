* bb_pair
.subckt bb_pair inp inn outp outn tail well
.ends bb_pair

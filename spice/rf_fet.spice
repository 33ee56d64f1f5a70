* rf_fet
.subckt rf_fet d g cg vss
.ends rf_fet

* Wire loads of a top cell, one value with an unknown suffix
.subckt top inp out vmid vdd vss
cw_inm inm vss 30x
.ends top

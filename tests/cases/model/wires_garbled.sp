* Wire loads of a top cell, one line cut short
.subckt top inp out vmid vdd vss
cw_inm inm vss 30f
cw_g g vss
cw_out out vss 60f
.ends top

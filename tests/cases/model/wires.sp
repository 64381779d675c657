* Wire loads of a top cell
.subckt top inp out vmid vdd vss
xcore inp inm vmid g vdd vss core
* wire loads between blocks
cw_inm inm vss 30f
cw_g g vss 0.02p
cw_out out vss 60e-15
cw_nb nb vss 100f
.ends top

* Gavot transmit amplifier
.subckt gavot inp out vmid iref en g8 trim4 trim3 trim2 trim1 trim0 vdd vss

* signal path
xcore inp inm vmid g tup tlo nb pb bias_on bias_on_b vdd vss gavot_core
xout g out nb pb on on_b clamp clamp_b vdd vss gavot_outstage
xfb out inm vmid g8_b vss gavot_fbnet

* bias, trim and control
xtrim iref bias_on bias_on_b tq4 tq3 tq2 tq1 tq0 tqb4 tqb3 tqb2 tqb1 tqb0 tup tlo nb pb vdd vss gavot_trim
xctl en g8 trim4 trim3 trim2 trim1 trim0 g inm vmid iref nb pb bias_on bias_on_b on on_b clamp clamp_b
+ g8_b tq4 tq3 tq2 tq1 tq0 tqb4 tqb3 tqb2 tqb1 tqb0 vdd vss gavot_ctl

* wire loads between blocks
cw_inm inm vss 30f
cw_g g vss 20f
cw_out out vss 60f
cw_tup tup vss 15f
cw_tlo tlo vss 15f
cw_nb nb vss 100f
cw_pb pb vdd 100f
cw_on on vss 30f
cw_onb on_b vss 30f
cw_cl clamp vss 30f
cw_clb clamp_b vss 30f
cw_g8b g8_b vss 40f
.ends gavot

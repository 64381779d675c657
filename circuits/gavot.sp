* Gavot transmit amplifier
.subckt gavot inp out vmid iref en g8 trim4 trim3 trim2 trim1 trim0 vccd clk rst_n vdd vss

* signal path
xcore inp inm vmid g tup tlo nb pb bias_on bias_on_b vdd vss gavot_core
xout g out nb pb ramp0 ramp1 ramp2 ramp3 ramp4 ramp5 ramp6 ramp7 ramp8 ramp9 ramp10 ramp11 ramp12
+ ramp13 ramp14 ramp15 ramp16 ramp17 ramp18 ramp19 ramp20 ramp21 ramp22 ramp23 ramp24 ramp25 ramp26
+ ramp27 ramp28 ramp29 ramp30 ramp31 clamp_n0 clamp_n1 clamp_n2 clamp_n3 clamp_n4 clamp_n5 clamp_n6
+ clamp_n7 clamp_n8 clamp_n9 clamp_n10 clamp_n11 clamp_n12 clamp_n13 clamp_n14 clamp_n15 good good_b
+ bias_on vdd vss gavot_outstage
xfb out inm vmid g8_b vss gavot_fbnet

* bias, trim and control
xtrim iref bias_on bias_on_b tq4 tq3 tq2 tq1 tq0 tqb4 tqb3 tqb2 tqb1 tqb0 tup tlo nb pb vdd vss gavot_trim
xctl en g8 trim4 trim3 trim2 trim1 trim0 g inm out vmid iref nb pb bias_on bias_on_b g8_b tq4 tq3
+ tq2 tq1 tq0 tqb4 tqb3 tqb2 tqb1 tqb0 en_rx bgood seq_bias seq_bias_b seq_start seq_start_b seq_inm
+ seq_inm_b grip_b hold0 hold1 hold2 hold3 hold4 hold5 hold6 hold7 hold8 hold9 hold10 hold11 hold12
+ hold13 hold14 hold15 vdd vss gavot_ctl

* turn-on sequencer, last, so that its devices take their mismatch draws after the amplifier's
* The deck includes gavot_sequencer, the logic in d_cosim with its level shifters or a held stand-in.
xseq clk rst_n en_rx bgood seq_bias seq_bias_b seq_start seq_start_b seq_inm seq_inm_b grip grip_b
+ hold0 hold1 hold2 hold3 hold4 hold5
+ hold6 hold7 hold8 hold9 hold10 hold11 hold12 hold13 hold14 hold15 clamp_n0 clamp_n1 clamp_n2
+ clamp_n3 clamp_n4 clamp_n5 clamp_n6 clamp_n7 clamp_n8 clamp_n9 clamp_n10 clamp_n11 clamp_n12
+ clamp_n13 clamp_n14 clamp_n15 ramp0 ramp1 ramp2 ramp3 ramp4 ramp5 ramp6 ramp7 ramp8 ramp9 ramp10
+ ramp11 ramp12 ramp13 ramp14 ramp15 ramp16 ramp17 ramp18 ramp19 ramp20 ramp21 ramp22 ramp23 ramp24
+ ramp25 ramp26 ramp27 ramp28 ramp29 ramp30 ramp31 good good_b vccd vdd vss gavot_sequencer

* wire loads between blocks
cw_gripb grip_b vss 20f
cw_bgood bgood vss 20f
cw_inm inm vss 30f
cw_g g vss 20f
cw_out out vss 60f
cw_tup tup vss 15f
cw_tlo tlo vss 15f
cw_nb nb vss 100f
cw_pb pb vdd 100f
cw_g8b g8_b vss 40f
.ends gavot

* Gavot transimpedance stage
.subckt gavot_tia dtop dbot g nb pb vdd vss

* top turnaround
* L=1.25 for a copy sigma near 1 %; at L=1.5 the dtop pole falls under 300 MHz at ss_hot
* W=70 holds Vsg to 1.47 V at ss_cold, which leaves M2 0.34 V above its saturation edge
xp_top_diode dtop dtop vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=70 l=1.25 as=20.3 ad=20.3 ps=140.58 pd=140.58
xp_top_copy top_cas dtop vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=70 l=1.25 as=20.3 ad=20.3 ps=140.58 pd=140.58
* Cascode the copy from the Wilson input, two Vsg below vdd, so top_cas sits at dtop and both pfets see the same Vds.
* This also closes a weak positive loop through the turnaround, so check the current gain for peaking after any resize.
* Bodies of this cascode, the level diode and the Wilson outputs go to their sources (own n-wells) to keep the Vsg equal.
xp_top_cas top_hand top_wilson top_cas top_cas sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 as=17.4 ad=17.4 ps=120.58 pd=120.58

* top handover, cascoded
* W=30 L=2 for a copy sigma near 0.6 % with the pole near 380 MHz at ss_hot
* The cascodes set no ratio, so they stay short to save headroom.
* stacked diode biases the cascode so the copy sees the diode's Vds
xn_top_hand_cas top_hand top_hand top_hand_low vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 as=8.7 ad=8.7 ps=60.58 pd=60.58
xn_top_hand top_hand_low top_hand_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 as=8.7 ad=8.7 ps=60.58 pd=60.58
xn_top_copy top_copy top_hand_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 as=8.7 ad=8.7 ps=60.58 pd=60.58
xn_top_copy_cas top_wilson top_hand top_copy vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 as=8.7 ad=8.7 ps=60.58 pd=60.58

* top Wilson, ratio 2
* same unit as the turnaround, one instance per unit so that each draws its own mismatch
* The level diode and the outputs set no ratio and stay short, because G high has only 0.15 V to spare at ss_cold.
xp_topw_diode_a top_wgate top_wgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=70 l=1.25 as=20.3 ad=20.3 ps=140.58 pd=140.58
xp_topw_diode_b top_wgate top_wgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=70 l=1.25 as=20.3 ad=20.3 ps=140.58 pd=140.58
xp_topw_feedback top_wlevel top_wgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=70 l=1.25 as=20.3 ad=20.3 ps=140.58 pd=140.58
* level diode gives the feedback device the Vds of the diode pair
xp_topw_level top_wilson top_wilson top_wlevel top_wlevel sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 as=17.4 ad=17.4 ps=120.58 pd=120.58
xp_topw_out_a g top_wilson top_wgate top_wgate sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 as=17.4 ad=17.4 ps=120.58 pd=120.58
xp_topw_out_b g top_wilson top_wgate top_wgate sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 as=17.4 ad=17.4 ps=120.58 pd=120.58

* bottom turnaround
* W=70 L=1.5 for a copy sigma near 0.85 %; the width holds Vgs near 1.1 V at ss_cold for the G floor
* dbot pole near 340 MHz at ss_hot
xn_bot_diode dbot dbot vss vss sky130_fd_pr__nfet_g5v0d10v5 w=70 l=1.5 as=20.3 ad=20.3 ps=140.58 pd=140.58
xn_bot_copy bot_cas dbot vss vss sky130_fd_pr__nfet_g5v0d10v5 w=70 l=1.5 as=20.3 ad=20.3 ps=140.58 pd=140.58
xn_bot_cas bot_hand bot_wilson bot_cas vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 as=8.7 ad=8.7 ps=60.58 pd=60.58

* bottom handover, cascoded
* W=50 L=1.4 for a copy sigma near 0.8 % with the pole near 360 MHz at ss_hot
xp_bot_hand_cas bot_hand bot_hand bot_hand_high bot_hand_high sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 as=17.4 ad=17.4 ps=120.58 pd=120.58
xp_bot_hand bot_hand_high bot_hand_high vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1.4 as=14.5 ad=14.5 ps=100.58 pd=100.58
xp_bot_copy bot_copy bot_hand_high vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1.4 as=14.5 ad=14.5 ps=100.58 pd=100.58
xp_bot_copy_cas bot_wilson bot_hand bot_copy bot_copy sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 as=17.4 ad=17.4 ps=120.58 pd=120.58

* bottom Wilson, ratio 2
* same unit as the bottom turnaround, short level diode and outputs as on top
xn_botw_diode_a bot_wgate bot_wgate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=70 l=1.5 as=20.3 ad=20.3 ps=140.58 pd=140.58
xn_botw_diode_b bot_wgate bot_wgate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=70 l=1.5 as=20.3 ad=20.3 ps=140.58 pd=140.58
xn_botw_feedback bot_wlevel bot_wgate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=70 l=1.5 as=20.3 ad=20.3 ps=140.58 pd=140.58
xn_botw_level bot_wilson bot_wilson bot_wlevel vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 as=8.7 ad=8.7 ps=60.58 pd=60.58
xn_botw_out_a g bot_wilson bot_wgate vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 as=8.7 ad=8.7 ps=60.58 pd=60.58
xn_botw_out_b g bot_wilson bot_wgate vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 as=8.7 ad=8.7 ps=60.58 pd=60.58

* start-up bleeds, 0.1 uA from the bias mirrors
* The turnaround cascodes take their gates from the Wilson inputs, so the block also rests with no
* current at all, and it does so after every enable. A bleed into each Wilson input leaves that state;
* the top one is too slow for that alone (top start, below) and also balances the bottom one at G.
* They are mirrors, not resistors, so they vanish with the bias and cost no standby current.
xn_top_bleed top_wilson nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8.4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xp_bot_bleed bot_wilson pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4.2 as=0.12 ad=0.12 ps=1.42 pd=1.42

* top start
* The bias start leaves top_wilson above vdd, and the bleed alone takes microseconds to bring it down.
* While the top handover carries nothing, xn_top_start sinks about 4 uA from top_wilson, four times the
* 1 uA copy of pb in xn_top_start_diode. Once the handover conducts, xn_top_start_off, a 1/30 copy of it,
* takes that 1 uA, so xn_top_start is off in ON, and with the bias off the circuit draws nothing.
xp_top_start_src top_start pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn_top_start_diode top_start top_start vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
xn_top_start top_wilson top_start vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn_top_start_off top_start top_hand_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* gain node capacitor
* 0.75 pF MIM, with the Wilson drains, wire and the 0.15 pF output stage about 1.0 pF at tt
xcg g vss sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
.ends gavot_tia

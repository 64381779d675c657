* Gavot pin receivers and enable order
.subckt gavot_ctl en g8 t4 t3 t2 t1 t0 g inm vmid nref nb pb bias_on bias_on_b g8_b tq4 tq3 tq2 tq1
+ tq0 tqb4 tqb3 tqb2 tqb1 tqb0 en_rx seq_bias seq_bias_b seq_start seq_start_b seq_inm seq_inm_b hold0 hold1 hold2
+ hold3 hold4 hold5 hold6 hold7 hold8 hold9 hold10 hold11 hold12 hold13 hold14 hold15 vdd vss

* en receiver
xien en enb0 vdd vss gavot_ctl_inv
xia enb0 en_rx vdd vss gavot_ctl_inv
* keeper, weak enough that 1 kOhm from the pin wins with 20 mV to spare
xkeep en enb0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
* pull-down of about 40 nA, 1/480 of the reference
xpull en nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42

* gain and trim receivers, gated by the bias enable
* A floating pin then finds the series NMOS of its NAND off, so it draws no current while disabled.
* The bias enable outlasts en by the disable order, so gain and code hold until the stage is clamped.
xig8 g8 bias_on g8_b vdd vss gavot_ctl_nand2 wn=4 wp=4
xit4 t4 bias_on tqb4 vdd vss gavot_ctl_nand2 wn=1 wp=1
xit3 t3 bias_on tqb3 vdd vss gavot_ctl_nand2 wn=1 wp=1
xit2 t2 bias_on tqb2 vdd vss gavot_ctl_nand2 wn=1 wp=1
xit1 t1 bias_on tqb1 vdd vss gavot_ctl_nand2 wn=1 wp=1
xit0 t0 bias_on tqb0 vdd vss gavot_ctl_nand2 wn=1 wp=1
xiq4 tqb4 tq4 vdd vss gavot_ctl_inv
xiq3 tqb3 tq3 vdd vss gavot_ctl_inv
xiq2 tqb2 tq2 vdd vss gavot_ctl_inv
xiq1 tqb1 tq1 vdd vss gavot_ctl_inv
xiq0 tqb0 tq0 vdd vss gavot_ctl_inv

* bias enable buffers
* The level shifter's latch has only a 0.42 um pull-up, so the core, trim and receivers hang on inverters.
xib1 seq_bias_b bias_on vdd vss gavot_ctl_inv
xib2 seq_bias bias_on_b vdd vss gavot_ctl_inv

* start hold buffers
xish1 seq_start_b g_start vdd vss gavot_ctl_inv
xish2 seq_start g_start_b vdd vss gavot_ctl_inv

* inm hold buffers
xiih1 seq_inm_b inm_hold vdd vss gavot_ctl_inv
xiih2 seq_inm inm_hold_b vdd vss gavot_ctl_inv

* inm hold to vmid while the start hold is on
* When the bias starts or stops, nodes A and B of the input buffer do not move together and M2 or M3
* drives inm alone for about 100 ns; out is then high impedance and would follow through R2.
* 24 Ohm at tt and 43 Ohm at ss_hot with vmid near mid-rail, because node A overshoots at bias start
* and M2 then drives several mA into inm with out floating; three times narrower let out follow by 26 mV at ff
xin inm inm_hold vmid vss sky130_fd_pr__nfet_g5v0d10v5 w=90 l=0.5 as=26.1 ad=26.1 ps=180.58 pd=180.58
xip inm inm_hold_b vmid vdd sky130_fd_pr__pfet_g5v0d10v5 w=180 l=0.5 as=52.2 ad=52.2 ps=360.58 pd=360.58

* G start hold to vmid, with the inm hold
* At bias start node A of the input buffer overshoots and the stage drives G at up to 1 mA
* for about 150 ns, far beyond what the small hold and its reference can take. G then jumped
* 3 V and kicked the weakly clamped output gates. It opens while the output stage is clamped.
xgsn g g_start vmid vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xgsp g g_start_b vmid vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58

* G hold reference, vmid + Vgs_n - Vsg_p
* The NMOS diode runs at the current density of the output NMOS (3.2 uA/um), so ghold is near the
* G at which the biased stage puts out at vmid. The PMOS diode is 13 % wider than the input
* follower's density, which raises ghold by a few mV. At the matched width out sat 11 mV low
* with G held at ss_cold, and the step at the hold release made a 21 mV enable edge.
xghsrc ghx pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
* isolated p-well, body at vmid
xghn ghx ghx vmid vmid sky130_fd_pr__nfet_g5v0d10v5 w=6.25 l=0.5 as=1.81 ad=1.81 ps=13.08 pd=13.08
cj_ghn vmid vdd 8f
xghp ghold ghold ghx ghx sky130_fd_pr__pfet_g5v0d10v5 w=8.8 l=0.5 as=2.55 ad=2.55 ps=18.18 pd=18.18
xghsnk ghold nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* G hold legs, one per hold line, the first opened first
* Leg k in series with R2 k (k + 1) / 16, so the loop takes back about an equal share of the held
* error at each opening step. The resistor sits on the G side, so the switch charge goes into ghold,
* and it is narrow to keep its capacitance off the gain node. G stays within about a volt of
* mid-rail, so an NMOS switch with a 5 V gate conducts without a PMOS beside it.
xhn0 g hold0 ghold vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xhr1 g gleg1 vss sky130_fd_pr__res_high_po w=0.35 l=1.36
xhn1 gleg1 hold1 ghold vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhr2 g gleg2 vss sky130_fd_pr__res_high_po w=0.35 l=4.08
xhn2 gleg2 hold2 ghold vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhr3 g gleg3 vss sky130_fd_pr__res_high_po w=0.35 l=8.15
xhn3 gleg3 hold3 ghold vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhr4 g gleg4 vss sky130_fd_pr__res_high_po w=0.35 l=13.59
xhn4 gleg4 hold4 ghold vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhr5 g gleg5 vss sky130_fd_pr__res_high_po w=0.35 l=20.38
xhn5 gleg5 hold5 ghold vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhr6 g gleg6 vss sky130_fd_pr__res_high_po w=0.35 l=28.53
xhn6 gleg6 hold6 ghold vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhr7 g gleg7 vss sky130_fd_pr__res_high_po w=0.35 l=38.04
xhn7 gleg7 hold7 ghold vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhr8 g gleg8 vss sky130_fd_pr__res_high_po w=0.35 l=48.91
xhn8 gleg8 hold8 ghold vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhr9 g gleg9 vss sky130_fd_pr__res_high_po w=0.35 l=61.14
xhn9 gleg9 hold9 ghold vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhr10 g gleg10 vss sky130_fd_pr__res_high_po w=0.35 l=74.73
xhn10 gleg10 hold10 ghold vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhr11 g gleg11 vss sky130_fd_pr__res_high_po w=0.35 l=89.67
xhn11 gleg11 hold11 ghold vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhr12 g gleg12 vss sky130_fd_pr__res_high_po w=0.35 l=105.98
xhn12 gleg12 hold12 ghold vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhr13 g gleg13 vss sky130_fd_pr__res_high_po w=0.35 l=123.64
xhn13 gleg13 hold13 ghold vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhr14 g gleg14 vss sky130_fd_pr__res_high_po w=0.35 l=142.66
xhn14 gleg14 hold14 ghold vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhr15 g gleg15 vss sky130_fd_pr__res_high_po w=0.35 l=163.04
xhn15 gleg15 hold15 ghold vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* wire loads
cw_enrx en_rx vss 10f
cw_g8b g8_b vss 20f
cw_ghold ghold vss 10f
cw_ih inm_hold vss 20f
cw_ihb inm_hold_b vss 20f
cw_gs g_start vss 20f
cw_gsb g_start_b vss 20f
cw_bo bias_on vss 20f
cw_bob bias_on_b vss 20f
.ends gavot_ctl

* inverter
.subckt gavot_ctl_inv in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends gavot_ctl_inv


* two-input NAND
.subckt gavot_ctl_nand2 in1 in2 out vdd vss wn=1 wp=1
xn1 out in1 mid vss sky130_fd_pr__nfet_g5v0d10v5 w={2*wn} l=0.5 as={0.58*wn} ad={0.58*wn} ps={4*wn+0.58} pd={4*wn+0.58}
xn2 mid in2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w={2*wn} l=0.5 as={0.58*wn} ad={0.58*wn} ps={4*wn+0.58} pd={4*wn+0.58}
xp1 out in1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={2*wp} l=0.5 as={0.58*wp} ad={0.58*wp} ps={4*wp+0.58} pd={4*wp+0.58}
xp2 out in2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={2*wp} l=0.5 as={0.58*wp} ad={0.58*wp} ps={4*wp+0.58} pd={4*wp+0.58}
.ends gavot_ctl_nand2

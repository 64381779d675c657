* Gavot pin receivers and enable order
.subckt gavot_ctl en g8 t4 t3 t2 t1 t0 g inm vmid nref nb pb bias_on bias_on_b on on_b clamp clamp_b
+ g8_b tq4 tq3 tq2 tq1 tq0 tqb4 tqb3 tqb2 tqb1 tqb0 vdd vss

* en receiver
xien en enb0 vdd vss gavot_ctl_inv
xia enb0 a vdd vss gavot_ctl_inv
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

* first delay, about 2 us
* 2 uA into 2.6 pF, so the ramp starts about 2 us after the clamps open
* and the clamps close about 3.5 us after en falls, well after the 1.2 us ramp down
xd1 a d1q clamp nb pb vdd vss gavot_ctl_delay cw=36
* second delay, about 2 us, holds G through the ramp up
* The first two delays are reset whenever the clamps are closed, so a re-enable after the clamps
* closed runs the whole order again: gates to conduction, ramp, then release of G.
xd2 d1q d2q clamp nb pb vdd vss gavot_ctl_delay cw=28.3
* bias keeper, about 1.2 us, so the bias goes off only after the clamps have closed
xd3 d1q d3q bias_on_b nb pb vdd vss gavot_ctl_delay cw=22.4
* loop keeper, about 1 us, holds the loop closed while the weak clamps take the gates off
* and ends about 0.25 us before the bias keeper, so G and inm are held when the bias stops
xd4 d1q d4q bias_on_b nb pb vdd vss gavot_ctl_delay cw=20.4

* output stage ramp, on only while en is high and the first delay has passed
xion a d1q on_b vdd vss gavot_ctl_nand2 wn=2 wp=2
xion2 on_b on vdd vss gavot_ctl_inv

* clamps, open from 0.5 us after en rises until the first delay has run down
* The trickle then brings the output gates to conduction while G is held, after the core's
* start-up has settled, and the ramp starts from gates that are already at their bias.
xd0 a d0q bias_on_b nb pb vdd vss gavot_ctl_delay cw=18
xicb d0q d1q closing vdd vss gavot_ctl_nor2
* slow edges of about 60 ns, so the two clamps take the trickle away gradually and together
* Each clamp line has its own slow inverter from a fast pair, so neither lags the other.
xicb2 closing opening vdd vss gavot_ctl_inv
xicb3 closing clamp_b vdd vss gavot_ctl_slow
xicb4 opening clamp vdd vss gavot_ctl_slow

* G hold, closed until the second delay has passed
* The stage then ramps up with G held where the biased stage puts out at vmid, so the loop never
* closes through a stage whose output gates are still on their way from the clamp rails.
* At disable the hold stays open until the loop keeper runs out, because the weak clamps take
* the gates off slowly and the loop must hold out until both followers are off.
xirel enb0 d4q release_b vdd vss gavot_ctl_nand2 wn=1 wp=1
xirel2 release_b release vdd vss gavot_ctl_inv
xihb d2q release held vdd vss gavot_ctl_nor2
xihb2 held free vdd vss gavot_ctl_inv
* slow edges, so the loop takes up the switch charge at release as it comes
xihb3 free hold vdd vss gavot_ctl_slow
xihb4 held hold_b vdd vss gavot_ctl_slow

* bias, on from en until the clamps have closed
xib a d3q bias_on_b vdd vss gavot_ctl_nor2
xib2 bias_on_b bias_on vdd vss gavot_ctl_inv

* inm hold to vmid while the clamps are closed and G is held
* When the bias starts or stops, nodes A and B of the input buffer do not move together and M2 or M3
* drives inm alone for about 100 ns; out is then high impedance and would follow through R2.
* At disable it waits for the G hold, because a held inm opens the loop while the clamps work.
xiih closing held inm_free vdd vss gavot_ctl_nand2 wn=1 wp=1
xiih2 inm_free inm_held vdd vss gavot_ctl_inv
xiih3 inm_free inm_hold vdd vss gavot_ctl_inv
xiih4 inm_held inm_hold_b vdd vss gavot_ctl_inv
* 24 Ohm at tt and 43 Ohm at ss_hot with vmid near mid-rail, because node A overshoots at bias start
* and M2 then drives several mA into inm with out floating; three times narrower let out follow by 26 mV at ff
xin inm inm_hold vmid vss sky130_fd_pr__nfet_g5v0d10v5 w=90 l=0.5 as=26.1 ad=26.1 ps=180.58 pd=180.58
xip inm inm_hold_b vmid vdd sky130_fd_pr__pfet_g5v0d10v5 w=180 l=0.5 as=52.2 ad=52.2 ps=360.58 pd=360.58

* G start hold to vmid, closed with the inm hold
* At bias start node A of the input buffer overshoots and the stage drives G at up to 1 mA
* for about 150 ns, far beyond what the small hold and its reference can take. G then jumped
* 3 V and kicked the weakly clamped output gates. It opens while the output stage is clamped.
xgsn g inm_hold vmid vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xgsp g inm_hold_b vmid vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58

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

* G hold switch
* small, so its charge at release moves 1 pF of gain node by a few mV only
xhn g hold ghold vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xhp g hold_b ghold vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* wire loads
cw_a a vss 10f
cw_g8b g8_b vss 20f
cw_on on vss 20f
cw_onb on_b vss 20f
cw_cl clamp vss 20f
cw_clb clamp_b vss 20f
cw_ghold ghold vss 10f
cw_ih inm_hold vss 20f
cw_ihb inm_hold_b vss 20f
cw_bo bias_on vss 20f
cw_bob bias_on_b vss 20f
.ends gavot_ctl

* ramp delay: current-starved charge of a MIM, read by a slow inverter
.subckt gavot_ctl_delay in out reset nb pb vdd vss cw=31.6
xib in inb vdd vss gavot_ctl_inv
* 2 uA each way, w/l of 0.2 of the 10 uA unit
xsrc p pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xup ramp inb p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdn ramp inb n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsnk n nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* reset to vss while the bias is off, because the ramp currents are gone then
xrst ramp reset vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcap ramp vss sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw}
* long channel limits the through current while the ramp crosses
xcn ramp_n ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcp ramp_n ramp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=4 as=0.24 ad=0.24 ps=2.26 pd=2.26
xio ramp_n out vdd vss gavot_ctl_inv
cw_ramp ramp vss 10f
.ends gavot_ctl_delay

* inverter
.subckt gavot_ctl_inv in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends gavot_ctl_inv

* slow inverter
.subckt gavot_ctl_slow in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12 as=0.12 ad=0.12 ps=1.42 pd=1.42
xp out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=6 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends gavot_ctl_slow

* two-input NAND
.subckt gavot_ctl_nand2 in1 in2 out vdd vss wn=1 wp=1
xn1 out in1 mid vss sky130_fd_pr__nfet_g5v0d10v5 w={2*wn} l=0.5 as={0.58*wn} ad={0.58*wn} ps={4*wn+0.58} pd={4*wn+0.58}
xn2 mid in2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w={2*wn} l=0.5 as={0.58*wn} ad={0.58*wn} ps={4*wn+0.58} pd={4*wn+0.58}
xp1 out in1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={2*wp} l=0.5 as={0.58*wp} ad={0.58*wp} ps={4*wp+0.58} pd={4*wp+0.58}
xp2 out in2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={2*wp} l=0.5 as={0.58*wp} ad={0.58*wp} ps={4*wp+0.58} pd={4*wp+0.58}
.ends gavot_ctl_nand2

* two-input NOR
.subckt gavot_ctl_nor2 in1 in2 out vdd vss
xn1 out in1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn2 out in2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp1 mid in1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp2 out in2 mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends gavot_ctl_nor2

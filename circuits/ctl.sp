* Gavot pin receivers and enable order
.subckt gavot_ctl en g8 t4 t3 t2 t1 t0 g vmid nref nb pb bias_on bias_on_b on on_b clamp clamp_b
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
* 2 uA into 2.6 pF, so the hold releases about 2 us after en rises
* and the clamps close about 3.5 us after en falls, well after the 1 us ramp down
xd1 a d1q bias_on_b nb pb vdd vss gavot_ctl_delay cw=36
* second delay, about 1.2 us, keeps the bias on until the clamps have closed
xd2 d1q d2q bias_on_b nb pb vdd vss gavot_ctl_delay cw=22.4

* output stage ramp, on only while en is high and the first delay has passed
xion a d1q on_b vdd vss gavot_ctl_nand2 wn=2 wp=2
xion2 on_b on vdd vss gavot_ctl_inv

* clamps and G hold, closed until the first delay has passed
xicb d1q closed vdd vss gavot_ctl_inv
xicb2 closed clamp_b vdd vss gavot_ctl_inv
xicb3 clamp_b clamp vdd vss gavot_ctl_inv

* bias, on from en until the second delay has run out
xib a d2q bias_on_b vdd vss gavot_ctl_nor2
xib2 bias_on_b bias_on vdd vss gavot_ctl_inv

* G hold switch to vmid
* small, so its charge at release moves 1 pF of gain node by a few mV only
xhn g clamp vmid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhp g clamp_b vmid vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* wire loads
cw_a a vss 10f
cw_g8b g8_b vss 20f
cw_on on vss 20f
cw_onb on_b vss 20f
cw_cl clamp vss 20f
cw_clb clamp_b vss 20f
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

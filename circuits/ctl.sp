* Gavot pin receivers and enable order
.subckt gavot_ctl en g8 t4 t3 t2 t1 t0 g inm out vmid nref nb pb bias_on bias_on_b g8_b tq4 tq3
+ tq2 tq1 tq0 tqb4 tqb3 tqb2 tqb1 tqb0 en_rx bgood seq_bias seq_bias_b seq_start seq_start_b seq_inm
+ seq_inm_b grip_b hold0 hold1 hold2 hold3 hold4 hold5 hold6 hold7 hold8 hold9 hold10 hold11 hold12
+ hold13 hold14 hold15 vdd vss

* en receiver
xien en enb0 vdd vss gavot_ctl_inv
xia enb0 en_rx vdd vss gavot_ctl_inv
* keeper, weak enough that 1 kOhm from the pin wins with 20 mV to spare
xkeep en enb0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
* pull-down of about 40 nA, 1/480 of the reference
* Its gate is filtered from nref, because the pin's edge reaches the gate through the channel and
* would move nb, and out, at every en edge with the bias on.
xpullr nref pull_gate vss sky130_fd_pr__res_high_po w=0.35 l=300
xpullc pull_gate vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xpull en pull_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42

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

* bias-good detector
* A copy of the reference current drops across xbgr, and xbgs turns on once the drop passes its
* threshold, about 11 uA at tt. Vsg and the resistor both rise at the slow corners, so the trip
* current moves less than either. xbghys adds a fifth while bgood is high, for hysteresis.
xbgr vdd bgz vss sky130_fd_pr__res_high_po w=0.35 l=100
* On with en or with the bias, so that it turns on and off only while the bias line is cut from
* iref, because the copy's drain swing kicks nref through its overlap.
xbgon enb0 bias_on_b bg_on vdd vss gavot_ctl_nand2 wn=1 wp=1
xbgen bgz bg_on bgc vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* same size as the reference diode
xbgcopy bgc nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xbghsw bgc bgood bgh vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbghys bgh nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbgs bgw bgz vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
* about 5 uA, and nothing unless xbgs conducts
xbgpd1 bgw vdd bgp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbgpd2 bgp vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
* 0.5 pF holds bgood through the dip of the reference at bias start, while nb charges from it
xbgc bgw vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xbgi1 bgw bgw_b vdd vss gavot_ctl_inv
xbgi2 bgw_b bgood vdd vss gavot_ctl_inv

* bias enable buffers
* The level shifter's latch has only a 0.42 um pull-up, so the core, trim and receivers hang on inverters.
xib1 seq_bias_b bias_on vdd vss gavot_ctl_inv
xib2 seq_bias bias_on_b vdd vss gavot_ctl_inv

* start hold buffers
* The start hold follows its line about 40 ns late, so that leg 0 of the G hold has closed before
* it lets go.
xishr1 seq_start_b g_start_delay_b vss sky130_fd_pr__res_high_po w=0.35 l=250
xishc1 g_start_delay_b vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xish1 g_start_delay_b g_start vdd vss gavot_ctl_inv
xishr2 seq_start g_start_delay vss sky130_fd_pr__res_high_po w=0.35 l=250
xishc2 g_start_delay vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xish2 g_start_delay g_start_b vdd vss gavot_ctl_inv

* inm hold buffers
xiih1 seq_inm_b inm_hold vdd vss gavot_ctl_inv
xiih2 seq_inm inm_hold_b vdd vss gavot_ctl_inv

* inm hold to vmid
* When the bias starts or stops, nodes A and B of the input buffer do not move together and M2 or M3
* drives inm alone for about 100 ns; out is then high impedance and would follow through R2.
* 24 Ohm at tt and 43 Ohm at ss_hot with vmid near mid-rail, because node A overshoots at bias start
* and M2 then drives several mA into inm
xin inm inm_hold vmid vss sky130_fd_pr__nfet_g5v0d10v5 w=90 l=0.5 as=26.1 ad=26.1 ps=180.58 pd=180.58
xip inm inm_hold_b vmid vdd sky130_fd_pr__pfet_g5v0d10v5 w=180 l=0.5 as=52.2 ad=52.2 ps=360.58 pd=360.58

* G start hold to vmid
* At bias start node A of the input buffer overshoots and the stage drives G at up to 1 mA
* for about 150 ns, far beyond what the G hold can take. It opens while the output stage is clamped.
xgsn g g_start vmid vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xgsp g g_start_b vmid vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58

* G hold reference, vmid + Vgs_n - Vsg_p
* The NMOS diode runs at the current density of the output NMOS (3.2 uA/um), so gref is near the
* G at which the biased stage puts out at vmid. The PMOS diode is 13 % wider than the input
* follower's density, which raises gref by a few mV and centres out at ss_cold.
xghsrc ghx pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
* isolated p-well, body at vmid
xghn ghx ghx vmid vmid sky130_fd_pr__nfet_g5v0d10v5 w=6.25 l=0.5 as=1.81 ad=1.81 ps=13.08 pd=13.08
cj_ghn vmid vdd 8f
xghp gref gref ghx ghx sky130_fd_pr__pfet_g5v0d10v5 w=8.8 l=0.5 as=2.55 ad=2.55 ps=18.18 pd=18.18
xghsnk gref nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* G hold buffer, gref to ghold
* When the start hold lets go, the core's current into G is unbalanced until its mirrors and servo
* have settled, so ghold must source and sink more than its bias.
* error amplifier, 20 uA tail
xgbt gb_tail nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xgbia gb_diode gref gb_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xgbib gb_up ghold gb_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xgbla gb_diode gb_diode vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xgblb gb_up gb_diode vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
* class-AB bias, 2 uA through a diode pair between the output gates
* The sink copies the source through its own NMOS mirror, so the amplifier carries no difference
* between the pb and nb mirrors, which would offset ghold.
xgbs gb_up pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xgbs2 gb_kd pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xgbkd gb_kd gb_kd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xgbk gb_down gb_kd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* isolated p-well, body at source, as the output NMOS
xgbn gb_up gb_up gb_mid gb_mid sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgbp gb_mid gb_down gb_down gb_mid sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
cj_gbn gb_mid vdd 10f
* outputs, 30 times the diode pair, 60 uA
* isolated p-well, body at ghold
xgbon vdd gb_up ghold ghold sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 as=8.7 ad=8.7 ps=60.58 pd=60.58
xgbop vss gb_down ghold ghold sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 as=17.4 ad=17.4 ps=120.58 pd=120.58
cj_gbon ghold vdd 40f
* 0.5 pF on the amplifier's output sets its unity gain near 20 MHz, well below the output pole
xgbc gb_up vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
* off switches: with the bias off each output gate goes to ghold, the output's source, so neither
* output conducts. Left alone gb_up keeps the charge of its MIM and xgbon sources from vdd into ghold.
* A gate taken to a rail instead opens a path through the amplifier's pair, whose gates sit near vmid.
* Small, for little charge on the gates at enable.
xgbzn gb_up bias_on_b ghold vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgbzp gb_down bias_on ghold vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* G hold legs, one per hold line, the first opened first
* Leg k in series with R2 k (k + 1) / 16, so the loop takes back about an equal share of the held
* error at each opening step. The resistor sits on the G side, so the switch charge goes into ghold,
* and it is narrow to keep its capacitance off the gain node. G stays within about a volt of
* mid-rail, so an NMOS switch with a 5 V gate conducts without a PMOS beside it.
* Leg 0 is closed only while the start hold is open, because the two would fight through it, and
* it is 50 Ohm at ss_hot so that the core's start-up current moves G by about 20 mV.
* Its gate rises through 100 kOhm, about 15 ns, to close well inside the start hold's delay, and
* falls through 400 kOhm, about 60 ns, so that its overlap and channel charge reach G slowly.
xl0n hold0 seq_start_b leg0_off vdd vss gavot_ctl_nand2 wn=1 wp=1
xl0p leg0_up leg0_off vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl0d leg0_down leg0_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl0ru leg0_up leg0_on vss sky130_fd_pr__res_high_po w=0.35 l=100
xl0rd leg0_down leg0_on vss sky130_fd_pr__res_high_po w=0.35 l=400
xhn0 g leg0_on ghold vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=4 as=21.75 ad=14.5 ps=151.74 pd=101.16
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

* out hold, common switch
* Its gate rises through two RC sections in about 0.6 us and falls in about 2 us, so that its overlap
* and channel move the free out by under 3 mV. The rise must end within GRIP at 25 MHz (0.8 us),
* before the bias starts; the slow fall is the edge that lets out go. It sits on the out side of the
* legs, so that while disabled out sees only its drain.
xgripp grip_up grip_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xgripn grip_down grip_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgripru grip_up grip_soft vss sky130_fd_pr__res_high_po w=0.35 l=30
xgriprd grip_down grip_soft vss sky130_fd_pr__res_high_po w=0.35 l=400
xgripc1 grip_soft vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xgripr2 grip_soft grip_gate vss sky130_fd_pr__res_high_po w=0.35 l=150
xgripc2 grip_gate vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* 6.2 Ohm at ss_cold, 0.23 pF on out while open, the most that the disabled output can take
xohc out grip_gate hold_common vss sky130_fd_pr__nfet_g5v0d10v5 w=600 l=0.5 nf=24 as=94.25 ad=87 ps=657.54 pd=606.96

* out hold legs, one per hold line, the first opened first
* With j legs open the hold stands for R_cl(j) (1 - h) / h from out to vmid, where h = h0 (16 - j) / 16
* is the share of the stage's error still held, so each step hands the loop an equal share. R_cl(j)
* is the amplifier's output resistance with the G hold at the same step and out free, plus 8 times
* the source resistance of vmid, because the hold's current shifts vmid under the input. The widths
* come from R_cl(j) at tt with 12 Ohm in all; leg 1 is the widest because G's leg 0 takes the largest
* share of the G hold. Each gate moves through 200 kOhm, so a leg's channel charge leaves slowly.
* Beside each leg: on-resistance at ss_cold with out at vmid, and its capacitance on the common node.
* 70.9 Ohm, 20 fF
xohr0 hold0 ohg0 vss sky130_fd_pr__res_high_po w=0.35 l=200
xoh0 hold_common ohg0 vmid vss sky130_fd_pr__nfet_g5v0d10v5 w=51.6 l=0.5 nf=4 as=11.223 ad=7.482 ps=79.14 pd=52.76
* 34.5 Ohm, 41 fF
xohr1 hold1 ohg1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xoh1 hold_common ohg1 vmid vss sky130_fd_pr__nfet_g5v0d10v5 w=106.1 l=0.5 nf=8 as=19.231 ad=15.384 ps=135.52 pd=108.42
* 57.6 Ohm, 24 fF
xohr2 hold2 ohg2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xoh2 hold_common ohg2 vmid vss sky130_fd_pr__nfet_g5v0d10v5 w=63.5 l=0.5 nf=6 as=12.277 ad=9.207 ps=86.99 pd=65.24
* 85.1 Ohm, 17 fF
xohr3 hold3 ohg3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xoh3 hold_common ohg3 vmid vss sky130_fd_pr__nfet_g5v0d10v5 w=43 l=0.5 nf=4 as=9.352 ad=6.235 ps=66.24 pd=44.16
* 115 Ohm, 12 fF
xohr4 hold4 ohg4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xoh4 hold_common ohg4 vmid vss sky130_fd_pr__nfet_g5v0d10v5 w=31.7 l=0.5 nf=4 as=6.895 ad=4.596 ps=49.29 pd=32.86
* 148 Ohm, 10 fF
xohr5 hold5 ohg5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xoh5 hold_common ohg5 vmid vss sky130_fd_pr__nfet_g5v0d10v5 w=24.8 l=0.5 nf=2 as=7.192 ad=3.596 ps=50.76 pd=25.38
* 179 Ohm, 8 fF
xohr6 hold6 ohg6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xoh6 hold_common ohg6 vmid vss sky130_fd_pr__nfet_g5v0d10v5 w=20.5 l=0.5 nf=2 as=5.945 ad=2.972 ps=42.16 pd=21.08
* 209 Ohm, 10 fF
xohr7 hold7 ohg7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xoh7 hold_common ohg7 vmid vss sky130_fd_pr__nfet_g5v0d10v5 w=17.7 l=0.5 as=5.133 ad=5.133 ps=35.98 pd=35.98
* 230 Ohm, 9 fF
xohr8 hold8 ohg8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xoh8 hold_common ohg8 vmid vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58
* 243 Ohm, 9 fF
xohr9 hold9 ohg9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xoh9 hold_common ohg9 vmid vss sky130_fd_pr__nfet_g5v0d10v5 w=15.1 l=0.5 as=4.379 ad=4.379 ps=30.78 pd=30.78
* 246 Ohm, 8 fF
xohr10 hold10 ohg10 vss sky130_fd_pr__res_high_po w=0.35 l=200
xoh10 hold_common ohg10 vmid vss sky130_fd_pr__nfet_g5v0d10v5 w=14.9 l=0.5 as=4.321 ad=4.321 ps=30.38 pd=30.38
* 238 Ohm, 9 fF
xohr11 hold11 ohg11 vss sky130_fd_pr__res_high_po w=0.35 l=200
xoh11 hold_common ohg11 vmid vss sky130_fd_pr__nfet_g5v0d10v5 w=15.4 l=0.5 as=4.466 ad=4.466 ps=31.38 pd=31.38
* 219 Ohm, 10 fF
xohr12 hold12 ohg12 vss sky130_fd_pr__res_high_po w=0.35 l=200
xoh12 hold_common ohg12 vmid vss sky130_fd_pr__nfet_g5v0d10v5 w=16.8 l=0.5 as=4.872 ad=4.872 ps=34.18 pd=34.18
* 188 Ohm, 8 fF
xohr13 hold13 ohg13 vss sky130_fd_pr__res_high_po w=0.35 l=200
xoh13 hold_common ohg13 vmid vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=0.5 nf=2 as=5.655 ad=2.827 ps=40.16 pd=20.08
* 151 Ohm, 9 fF
xohr14 hold14 ohg14 vss sky130_fd_pr__res_high_po w=0.35 l=200
xoh14 hold_common ohg14 vmid vss sky130_fd_pr__nfet_g5v0d10v5 w=24.3 l=0.5 nf=2 as=7.047 ad=3.523 ps=49.76 pd=24.88
* 111 Ohm, 13 fF
xohr15 hold15 ohg15 vss sky130_fd_pr__res_high_po w=0.35 l=200
xoh15 hold_common ohg15 vmid vss sky130_fd_pr__nfet_g5v0d10v5 w=33 l=0.5 nf=4 as=7.177 ad=4.785 ps=51.24 pd=34.16

* wire loads
cw_enrx en_rx vss 10f
cw_g8b g8_b vss 20f
cw_ghold ghold vss 20f
cw_gref gref vss 10f
cw_ih inm_hold vss 20f
cw_ihb inm_hold_b vss 20f
cw_gs g_start vss 20f
cw_gsb g_start_b vss 20f
cw_bo bias_on vss 20f
cw_bob bias_on_b vss 20f
cw_bgz bgz vss 5f
cw_bgw bgw vss 5f
cw_bgood bgood vss 10f
cw_leg0 leg0_on vss 20f
cw_grip grip_gate vss 20f
cw_common hold_common vss 40f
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

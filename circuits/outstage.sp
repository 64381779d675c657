* Gavot output stage
.subckt gavot_outstage g out nb pb on on_b clamp clamp_b vdd vss

* Switched bias reference
* Both sides are fed from one ramped branch so that their currents track during the ramp.
* 10 uA from the nb mirror, cut by on
xmref nref nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmon pbias on nref vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Steer the reference to vdd when off rather than cut it, so nref never swings.
* A cut drain fell 3.5 V at en falling, and the Cgd of xmref kicked nb and with it the input buffer.
xmoff vdd on_b nref vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Ramp down by letting the diode discharge the ramp capacitor
xmpdio pbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* Bias ramp
* 29 kOhm and 10 pF, 1.2 us from 10 to 90 % of the follower current at tt
xrramp pbias pslow vss sky130_fd_pr__res_high_po w=1 l=90
xcramp pslow vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70
c_pbias pbias vss 10f
c_pslow pslow vss 20f

* Mirrors from the ramped gate
* 0.14 mA level shift for the PMOS input follower
xmpls gn pslow vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=140 l=1 as=40.6 ad=40.6 ps=280.58 pd=280.58
* 40 uA turnaround, fast enough for the NMOS side to follow the ramp
xmpturn nturn pslow vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
xmndio nturn nturn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
* 0.28 mA level shift for the NMOS input follower
* The NMOS side gets twice the current of the PMOS side because the output PMOS
* gate has about twice the capacitance. Both output gates then leave their
* clamp rails and reach bias together at ramp up.
xmnls gp nturn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=140 l=1 as=40.6 ad=40.6 ps=280.58 pd=280.58
c_nturn nturn vss 10f

* Trickle bias from the unramped mirrors
* 1 uA and 2.5 uA into the level-shift nodes, about 10 uA in the output followers whenever the
* clamps are open, so the stage is never fully off and the output gates sit near conduction
* before the ramp starts. 0.6 pF of gate travels 3 V in under 2 us.
xmptrk gn pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmntrk gp nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=1 as=0.36 ad=0.36 ps=3.08 pd=3.08

* Input followers
* Widths set 1.3 mA in the output pair by the translinear loop
xmpin vss g gn gn sky130_fd_pr__pfet_g5v0d10v5 w=55 l=0.5 as=15.95 ad=15.95 ps=110.58 pd=110.58
xmnin vdd g gp gp sky130_fd_pr__nfet_g5v0d10v5 w=55 l=0.5 as=15.95 ad=15.95 ps=110.58 pd=110.58
* Isolated p-well junctions are plain capacitors to the deep n-well at vdd, area and edge at 2.5 V.
* The kit's pw2dn diode stops the transients of the whole amplifier, so it is not used.
c_pwin gp vdd 103f
c_gn gn vss 15f
c_gp gp vss 15f

* Output followers
* 1.3 mA quiescent, 1/gm of the pair 42 Ohm at tt and 50 Ohm at ss_hot
xmnout dn gn out out sky130_fd_pr__nfet_g5v0d10v5 w=416 l=0.5 as=120.64 ad=120.64 ps=832.58 pd=832.58
xmpout dp gp out out sky130_fd_pr__pfet_g5v0d10v5 w=620 l=0.5 as=179.8 ad=179.8 ps=1240.58 pd=1240.58
c_pwout out vdd 555f
c_out out vss 20f

* Sense resistors, 1 kOhm
xr3 vdd dn vss sky130_fd_pr__res_high_po w=2 l=5
xr4 dp vss vss sky130_fd_pr__res_high_po w=2 l=5

* Quiescent subtraction
* 0.9 mA, below the quiescent current so the sense drop is under 0.5 V at idle
* and the booster turns on above about 2 mA in a follower
xmpsub dn pslow vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=900 l=1 as=261 ad=261 ps=1800.58 pd=1800.58
xmnsub dp nturn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=450 l=1 as=130.5 ad=130.5 ps=900.58 pd=900.58
c_dn dn vss 20f
c_dp dp vss 20f

* Booster
xmpbst out dn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 as=29 ad=29 ps=200.58 pd=200.58
xmnbst out dp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 as=14.5 ad=14.5 ps=100.58 pd=100.58
* Booster loop compensation, 0.8 pF
xc3 dn vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc4 dp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Off clamps
* Weak on purpose, about 12 and 16 uA at tt against the 1 and 2.5 uA trickle, so the gates leave
* conduction over a few hundred ns while the loop still holds out. Strong clamps cut both
* followers in 10 ns and left out floating with the gates' charge, a 33 mV step.
xmclampn gn clamp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampp gp clamp_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=10 as=0.24 ad=0.24 ps=2.26 pd=2.26
.ends gavot_outstage

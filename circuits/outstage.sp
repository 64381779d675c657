* Gavot output stage
.subckt gavot_outstage g out nb pb ramp0 ramp1 ramp2 ramp3 ramp4 ramp5 ramp6 ramp7 ramp8 ramp9
+ ramp10 ramp11 ramp12 ramp13 ramp14 ramp15 ramp16 ramp17 ramp18 ramp19 ramp20 ramp21 ramp22 ramp23
+ ramp24 ramp25 ramp26 ramp27 ramp28 ramp29 ramp30 ramp31 clamp_n0 clamp_n1 clamp_n2 clamp_n3
+ clamp_n4 clamp_n5 clamp_n6 clamp_n7 clamp_n8 clamp_n9 clamp_n10 clamp_n11 clamp_n12 clamp_n13
+ clamp_n14 clamp_n15 good good_b bias_on vdd vss

* Ramped bias reference
* 32 units of 1 uA from the nb mirror, each switched in by one ramp line at vccd. A unit's drain
* falls to vss while it is off, but each carries only 1/32 of the reference, so nb sees a small kick a clock.
xmref0 nref0 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon0 pbias ramp0 nref0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmref1 nref1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon1 pbias ramp1 nref1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmref2 nref2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon2 pbias ramp2 nref2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmref3 nref3 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon3 pbias ramp3 nref3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmref4 nref4 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon4 pbias ramp4 nref4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmref5 nref5 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon5 pbias ramp5 nref5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmref6 nref6 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon6 pbias ramp6 nref6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmref7 nref7 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon7 pbias ramp7 nref7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmref8 nref8 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon8 pbias ramp8 nref8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmref9 nref9 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon9 pbias ramp9 nref9 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmref10 nref10 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon10 pbias ramp10 nref10 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmref11 nref11 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon11 pbias ramp11 nref11 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmref12 nref12 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon12 pbias ramp12 nref12 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmref13 nref13 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon13 pbias ramp13 nref13 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmref14 nref14 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon14 pbias ramp14 nref14 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmref15 nref15 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon15 pbias ramp15 nref15 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmref16 nref16 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon16 pbias ramp16 nref16 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmref17 nref17 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon17 pbias ramp17 nref17 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmref18 nref18 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon18 pbias ramp18 nref18 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmref19 nref19 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon19 pbias ramp19 nref19 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmref20 nref20 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon20 pbias ramp20 nref20 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmref21 nref21 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon21 pbias ramp21 nref21 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmref22 nref22 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon22 pbias ramp22 nref22 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmref23 nref23 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon23 pbias ramp23 nref23 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmref24 nref24 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon24 pbias ramp24 nref24 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmref25 nref25 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon25 pbias ramp25 nref25 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmref26 nref26 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon26 pbias ramp26 nref26 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmref27 nref27 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon27 pbias ramp27 nref27 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmref28 nref28 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon28 pbias ramp28 nref28 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmref29 nref29 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon29 pbias ramp29 nref29 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmref30 nref30 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon30 pbias ramp30 nref30 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmref31 nref31 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xmon31 pbias ramp31 nref31 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
* Ramp down by letting the diode discharge the ramp capacitor
* 3.2 times the old 10 um diode, because the units give 32 uA where the single mirror gave 10 uA
xmpdio pbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 as=9.28 ad=9.28 ps=64.58 pd=64.58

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

* Standing unit
* 1 uA into the ramp diode whenever the bias is on, so that every mirror of the stage, the turnaround
* and the subtraction included, runs at 1/33 of its full current before the ramp, and the filter has
* settled on it by then. The stage then ramps up by scaling, and the turnaround no longer switches on
* from subthreshold partway up the ramp, where it pulled out by +14.6 and -7.2 mV within 50 ns at tt.
* It also gives gn its trickle, 4.4 uA through the level shift, so gn reaches conduction in TRICKLE.
xmrefs pbias nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58

* gp trickle
* gp has about 3.5 times the charge of gn to move from its clamp rail, so it gets 2.2 uA beside its
* share of the standing unit; at 1.6 um gp arrived first and out fell 10 mV at tt.
xmntrk gp nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=1 as=0.32 ad=0.32 ps=2.78 pd=2.78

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

* Off clamps, one thermometer unit of each per clamp line
* Each NMOS unit at a vccd gate carries 0.44 to 1.5 uA over the corners, so the gates leave conduction
* over a few hundred ns once a few units have closed, while the loop still holds out.
xmclampn0 gn clamp_n0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampn1 gn clamp_n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampn2 gn clamp_n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampn3 gn clamp_n3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampn4 gn clamp_n4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampn5 gn clamp_n5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampn6 gn clamp_n6 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampn7 gn clamp_n7 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampn8 gn clamp_n8 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampn9 gn clamp_n9 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampn10 gn clamp_n10 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampn11 gn clamp_n11 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampn12 gn clamp_n12 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampn13 gn clamp_n13 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampn14 gn clamp_n14 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampn15 gn clamp_n15 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
* The gp side takes the same units through a PMOS mirror of 3.3, near the ratio of the gp to the gn
* trickle, so both sides of every unit track over the corners and both followers turn off together.
* At 2.7 the disable edge was 7.3 mV in band at tt, at 3.3 it is 1.8 mV.
xmclampm0 cmir clamp_n0 cmsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampm1 cmir clamp_n1 cmsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampm2 cmir clamp_n2 cmsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampm3 cmir clamp_n3 cmsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampm4 cmir clamp_n4 cmsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampm5 cmir clamp_n5 cmsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampm6 cmir clamp_n6 cmsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampm7 cmir clamp_n7 cmsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampm8 cmir clamp_n8 cmsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampm9 cmir clamp_n9 cmsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampm10 cmir clamp_n10 cmsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampm11 cmir clamp_n11 cmsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampm12 cmir clamp_n12 cmsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampm13 cmir clamp_n13 cmsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampm14 cmir clamp_n14 cmsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampm15 cmir clamp_n15 cmsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
* The units' sources are cut while the bias is off, because every unit conducts in OFF and would draw
* up to 25 uA from vdd; a PMOS on the bias enable holds gp at vdd then.
xmclampd cmir cmir vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmclampp gp cmir vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3.3 l=2 as=0.96 ad=0.96 ps=7.18 pd=7.18
xmclamps cmsrc bias_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmclampo gp bias_on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
c_cmir cmir vss 10f

* detector clamps
* With vccd missing every unit loses its gate drive, so the detector closes both sides on its own.
xmclampg gn good_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmclampgp gp good vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends gavot_outstage

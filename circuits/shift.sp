* Gavot level shifters and vccd-good detector

* level shifter, vccd logic to vdd
* enable high lets the input through. clear forces out low and preset forces out_b low, and the one
* that is not used is tied to vss. enable and clear or preset come from the vccd-good detector.
.subckt gavot_shift in out out_b clear preset enable vccd vdd vss
* complement on vccd
xinn in_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinp in_b in vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* pull-downs, input device at vss
* Twice the narrowest width that still switches at ss_cold with vccd at 1.62 V and vdd at 5.5 V.
xdn dn in_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdnb dnb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* The series devices open while vccd is low, so a rising vccd never fights the forced output.
xen out enable dn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xenb out_b enable dnb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* cross-coupled loads, long enough for the pull-downs to overpower
xup out out_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xupb out_b out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* forced state
* With vccd missing both pull-downs are off and the latch would keep whatever it held.
xclr out clear vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpre out_b preset vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* wire loads
cw_inb in_b vss 5f
cw_out out vss 10f
cw_outb out_b vss 10f
.ends gavot_shift

* level shifter without a forced state, for the thermometer lines
* With vccd missing the latch keeps what it held. The detector then clamps the output stage and
* the forced bias enable keeps the stage unbiased, so these lines no longer matter.
.subckt gavot_shift_bare in out out_b vccd vdd vss
xinn in_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinp in_b in vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdn out in_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdnb out_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xup out out_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xupb out_b out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
cw_inb in_b vss 5f
cw_out out vss 10f
cw_outb out_b vss 10f
.ends gavot_shift_bare

* down-shifter, 5 V logic to vccd, out follows in
* The first gate takes its input up to vdd, which only turns its PMOS further off.
.subckt gavot_down in out vccd vss
xn1 mid in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp1 mid in vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn2 out mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp2 out mid vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
cw_mid mid vss 5f
.ends gavot_down

* vccd-good detector on vdd, good high while vccd is above about 1 V
.subckt gavot_vgood vccd good good_b vdd vss
* starved pull-up
* A diode and eight 20 um devices gated by vccd hold the pull-up near 50 nA at ff, 85 C and 5.5 V
* with vccd at 1.98 V, because no bias exists in standby. The pull-up grows as vccd falls.
xdio p0 p0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs1 p1 vccd p0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs2 p2 vccd p1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs3 p3 vccd p2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs4 p4 vccd p3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs5 p5 vccd p4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs6 p6 vccd p5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs7 p7 vccd p6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs8 sense vccd p7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42

* vccd sense
* long, so it sinks the pull-up current only above about 1 V at every corner
xsense sense vccd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42

* hysteresis, a second sense device while good is high, so good snaps over at the trip
xhys sense vccd hys vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xhen hys ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* first inverter
* Its PMOS matches the diode, because with vccd low sense creeps up to a diode drop below vdd
* over tens of us, and a short PMOS drew about 2 uA meanwhile.
xon ok sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xop ok sense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42

* outputs
xbn good_b ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbp good_b ok vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xgn good good_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgp good good_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* wire loads
cw_sense sense vss 5f
cw_ok ok vss 5f
cw_good good vss 10f
cw_goodb good_b vss 20f
.ends gavot_vgood

* Gavot bias and offset trim
.subckt gavot_trim iref bias_on bias_on_b tq4 tq3 tq2 tq1 tq0 tqb4 tqb3 tqb2 tqb1 tqb0
+ tup tlo nb pb vdd vss

* reference diode, 20 uA from the pin
* it stays alive while disabled, for the en pull-down
xref iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* nb switch and off clamp
* the pass device sees 3.5 V of gate drive, so its drop is negligible
xnpass iref bias_on nb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnoff nb bias_on_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* pb reference, 20 uA
* The cascode holds the sink's drain near Vgs of xref, so pb no longer grows with the supply.
xpsink psink_drain nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10.63 l=1 as=3.08 ad=3.08 ps=21.84 pd=21.84
xpcas pref cascode_gate psink_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xpref pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xppass pref bias_on_b pb vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpoff pb bias_on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* cascode gate, about 2.3 V
* It is fed through a mirror of its own rather than from pb, because a cascode gate taken from
* the line that it cascodes has a stable state with no current.
xcsink cascode_ref nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcref cascode_ref cascode_ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xccopy cascode_gate cascode_ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcdiode cascode_gate cascode_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* DAC units, about 3.45 uA each from pb
* w/l of 4 against the 20/1 reference; the longer unit runs 16 % under the ratio
* A unit's sigma is near 4 % and only 3 % at four times the area, so the units stay small. The step at
* the major carry then has a sigma near 0.2 LSB, and the tester interpolates between measured codes.
* the units of each bit are separate instances, so each draws its own mismatch
xu4a s4 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xu4b s4 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xu4c s4 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xu4d s4 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xu4e s4 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xu4f s4 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xu4g s4 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xu4h s4 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xu4i s4 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xu4j s4 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xu4k s4 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xu4l s4 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xu4m s4 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xu4n s4 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xu4o s4 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xu4p s4 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xu3a s3 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xu3b s3 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xu3c s3 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xu3d s3 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xu3e s3 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xu3f s3 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xu3g s3 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xu3h s3 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xu2a s2 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xu2b s2 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xu2c s2 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xu2d s2 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xu1a s1 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xu1b s1 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xu0a s0 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* steering pairs
* on-state Vsg is about 3.8 V, so a small pair leaves the unit its headroom
xs4u s4 tqb4 tup vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs4l s4 tq4 tlo vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs3u s3 tqb3 tup vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs3l s3 tq3 tlo vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs2u s2 tqb2 tup vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs2l s2 tq2 tlo vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs1u s1 tqb1 tup vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs1l s1 tq1 tlo vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs0u s0 tqb0 tup vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs0l s0 tq0 tlo vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* wire loads
cw_nb nb vss 200f
cw_pb pb vdd 200f
cw_s4 s4 vss 30f
cw_s3 s3 vss 20f
cw_s2 s2 vss 15f
cw_s1 s1 vss 10f
cw_s0 s0 vss 10f
.ends gavot_trim

* Gavot input buffer
.subckt gavot_inbuf inp inm vmid dtop dbot tup tlo nb pb bias_on bias_on_b vdd vss

* top level shift
* M0 is wide and runs near threshold, so Vsg plus the R_t drop matches Vgs of M2
xm0a top_cascode inp tlo tlo sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 as=23.2 ad=23.2 ps=160.58 pd=160.58
xm0b top_cascode inp tlo tlo sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 as=23.2 ad=23.2 ps=160.58 pd=160.58
xm0c top_cascode inp tlo tlo sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 as=23.2 ad=23.2 ps=160.58 pd=160.58
xm0d top_cascode inp tlo tlo sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 as=23.2 ad=23.2 ps=160.58 pd=160.58
xm0e top_cascode inp tlo tlo sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 as=23.2 ad=23.2 ps=160.58 pd=160.58
xm0f top_cascode inp tlo tlo sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 as=23.2 ad=23.2 ps=160.58 pd=160.58
xm0g top_cascode inp tlo tlo sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 as=23.2 ad=23.2 ps=160.58 pd=160.58
xm0h top_cascode inp tlo tlo sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 as=23.2 ad=23.2 ps=160.58 pd=160.58
* cascode on B holds the Vsd of M0 as inp moves, for follower gain
xm7a vss b top_cascode top_cascode sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm7b vss b top_cascode top_cascode sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm7c vss b top_cascode top_cascode sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm7d vss b top_cascode top_cascode sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm7e vss b top_cascode top_cascode sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm7f vss b top_cascode top_cascode sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm7g vss b top_cascode top_cascode sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm7h vss b top_cascode top_cascode sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
* R_t, 1.23 kOhm: 4.1 mV at A for each 3.4 uA unit, and inm follows A by about 0.39, so 1.6 mV a code
* The step covers 3.5 sigma of the untrimmed offset (6.5 mV) within -16 to +15 codes.
xrt tup tlo vss sky130_fd_pr__res_high_po w=2.85 l=9.5
* about 97 uA from pb, l=4 so its gds costs little follower gain
xm4a tup pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=66 l=4 as=19.14 ad=19.14 ps=132.58 pd=132.58
xm4b tup pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=66 l=4 as=19.14 ad=19.14 ps=132.58 pd=132.58
xm4c tup pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=66 l=4 as=19.14 ad=19.14 ps=132.58 pd=132.58
xm4d tup pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=66 l=4 as=19.14 ad=19.14 ps=132.58 pd=132.58
xm4e tup pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=66 l=4 as=19.14 ad=19.14 ps=132.58 pd=132.58
xm4f tup pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=66 l=4 as=19.14 ad=19.14 ps=132.58 pd=132.58
xm4g tup pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=66 l=4 as=19.14 ad=19.14 ps=132.58 pd=132.58
xm4h tup pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=66 l=4 as=19.14 ad=19.14 ps=132.58 pd=132.58

* output current regulation
* The replica's M3 drain current, set against a 21 uA sink, takes back part of
* the top current, so M2 and M3 hold 0.17 mA over temperature (41 uA net at tt).
xm9a tup replica_dbot vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58
xm9b tup replica_dbot vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58
xm9c tup replica_dbot vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58
xm9d tup replica_dbot vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58
xm9e tup replica_dbot vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58
xm9f tup replica_dbot vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58
xm9g tup replica_dbot vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58
xm9h tup replica_dbot vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58

* bottom level shift
* M1 runs dense (l=2), so its Vgs matches Vsg of the wide M3
xm1a bottom_cascode inp b b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm1b bottom_cascode inp b b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm1c bottom_cascode inp b b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm1d bottom_cascode inp b b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm1e bottom_cascode inp b b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm1f bottom_cascode inp b b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm1g bottom_cascode inp b b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm1h bottom_cascode inp b b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
* The isolated p-well junctions of M1, M2, M8 and their replicas come only from the extracted layout, as
* capacitance to vdd. No pw2dn diode is drawn, because Magic extracts none and the kit's model breaks the solver.
* cascode on A holds the Vds of M1
xm8a vdd tup bottom_cascode bottom_cascode sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
xm8b vdd tup bottom_cascode bottom_cascode sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
xm8c vdd tup bottom_cascode bottom_cascode sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
xm8d vdd tup bottom_cascode bottom_cascode sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
xm8e vdd tup bottom_cascode bottom_cascode sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
xm8f vdd tup bottom_cascode bottom_cascode sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
xm8g vdd tup bottom_cascode bottom_cascode sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
xm8h vdd tup bottom_cascode bottom_cascode sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
* 18 uA floor from nb keeps the buffer alive with the servo off
xm5a b nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xm5b b nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xm5c b nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xm5d b nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xm5e b nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xm5f b nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xm5g b nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xm5h b nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
* servo share, 0.17 mA at tt, l=4 for follower gain
xm6a b servo_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xm6b b servo_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xm6c b servo_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xm6d b servo_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xm6e b servo_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xm6f b servo_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xm6g b servo_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xm6h b servo_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58

* output pair
* 0.17 mA each, gm2 + gm3 = 4.2 mS at tt for Ri
* l=1 because l=0.5 gives gm/gds near 40 and costs 2 % of buffer gain
xm2a dtop tup inm inm sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2b dtop tup inm inm sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2c dtop tup inm inm sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2d dtop tup inm inm sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2e dtop tup inm inm sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2f dtop tup inm inm sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2g dtop tup inm inm sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2h dtop tup inm inm sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm3a dbot b inm inm sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
xm3b dbot b inm inm sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
xm3c dbot b inm inm sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
xm3d dbot b inm inm sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
xm3e dbot b inm inm sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
xm3f dbot b inm inm sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
xm3g dbot b inm inm sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
xm3h dbot b inm inm sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58

* replica diamond at 1/8, one unit of each eight-unit device
xr0 replica_top_cascode vmid replica_tlo replica_tlo sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 as=23.2 ad=23.2 ps=160.58 pd=160.58
xrt1 replica_a replica_r1 vss sky130_fd_pr__res_high_po w=2.85 l=9.5
xrt2 replica_r1 replica_r2 vss sky130_fd_pr__res_high_po w=2.85 l=9.5
xrt3 replica_r2 replica_r3 vss sky130_fd_pr__res_high_po w=2.85 l=9.5
xrt4 replica_r3 replica_r4 vss sky130_fd_pr__res_high_po w=2.85 l=9.5
xrt5 replica_r4 replica_r5 vss sky130_fd_pr__res_high_po w=2.85 l=9.5
xrt6 replica_r5 replica_r6 vss sky130_fd_pr__res_high_po w=2.85 l=9.5
xrt7 replica_r6 replica_r7 vss sky130_fd_pr__res_high_po w=2.85 l=9.5
xrt8 replica_r7 replica_tlo vss sky130_fd_pr__res_high_po w=2.85 l=9.5
xr4 replica_a pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=66 l=4 as=19.14 ad=19.14 ps=132.58 pd=132.58
* mid-scale trim share, about 3.5 uA above the replica's R_t and 4.3 uA below it
* Narrow pfets run about 25 % strong here. The split between the two centers the untrimmed offset
* at code 16 on nominal devices at 27 C and 4.5 V, where the trim runs.
xr7 replica_a pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5.29 l=1 as=1.53 ad=1.53 ps=11.16 pd=11.16
xr8 replica_tlo pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6.36 l=1 as=1.84 ad=1.84 ps=13.3 pd=13.3
xr1 replica_bottom_cascode vmid replica_b replica_b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xr5 replica_b nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xr6 replica_b servo_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xr2 replica_dtop replica_a replica_out replica_out sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xr3 replica_dbot replica_b replica_out replica_out sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
xr11 vss replica_b replica_top_cascode replica_top_cascode sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xr12 vdd replica_a replica_bottom_cascode replica_bottom_cascode sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
* next-stage diode at 1/8 of the top turnaround diode, same length, so the drains sit at the same Vds as in the main pair
xr9 replica_dtop replica_dtop vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8.75 l=1.25 as=2.54 ad=2.54 ps=18.08 pd=18.08
* output current target, 0.17 mA / 8
xr10 replica_dbot nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10.6 l=1 as=3.074 ad=3.074 ps=21.78 pd=21.78
xr13 replica_a replica_dbot vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58
* dominant pole of the current regulation
xcr replica_dbot vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* servo amplifier
* PMOS pair, so the output reaches down to the sink gates
* pair and mirror at four times the first cut's area, so the servo's own offset stays near 2.5 mV
xs0 servo_tail pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xs1 servo_mirror replica_out servo_tail servo_tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
xs2 servo_gate vmid servo_tail servo_tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
xs3 servo_mirror servo_mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
xs4 servo_gate servo_mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
* dominant pole of the servo loop
xcs servo_gate vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* off clamps
* With the bias off, B would float low and M3 would drain inm into the next stage, pulling out through R2.
xclamp_a tup bias_on_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xclamp_b b bias_on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* The servo's output would keep its MIM's charge with the bias off, and M6 would conduct from the
* clamped B to vss; this pulls it to vss, where the next enable finds it. Small, for little charge.
xclamp_s servo_gate bias_on_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends gavot_inbuf

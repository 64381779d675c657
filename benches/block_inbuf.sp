Gavot input buffer testbench

* next-stage diodes and feedback resistors
.subckt inbuf_load inm dtop dbot out vmid vdd vss
xtop dtop dtop vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 as=17.4 ad=17.4 ps=120.58 pd=120.58
xbottom dbot dbot vss vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 as=8.7 ad=8.7 ps=60.58 pd=60.58
r2 out inm 10k
r1 inm vmid 1.43k
.ends inbuf_load

* bias mirror references, 20 uA each
.subckt inbuf_bias nb pb vdd vss
xnref nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xpref pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
inref vdd nb 20u
ipref pb vss 20u
.ends inbuf_bias

* supplies and vmid
vdd vdd 0 {vdd}
vmid_source vmid_s 0 {vdd/2}
rmid vmid_s vmid 0.5
vdc in_dc 0 {vdd/2}

* buffer under test
vsig sig 0 dc {vdd/2} ac 1 sin({vdd/2} 75m 5meg)
rsig sig inp 50
vsupply vdd vdd_dut 0
xdut inp inm vmid dtop dbot tup tlo nb pb vdd_dut 0 vdd_dut 0 gavot_inbuf
xbias nb pb vdd 0 inbuf_bias
itop vdd tup 62.7u
ibottom vdd tlo 58.8u
vtop_sense dtop_load dtop 0
vbottom_sense dbot dbot_load 0
* out stands in for the closed loop at gain 8, so the feedback network draws no current
* A gain of 7.99 rather than 8 leaves the network a 3 MOhm load, which keeps the op stable.
eout out vmid inm vmid 7.99
xload inm dtop_load dbot_load out vmid vdd 0 inbuf_load
iinject 0 inm dc 0 ac 0

* servo loop broken at the replica output
rin2 in_dc inp2 50
xloop2 inp2 inm2 vmid dtop2 dbot2 tup2 tlo2 nb2 pb2 vdd 0 vdd 0 gavot_inbuf
xbias2 nb2 pb2 vdd 0 inbuf_bias
itop2 vdd tup2 62.7u
ibottom2 vdd tlo2 58.8u
xload2 inm2 dtop2 dbot2 vmid vmid vdd 0 inbuf_load
vforce2 xloop2.replica_out 0 dc {vdd/2} ac 1

* servo loop broken at the servo gate
rin3 in_dc inp3 50
xloop3 inp3 inm3 vmid dtop3 dbot3 tup3 tlo3 nb3 pb3 vdd 0 vdd 0 gavot_inbuf
xbias3 nb3 pb3 vdd 0 inbuf_bias
itop3 vdd tup3 62.7u
ibottom3 vdd tlo3 58.8u
xload3 inm3 dtop3 dbot3 vmid vmid vdd 0 inbuf_load
vforce3 xloop3.servo_gate 0 dc 1 ac 1

* start-up with the replica output held near each rail until t = 0
rin4 in_dc inp4 50
xlow inp4 inm4 vmid dtop4 dbot4 tup4 tlo4 nb4 pb4 vdd 0 vdd 0 gavot_inbuf
xbias4 nb4 pb4 vdd 0 inbuf_bias
itop4 vdd tup4 62.7u
ibottom4 vdd tlo4 58.8u
xload4 inm4 dtop4 dbot4 vmid vmid vdd 0 inbuf_load
rin5 in_dc inp5 50
xhigh inp5 inm5 vmid dtop5 dbot5 tup5 tlo5 nb5 pb5 vdd 0 vdd 0 gavot_inbuf
xbias5 nb5 pb5 vdd 0 inbuf_bias
itop5 vdd tup5 62.7u
ibottom5 vdd tlo5 58.8u
xload5 inm5 dtop5 dbot5 vmid vmid vdd 0 inbuf_load
* the regulation node of the output current starts at the opposite rail
.ic v(xlow.replica_out)=0.05 v(xlow.replica_dbot)={vdd-0.05}
.ic v(xhigh.replica_out)={vdd-0.05} v(xhigh.replica_dbot)=0.05

.control
set num_threads=1
set numdgt=10

* operating point at code 16
echo "inbuf: operating point"
op
let vhalf = v(vmid_s)
let vos_mv = 1e3*(v(inm) - v(inp))
let replica_vos_mv = 1e3*(v(xdut.replica_out) - v(vmid))
let i_m2_ma = 1e3*i(vtop_sense)
let i_m3_ma = 1e3*i(vbottom_sense)
let i_pin_ma = 1e3*i(vsupply)
let idd_ma = i_pin_ma + i_m2_ma
let servo_gate_v = v(xdut.servo_gate)
echo "vos_mv = $&vos_mv"
echo "replica_vos_mv = $&replica_vos_mv"
echo "idd_ma = $&idd_ma"
echo "i_m2_ma = $&i_m2_ma"
echo "i_m3_ma = $&i_m3_ma"
echo "i_pin_ma = $&i_pin_ma"
echo "servo_gate_v = $&servo_gate_v"
let inm_0 = v(inm)
let vos_v = v(inm) - v(inp)
let replica_out_0 = v(xdut.replica_out)
set inm_0 = "$&inm_0"
set vhalf = "$&vhalf"
set vos_v = "$&vos_v"
set vforce2_dc = "$&replica_out_0"
set vforce3_dc = "$&servo_gate_v"

* one unit moved from tlo to tup
echo "inbuf: trim step"
alter itop dc = 66.6u
alter ibottom dc = 54.9u
op
let lsb_mv = 1e3*(v(inm) - ($inm_0))
echo "lsb_mv = $&lsb_mv"
alter itop dc = 62.7u
alter ibottom dc = 58.8u

* input range ends
echo "inbuf: input range"
let vin_high = $vhalf + 0.3
let vin_low = $vhalf - 0.3
set vin_low = "$&vin_low"
alter vsig dc = $&vin_high
op
let node_a_max_v = v(tup)
let node_a_margin_v = v(vdd) - 0.2 - node_a_max_v
let vos_high_mv = 1e3*(v(inm) - v(inp))
echo "node_a_max_v = $&node_a_max_v"
echo "node_a_margin_v = $&node_a_margin_v"
echo "vos_high_mv = $&vos_high_mv"
alter vsig dc = $vin_low
op
let vos_low_mv = 1e3*(v(inm) - v(inp))
let node_b_min_v = v(xdut.b)
echo "vos_low_mv = $&vos_low_mv"
echo "node_b_min_v = $&node_b_min_v"
alter vsig dc = $vhalf

* buffer gain and servo loop gain
echo "inbuf: ac"
alter vforce2 dc = $vforce2_dc
alter vforce3 dc = $vforce3_dc
ac dec 40 1k 3g
let gain = v(inm)/v(inp)
let gain_mag = mag(gain)
let gain_ph = cph(gain)
let gain_a = mag(v(tup)/v(inp))
let gain_b = mag(v(xdut.b)/v(inp))
meas ac buffer_gain find gain_mag at=1meg
meas ac stage_a find gain_a at=1meg
meas ac stage_b find gain_b at=1meg
meas ac buffer_phase_40m find gain_ph at=40meg
let buffer_phase_deg = buffer_phase_40m*180/pi
meas ac buffer_f3db when gain_mag=0.7071 fall=1
let buffer_f3db_mhz = buffer_f3db/1e6
let loop = -v(xloop2.servo_gate)*v(xloop3.replica_out)
let loop_mag = mag(loop)
let loop_ph = cph(loop)*180/pi
meas ac loop_dc find loop_mag at=1k
meas ac servo_ugf when loop_mag=1 fall=1
meas ac servo_phase find loop_ph at=servo_ugf
let servo_pm_deg = 180 + servo_phase
let servo_ugf_mhz = servo_ugf/1e6
let servo_dc_db = 20*log10(loop_dc)
echo "buffer_gain = $&buffer_gain"
echo "buffer_phase_40mhz_deg = $&buffer_phase_deg"
echo "buffer_f3db_mhz = $&buffer_f3db_mhz"
echo "servo_dc_db = $&servo_dc_db"
echo "servo_ugf_mhz = $&servo_ugf_mhz"
echo "servo_pm_deg = $&servo_pm_deg"

* output resistance
echo "inbuf: output resistance"
alter vsig acmag = 0
alter iinject acmag = 1
ac lin 1 1meg 1meg
let zin = mag(v(inm))
let ri_ohm = zin
echo "ri_ohm = $&ri_ohm"

* 75 mV sine at 5 MHz and start-up from both rails
echo "inbuf: transient"
tran 0.5n 6u 0 1n
meas tran low_out find v(xlow.replica_out) at=5u
meas tran low_inm find v(inm4) at=5u
meas tran low_inm_4u find v(inm4) at=4u
meas tran high_out find v(xhigh.replica_out) at=5u
meas tran high_inm find v(inm5) at=5u
meas tran high_inm_4u find v(inm5) at=4u
meas tran mid_final find v(vmid) at=5u
let startup_low_ok = (abs(low_out - mid_final) lt 2e-3)*(abs(low_inm - low_inm_4u) lt 0.5e-3)*(abs(low_inm - high_inm) lt 0.5e-3)
let startup_high_ok = (abs(high_out - mid_final) lt 2e-3)*(abs(high_inm - high_inm_4u) lt 0.5e-3)*(abs(high_inm - low_inm) lt 0.5e-3)
echo "startup_low_ok = $&startup_low_ok"
echo "startup_high_ok = $&startup_high_ok"
linearize v(inm)
let n0 = 10000
let n1 = 11999
let wave = v(inm)[n0,n1]
let t = time[n0,n1]
let w1 = 2*pi*5e6
let c1 = mean(wave*cos(w1*t))
let s1 = mean(wave*sin(w1*t))
let c2 = mean(wave*cos(2*w1*t))
let s2 = mean(wave*sin(2*w1*t))
let hd2_dbc = 10*log10((c2*c2 + s2*s2)/(c1*c1 + s1*s1))
let amp_mv = 2e3*sqrt(c1*c1 + s1*s1)
echo "hd2_dbc = $&hd2_dbc"
echo "tone_amplitude_mv = $&amp_mv"
echo "inbuf: done"
.endc
.end

Gavot control block bench

* Supplies
vdd vdd 0 {vdd}
vmid_src vmid_s 0 {vdd/2}
rmid vmid_s vmid 0.5

* Reference diode of the trim block
* The triangle takes iref from 0 to 25 uA and back over 50 us for the detector's trip currents.
irefdc 0 nref dc 0
ireftri 0 nref pwl(0 0 25u 25u 50u 0)
xrefdio nref nref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* Bias lines, 20 uA mirrors as in the trim block
inb 0 nb 20u
xnbdio nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
ipb pb 0 20u
xpbdio pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58

* Pins and sequencer lines
* Every hold line moves together here.
ven en_s 0 {vdd}
ren en_s en 1k
vlow low 0 0
vbias seq_bias 0 {vdd}
vbiasb seq_bias_b 0 0
vstart seq_start 0 0
vstartb seq_start_b 0 {vdd}
vinm seq_inm 0 0
vinmb seq_inm_b 0 {vdd}
vgripb grip_b 0 pwl(0 0 1 0)
vhold hold 0 {vdd}

* Gain node and inverting input, the core's current drawn from G
xcg g 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
ig g 0 dc 0
rinm inm vmid 1.25k

* out held at vmid plus 1 mV for the hold's resistance and capacitance
vout out 0 dc {vdd/2+1m} ac 1

xdut en low low low low low low g inm out vmid nref nb pb bias_on bias_on_b g8_b tq4 tq3 tq2 tq1 tq0
+ tqb4 tqb3 tqb2 tqb1 tqb0 en_rx bgood seq_bias seq_bias_b seq_start seq_start_b seq_inm seq_inm_b
+ grip_b hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold vdd 0 gavot_ctl

* A second copy drives the element alone, for the kick of the common switch's edges
xedge en low low low low low low g2 inm2 out2 vmid nref nb pb bias_on2 bias_on_b2 g8_b2 tq42 tq32
+ tq22 tq12 tq02 tqb42 tqb32 tqb22 tqb12 tqb02 en_rx2 bgood2 seq_bias seq_bias_b seq_start seq_start_b
+ seq_inm seq_inm_b grip_b hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold
+ hold vdd 0 gavot_ctl
cg2 g2 vmid 1p
rinm2 inm2 vmid 1.25k
rel out2 vmid 1k
cel out2 vmid 20p

.control
set num_threads=1
option noinit

* Measure the out hold with every leg closed
echo "step: out hold closed"
alter irefdc dc = 20u
op
let vddv = v(vdd)
set vddtxt = "$&vddv"
let hold_ron_ohm = (v(out) - v(vmid)) / (-i(vout))
echo "hold_ron_ohm = $&hold_ron_ohm"

* Measure the G hold's reference and its drop under the core's start-up current
let ghold_offset_mv = (v(xdut.ghold) - v(xdut.gref)) * 1000
echo "ghold_offset_mv = $&ghold_offset_mv"
alter ig dc = 450u
op
let g_drop_mv = (v(xdut.gref) - v(g)) * 1000
echo "g_drop_mv = $&g_drop_mv"
alter ig dc = 0

* Measure the detector's current with en high, and with en low in OFF
let i_high = @m.xdut.xbgen.msky130_fd_pr__nfet_g5v0d10v5[id] - @m.xdut.xbgs.msky130_fd_pr__pfet_g5v0d10v5[id]
let detector_on_ua = i_high * 1e6
echo "detector_on_ua = $&detector_on_ua"
alter ven dc = 0
alter vbias dc = 0
alter vbiasb dc = $vddtxt
op
let i_low = @m.xdut.xbgen.msky130_fd_pr__nfet_g5v0d10v5[id] - @m.xdut.xbgs.msky130_fd_pr__pfet_g5v0d10v5[id]
let detector_off_na = i_low * 1e9
echo "detector_off_na = $&detector_off_na"

* Measure the capacitance that the open hold adds to out, disabled as in OFF
echo "step: out hold open"
alter vstart dc = $vddtxt
alter vstartb dc = 0
alter vinm dc = 0
alter vinmb dc = $vddtxt
alter @vgripb[pwl] = [ 0 $vddtxt 1 $vddtxt ]
ac lin 3 2e6 8e6
let cout = imag(-i(vout)) / (2 * pi * frequency)
let hold_cout_ff = cout[1] * 1e15
echo "hold_cout_ff = $&hold_cout_ff"

* Measure the common switch's gate edges and the detector's trips
* grip rises at 10 us and falls at 20 us, while iref rises to 25 uA at 25 us and falls back to 0.
echo "step: edges transient"
alter vbias dc = $vddtxt
alter vbiasb dc = 0
alter vstart dc = 0
alter vstartb dc = $vddtxt
alter ven dc = $vddtxt
alter irefdc dc = 0
alter @vgripb[pwl] = [ 0 $vddtxt 10u $vddtxt 10.002u 0 20u 0 20.002u $vddtxt ]
save v(xdut.grip_gate) v(bgood) v(out2) v(vmid)
tran 5n 50u 0 5n
let lo = 0.1 * $vddtxt
let hi = 0.9 * $vddtxt
let half = 0.5 * $vddtxt
meas tran gr10 when v(xdut.grip_gate) = lo rise=1
meas tran gr90 when v(xdut.grip_gate) = hi rise=1
meas tran gf90 when v(xdut.grip_gate) = hi fall=1
meas tran gf10 when v(xdut.grip_gate) = lo fall=1
let grip_rise_us = (gr90 - gr10) * 1e6
let grip_fall_us = (gf10 - gf90) * 1e6
echo "grip_rise_us = $&grip_rise_us"
echo "grip_fall_us = $&grip_fall_us"
let kick = v(out2) - v(vmid)
meas tran kick_max max kick from=9u to=30u
meas tran kick_min min kick from=9u to=30u
let grip_kick_mv = max(abs(kick_max), abs(kick_min)) * 1000
echo "grip_kick_mv = $&grip_kick_mv"
meas tran tbr when v(bgood) = half rise=1
meas tran tbf when v(bgood) = half fall=1
let trip_rise_ua = tbr / 25e-6 * 25
let trip_fall_ua = (50e-6 - tbf) / 25e-6 * 25
echo "trip_rise_ua = $&trip_rise_ua"
echo "trip_fall_ua = $&trip_fall_ua"
wrdata block_ctl_edges.txt v(xdut.grip_gate) v(out2) v(vmid) v(bgood)
.endc
.end

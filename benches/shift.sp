Gavot level shifters and vccd-good detector

.include $ROOT/circuits/shift.sp

* supplies, one ammeter for each block's pin
vdd vdd 0 {vdd}
vcc vccd 0 {vccd}
vdd_shift vdd vdd_shift 0
vcc_shift vccd vccd_shift 0
vcc_down vccd vccd_down 0
vdd_good vdd vdd_good 0

* logic input at 25 MHz, 1 ns edges through 50 Ohm
vin in_s 0 pulse(0 {vccd} 20n 1n 1n 19n 40n)
rin in_s in 50

* en from the 5 V receiver, 2 ns edges through 1 kOhm
vdn dn_s 0 pulse(0 {vdd} 30n 2n 2n 58n 120n)
rdn dn_s dn_in 1k

* blocks
xshift in out out_b good_b 0 good vccd_shift vdd_shift 0 gavot_shift
xdown dn_in dn_out vccd_down 0 gavot_down
xgood vccd good good_b vdd_good 0 gavot_vgood

* three gates on each shifter output
xla1 out la1 vdd 0 load_inv
xla2 out la2 vdd 0 load_inv
xla3 out la3 vdd 0 load_inv
xlb1 out_b lb1 vdd 0 load_inv
xlb2 out_b lb2 vdd 0 load_inv
xlb3 out_b lb3 vdd 0 load_inv

* a sky130_fd_sc_hd flop input and its wire on the down-shifter
cdn dn_out 0 5f

.subckt load_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends load_inv

.control
set num_threads=1

* delays at the corner's supplies
echo "step: delays"
tran 0.02n 200n
let vdd_half = v(vdd)[0]/2
let vccd_half = v(vccd)[0]/2
let vdd_level = v(vdd)[0]
let vccd_level = v(vccd)[0]
set vdd_half = $&vdd_half
set vccd_half = $&vccd_half
set vdd_level = $&vdd_level
set vccd_level = $&vccd_level
meas tran t_in_rise when v(in)=$vccd_half rise=3
meas tran t_in_fall when v(in)=$vccd_half fall=3
meas tran t_out_rise when v(out)=$vdd_half rise=1 from=$&t_in_rise
meas tran t_outb_fall when v(out_b)=$vdd_half fall=1 from=$&t_in_rise
meas tran t_out_fall when v(out)=$vdd_half fall=1 from=$&t_in_fall
meas tran t_outb_rise when v(out_b)=$vdd_half rise=1 from=$&t_in_fall
let rise_out = t_out_rise - t_in_rise
let rise_outb = t_outb_rise - t_in_fall
let fall_out = t_out_fall - t_in_fall
let fall_outb = t_outb_fall - t_in_rise
echo "out rises $&rise_out s and falls $&fall_out s, out_b rises $&rise_outb s and falls $&fall_outb s"
let shift_rise_ns = 1e9*(rise_out gt rise_outb ? rise_out : rise_outb)
let shift_fall_ns = 1e9*(fall_out gt fall_outb ? fall_out : fall_outb)
echo "shift_rise_ns = $&shift_rise_ns"
echo "shift_fall_ns = $&shift_fall_ns"

* down-shifter, from the 5 V input at mid-rail
meas tran t_dn_rise when v(dn_in)=$vdd_half rise=1
meas tran t_dn_fall when v(dn_in)=$vdd_half fall=1
meas tran t_dnout_rise when v(dn_out)=$vccd_half rise=1
meas tran t_dnout_fall when v(dn_out)=$vccd_half fall=1
let down_rise = t_dnout_rise - t_dn_rise
let down_fall = t_dnout_fall - t_dn_fall
let down_delay_ns = 1e9*(down_rise gt down_fall ? down_rise : down_fall)
echo "down_delay_ns = $&down_delay_ns"

* static currents, inputs low
echo "step: static currents"
alter vin pulse = [ 0 0 0 1n 1n 1 2 ]
alter vdn pulse = [ 0 0 0 2n 2n 1 2 ]
tran 1n 2u
meas tran i_shift_vdd_low avg i(vdd_shift) from=1.5u to=2u
meas tran i_shift_vccd_low avg i(vcc_shift) from=1.5u to=2u
meas tran i_down_low avg i(vcc_down) from=1.5u to=2u
meas tran v_out_low find v(out) at=2u
meas tran v_dn_low find v(dn_out) at=2u
let shift_low = abs(i_shift_vdd_low) + abs(i_shift_vccd_low)
let down_low = abs(i_down_low)
set shift_low = $&shift_low
set down_low = $&down_low
echo "inputs low: out $&v_out_low V, down-shifter out $&v_dn_low V"

* static currents, inputs high
alter vin pulse = [ $vccd_level $vccd_level 0 1n 1n 1 2 ]
alter vdn pulse = [ $vdd_level $vdd_level 0 2n 2n 1 2 ]
tran 1n 2u
meas tran i_shift_vdd_high avg i(vdd_shift) from=1.5u to=2u
meas tran i_shift_vccd_high avg i(vcc_shift) from=1.5u to=2u
meas tran i_down_high avg i(vcc_down) from=1.5u to=2u
meas tran v_out_high find v(out) at=2u
meas tran v_dn_high find v(dn_out) at=2u
echo "inputs high: out $&v_out_high V, down-shifter out $&v_dn_high V"
let shift_low = $shift_low
let down_low = $down_low
let shift_high = abs(i_shift_vdd_high) + abs(i_shift_vccd_high)
let down_high = abs(i_down_high)
let shift_static_na = 1e9*(shift_low gt shift_high ? shift_low : shift_high)
let down_static_na = 1e9*(down_low gt down_high ? down_low : down_high)
echo "shift_static_na = $&shift_static_na"
echo "down_static_na = $&down_static_na"

* detector current at both ends of the vccd range
echo "step: detector current"
alter vcc pwl = [ 0 1.98 4u 1.98 4.1u 1.62 8u 1.62 ]
alter vin pulse = [ 0 0 0 1n 1n 1 2 ]
tran 2n 8u
meas tran i_good_high avg i(vdd_good) from=3u to=4u
meas tran i_good_low avg i(vdd_good) from=7u to=8u
echo "detector: $&i_good_high A at vccd 1.98 V, $&i_good_low A at 1.62 V"
let vgood_static_na = 1e9*(abs(i_good_high) gt abs(i_good_low) ? abs(i_good_high) : abs(i_good_low))
echo "vgood_static_na = $&vgood_static_na"

* slow vccd sweep up and down, with the shifter input high
* The shifter is high when vccd goes, so only the forced clear can take it low.
echo "step: vccd sweep"
alter vcc pwl = [ 0 0 100u 1.98 120u 1.98 220u 0 260u 0 ]
alter vin pwl = [ 0 0 100u 1.98 120u 1.98 220u 0 260u 0 ]
tran 20n 260u 0 100n
meas tran vccd_trip_rise find v(vccd) when v(good)=$vdd_half rise=1
meas tran vccd_trip_fall find v(vccd) when v(good)=$vdd_half fall=1
meas tran v_out_before find v(out) at=119u
meas tran i_shift_ramp avg i(vdd_shift) from=0 to=100u
meas tran v_good_zero find v(good) at=260u
meas tran v_out_zero find v(out) at=260u
meas tran v_outb_zero find v(out_b) at=260u
meas tran i_good_zero avg i(vdd_good) from=250u to=260u
meas tran i_shift_zero avg i(vdd_shift) from=250u to=260u
echo "out before vccd falls: $&v_out_before V, out_b with vccd at 0 V: $&v_outb_zero V"
let vgood_trip_v = vccd_trip_rise
let vgood_trip_fall_v = vccd_trip_fall
let vgood_zero_v = v_good_zero
let shift_zero_v = v_out_zero
let vgood_zero_na = 1e9*abs(i_good_zero)
let shift_zero_na = 1e9*abs(i_shift_zero)
let shift_ramp_na = 1e9*abs(i_shift_ramp)
echo "vgood_trip_v = $&vgood_trip_v"
echo "vgood_trip_fall_v = $&vgood_trip_fall_v"
echo "vgood_zero_v = $&vgood_zero_v"
echo "shift_zero_v = $&shift_zero_v"
echo "vgood_zero_na = $&vgood_zero_na"
echo "shift_zero_na = $&shift_zero_na"
echo "shift_ramp_na = $&shift_ramp_na"

* vdd rising with vccd at 0 V
echo "step: vdd power-up"
alter vcc pwl = [ 0 0 1u 0 ]
alter vin pwl = [ 0 0 1u 0 ]
alter vdd pwl = [ 0 0 10u $vdd_level 20u $vdd_level ]
tran 10n 20u
meas tran v_out_up find v(out) at=20u
meas tran v_outb_up find v(out_b) at=20u
let shift_powerup_v = v_out_up
echo "out_b after power-up: $&v_outb_up V"
echo "shift_powerup_v = $&shift_powerup_v"
.endc
.end

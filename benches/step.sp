Gavot step response, 0.5 V at out

.param gain8=0 code=16 half={0.25/(2+6*gain8)}
.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/gavot.sp
.include $ROOT/benches/seq_held.sp
xdut inp out vmid iref en g8 trim4 trim3 trim2 trim1 trim0 vccd clk rst_n vdd 0 gavot
ven en_s 0 pulse(5 5 0 2n 2n 1 2)
vin in_s 0 dc {vdd/2-half} pulse({vdd/2-half} {vdd/2+half} 200n 1n 1n 500n 2u)

.control
* gain 2
tran 0.2n 1.2u
wrdata step_g2.txt v(out) v(inp) v(vmid)
meas tran low_a2 avg v(out) from=150n to=200n
meas tran high2 avg v(out) from=650n to=700n
meas tran peak2 max v(out) from=200n to=700n
meas tran low_b2 avg v(out) from=1.15u to=1.2u
meas tran dip2 min v(out) from=700n to=1.2u
let os_rise2 = (peak2-high2)/(high2-low_a2)*100
let os_fall2 = (low_b2-dip2)/(high2-low_b2)*100
let overshoot_g2_pct = (os_rise2+os_fall2+abs(os_rise2-os_fall2))/2
let step2 = high2-low_a2
set overshoot2 = "$&overshoot_g2_pct"
set step2 = "$&step2"

* gain 8
alterparam gain8=1
reset
tran 0.2n 1.2u
wrdata step_g8.txt v(out) v(inp) v(vmid)
meas tran low_a8 avg v(out) from=150n to=200n
meas tran high8 avg v(out) from=650n to=700n
meas tran peak8 max v(out) from=200n to=700n
meas tran low_b8 avg v(out) from=1.15u to=1.2u
meas tran dip8 min v(out) from=700n to=1.2u
let os_rise8 = (peak8-high8)/(high8-low_a8)*100
let os_fall8 = (low_b8-dip8)/(high8-low_b8)*100
let overshoot_g8_pct = (os_rise8+os_fall8+abs(os_rise8-os_fall8))/2

let step_g8_v = high8-low_a8
echo "overshoot_g2_pct = $overshoot2"
echo "overshoot_g8_pct = $&overshoot_g8_pct"
echo "step_g2_v = $step2"
echo "step_g8_v = $&step_g8_v"
.endc
.end

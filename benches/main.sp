Gavot closed-loop gain at 1 MHz, 1.2 Vpp out

.param gain8=0 code=16 amp={0.6/(2+6*gain8)}
.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/gavot.sp
.include $ROOT/benches/seq_held.sp
xdut inp out vmid iref en g8 trim4 trim3 trim2 trim1 trim0 vccd clk rst_n vdd 0 gavot
ven en_s 0 pulse(5 5 0 2n 2n 1 2)
vin in_s 0 dc {vdd/2} sin({vdd/2} {amp} 1meg)

.control
* gain 2
tran 2n 5u
meas tran out_hi2 max v(out) from=3u to=5u
meas tran out_lo2 min v(out) from=3u to=5u
meas tran in_hi2 max v(inp) from=3u to=5u
meas tran in_lo2 min v(inp) from=3u to=5u
meas tran node_a2 max v(xdut.tup) from=3u to=5u
let err2 = abs((out_hi2-out_lo2)/(in_hi2-in_lo2)/2 - 1)*100
let pp2 = out_hi2-out_lo2
set err2 = "$&err2"
set node_a2 = "$&node_a2"
set pp2 = "$&pp2"

* gain 8
alterparam gain8=1
reset
tran 2n 5u
meas tran out_hi8 max v(out) from=3u to=5u
meas tran out_lo8 min v(out) from=3u to=5u
meas tran in_hi8 max v(inp) from=3u to=5u
meas tran in_lo8 min v(inp) from=3u to=5u
meas tran node_a8 max v(xdut.tup) from=3u to=5u
let err8 = abs((out_hi8-out_lo8)/(in_hi8-in_lo8)/8 - 1)*100

let gain_error_pct = ({$err2}+err8+abs({$err2}-err8))/2
let node_a_max_v = ({$node_a2}+node_a8+abs({$node_a2}-node_a8))/2
let out_pp_g2_v = {$pp2}
let out_pp_g8_v = out_hi8-out_lo8
echo "gain_error_g2 = $err2"
echo "gain_error_g8 = $&err8"
echo "gain_error_pct = $&gain_error_pct"
echo "out_pp_g2_v = $&out_pp_g2_v"
echo "out_pp_g8_v = $&out_pp_g8_v"
echo "node_a_max_v = $&node_a_max_v"
.endc
.end

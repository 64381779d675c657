Gavot closed-loop bandwidth at gains 2 and 8

.param gain8=0 code=16
.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/gavot.sp
.include $ROOT/benches/seq_held.sp
xdut inp out vmid iref en g8 trim4 trim3 trim2 trim1 trim0 vccd clk rst_n vdd 0 gavot
ven en_s 0 pulse(5 5 0 2n 2n 1 2)
vin in_s 0 dc {vdd/2} ac 1

.control
* gain 2
ac dec 40 100k 1g
let h2 = db(v(out)/v(inp))
meas ac g2_lf find h2 at=100k
let h2n = h2 - g2_lf
meas ac bw2 when h2n=-3 fall=last
meas ac peak2 max h2n
wrdata ac_g2.txt h2
set bw2 = "$&bw2"

* gain 8
alterparam gain8=1
reset
ac dec 40 100k 1g
let h8 = db(v(out)/v(inp))
meas ac g8_lf find h8 at=100k
let h8n = h8 - g8_lf
meas ac bw8 when h8n=-3 fall=last
meas ac peak8 max h8n
wrdata ac_g8.txt h8

let bw_g2_mhz = {$bw2}/1e6
let bw_g8_mhz = bw8/1e6
let bw_ratio = ({$bw2}+bw8+abs({$bw2}-bw8))/({$bw2}+bw8-abs({$bw2}-bw8))
echo "bw_g2_mhz = $&bw_g2_mhz"
echo "bw_g8_mhz = $&bw_g8_mhz"
echo "bw_ratio = $&bw_ratio"
.endc
.end

Gavot quiescent power

.param gain8=0 code=16
.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/gavot.sp
.include $ROOT/benches/seq_held.sp
xdut inp out vmid iref en g8 trim4 trim3 trim2 trim1 trim0 vccd clk rst_n vdd 0 gavot
ven en_s 0 pulse(5 5 0 2n 2n 1 2)
vin in_s 0 dc {vdd/2}

.control
tran 5n 3u
meas tran idd_avg avg i(vdd) from=2u to=3u
meas tran viref avg v(iref) from=2u to=3u
meas tran vdd_avg avg v(vdd) from=2u to=3u
let power_mw = (-idd_avg*vdd_avg + viref*20e-6)*1e3
echo "power_mw = $&power_mw"
.endc
.end

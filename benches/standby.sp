Gavot disabled supply current

.param gain8=1 code=31
.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/gavot.sp
xdut inp out vmid iref en g8 trim4 trim3 trim2 trim1 trim0 vdd 0 gavot
ven en_s 0 pulse(0 0 0 2n 2n 1 2)
vin in_s 0 dc {vdd/2}

.control
* driven pins
tran 1n 2u 0 1n
meas tran idd_drv avg i(vdd) from=1u to=2u
let idd_ua = -idd_drv*1e6
echo "idd_ua = $&idd_ua"

* g8 and trim pins left floating, taken at mid-rail as the worst case
let mid = v(vdd)[0]/2
alter vg8 pulse = [ $&mid $&mid 0 2n 2n 1 2 ]
alter vt4 pulse = [ $&mid $&mid 0 2n 2n 1 2 ]
alter vt3 pulse = [ $&mid $&mid 0 2n 2n 1 2 ]
alter vt2 pulse = [ $&mid $&mid 0 2n 2n 1 2 ]
alter vt1 pulse = [ $&mid $&mid 0 2n 2n 1 2 ]
alter vt0 pulse = [ $&mid $&mid 0 2n 2n 1 2 ]
tran 1n 2u 0 1n
meas tran idd_flt avg i(vdd) from=1u to=2u
let idd_floating_ua = -idd_flt*1e6
echo "idd_floating_ua = $&idd_floating_ua"
.endc
.end

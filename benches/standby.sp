Gavot disabled supply current

.param gain8=1 code=31
.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/gavot.sp
.include $ROOT/circuits/shift.sp
.include $ROOT/circuits/seq.sp
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/gavot_seq.vvp"]
xdut inp out vmid iref en g8 trim4 trim3 trim2 trim1 trim0 vccd clk rst_n vdd 0 gavot
ven en_s 0 pulse(0 0 0 2n 2n 1 2)
vin in_s 0 dc {vdd/2}

.control
set num_threads=1
save i(vdd) i(vccd) v(xdut.seq_bias)

* vccd at 1.98 V with clk running, after reset
echo "step: vccd at 1.98 V, clk running"
alter vccd dc = 1.98
tran 1n 2u 0 2n
meas tran idd_run avg i(vdd) from=1u to=2u
meas tran iccd_run avg i(vccd) from=1u to=2u
meas tran bias_run max v(xdut.seq_bias) from=1u to=2u
let running_ua = -(idd_run + iccd_run)*1e6
echo "running_ua = $&running_ua"

* clk stopped low
echo "step: vccd at 1.98 V, clk stopped"
alter vclk pulse = [ 0 0 25n 1n 1n 24n 50n ]
tran 1n 2u 0 2n
meas tran idd_stop avg i(vdd) from=1u to=2u
meas tran iccd_stop avg i(vccd) from=1u to=2u
let stopped_ua = -(idd_stop + iccd_stop)*1e6
echo "stopped_ua = $&stopped_ua"

* vccd missing, clk stopped
echo "step: vccd at 0 V"
alter vccd dc = 0
tran 1n 2u 0 2n
meas tran idd_none avg i(vdd) from=1u to=2u
meas tran iccd_none avg i(vccd) from=1u to=2u
meas tran bias_none max v(xdut.seq_bias) from=1u to=2u
let unpowered_ua = -(idd_none + iccd_none)*1e6
echo "unpowered_ua = $&unpowered_ua"

* the worst, with a bias enable that stayed off
let idd_ua = running_ua
if stopped_ua > idd_ua
  let idd_ua = stopped_ua
end
if unpowered_ua > idd_ua
  let idd_ua = unpowered_ua
end
let bias_seen = bias_run
if bias_none > bias_seen
  let bias_seen = bias_none
end
if bias_seen > 1
  echo "standby: the bias enable rose to $&bias_seen V with en low"
  let idd_ua = 1e6
end
echo "idd_ua = $&idd_ua"

* g8 and trim pins left floating, taken at mid-rail as the worst case, vccd at 1.98 V and clk running
echo "step: floating pins"
alter vccd dc = 1.98
alter vclk pulse = [ 0 1.8 25n 1n 1n 24n 50n ]
let mid = v(vdd)[0]/2
alter vg8 pulse = [ $&mid $&mid 0 2n 2n 1 2 ]
alter vt4 pulse = [ $&mid $&mid 0 2n 2n 1 2 ]
alter vt3 pulse = [ $&mid $&mid 0 2n 2n 1 2 ]
alter vt2 pulse = [ $&mid $&mid 0 2n 2n 1 2 ]
alter vt1 pulse = [ $&mid $&mid 0 2n 2n 1 2 ]
alter vt0 pulse = [ $&mid $&mid 0 2n 2n 1 2 ]
tran 1n 2u 0 2n
meas tran idd_flt avg i(vdd) from=1u to=2u
meas tran iccd_flt avg i(vccd) from=1u to=2u
let idd_floating_ua = -(idd_flt + iccd_flt)*1e6
echo "idd_floating_ua = $&idd_floating_ua"
.endc
.end

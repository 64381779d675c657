Gavot Hann burst at 5 MHz, 1.2 Vpp out

.param gain8=0 code=16 amp={0.6/(2+6*gain8)} fburst=5meg start=200n cycles=6
.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/gavot.sp
.include $ROOT/benches/seq_held.sp
xdut inp out vmid iref en g8 trim4 trim3 trim2 trim1 trim0 vccd clk rst_n vdd 0 gavot
ven en_s 0 pulse(5 5 0 2n 2n 1 2)
* six-cycle Hann burst, ideal bench source ahead of the 50 Ohm
bin in_s 0 v = {vdd/2} + {amp}*0.5*(1-cos(2*pi*{fburst/cycles}*(time-{start})))*sin(2*pi*{fburst}*(time-{start}))*u(time-{start})*u({start+cycles/fburst}-time)

.control
* gain 2
tran 0.25n 1.8u
linearize v(out) v(inp) v(vmid)
wrdata burst_g2.txt v(out) v(inp) v(vmid)

* gain 8
alterparam gain8=1
reset
tran 0.25n 1.8u
linearize v(out) v(inp) v(vmid)
wrdata burst_g8.txt v(out) v(inp) v(vmid)
echo "burst_records = 2"
.endc
.end

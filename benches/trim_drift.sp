Gavot trim DAC unit and bias line currents against supply and temperature

.include $ROOT/circuits/trim.sp

vdd vdd 0 {vdd}
iref_pin 0 iref 20u
von bias_on 0 {vdd}
voff bias_on_b 0 0
vhi hi 0 {vdd}

* every unit steered to tup
xdut iref bias_on bias_on_b hi hi hi hi hi 0 0 0 0 0 tup tlo nb pb vdd 0 gavot_trim

* hold the ends of R_t where node A sits
vtup tup 0 {vdd/2+1.2}
vtlo tlo 0 {vdd/2+1.2}

* copy of the pb reference at its own Vsd
xpb_copy pb_copy pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
vpb_copy pb_copy 0 {vdd-1.2}

* same DAC with its drains at a fixed Vsd, so only the pb line moves
xfix iref_fix bias_on bias_on_b hi hi hi hi hi 0 0 0 0 0 tup_fix tlo_fix nb_fix pb_fix vdd_fix 0 gavot_trim
vdd_fix vdd_fix 0 {vdd}
iref_fix 0 iref_fix 20u
vtup_fix tup_fix 0 {vdd-1.05}
vtlo_fix tlo_fix 0 {vdd-1.05}

.control
op

* print currents and levels
let unit_ua = (i(vtup)+i(vtlo))/31*1e6
let unit_fixed_vsd_ua = (i(vtup_fix)+i(vtlo_fix))/31*1e6
let pb_ua = i(vpb_copy)*1e6
let vsg_pb = v(vdd)-v(pb)
let vsd_unit = v(vdd)-v(xdut.s4)
let vds_pb_sink = v(xdut.psink_drain)
let cascode_gate = v(xdut.cascode_gate)
echo "unit_ua = $&unit_ua"
echo "unit_fixed_vsd_ua = $&unit_fixed_vsd_ua"
echo "pb_ua = $&pb_ua"
echo "vsg_pb = $&vsg_pb"
echo "vsd_unit = $&vsd_unit"
echo "vds_pb_sink = $&vds_pb_sink"
echo "cascode_gate = $&cascode_gate"
.endc
.end

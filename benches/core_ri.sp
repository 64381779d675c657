Gavot core input resistance testbench

* bias references, 20 uA each, as the trim block's mirrors
.subckt core_bias nb pb vdd vss
xnref nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xpref pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
inref vdd nb 20u
ipref pb vss 20u
.ends core_bias

* output stage input followers with their level-shift mirrors, the load on g
.subckt core_load g nb pb vdd vss
xmpin vss g gn gn sky130_fd_pr__pfet_g5v0d10v5 w=55 l=0.5 as=15.95 ad=15.95 ps=110.58 pd=110.58
xmnin vdd g gp gp sky130_fd_pr__nfet_g5v0d10v5 w=55 l=0.5 as=15.95 ad=15.95 ps=110.58 pd=110.58
xmpshift gn pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=140 l=1 as=40.6 ad=40.6 ps=280.58 pd=280.58
xmnshift gp nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=140 l=1 as=40.6 ad=40.6 ps=280.58 pd=280.58
.ends core_load

* supplies, vmid and inputs through the planned source impedances
vdd vdd 0 {vdd}
vmid_source vmid_s 0 {vdd/2}
rmid vmid_s vmid 0.5
vin in_dc 0 {vdd/2}
rin in_dc inp 50
von on_s 0 {vdd}
ron on_s bias_on 1k
voff off_s 0 0
roff off_s bias_on_b 1k

* core under test, fed by mirrors of the references
xdut inp inm vmid g tup tlo nb pb bias_on bias_on_b vdd 0 gavot_core
xbias nb pb vdd 0 core_bias
xtrim_top tup pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=62.7 l=1 as=18.18 ad=18.18 ps=125.98 pd=125.98
xtrim_bottom tlo pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=58.8 l=1 as=17.05 ad=17.05 ps=118.18 pd=118.18
xload g nb pb vdd 0 core_load
* The loop is open, so a 10 kOhm poly resistor to vmid holds g in range.
xhold g vmid 0 sky130_fd_pr__res_high_po w=1.41 l=44
iinject 0 inm dc 0 ac 1

.control
set num_threads=1
set numdgt=10
echo "core_ri: operating point"
op
let g_offset = v(g) - v(vmid)
let inm_offset = v(inm) - v(inp)
echo "g_offset_v = $&g_offset"
echo "inm_offset_v = $&inm_offset"
echo "core_ri: ac"
ac dec 20 100k 100meg
let z = abs(v(inm))
meas ac z_1meg find z at=1meg
meas ac z_10meg find z at=10meg
echo "ri_ohm = $&z_1meg"
echo "ri_10mhz_ohm = $&z_10meg"
echo "core_ri: done"
.endc
.end

Gavot model: feedback network and control loads

* Both gains of the feedback network, and the enabled control cell with its own trim cell as a
* load on G and inm. G sits at g_hold.

* supplies
vdd vdd 0 {vdd}
vmid vmid 0 {vdd/2}
von von 0 {vdd}
voff voff 0 0

* feedback network, out and inm driven against vmid
xgain2 out_gain2 inm_gain2 vmid von 0 gavot_fbnet
vout_gain2 out_gain2 vmid dc 0 ac 0
vinm_gain2 inm_gain2 vmid dc 0 ac 0
xgain8 out_gain8 inm_gain8 vmid voff 0 gavot_fbnet
vout_gain8 out_gain8 vmid dc 0 ac 0
vinm_gain8 inm_gain8 vmid dc 0 ac 0

* control, enabled at gain 2 and code 16
iref 0 iref 20u
rref iref 0 10meg
xtrim iref bias_on bias_on_b tq4 tq3 tq2 tq1 tq0 tqb4 tqb3 tqb2 tqb1 tqb0 tup tlo nb pb vdd 0 gavot_trim
* the sequencer's lines at their ON levels
xctl von voff von voff voff voff voff g inm out_ctl vmid iref nb pb bias_on bias_on_b g8_b
+ tq4 tq3 tq2 tq1 tq0 tqb4 tqb3 tqb2 tqb1 tqb0 en_rx bgood von voff voff von voff von voff voff
+ voff voff voff voff voff voff voff voff voff voff voff voff voff voff voff vdd 0 gavot_ctl
* the out hold's pin, held at vmid; the model leaves out its load on out
vout_ctl out_ctl vmid dc 0
vg g 0 dc {g_hold} ac 0
vinm inm vmid dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

echo "model_loads: operating point"
op
let ctl_enabled = v(bias_on)/v(vdd)
let ctl_open = 1 - v(xctl.inm_hold)/v(vdd)
echo "ctl_enabled = $&ctl_enabled"
echo "ctl_open = $&ctl_open"

echo "model_loads: ac from out and G, then from inm"
set ports = ( v(out_gain2) v(inm_gain2) i(vout_gain2) i(vinm_gain2) v(out_gain8) v(inm_gain8) i(vout_gain8) i(vinm_gain8) v(g) v(inm) i(vg) i(vinm) )
alter vout_gain2 acmag = 1
alter vout_gain8 acmag = 1
alter vg acmag = 1
ac dec 40 100k 1g
wrdata loads_drive_out.txt $ports
alter vout_gain2 acmag = 0
alter vout_gain8 acmag = 0
alter vg acmag = 0
alter vinm_gain2 acmag = 1
alter vinm_gain8 acmag = 1
alter vinm acmag = 1
ac dec 40 100k 1g
wrdata loads_drive_inm.txt $ports
echo "model_loads: done"
.endc
.end

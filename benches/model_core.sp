Gavot model: drawn core runs

* The core, input buffer and transimpedance stage, runs with G at g_hold, the output stage's G at
* out = vmid. inp and G are driven directly and inm through 1 uF, so inm is free at DC.

* supplies and bias from a trim cell at code 16
vdd vdd 0 {vdd}
vmid vmid 0 {vdd/2}
von von 0 {vdd}
voff voff 0 0
iref 0 iref 20u
rref iref 0 10meg
xtrim iref von voff von voff voff voff voff voff von von von von tup tlo nb pb vdd 0 gavot_trim

* core
xcore inp inm vmid g tup tlo nb pb von voff vdd 0 gavot_core

* port drives, and the static curves' ramps: inp with inm open, then a current drawn from inm
vinp inp 0 dc {vdd/2} ac 0 pwl(0 {vdd/2} 1u {vdd/2-0.3} 9u {vdd/2+0.3} 10u {vdd/2})
cinm inm inm_drive 1u
vinm inm_drive 0 dc 0 ac 0
vie inm inm_sink 0
iinm inm_sink 0 dc 0 pwl(0 0 10u 0 11u -40u 19u 40u 20u 0)
vg g 0 dc {g_hold} ac 0
hnoise noise_g 0 vg 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

echo "model_core: operating point"
op
let core_offset_v = v(inm) - v(inp)
let core_g_current_a = -i(vg)
echo "core_offset_v = $&core_offset_v"
echo "core_g_current_a = $&core_g_current_a"

echo "model_core: ac from inp, inm and G"
set ports = ( v(inp) i(vinp) v(inm) i(vinm) v(g) i(vg) )
alter vinp acmag = 1
ac dec 40 100k 1g
wrdata core_drive_inp.txt $ports
alter vinp acmag = 0
alter vinm acmag = 1
ac dec 40 100k 1g
wrdata core_drive_inm.txt $ports
alter vinm acmag = 0
alter vg acmag = 1
ac dec 40 100k 1g
wrdata core_drive_g.txt $ports
alter vg acmag = 0

* short-circuit noise current at G, with inm shorted and then open
echo "model_core: noise"
noise v(noise_g) vinp dec 10 100k 100meg
setplot previous
wrdata core_noise_shorted.txt onoise_spectrum
alter cinm capacitance = 1e-18
noise v(noise_g) vinp dec 10 100k 100meg
setplot previous
wrdata core_noise_open.txt onoise_spectrum
alter cinm capacitance = 1u

* A slow transient gives the static curves, because a dc sweep of the extracted core falls back to
* gmin stepping at every point and takes minutes.
echo "model_core: static curves"
alter cinm capacitance = 1e-18
tran 20n 20u
wrdata core_static.txt v(inp) v(inm) i(vg) i(vie)
echo "model_core: done"
.endc
.end

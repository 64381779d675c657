Gavot model: output stage runs

* The stage is enabled and G is set, by a few operating points, so that out sits at vmid. G is driven
* directly and out through 1 uF, so out is free at DC and forced in the ac runs.

* supplies and bias from a trim cell at code 16
vdd vdd 0 {vdd}
vmid vmid 0 {vdd/2}
von von 0 {vdd}
voff voff 0 0
von18 von18 0 {vccd}
iref 0 iref 20u
rref iref 0 10meg
xtrim iref von voff von voff voff voff voff voff von von von von tup tlo nb pb vdd 0 gavot_trim

* stage, with the element's 1 kOhm for the static curve only
* every ramp unit on and every clamp unit open
xstage g out nb pb von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18
+ voff voff voff voff voff voff voff voff voff voff voff voff voff voff voff voff von voff von vdd 0 gavot_outstage
vg g 0 dc {vdd/2-0.2} ac 0
cout out out_drive 1u
vout out_drive 0 dc 0 ac 0
rload out vmid 1e12
hnoise noise_out 0 vout 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* set G so that out sits at vmid
echo "model_stage: operating point"
let count = 0
while count < 5
  op
  let g_next = v(g) - (v(out) - v(vmid))/0.9
  alter vg dc = $&g_next
  let count = count + 1
end
op
let stage_g_v = v(g)
let stage_out_v = v(out) - v(vmid)
let stage_shift_v = v(out) - v(g)
let g_low = v(g) - 0.7
let g_high = v(g) + 0.7
echo "stage_g_v = $&stage_g_v"
echo "stage_out_v = $&stage_out_v"
echo "stage_shift_v = $&stage_shift_v"
set g_low = "$&g_low"
set g_high = "$&g_high"

echo "model_stage: ac from G, then from out"
alter vg acmag = 1
ac dec 40 100k 1g
wrdata stage_drive_g.txt v(g) i(vg) v(out) i(vout)
alter vg acmag = 0
alter vout acmag = 1
ac dec 40 100k 1g
wrdata stage_drive_out.txt v(g) i(vg) v(out) i(vout)
alter vout acmag = 0

* short-circuit noise current at out with G held
echo "model_stage: noise"
noise v(noise_out) vg dec 10 100k 100meg
setplot previous
wrdata stage_noise.txt onoise_spectrum

echo "model_stage: static curve into the element"
alter rload resistance = 1k
dc vg $g_low $g_high 20m
wrdata stage_static.txt v(g) v(out)
echo "model_stage: done"
.endc
.end

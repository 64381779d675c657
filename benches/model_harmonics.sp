Gavot model: output stage harmonics into the element

* The stage is enabled and driven at G by a sine about g_hold, the G that puts out at vmid, and it
* drives the element. The model sweep sets the sine's amplitude and frequency point by point.

* supplies and bias from a trim cell at code 16
vdd vdd 0 {vdd}
vmid vmid 0 {vdd/2}
von von 0 {vdd}
voff voff 0 0
von18 von18 0 {vccd}
iref 0 iref 20u
rref iref 0 10meg
xtrim iref von voff von voff voff voff voff voff von von von von tup tlo nb pb vdd 0 gavot_trim

* stage into the element
* every ramp unit on and every clamp unit open
xstage g out nb pb von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18 von18
+ voff voff voff voff voff voff voff voff voff voff voff voff voff voff voff voff von voff von vdd 0 gavot_outstage
vg g 0 dc {g_hold} sin({g_hold} 0 1meg)
relement out vmid 1k
celement out vmid 20p
.end

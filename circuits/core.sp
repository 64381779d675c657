* Gavot drawn core
.subckt gavot_core inp inm vmid g tup tlo nb pb bias_on bias_on_b vdd vss
xbuf inp inm vmid dtop dbot tup tlo nb pb bias_on bias_on_b vdd vss gavot_inbuf
xtia dtop dbot g nb pb vdd vss gavot_tia
.ends gavot_core

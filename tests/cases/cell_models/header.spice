* test header
.param MC_MM_SWITCH=0
.include kit.spice
.temp 27

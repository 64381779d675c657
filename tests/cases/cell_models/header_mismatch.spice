* test header
.param MC_MM_SWITCH=1
.include kit.spice
.temp 27

Small deck
.include $ROOT/benches/fixture.sp
v1 a 0 dc 1 ac 1
r1 a 0 1k
.control
op
.endc
.end

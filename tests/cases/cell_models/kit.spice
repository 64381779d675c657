* A device subcircuit shaped like the kit's 1.8 V transistors, written for the tests
.param sw_shift=0.01 sw_mm=0.002

.subckt  sky130_fd_pr__nfet_test  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0 nrd = {0.14/w} nrs = {0.14/w}
+ swx_vth = {sw_shift+sw_mm*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
+ swx_nrds = {89.1*nf/w+443.5}

Msky130_fd_pr__nfet_test  d g s b test_model l = {l} w = {w} nrd = {nrd} nf = {nf}
* + a commented-out continuation, as the kit has
+ delvto = {swx_vth*(0.008*8/l+0.992)}

.model test_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 3.6E-7 wmax = 7E-6
+ rsh = {swx_nrds} vth0 = 0.5 toxe = 4.148E-9

.model test_model.2 nmos
+ level = 54 lmin = 1E-6 lmax = 1E-4 wmin = 3.6E-7 wmax = 7E-6
+ rsh = {swx_nrds} vth0 = 0.52 toxe = 4.148E-9
.ends sky130_fd_pr__nfet_test

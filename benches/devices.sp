Gavot device characterisation, nfet and pfet g5v0d10v5

* diode-connected followers at the plan's currents
.param wn=20 wp=40 len=0.5
vdd vdd 0 {vdd}
vmid vmid 0 {vdd/2}

* nfet, body to source, 0.17 mA
in1 vdd dn1 0.17m
xn1 dn1 dn1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={len} as={wn*0.29} ad={wn*0.29} ps={2*wn+0.58} pd={2*wn+0.58}
* nfet in substrate, source at vmid - 0.25 V
vsrc sn2 0 {vdd/2-0.25}
in2 vdd dn2 0.17m
xn2 dn2 dn2 sn2 0 sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={len} as={wn*0.29} ad={wn*0.29} ps={2*wn+0.58} pd={2*wn+0.58}
* pfet, body to source, 0.17 mA
ip1 dp1 0 0.17m
xp1 dp1 dp1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={len} as={wp*0.29} ad={wp*0.29} ps={2*wp+0.58} pd={2*wp+0.58}
* output-follower density, 0.65 mA in 2x width
in3 vdd dn3 0.65m
xn3 dn3 dn3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={4*wn} l={len} as={4*wn*0.29} ad={4*wn*0.29} ps={8*wn+0.58} pd={8*wn+0.58}
ip3 dp3 0 0.65m
xp3 dp3 dp3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={4*wp} l={len} as={4*wp*0.29} ad={4*wp*0.29} ps={8*wp+0.58} pd={8*wp+0.58}

.control
op
print v(dn1) v(dn2)-v(sn2) v(vdd)-v(dp1) v(dn3) v(vdd)-v(dp3)
let vgs_n = v(dn1)
let vgs_n_sub = v(dn2)-v(sn2)
let vsg_p = v(vdd)-v(dp1)
let vgs_n_out = v(dn3)
let vsg_p_out = v(vdd)-v(dp3)
echo "vgs_n = $&vgs_n"
echo "vgs_n_substrate = $&vgs_n_sub"
echo "vsg_p = $&vsg_p"
echo "vgs_n_output = $&vgs_n_out"
echo "vsg_p_output = $&vsg_p_out"
print @m.xn1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xn1.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xp1.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xn3.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xp3.msky130_fd_pr__pfet_g5v0d10v5[gm]
print @m.xn1.msky130_fd_pr__nfet_g5v0d10v5[cgg] @m.xp1.msky130_fd_pr__pfet_g5v0d10v5[cgg]
.endc
.end

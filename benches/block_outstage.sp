Gavot output stage bench

* Supplies
vdd vdd 0 {vdd}
vref vref 0 {vdd}

* Bias mirrors from the 20 uA reference
iref vref nb 20u
xnbdio nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
ipref pb 0 20u
xpbdio pb pb vref vref sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
* Altered to 1 Ohm to force nb to vss and pb to vdd when disabled
rnboff nb 0 1e12
rpboff pb vref 1e12

* Element on vmid
vmid vmidsrc 0 {vdd/2}
rmid vmidsrc vmid 0.5
relem out vmid 1k
celem out vmid 20p

* Gain node drive and output test current
vg gdc 0 dc {vdd/2-0.2} ac 1
vstep gstep gdc dc 0 pulse(0 0 20n 5n 5n 200n 500n)
vsig g gstep dc 0 sin(0 0 5meg)
itest 0 out dc 0 ac 0

* Logic pins
* The stage is ramped down at 2 us, clamped at 7 us, and released and ramped up
* at 8 us. The dc sources in series force the disabled state for the last
* operating point.
* Every ramp unit moves together on ramp, and every clamp unit on clamp_n.
von onpwl 0 pwl(0 {vccd} 2u {vccd} 2.002u 0 8u 0 8.002u {vccd})
vonoff ramp onpwl dc 0
vclamp clamppwl 0 pwl(0 0 7u 0 7.002u {vccd} 8u {vccd} 8.002u 0)
vclampoff clamp_n clamppwl dc 0
vgood good 0 {vdd}
vgoodb good_b 0 0

xdut g out nb pb ramp ramp ramp ramp ramp ramp ramp ramp ramp ramp ramp ramp ramp ramp ramp ramp ramp ramp ramp ramp ramp ramp ramp ramp ramp ramp ramp ramp ramp ramp ramp ramp
+ clamp_n clamp_n clamp_n clamp_n clamp_n clamp_n clamp_n clamp_n clamp_n clamp_n clamp_n clamp_n clamp_n clamp_n clamp_n clamp_n good good_b good vdd 0 gavot_outstage

.control
set num_threads=1
option noinit

* Set g so that out sits at vmid
echo "step: operating point"
let gset = 0
let count = 0
while count < 6
  op
  let gset = v(gdc) - (v(out) - v(vmid)) / 0.95
  alter vg dc = $&gset
  let count = count + 1
end
op
let vddv = v(vdd)
set vddtxt = "$&vddv"
let vccdv = v(onpwl)
set vccdtxt = "$&vccdv"
let gset = v(gdc)
let offset_v = v(out) - v(g)
let iq_ma = -i(vdd) * 1000
let booster_p = abs(@m.xdut.xmpbst.msky130_fd_pr__pfet_g5v0d10v5[id])
let booster_n = abs(@m.xdut.xmnbst.msky130_fd_pr__nfet_g5v0d10v5[id])
let booster_idle_ua = max(booster_p, booster_n) * 1e6
let follower_ma = @m.xdut.xmnout.msky130_fd_pr__nfet_g5v0d10v5[id] * 1000
echo "offset_v = $&offset_v"
echo "iq_ma = $&iq_ma"
echo "follower_ma = $&follower_ma"
echo "booster_idle_ua = $&booster_idle_ua"

* Measure gain, pole and input capacitance
echo "step: ac from g"
ac dec 40 100k 2g
let hg = v(out) / v(g)
let hdb = db(hg)
let hmag = mag(hg)
let icap = imag(i(vg))
meas ac gain1 find hmag at=1e6
meas ac gdb1 find hdb at=1e6
let glim = gdb1 - 3
meas ac fp3 when hdb = glim fall=1
meas ac cin1 find icap at=1e6
let gain = gain1
let fp_mhz = fp3 / 1e6
let cin_ff = abs(cin1) / (2 * pi * 1e6) * 1e15
echo "gain = $&gain"
echo "fp_mhz = $&fp_mhz"
echo "cin_ff = $&cin_ff"
let hph = 180 / pi * cph(hg)
meas ac ph40 find hph at=40e6
let excess40_deg = ph40 + 180 / pi * atan(40e6 / fp3)
echo "phase40_deg = $&ph40"
echo "excess40_deg = $&excess40_deg"
let amp = 0.6 / gain
set amptxt = "$&amp"

* Measure output resistance
* The element admittance is removed from the impedance seen at out.
echo "step: ac into out"
alter @vg[acmag] = 0
alter @itest[acmag] = 1
ac lin 1 1e6 1e6
let yel = 1/1000 + j(2 * pi * 1e6 * 20e-12)
let zout = v(out) / (1 - (v(out) - v(vmid)) * yel)
let rout_ohm = real(zout)
echo "rout_ohm = $&rout_ohm"
alter @itest[acmag] = 0

* Check gate headroom at vmid -/+ 0.6 V
echo "step: dc sweep of g"
let glow = gset - 0.8
let ghigh = gset + 0.8
set glowtxt = "$&glow"
set ghightxt = "$&ghigh"
dc vg $glowtxt $ghightxt 5m
let vlow = vmid - 0.6
let vhigh = vmid + 0.6
meas dc gatn_high find v(xdut.gn) when v(out) = vhigh
meas dc gatp_low find v(xdut.gp) when v(out) = vlow
let gate_n_margin_v = v(vdd)[0] - gatn_high
let gate_p_margin_v = gatp_low
echo "gate_n_margin_v = $&gate_n_margin_v"
echo "gate_p_margin_v = $&gate_p_margin_v"
alter vg dc = $&gset

* Measure open-loop HD2 at 1.2 Vpp and 5 MHz
* A steady tone is taken over the last four periods.
echo "step: hd2 transient"
alter @vsig[sin] = [ 0 $amptxt 5meg ]
tran 0.5n 1.6u 0.8u
linearize v(out)
let tt = time
let vo = v(out) - mean(v(out))
let w0 = 2 * pi * 5e6
let a1 = mean(vo * cos(w0 * tt))
let b1 = mean(vo * sin(w0 * tt))
let a2 = mean(vo * cos(2 * w0 * tt))
let b2 = mean(vo * sin(2 * w0 * tt))
let h1 = sqrt(a1^2 + b1^2)
let h2 = sqrt(a2^2 + b2^2)
let hd2_dbc = 20 * log10(h2 / h1)
let vpp_out = 4 * h1
echo "vpp_out = $&vpp_out"
echo "hd2_dbc = $&hd2_dbc"
alter @vsig[sin] = [ 0 0 5meg ]

* Step out by 1.2 V to engage the booster
echo "step: 1 V step transient"
alter @vstep[pulse] = [ -$amptxt $amptxt 20n 5n 5n 200n 500n ]
save v(out) @m.xdut.xmpbst.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmnbst.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 0.2n 500n
let ibp = @m.xdut.xmpbst.msky130_fd_pr__pfet_g5v0d10v5[id]
let ibn = @m.xdut.xmnbst.msky130_fd_pr__nfet_g5v0d10v5[id]
meas tran ibpmin min ibp
meas tran ibpmax max ibp
meas tran ibnmax max ibn
meas tran vtop max v(out) from=20n to=225n
meas tran vtopend find v(out) at=220n
meas tran vbot min v(out) from=225n to=500n
meas tran vbotend find v(out) at=495n
let ibpeak = max(abs(ibpmin), abs(ibpmax))
let booster_p_peak_ma = ibpeak * 1000
let booster_n_peak_ma = ibnmax * 1000
let step_overshoot_mv = max(vtop - vtopend, vbotend - vbot) * 1000
echo "booster_p_peak_ma = $&booster_p_peak_ma"
echo "booster_n_peak_ma = $&booster_n_peak_ma"
echo "step_overshoot_mv = $&step_overshoot_mv"
alter @vstep[pulse] = [ 0 0 20n 5n 5n 200n 500n ]

* Ramp the bias down and up with g held
echo "step: ramp transient"
save v(out) v(vmid) @m.xdut.xmnout.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 2n 14u 0 5n
meas tran ifull find @m.xdut.xmnout.msky130_fd_pr__nfet_g5v0d10v5[id] at=1.9u
let i10 = 0.1 * ifull
let i90 = 0.9 * ifull
let ifollow = @m.xdut.xmnout.msky130_fd_pr__nfet_g5v0d10v5[id]
let vdev = v(out) - v(vmid)
meas tran td90 when ifollow = i90 fall=1
meas tran td10 when ifollow = i10 fall=1
meas tran tu10 when ifollow = i10 rise=1 td=7.5u
meas tran tu90 when ifollow = i90 rise=1 td=7.5u
meas tran glitchmax max vdev from=1.9u
meas tran glitchmin min vdev from=1.9u
meas tran ifinal find ifollow at=14u
meas tran vdevoff find vdev at=7.9u
let ifinal_ma = ifinal * 1000
let off_out_na = vdevoff / 1000 * 1e9
echo "ramp_final_ma = $&ifinal_ma"
echo "off_out_na = $&off_out_na"
let ramp_up_us = (tu90 - tu10) * 1e6
let ramp_down_us = (td10 - td90) * 1e6
let out_glitch_mv = max(abs(glitchmax), abs(glitchmin)) * 1000
echo "ramp_up_us = $&ramp_up_us"
echo "ramp_down_us = $&ramp_down_us"
echo "out_glitch_mv = $&out_glitch_mv"

* Measure the disabled supply current
echo "step: disabled operating point"
alter rnboff = 1
alter rpboff = 1
alter vonoff dc = -$vccdtxt
alter vclampoff dc = $vccdtxt
save all
op
let off_idd_na = -i(vdd) * 1e9
echo "off_idd_na = $&off_idd_na"
.endc
.end

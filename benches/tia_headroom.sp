Gavot transimpedance stage headroom at the output swing

.param gain8=0 code=16
.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/gavot.sp
.include $ROOT/benches/seq_held.sp
xdut inp out vmid iref en g8 trim4 trim3 trim2 trim1 trim0 vccd clk rst_n vdd 0 gavot
ven en_s 0 pulse(5 5 0 2n 2n 1 2)
vin in_s 0 dc {vdd/2}

* The margins come from device probes, so run this on the schematic (signoff sim --schematic).

.control
set nfets = ( xn_top_hand_cas xn_top_hand xn_top_copy xn_top_copy_cas xn_bot_diode xn_bot_copy xn_bot_cas )
set nfets = ( $nfets xn_botw_diode_a xn_botw_diode_b xn_botw_feedback xn_botw_level xn_botw_out_a xn_botw_out_b )
set pfets = ( xp_top_diode xp_top_copy xp_top_cas xp_topw_diode_a xp_topw_diode_b xp_topw_feedback xp_topw_level )
set pfets = ( $pfets xp_topw_out_a xp_topw_out_b xp_bot_hand_cas xp_bot_hand xp_bot_copy xp_bot_copy_cas )
set levels = ( low high )
set offsets = ( -0.6 0.6 )
foreach gain 2 8
  if $gain = 2
    alterparam gain8=0
  else
    alterparam gain8=1
  end
  reset
  foreach idx 1 2
    set level = $levels[$idx]
    set target = $offsets[$idx]

    * set inp so that out sits at vmid + target
    op
    let vset = v(vmid) + $target/$gain
    set vs = "$&vset"
    alter vin dc = $vs
    op
    let vset = $vs + (v(vmid) + $target - v(out))/$gain
    set vs = "$&vset"
    alter vin dc = $vs
    op
    let out_err_mv = (v(out) - v(vmid) - $target)*1e3
    echo "out_error_g{$gain}_{$level}_mv = $&out_err_mv"

    * take the saturation margin, |vds| - |vdsat|, of every device and of M2 and M3
    let m2 = @m.xdut.xbuf.xm2a.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xbuf.xm2a.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let m3 = abs(@m.xdut.xbuf.xm3a.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xbuf.xm3a.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    echo "xm2a margin $&m2"
    echo "xm3a margin $&m3"
    let worst = m2
    if m3 < worst
      let worst = m3
    end
    foreach dev $nfets
      let vds = @m.xdut.xtia.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds]
      let vdsat = @m.xdut.xtia.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
      let margin = vds - vdsat
      echo "$dev margin $&margin vds $&vds vdsat $&vdsat"
      if margin < worst
        let worst = margin
      end
    end
    foreach dev $pfets
      let vds = @m.xdut.xtia.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds]
      let vdsat = @m.xdut.xtia.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
      let margin = abs(vds) - abs(vdsat)
      echo "$dev margin $&margin vds $&vds vdsat $&vdsat"
      if margin < worst
        let worst = margin
      end
    end
    echo "margin_g{$gain}_{$level}_v = $&worst"
  end
end
.endc
.end

Gavot loop gain by double injection at three output levels

.param gain8=0 code=16
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/loop_cut.sp
.include $ROOT/benches/seq_held.sp
xdut inp out vmid iref en g8 trim4 trim3 trim2 trim1 trim0 vccd clk rst_n vdd 0 inm inmf gavot_loopcut
ven en_s 0 pulse(5 5 0 2n 2n 1 2)
vin in_s 0 dc {vdd/2}

* probe between the feedback network (inmf) and the buffer (inm)
vinj inm inmf dc 0 ac 0
iinj 0 inmf dc 0 ac 0

.control
set levels = ( low mid high )
set offsets = ( -0.5 0 0.5 )
foreach gain 2 8
  if $gain = 2
    alterparam gain8=0
  else
    alterparam gain8=1
  end
  reset
  foreach idx 1 2 3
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

    * voltage injection, then current injection
    alter vinj ac = 1
    alter iinj ac = 0
    ac dec 40 1meg 2g
    set injected = $curplot
    alter vinj ac = 0
    alter iinj ac = 1
    ac dec 40 1meg 2g
    let tv = -{$injected}.v(inmf)/{$injected}.v(inm)
    let ti = -(1+i(vinj))/i(vinj)
    let t = (tv*ti-1)/(tv+ti+2)
    let tdb = db(t)
    let tph = cph(t)*180/pi
    meas ac fc when tdb=0 fall=1
    meas ac phc find tph at=fc
    let pm = 180 + phc
    let fc_mhz = fc/1e6
    echo "pm_g{$gain}_{$level}_deg = $&pm"
    echo "fc_g{$gain}_{$level}_mhz = $&fc_mhz"
  end
end
.endc
.end

Gavot transimpedance mirror units, copy error, Vgs and pole

vdd vdd 0 {vdd}

* Each copy drain is held at its diode's voltage by a VCVS, so the copy error is mismatch alone.
* The diode current carries the ac drive, and the pole is where the copy current falls 3 dB.

* top turnaround and top Wilson unit, pfet
itop_turn top_turn_d 0 dc 0.17m ac 1
xtop_turn_diode top_turn_d top_turn_d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=70 l=1.25 as=20.3 ad=20.3 ps=140.58 pd=140.58
etop_turn top_turn_hold 0 top_turn_d 0 1
vtop_turn top_turn_c top_turn_hold 0
xtop_turn_copy top_turn_c top_turn_d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=70 l=1.25 as=20.3 ad=20.3 ps=140.58 pd=140.58

* top handover, nfet
itop_hand vdd top_hand_d dc 0.17m ac 1
xtop_hand_diode top_hand_d top_hand_d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 as=8.7 ad=8.7 ps=60.58 pd=60.58
etop_hand top_hand_hold 0 top_hand_d 0 1
vtop_hand top_hand_hold top_hand_c 0
xtop_hand_copy top_hand_c top_hand_d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 as=8.7 ad=8.7 ps=60.58 pd=60.58

* top Wilson ratio, two diode units against the feedback unit
itop_wilson top_wilson_d 0 dc 0.34m
xtop_wilson_diode_a top_wilson_d top_wilson_d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=70 l=1.25 as=20.3 ad=20.3 ps=140.58 pd=140.58
xtop_wilson_diode_b top_wilson_d top_wilson_d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=70 l=1.25 as=20.3 ad=20.3 ps=140.58 pd=140.58
etop_wilson top_wilson_hold 0 top_wilson_d 0 1
vtop_wilson top_wilson_c top_wilson_hold 0
xtop_wilson_feedback top_wilson_c top_wilson_d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=70 l=1.25 as=20.3 ad=20.3 ps=140.58 pd=140.58

* bottom turnaround and bottom Wilson unit, nfet
ibot_turn vdd bot_turn_d dc 0.17m ac 1
xbot_turn_diode bot_turn_d bot_turn_d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=70 l=1.5 as=20.3 ad=20.3 ps=140.58 pd=140.58
ebot_turn bot_turn_hold 0 bot_turn_d 0 1
vbot_turn bot_turn_hold bot_turn_c 0
xbot_turn_copy bot_turn_c bot_turn_d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=70 l=1.5 as=20.3 ad=20.3 ps=140.58 pd=140.58

* bottom handover, pfet
ibot_hand bot_hand_d 0 dc 0.17m ac 1
xbot_hand_diode bot_hand_d bot_hand_d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1.4 as=14.5 ad=14.5 ps=100.58 pd=100.58
ebot_hand bot_hand_hold 0 bot_hand_d 0 1
vbot_hand bot_hand_c bot_hand_hold 0
xbot_hand_copy bot_hand_c bot_hand_d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1.4 as=14.5 ad=14.5 ps=100.58 pd=100.58

* bottom Wilson ratio
ibot_wilson vdd bot_wilson_d dc 0.34m
xbot_wilson_diode_a bot_wilson_d bot_wilson_d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=70 l=1.5 as=20.3 ad=20.3 ps=140.58 pd=140.58
xbot_wilson_diode_b bot_wilson_d bot_wilson_d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=70 l=1.5 as=20.3 ad=20.3 ps=140.58 pd=140.58
ebot_wilson bot_wilson_hold 0 bot_wilson_d 0 1
vbot_wilson bot_wilson_hold bot_wilson_c 0
xbot_wilson_feedback bot_wilson_c bot_wilson_d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=70 l=1.5 as=20.3 ad=20.3 ps=140.58 pd=140.58

.control
echo "mirror_match: operating point"
op
foreach name top_turn top_hand top_wilson bot_turn bot_hand bot_wilson
  let error = (i(v{$name})/0.17m - 1)*100
  echo "{$name}_error_pct = $&error"
end
foreach name top_hand bot_turn bot_wilson
  let vgs = v({$name}_d)
  echo "{$name}_vgs = $&vgs"
end
foreach name top_turn top_wilson bot_hand
  let vgs = v(vdd) - v({$name}_d)
  echo "{$name}_vgs = $&vgs"
end

echo "mirror_match: mirror poles"
ac dec 40 1meg 10g
foreach name top_turn top_hand bot_turn bot_hand
  let gain = abs(i(v{$name}))
  meas ac {$name}_low find gain at=1e6
  let ratio = gain/{$name}_low
  meas ac {$name}_pole when ratio=0.7071
  let pole_mhz = {$name}_pole/1e6
  echo "{$name}_pole_mhz = $&pole_mhz"
end
.endc
.end
